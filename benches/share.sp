* share bench of emi_opamp: drive that reaches the filtered non-inverting input at 100 MHz

xdut inp out out ibias vdd vss emi_opamp
vsupply vdd 0 {vdd}
vground vss 0 0
vin inp 0 dc {vcm} ac 1
cload out 0 {cload}

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref ibias 0 5u

.control
* Read inp_f against the unit drive at inp
ac lin 1 100meg 100meg
let share_100mhz = mag(v(xdut.inp_f))
print share_100mhz
quit
.endc
.end
