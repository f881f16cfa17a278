* load bench of emi_opamp: second-order fit of the 4-transistor load's own loop

xdut inp fb out ibias vdd vss emi_opamp
vsupply vdd 0 {vdd}
vground vss 0 0
vin inp 0 {vcm}
cload out 0 {cload}

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref ibias 0 5u

* Close the follower for DC only and hold the feedback net for AC
lbreak out fb 1g
cbreak fb 0 1

* Inject into node a
iinject 0 xdut.a dc 0 ac 1

.control
ac dec 50 1k 10g

* Take the response on node b against its low-frequency value
let response = v(xdut.xload.b)
let response_deg = 180 / pi * (cph(response) - cph(response)[0])
let response_db = db(response)
* Take the first crossing only. MN2's gate-source capacitance adds a zero that turns the
* phase back towards -90 degrees a few hundred MHz up.
meas ac natural_hz when response_deg=-90 fall=1
meas ac natural_db find response_db at=natural_hz

* Fit the second-order section at -90 degrees
let load_fn_mhz = natural_hz / 1e6
let load_zeta = 10^((response_db[0] - natural_db) / 20) / 2
print load_fn_mhz
print load_zeta
quit
.endc
.end
