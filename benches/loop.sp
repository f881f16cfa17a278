* loop bench of emi_opamp: follower loop gain by Tian's probe at the output

xdut inp fb out ibias vdd vss emi_opamp
vsupply vdd 0 {vdd}
vground vss 0 0
vin inp 0 {vcm}
cload out 0 {cload}

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref ibias 0 5u

* Break the loop between out and the feedback net
* RF2 and the filter on inn stay inside the loop. The current goes in on the output
* side of vprobe, which the sign convention of the formula below assumes.
vprobe out fb dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
* Inject voltage, then current
ac dec 50 1 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 1 1g

* Combine both runs (Tian et al., "Striving for small-signal stability")
let v1 = ac1.v(out)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(out)
let i2 = ac2.i(vprobe)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)

* Read gain, crossover, margin and the gain at 1 MHz
let gain_db = loop_db[0]
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover_hz
let ugf_mhz = crossover_hz / 1e6
let pm_deg = 180 + crossover_deg
meas ac loop_at_1mhz find loop_db at=1e6
let loop_1mhz_db = loop_at_1mhz
print gain_db
print ugf_mhz
print pm_deg
print loop_1mhz_db
quit
.endc
.end
