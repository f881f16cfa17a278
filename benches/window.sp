* window bench of emi_opamp: follower error over a DC sweep of the input

xdut inp out out ibias vdd vss emi_opamp
vsupply vdd 0 {vdd}
vground vss 0 0
vin inp 0 {vcm}
cload out 0 {cload}

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref ibias 0 5u

.csparam supply_v={vdd}
.csparam common_v={vcm}

.control
* Sweep down from vcm for the low edge
* The first point of each sweep is vcm, so the error is referred to index 0
dc vin $&common_v 0 -2m
let deviation = abs(v(out) - v(inp) - v(out)[0] + v(inp)[0])
meas dc low_v when deviation=10m rise=1

* Sweep up from vcm for the high edge
dc vin $&common_v $&supply_v 2m
let deviation = abs(v(out) - v(inp) - v(out)[0] + v(inp)[0])
meas dc high_v when deviation=10m rise=1
quit
.endc
.end
