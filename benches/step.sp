* step bench of emi_opamp: follower response to a 10 mV input step

xdut inp out out ibias vdd vss emi_opamp
vsupply vdd 0 {vdd}
vground vss 0 0
vin inp 0 pulse({vcm} {vcm + 0.01} 0.5u 1n 1n 10u 20u)
cload out 0 {cload}

* designs/opamp_sky130.toml gives ibias_ua = 5.0
iref ibias 0 5u

.control
tran 2n 4u 0 2n

* Measure the overshoot against the settled output
meas tran peak_v max v(out) from=0.5u to=4u
meas tran final_v find v(out) at=4u
let overshoot_pct = 100 * (peak_v - final_v) / 10m
if overshoot_pct < 0
  let overshoot_pct = 0
end

* Take the ringing over the last microsecond
meas tran a_top max v(xdut.a) from=3u to=4u
meas tran a_bottom min v(xdut.a) from=3u to=4u
meas tran out_top max v(out) from=3u to=4u
meas tran out_bottom min v(out) from=3u to=4u
let ringing_mv = 1e3 * (a_top - a_bottom)
if out_top - out_bottom > a_top - a_bottom
  let ringing_mv = 1e3 * (out_top - out_bottom)
end
print overshoot_pct
print ringing_mv
quit
.endc
.end
