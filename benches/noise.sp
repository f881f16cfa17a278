* noise bench of emi_opamp: input-referred noise density of the follower

xdut inp out out ibias vdd vss emi_opamp
vsupply vdd 0 {vdd}
vground vss 0 0
vin inp 0 dc {vcm} ac 1
cload out 0 {cload}

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref ibias 0 5u

.control
noise v(out) vin lin 1 10k 10k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
print vn_nv
quit
.endc
.end
