* loop_open bench of emi_opamp: follower loop opened for AC only, a second opinion of the loop bench

xdut inp fb out ibias vdd vss emi_opamp
vsupply vdd 0 {vdd}
vground vss 0 0
vin inp 0 {vcm}
cload out 0 {cload}

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref ibias 0 5u

* Close the loop for DC only and drive the feedback net for AC
* vdrive holds the feedback net, so RF2 and the filter on inn no longer load out.
lbreak out fb 1g
cbreak fb drive 1
vdrive drive 0 dc 0 ac 1

.control
ac dec 50 1 1g

* Read gain, crossover, margin and the gain at 1 MHz of the open loop
let loop_gain = -v(out) / v(drive)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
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
