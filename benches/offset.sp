* offset bench of emi_opamp: follower at vcm, output less input

xdut inp out out ibias vdd vss emi_opamp
vsupply vdd 0 {vdd}
vground vss 0 0
vin inp 0 {vcm}
cload out 0 {cload}

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref ibias 0 5u

.control
op
let offset_mv = (v(out) - v(inp)) * 1000
print offset_mv
quit
.endc
.end
