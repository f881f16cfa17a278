* supply bench of emi_opamp: follower at vcm, current drawn from vdd

xdut inp out out ibias vdd vss emi_opamp
vsupply vdd 0 {vdd}
vground vss 0 0
vin inp 0 {vcm}
cload out 0 {cload}

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref ibias 0 5u

.control
op

* Count the reference with the amplifier
let idd_ua = -i(vsupply) * 1e6
print idd_ua
quit
.endc
.end
