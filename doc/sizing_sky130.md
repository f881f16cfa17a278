<!-- Written by 'hodemir size --kit sky130' from designs/opamp_sky130.toml, the limits file and the lookup tables, and again by 'hodemir report --kit sky130' with the extracted cells and doc/extracted_sky130.json. Do not edit. -->

# Sizing of the SKY130 amplifier

This report gives the sizing of the amplifier and its reference. The predicted figures per corner come from the lookup tables at each corner, with the currents that the mirrors set from the 5 uA reference. The simulated figures come from the benches in benches/, run with ngspice on the schematic that xschem netlists (step 9 of the sizing); they are schematic figures, without layout parasitics. Step 9 runs the offset bench without mismatch, so its \|systematic\| + 3 sigma takes the tables' sigma, and sign-off's Monte Carlo measures the whole. The filter, the tail-node capacitors, CC and RZ are those that the immunity sizing (step 8) chose and stored in designs/immunity_sky130.json, held as fixed inputs of steps 1 and 2, and the 100 MHz EMI figures are that file's.

MN1 and MN4 carry matched cascodes (MN1C and MN4C) on the cascode bias node, so that both drains sit within a few millivolts of each other at every corner. Without them, and with the MN4 count that serves it best (22 against MN1's 20), the tables give -0.8, 0.6, -2.7, -2.2 mV of systematic offset at the four corners of the table below, a spread of 3.3 mV. One step of MN4 (two fingers) moves the ratio by 10 %.

The window is the input range in which the follower's output error stays within 10 mV of its value at vcm, as a DC sweep of the follower reads it. The saturation window in the tables below is the narrower range in which every device of the signal path keeps its drain-source voltage above its saturation voltage (at least 4 UT). The tables' window high edge ends where their operating point stops converging, as the tail source goes deep into triode, so it reads lower than the bench's.

## Targets

Each target is the specification's limit with its guard band at the worst corner.

| figure | target |
| --- | --- |
| DC gain | at least 68 dB |
| unity-gain frequency | at least 6 MHz |
| phase margin | at least 60 deg |
| supply current | at most 130 uA |
| input offset, \|systematic\| + 3 sigma | at most 6.5 mV |
| input window | 0.380 V to 0.620 V |
| load natural frequency | at least 6 times the unity-gain frequency |
| load damping | 0.7 to 1.4 |

## Shortfalls

Every target holds at every sign-off corner, and the window target holds at the slow and cold crossing too.

## Saturation window

The window target is held by the follower's output error, as the window bench measures it. The tables show that a device of the signal path (MP1, MP2, MPT, MN6, MN6C or MP7, or the load's cascodes) leaves saturation inside the target at these corners, where the DC error stays small because the loop gain is still large but the tail current and the bandwidth fall:

- ss_hot: the devices stay saturated from 0.350 V to 0.618 V only
- slow_cold: a device of the signal path is out of saturation at vcm

## Slow and cold crossing

Every row of the specification holds at the crossing of the slow process, the lowest temperature and the lowest supply.

## Amplifier

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 24 | 120 | 1 | 17.01 | 8.93 | moderate |
| MP2 | pair, non-inverting input (node C) | 24 | 120 | 1 | 17.03 | 8.92 | moderate |
| MPT | tail source | 11 | 55 | 1 | 14.46 | 17.85 | moderate |
| MPB | bias diode | 3 | 15 | 1 | 14.46 | 5.00 | moderate |
| MPC | cascode-bias mirror | 6 | 30 | 1 | 14.46 | 9.94 | moderate |
| MP7 | second-stage load | 38 | 190 | 1 | 14.45 | 63.75 | moderate |
| MN1 | load input | 20 | 100 | 0.5 | 23.11 | 8.93 | weak |
| MN4 | load output | 20 | 100 | 0.5 | 23.11 | 8.92 | weak |
| MN1C | cascode of MN1 | 2 | 10 | 0.5 | 19.4 | 8.93 | moderate |
| MN4C | cascode of MN4 | 2 | 10 | 0.5 | 19.4 | 8.92 | moderate |
| MN2 | load follower | 31 | 155 | 0.5 | 23.9 | 14.40 | weak |
| MN3 | load diode on node B | 30 | 150 | 0.5 | 23.04 | 14.40 | weak |
| MN6 | second stage | 6 | 30 | 0.5 | 15.88 | 63.75 | moderate |
| MN6C | second-stage cascode | 4 | 20 | 0.5 | 14.35 | 63.75 | moderate |
| MNC | cascode-bias diode | 2 | 10 | 2 | 14.53 | 9.94 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 8 | 3.47 | 9.94 | triode |

| passive | value | made of |
| --- | --- | --- |
| C1 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| C2 | 212 fF | 4 MIM units of 5 x 5 um (2 x 2) |
| CC | 4456 fF | 84 MIM units of 5 x 5 um (2 x 42) |
| CF1 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| CF2 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| CT1 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| CT2 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| RF1 | 16.00 kOhm | 4 res_high_po segments of 1.41 x 16.16 um |
| RF2 | 16.00 kOhm | 4 res_high_po segments of 1.41 x 16.16 um |
| RZ | 11.00 kOhm | 3 res_high_po segments of 1.41 x 14.715 um |

## Reference

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 40 | 200 | 1 | 17.01 | 15.16 | moderate |
| MP2 | pair, non-inverting input (node C) | 40 | 200 | 1 | 16.99 | 15.66 | moderate |
| MPT | tail source | 19 | 95 | 1 | 14.46 | 30.83 | moderate |
| MPB | bias diode | 3 | 15 | 1 | 14.46 | 5.00 | moderate |
| MPC | cascode-bias mirror | 6 | 30 | 1 | 14.46 | 9.94 | moderate |
| MP7 | second-stage load | 38 | 190 | 1 | 14.45 | 63.74 | moderate |
| MN1 | load input | 31 | 155 | 0.5 | 23.02 | 15.16 | weak |
| MN4 | load output | 31 | 155 | 0.5 | 22.98 | 15.66 | weak |
| MN6 | second stage | 6 | 30 | 0.5 | 15.88 | 63.74 | moderate |
| MN6C | second-stage cascode | 4 | 20 | 0.5 | 14.36 | 63.74 | moderate |
| MNC | cascode-bias diode | 2 | 10 | 2 | 14.53 | 9.94 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 8 | 3.47 | 9.94 | triode |

| passive | value | made of |
| --- | --- | --- |
| CC | 7851 fF | 148 MIM units of 5 x 5 um (2 x 74) |
| RZ | 11.00 kOhm | 3 res_high_po segments of 1.41 x 14.715 um |

## Predicted figures of the amplifier

| figure | tt | ss_hot | ff_cold | slow_cold |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 106.4 | 103.4 | 109.0 | 108.5 |
| unity-gain frequency (MHz) | 8.05 | 6.71 | 10.56 | 7.75 |
| phase margin (deg) | 67.3 | 69.3 | 61.1 | 70.5 |
| supply current (uA) | 110.9 | 110.2 | 111.9 | 103.3 |
| window low edge (V) | 0.269 | 0.302 | 0.230 | 0.287 |
| window high edge (V) | 0.882 | 0.801 | 0.945 | 0.557 |
| saturation window low edge (V) | 0.302 | 0.350 | 0.262 | n/a |
| saturation window high edge (V) | 0.723 | 0.618 | 0.810 | n/a |
| MN6 saturation margin at the window target's low end (mV) | 78 | 86 | 62 | 60 |
| MN6C saturation margin at the window target's low end (mV) | 85 | 31 | 151 | 151 |
| load natural frequency, or mirror pole of a plain load (MHz) | 43.5 | 35.1 | 54.4 | 40.1 |
| load damping | 1.07 | 1.08 | 1.07 | 1.08 |
| systematic offset (mV) | -1.67 | -1.85 | -1.50 | -1.67 |
| random offset, 1 sigma (mV) | 1.18 | 1.16 | 1.15 | 1.16 |
| \|systematic\| + 3 sigma (mV) | 5.22 | 5.34 | 4.95 | 5.14 |
| second pole (MHz) | 15.2 | 13.6 | 17.6 | 17.1 |
| zero of RZ and CC (MHz) | 3.6 | 2.6 | 5.0 | 3.6 |
| 3 dB corner of the filters in the loop (MHz) | 8.2 | 6.4 | 10.5 | 8.2 |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. The sizing holds only the window there and lists the rows that it misses.

## Simulated figures of the amplifier's schematic

| figure | tt | ss_hot | ff_cold | slow_cold |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 106.5 | 103.5 | 105.9 | 108.6 |
| unity-gain frequency (MHz) | 7.69 | 6.34 | 10.17 | 7.77 |
| phase margin (deg) | 67.9 | 71.1 | 60.8 | 67.0 |
| supply current (uA) | 111.0 | 110.4 | 111.8 | 104.6 |
| window low edge (V) | 0.262 | 0.293 | 0.233 | 0.283 |
| window high edge (V) | 1.347 | 1.219 | 1.386 | 1.021 |
| load natural frequency, or mirror pole of a plain load (MHz) | 53.4 | 43.4 | 66.0 | 51.5 |
| load damping | 1.00 | 1.03 | 0.97 | 1.01 |
| systematic offset (mV) | -1.69 | -1.85 | -1.51 | -1.65 |
| \|systematic\| + 3 sigma (mV) | 5.24 | 5.33 | 4.96 | 5.12 |
| step overshoot (%) | 0.0 | 0.0 | 5.8 | 0.0 |
| step ringing (mV) | 0.000 | 0.000 | 0.000 | 0.000 |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. The sizing holds only the window there and lists the rows that it misses.

## Predicted against simulated at tt

| figure | predicted | simulated | tolerance | within |
| --- | --- | --- | --- | --- |
| DC gain | 106.43 | 106.55 | 3 dB | yes |
| unity-gain frequency | 8.055 | 7.69 | 20 % | yes |
| phase margin | 67.31 | 67.93 | 8 deg | yes |
| systematic offset | -1.667 | -1.686 | 1 mV | yes |
| supply current | 110.94 | 110.95 | 2 % | yes |
| load natural frequency | 43.49 | 53.43 | 20 % | yes |
| load damping | 1.07 | 1.003 | 20 % | yes |

## EMI margins of the schematic

Each cell gives the margin of the amplifier's 100 mV threshold over the reference's, then both thresholds (peak mV), from the EMI benches on the schematic. The amplifier's netlist carries the tail estimate of 85.8 fF to vss, and no other layout parasitic. The 100 MHz row is the chosen candidate's of designs/immunity_sky130.json, and step 9 ran no EMI bench.

| frequency | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| 100 MHz | 9.99 dB (4639 / 1469) | 11.47 dB (5725 / 1529) | 8.10 dB (3611 / 1421) |

## EMI margins after extraction

Each cell gives the schematic's margin from step 9 above, then the extracted amplifier's margin from sign-off's EMI benches, as hodemir extracted --kit sky130, from the sign-off run of 2026-12-25 07:06 UTC in build/signoff/opamp_sky130 (SIGNOFF PASS) read them. Where step 9 ran no EMI bench at a frequency, the cell gives the extracted margin alone. The reference stays at schematic level in both.

| frequency | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| 100 MHz | 9.99 dB / 10.33 dB | 11.47 dB / 11.89 dB | 8.10 dB / 8.31 dB |
| 300 MHz | at least 12.04 dB | at least 12.04 dB | at least 12.04 dB |
| 1000 MHz | at least 12.04 dB | at least 12.04 dB | at least 12.04 dB |

## Immunity sizing (step 8)

'hodemir immunity --kit sky130' took 36 symmetric splits from the design file's ranges and ordered them by the share of a unit drive at inp that reaches inp_f at 100 MHz, one AC run each at ff_cold, the corner where the design file's own split passes the most. The loop model of the tables dropped a split whose predicted unity-gain frequency fell below 4 MHz or phase margin below 47 deg at a sign-off corner. Of the rest, 24 were sized with step 9 and simulated with the loop, rejection and 100 MHz EMI benches at every sign-off corner, on the sizing netlist that carries the tail's parasitic estimate, and the best got 6 fault copies. The run took 35 minutes.

| candidate | RF (kOhm) | CF (fF) | CT (fF) | CC (pF) | RZ (kOhm) | share at inp_f | passive area (um2) | outcome |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| c34 | 20.00 | 424 | 637 | 3.61 | 9.00 | 0.132 | 2980 | misses phase_margin; 8 guard-band shortfalls |
| c35 | 20.00 | 424 | 637 | 4.46 | 11.00 | 0.132 | 3390 | 2 guard-band shortfalls |
| c36 | 20.00 | 424 | 637 | 5.30 | 12.50 | 0.136 | 3799 | 1 guard-band shortfalls; catches no_tail_cap, half_filter_r |
| c31 | 20.00 | 424 | 424 | 3.61 | 9.00 | 0.137 | 2780 | misses phase_margin; 3 guard-band shortfalls |
| c33 | 20.00 | 424 | 424 | 5.30 | 12.50 | 0.141 | 3599 | 3 guard-band shortfalls |
| c32 | 20.00 | 424 | 424 | 4.46 | 11.00 | 0.141 | 3190 | 2 guard-band shortfalls |
| c29 | 20.00 | 318 | 637 | 4.46 | 11.00 | 0.157 | 3290 | 2 guard-band shortfalls |
| c28 | 20.00 | 318 | 637 | 3.61 | 9.00 | 0.157 | 2880 | misses phase_margin; 5 guard-band shortfalls |
| c25 | 20.00 | 318 | 424 | 3.61 | 9.00 | 0.163 | 2680 | misses phase_margin; 4 guard-band shortfalls |
| c30 | 20.00 | 318 | 637 | 5.30 | 12.50 | 0.164 | 3699 | 1 guard-band shortfalls |
| c24 | 16.00 | 424 | 637 | 5.30 | 12.50 | 0.169 | 3754 | 3 guard-band shortfalls |
| c23 | 16.00 | 424 | 637 | 4.46 | 11.00 | 0.169 | 3345 | 1 guard-band shortfalls; catches no_tail_cap, half_filter_r |
| c22 | 16.00 | 424 | 637 | 3.61 | 9.00 | 0.169 | 2934 | misses phase_margin; 3 guard-band shortfalls |
| c27 | 20.00 | 318 | 424 | 5.30 | 12.50 | 0.169 | 3499 | 4 guard-band shortfalls |
| c26 | 20.00 | 318 | 424 | 4.46 | 11.00 | 0.169 | 3090 | 1 guard-band shortfalls |
| c20 | 16.00 | 424 | 424 | 4.46 | 11.00 | 0.175 | 3145 | catches no_tail_cap, half_filter_r |
| c19 | 16.00 | 424 | 424 | 3.61 | 9.00 | 0.175 | 2734 | 2 guard-band shortfalls |
| c21 | 16.00 | 424 | 424 | 5.30 | 12.50 | 0.181 | 3554 | 4 guard-band shortfalls |
| c17 | 16.00 | 318 | 637 | 4.46 | 11.00 | 0.201 | 3245 | 1 guard-band shortfalls |
| c16 | 16.00 | 318 | 637 | 3.61 | 9.00 | 0.202 | 2834 | 3 guard-band shortfalls |
| c18 | 16.00 | 318 | 637 | 5.30 | 12.50 | 0.209 | 3654 | 4 guard-band shortfalls |
| c15 | 16.00 | 318 | 424 | 5.30 | 12.50 | 0.217 | 3454 | misses emi_margin_100mhz; 4 guard-band shortfalls |
| c14 | 16.00 | 318 | 424 | 4.46 | 11.00 | 0.218 | 3045 | 1 guard-band shortfalls |
| c13 | 16.00 | 318 | 424 | 3.61 | 9.00 | 0.219 | 2634 | 2 guard-band shortfalls |
| c12 | 12.00 | 424 | 637 | 5.30 | 12.50 | 0.228 | 3708 | dropped: past the count of 24 candidates |
| c11 | 12.00 | 424 | 637 | 4.46 | 11.00 | 0.228 | 3299 | dropped: past the count of 24 candidates |
| c10 | 12.00 | 424 | 637 | 3.61 | 9.00 | 0.229 | 2888 | dropped: past the count of 24 candidates |
| c09 | 12.00 | 424 | 424 | 5.30 | 12.50 | 0.237 | 3508 | dropped: past the count of 24 candidates |
| c08 | 12.00 | 424 | 424 | 4.46 | 11.00 | 0.237 | 3099 | dropped: past the count of 24 candidates |
| c07 | 12.00 | 424 | 424 | 3.61 | 9.00 | 0.238 | 2688 | dropped: past the count of 24 candidates |
| c04 | 12.00 | 318 | 637 | 3.61 | 9.00 | 0.261 | 2788 | dropped: past the count of 24 candidates |
| c06 | 12.00 | 318 | 637 | 5.30 | 12.50 | 0.269 | 3608 | dropped: past the count of 24 candidates |
| c05 | 12.00 | 318 | 637 | 4.46 | 11.00 | 0.270 | 3199 | dropped: past the count of 24 candidates |
| c03 | 12.00 | 318 | 424 | 5.30 | 12.50 | 0.281 | 3408 | dropped: past the count of 24 candidates |
| c02 | 12.00 | 318 | 424 | 4.46 | 11.00 | 0.281 | 2999 | dropped: past the count of 24 candidates |
| c01 | 12.00 | 318 | 424 | 3.61 | 9.00 | 0.282 | 2588 | dropped: past the count of 24 candidates |

Each cell gives the unity-gain frequency (MHz) and the phase margin (deg) that the tables predict, then those that the loop bench simulated. The last columns give the least loop gain at 1 MHz and the least CMRR at 1 MHz over the sign-off corners.

| candidate | tt | ss_hot | ff_cold | loop gain at 1 MHz (dB) | CMRR at 1 MHz (dB) |
| --- | --- | --- | --- | --- | --- |
| c34 | 7.61 / 53.8 (7.23 / 55.2) | 6.13 / 57.6 (5.79 / 59.5) | 10.15 / 47.0 (9.72 / 48.2) | 16.0 | 42.6 |
| c35 | 7.23 / 63.8 (6.81 / 65.5) | 5.93 / 66.7 (5.53 / 69.1) | 9.56 / 57.5 (9.10 / 58.6) | 13.3 | 42.1 |
| c36 | 7.34 / 62.1 (7.60 / 66.6) | 6.07 / 64.0 (6.18 / 69.4) | 9.62 / 56.5 (10.12 / 60.0) | 12.2 | 42.5 |
| c31 | 7.21 / 58.8 (6.78 / 58.9) | 5.87 / 62.7 (5.47 / 63.4) | 9.57 / 51.7 (9.07 / 51.4) | 14.9 | 42.2 |
| c33 | 7.72 / 66.3 (7.50 / 68.4) | 6.41 / 67.8 (6.18 / 70.9) | 10.09 / 60.9 (9.88 / 61.9) | 11.5 | 43.0 |
| c32 | 7.10 / 65.8 (6.72 / 66.5) | 5.86 / 68.4 (5.49 / 70.1) | 9.37 / 59.5 (8.94 / 59.6) | 12.6 | 43.1 |
| c29 | 7.33 / 62.1 (6.91 / 63.3) | 6.05 / 64.8 (5.65 / 66.8) | 9.62 / 56.0 (9.15 / 56.4) | 13.3 | 42.1 |
| c28 | 7.44 / 56.6 (7.57 / 56.1) | 6.03 / 60.5 (6.08 / 60.5) | 9.90 / 49.8 (10.13 / 49.0) | 16.1 | 42.8 |
| c25 | 7.67 / 60.9 (7.81 / 60.3) | 6.28 / 64.7 (6.34 / 64.8) | 10.13 / 53.8 (10.38 / 52.9) | 15.6 | 41.8 |
| c30 | 7.31 / 66.3 (7.16 / 68.8) | 6.06 / 67.9 (5.87 / 71.5) | 9.59 / 60.6 (9.50 / 62.3) | 11.5 | 43.0 |
| c24 | 7.70 / 65.5 (7.87 / 68.2) | 6.39 / 66.9 (6.46 / 70.6) | 10.07 / 60.1 (10.43 / 61.5) | 11.5 | 43.0 |
| c23 | 7.40 / 66.5 (8.06 / 66.2) | 6.09 / 68.9 (6.55 / 69.6) | 9.82 / 60.3 (10.75 / 59.1) | 13.3 | 42.6 |
| c22 | 7.46 / 59.4 (7.14 / 59.7) | 6.03 / 63.0 (5.71 / 64.0) | 10.01 / 52.5 (9.63 / 52.3) | 14.8 | 42.7 |
| c27 | 7.14 / 70.2 (6.73 / 70.6) | 6.00 / 71.4 (5.61 / 73.0) | 9.26 / 64.6 (8.82 / 64.0) | 10.7 | 42.0 |
| c26 | 7.52 / 66.7 (8.14 / 66.2) | 6.25 / 69.0 (6.69 / 69.5) | 9.85 / 60.3 (10.74 / 59.1) | 13.3 | 42.7 |
| c20 | 7.77 / 66.5 (7.69 / 67.9) | 6.49 / 68.6 (6.34 / 71.1) | 10.15 / 60.2 (10.17 / 60.8) | 12.6 | 43.0 |
| c19 | 7.54 / 64.8 (7.21 / 64.7) | 6.14 / 68.3 (5.81 / 68.9) | 10.10 / 57.8 (9.73 / 57.2) | 14.2 | 43.0 |
| c21 | 7.17 / 70.3 (7.26 / 70.9) | 6.02 / 71.3 (6.06 / 73.0) | 9.36 / 65.0 (9.52 / 64.3) | 10.8 | 42.1 |
| c17 | 7.74 / 67.0 (7.41 / 67.8) | 6.41 / 69.3 (6.07 / 71.0) | 10.22 / 60.8 (9.86 / 60.7) | 12.6 | 43.1 |
| c16 | 7.20 / 63.0 (6.90 / 62.9) | 5.83 / 66.6 (5.54 / 67.1) | 9.67 / 56.0 (9.32 / 55.4) | 14.1 | 43.2 |
| c18 | 7.30 / 70.8 (7.30 / 71.6) | 6.07 / 72.1 (6.04 / 73.8) | 9.61 / 65.3 (9.69 / 65.0) | 10.8 | 42.0 |
| c15 | 7.22 / 70.5 (7.46 / 70.6) | 6.11 / 71.3 (6.21 / 72.6) | 9.37 / 65.2 (9.76 / 64.3) | 10.7 | 42.7 |
| c14 | 7.32 / 71.9 (8.13 / 68.3) | 6.13 / 74.1 (6.75 / 71.3) | 9.63 / 65.5 (10.69 / 61.1) | 12.7 | 43.0 |
| c13 | 7.38 / 71.7 (7.13 / 71.9) | 6.00 / 75.3 (5.72 / 76.1) | 9.97 / 64.5 (9.71 / 64.3) | 13.3 | 42.9 |

Each cell gives the 100 MHz margin in dB, 'at least' where the amplifier did not cross below four times the reference's threshold, and the transients that both searches used. The target is 8 dB at every corner, and a fault is caught where the margin with it falls below 6 dB at one corner or more, as in sign-off.

| candidate | design | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| c34 | clean | at least 12.04 (31) | at least 12.04 (31) | 10.85 (35) |
| c35 | clean | at least 12.04 (32) | at least 12.04 (35) | 11.01 (34) |
| c36 | clean | 11.97 (38) | at least 12.04 (37) | 10.15 (37) |
| c36 | no_tail_cap | 7.62 (39) | 9.22 (41) | 5.65 (37) |
| c36 | half_filter_r | 6.14 (38) | 7.52 (39) | 4.51 (37) |
| c31 | clean | at least 12.04 (32) | at least 12.04 (30) | 10.36 (34) |
| c33 | clean | 11.57 (38) | at least 12.04 (37) | 9.60 (35) |
| c32 | clean | 11.67 (35) | at least 12.04 (36) | 9.73 (35) |
| c29 | clean | 10.39 (33) | 11.72 (37) | 8.69 (35) |
| c28 | clean | 10.97 (33) | at least 12.04 (31) | 9.17 (35) |
| c25 | clean | 10.55 (34) | 11.97 (32) | 8.63 (34) |
| c30 | clean | 10.12 (38) | 11.54 (38) | 8.34 (34) |
| c24 | clean | 10.26 (38) | 11.73 (38) | 8.43 (35) |
| c23 | clean | 10.65 (34) | at least 12.04 (35) | 8.84 (34) |
| c23 | no_tail_cap | 6.08 (35) | 7.64 (39) | 4.11 (34) |
| c23 | half_filter_r | 4.90 (34) | 6.16 (37) | 3.38 (34) |
| c22 | clean | 11.04 (33) | at least 12.04 (30) | 9.16 (34) |
| c27 | clean | 9.48 (39) | 10.92 (40) | 7.66 (34) |
| c26 | clean | 10.00 (33) | 11.49 (38) | 8.15 (34) |
| c20 | clean | 9.99 (34) | 11.47 (39) | 8.10 (35) |
| c20 | no_tail_cap | 6.10 (34) | 7.70 (40) | 4.12 (35) |
| c20 | half_filter_r | 4.27 (33) | 5.61 (39) | 2.67 (35) |
| c19 | clean | 10.59 (35) | at least 12.04 (31) | 8.51 (34) |
| c21 | clean | 9.43 (38) | 10.86 (39) | 7.62 (37) |
| c17 | clean | 8.88 (34) | 10.25 (37) | 7.13 (33) |
| c16 | clean | 9.25 (33) | 10.70 (32) | 7.40 (33) |
| c18 | clean | 8.01 (38) | 9.39 (37) | 6.33 (36) |
| c15 | clean | 7.45 (38) | 8.87 (38) | 5.66 (34) |
| c14 | clean | 8.11 (34) | 9.57 (38) | 6.32 (35) |
| c13 | clean | 8.70 (33) | 10.23 (33) | 6.73 (34) |

Step 8 kept c20: the smallest passive area that holds every row with its guard band and catches every fault.
Its tail-node capacitors buy +3.89 dB at tt, +3.77 dB at ss_hot, +3.98 dB at ff_cold of 100 MHz margin (clean less no_tail_cap).

## Perturbation with the sizing held

'hodemir perturb --kit sky130 --patch tests/faults/ct2_to_vss.patch' netlisted the present sizing twice, clean and with tests/faults/ct2_to_vss.patch applied to a copy of the package, each with the tail estimate, and ran the 100 MHz EMI bench against the clean reference and the rejection bench at every sign-off corner on the schematic. The patch: the tail-node capacitor CT2 runs from inn_f to vss instead of the tail, in the amplifier's schematic and layout.

| design | margin at tt (dB) | margin at ss_hot (dB) | margin at ff_cold (dB) | CMRR at tt (dB) | CMRR at ss_hot (dB) | CMRR at ff_cold (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| clean | 9.99 (34) | 11.47 (39) | 8.10 (35) | 46.6 | 43.0 | 50.2 |
| ct2_to_vss | 10.91 (34) | 11.90 (39) | 10.14 (35) | 27.2 | 24.6 | 30.1 |

Each margin cell gives the margin and, in parentheses, the transients that both searches used.

The clean design over ct2_to_vss: -0.92 dB of margin at tt, +19.5 dB of CMRR at tt, -0.43 dB of margin at ss_hot, +18.4 dB of CMRR at ss_hot, -2.05 dB of margin at ff_cold, +20.2 dB of CMRR at ff_cold.

## Predicted figures of the reference

| figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| DC gain (dB) | 91.1 | 89.7 | 92.0 |
| unity-gain frequency (MHz) | 28.00 | 25.02 | 34.26 |
| phase margin (deg) | 70.3 | 67.9 | 69.0 |
| supply current (uA) | 109.5 | 109.1 | 109.7 |
| window low edge (V) | 0.179 | 0.188 | 0.137 |
| window high edge (V) | 0.878 | 0.797 | 0.942 |
| saturation window low edge (V) | 0.290 | 0.345 | 0.223 |
| saturation window high edge (V) | 0.720 | 0.615 | 0.807 |
| MN6 saturation margin at the window target's low end (mV) | 78 | 87 | 62 |
| MN6C saturation margin at the window target's low end (mV) | 89 | 36 | 155 |
| load natural frequency, or mirror pole of a plain load (MHz) | 56.8 | 48.4 | 66.8 |
| load damping | n/a | n/a | n/a |
| systematic offset (mV) | 2.21 | 2.46 | 1.89 |
| random offset, 1 sigma (mV) | 0.94 | 0.92 | 0.91 |
| \|systematic\| + 3 sigma (mV) | 5.02 | 5.21 | 4.61 |
| second pole (MHz) | 14.9 | 13.3 | 17.3 |
| zero of RZ and CC (MHz) | 2.0 | 1.5 | 2.9 |
| 3 dB corner of the filters in the loop (MHz) | n/a | n/a | n/a |


## Tail capacitance of the drawn pair

Sign-off's extraction of input_pair (`signoff extract`) puts this capacitance from the tail to vss. Most of it is the pair's n-well, which sits on the tail. The n-well figure is its drawn area times the area capacitance of the kit's extraction rules, so the rest is wiring. The pair's junctions add nothing here, because the sources and the n-well are both the tail, and the drain junctions tie da and db to the tail, not to vss. The sizing's benches carry the estimate of 85.8 fF from the tail to vss as an include of their own, worked from the drawn pair (its n-well, the edge of its n-tap ring and its tail wiring), while the tables' loop takes the tail as following the filtered inputs.

| figure | extracted input_pair | the sizing |
| --- | --- | --- |
| tail to vss | 78.0 fF | 85.8 fF (estimate) |
| n-well of the pair | 73.5 fF (612.7 um2) | 73.5 fF (612.7 um2) |
| tail to vss in the extracted emi_opamp (sign-off's netlist) | 82.0 fF | 85.8 fF (estimate) |
| tail-node capacitors CT1, CT2 (tail to the filtered inputs) | | 424 fF, 424 fF |

## Slow and cold crossing on the extracted netlist

The window, loop, load and step benches ran once at slow_cold (ss, the lowest temperature and supply of the limits file) on sign-off's extracted netlist, outside CI. The crossing is not a sign-off corner, so a row that misses here is listed in signoff/pending and not sized for.

| figure | extracted | specification | holds |
| --- | --- | --- | --- |
| window low edge (V) | 0.285 | at most 0.380 | yes |
| window high edge (V) | 0.980 | at least 0.620 | yes |
| DC gain (dB) | 108.6 | at least 65 | yes |
| unity-gain frequency (MHz) | 7.20 | at least 5 | yes |
| phase margin (deg) | 65.4 | at least 55 | yes |
| load damping | 1.01 | 0.7 to 1.4 | yes |
| load natural frequency (MHz) | 44.7 | none | yes |
| step overshoot (%) | 0.6 | none | yes |
| step ringing (mV) | 0.000 | at most 1 | yes |

## Offset Monte Carlo, extracted against schematic

Sign-off ran the offset bench with mismatch at each seed on the extracted netlist, and 'hodemir extracted' ran the same seeds and models on xschem's netlist. The extracted netlist numbers its devices otherwise, so one seed does not give a device the same mismatch in both, and only the statistics compare. Worst is the mean plus or minus 3 sigma (sample sigma), signed, as sign-off holds it to 8 mV.

| corner | netlist | mean (mV) | sigma (mV) | worst (mV) |
| --- | --- | --- | --- | --- |
| tt | extracted | -1.924 | 1.304 | -5.835 |
| tt | schematic | -1.975 | 0.989 | -4.941 |
| ss_hot | extracted | -2.099 | 1.291 | -5.972 |
| ss_hot | schematic | -2.139 | 0.972 | -5.054 |
| ff_cold | extracted | -1.727 | 1.273 | -5.546 |
| ff_cold | schematic | -1.800 | 0.957 | -4.671 |

At tt the layout's share (extracted less schematic) is +0.051 mV in the mean, +0.315 mV in sigma and +0.895 mV in the magnitude of the worst.

At ss_hot the layout's share (extracted less schematic) is +0.040 mV in the mean, +0.319 mV in sigma and +0.919 mV in the magnitude of the worst.

At ff_cold the layout's share (extracted less schematic) is +0.072 mV in the mean, +0.316 mV in sigma and +0.875 mV in the magnitude of the worst.

## Rounds

- round 1: UGF scale 1.000, p2 scale 1.000, wn scale 1.000, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 32.56 MHz is below 6 times the unity-gain frequency (47.85 MHz); ss_hot: load natural frequency 25.58 MHz is below 6 times the unity-gain frequency (39.79 MHz); ff_cold: phase margin 54.14 deg misses 60.00 deg by 5.86 deg; ff_cold: load natural frequency 42.04 MHz is below 6 times the unity-gain frequency (62.35 MHz); slow_cold: window high edge 0.554 V is 66 mV below 0.620 V
- round 2: UGF scale 0.923, p2 scale 1.100, wn scale 1.300, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 38.87 MHz is below 6 times the unity-gain frequency (45.38 MHz); ss_hot: load natural frequency 31.12 MHz is below 6 times the unity-gain frequency (37.87 MHz); ff_cold: phase margin 59.02 deg misses 60.00 deg by 0.98 deg; ff_cold: load natural frequency 49.12 MHz is below 6 times the unity-gain frequency (59.36 MHz); slow_cold: window high edge 0.557 V is 63 mV below 0.620 V
- round 3: UGF scale 0.895, p2 scale 1.210, wn scale 1.500, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 43.49 MHz is below 6 times the unity-gain frequency (46.60 MHz); ss_hot: load natural frequency 35.14 MHz is below 6 times the unity-gain frequency (38.95 MHz); ff_cold: load natural frequency 54.35 MHz is below 6 times the unity-gain frequency (60.89 MHz); slow_cold: window high edge 0.557 V is 63 mV below 0.620 V
- round 4: UGF scale 0.844, p2 scale 1.210, wn scale 1.500, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 39.10 MHz is below 6 times the unity-gain frequency (41.62 MHz); ss_hot: unity-gain frequency 5.75 MHz misses 6.00 MHz by 0.25 MHz; ss_hot: load natural frequency 31.16 MHz is below 6 times the unity-gain frequency (34.49 MHz); ff_cold: load natural frequency 49.68 MHz is below 6 times the unity-gain frequency (55.18 MHz); slow_cold: window high edge 0.554 V is 66 mV below 0.620 V
- round 5: UGF scale 0.898, p2 scale 1.210, wn scale 1.500, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 43.49 MHz is below 6 times the unity-gain frequency (46.60 MHz); ss_hot: load natural frequency 35.14 MHz is below 6 times the unity-gain frequency (38.95 MHz); ff_cold: load natural frequency 54.35 MHz is below 6 times the unity-gain frequency (60.89 MHz); slow_cold: window high edge 0.557 V is 63 mV below 0.620 V
- round 6: UGF scale 0.847, p2 scale 1.210, wn scale 1.500, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 41.89 MHz is below 6 times the unity-gain frequency (42.17 MHz); ss_hot: unity-gain frequency 5.84 MHz misses 6.00 MHz by 0.16 MHz; ss_hot: load natural frequency 33.56 MHz is below 6 times the unity-gain frequency (35.04 MHz); ff_cold: load natural frequency 52.87 MHz is below 6 times the unity-gain frequency (55.85 MHz); slow_cold: window high edge 0.554 V is 66 mV below 0.620 V
- round 7: UGF scale 0.887, p2 scale 1.210, wn scale 1.500, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 43.49 MHz is below 6 times the unity-gain frequency (46.60 MHz); ss_hot: load natural frequency 35.14 MHz is below 6 times the unity-gain frequency (38.95 MHz); ff_cold: load natural frequency 54.35 MHz is below 6 times the unity-gain frequency (60.89 MHz); slow_cold: window high edge 0.557 V is 63 mV below 0.620 V
- round 8: UGF scale 0.837, p2 scale 1.210, wn scale 1.500, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 37.45 MHz is below 6 times the unity-gain frequency (41.67 MHz); ss_hot: unity-gain frequency 5.76 MHz misses 6.00 MHz by 0.24 MHz; ss_hot: load natural frequency 29.71 MHz is below 6 times the unity-gain frequency (34.54 MHz); ff_cold: load natural frequency 47.81 MHz is below 6 times the unity-gain frequency (55.24 MHz); slow_cold: window high edge 0.554 V is 66 mV below 0.620 V
- round 1: UGF scale 0.895, p2 scale 1.331, wn scale 1.500, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 43.49 MHz is below 6 times the unity-gain frequency (48.33 MHz); ss_hot: load natural frequency 35.14 MHz is below 6 times the unity-gain frequency (40.28 MHz); ff_cold: load natural frequency 54.35 MHz is below 6 times the unity-gain frequency (63.35 MHz); slow_cold: window high edge 0.557 V is 63 mV below 0.620 V
- simulation round 1: UGF scale 0.895, p2 scale 1.210, wn scale 1.500, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; ff_cold: phase margin 59.60 deg misses 60.00 deg by 0.40 deg
- simulation round 2: UGF scale 0.895, p2 scale 1.331, wn scale 1.500, pair gm/ID 17, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; every target holds

## Notes

- the cascode bias reaches casc = 0.941 V against 0.971 V at the typical corner
