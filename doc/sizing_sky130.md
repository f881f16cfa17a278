<!-- Written by 'hodemir size --kit sky130' from designs/opamp_sky130.toml, the limits file and the lookup tables, and again by 'hodemir report --kit sky130' with the extracted cells and doc/extracted_sky130.json. Do not edit. -->

# Sizing of the SKY130 amplifier

This report gives the sizing of the amplifier and its reference. The predicted figures per corner come from the lookup tables at each corner, with the currents that the mirrors set from the 5 uA reference. The simulated figures come from the benches in benches/, run with ngspice on the schematic that xschem netlists (step 9 of the sizing); they are schematic figures, without layout parasitics. Step 9 runs the offset bench without mismatch, so its \|systematic\| + 3 sigma takes the tables' sigma, and sign-off's Monte Carlo measures the whole. The filter, the tail-node capacitors, CC and RZ are those that the immunity sizing (step 8) chose and stored in designs/immunity_sky130.json, held as fixed inputs of steps 1 and 2, and the 100 MHz EMI figures are that file's.

MN1 and MN4 carry matched cascodes (MN1C and MN4C) on the cascode bias node, so that both drains sit within a few millivolts of each other at every corner. Without them, and with the MN4 count that serves it best (14 against MN1's 12), the tables give 3.5, 5.7, 0.7, 1.4 mV of systematic offset at the four corners of the table below, a spread of 5.0 mV. One step of MN4 (two fingers) moves the ratio by 17 %.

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

These targets are missed by the best sizing that the rounds reached:

- ff_cold: phase margin 57.75 deg misses 60.00 deg by 2.25 deg

## Saturation window

The window target is held by the follower's output error, as the window bench measures it. The tables show that a device of the signal path (MP1, MP2, MPT, MN6, MN6C or MP7, or the load's cascodes) leaves saturation inside the target at these corners, where the DC error stays small because the loop gain is still large but the tail current and the bandwidth fall:

- tt: the devices stay saturated from 0.292 V to 0.619 V only
- ss_hot: the devices stay saturated from 0.346 V to 0.504 V only
- slow_cold: a device of the signal path is out of saturation at vcm

## Slow and cold crossing

At the crossing of the slow process, the lowest temperature and the lowest supply, these rows of the specification are missed. The crossing is not a sign-off corner, so the sizing lists them and does not size for them:

- slow_cold: unity-gain frequency 3.646 MHz misses the specification's 5 MHz

## Amplifier

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 16 | 80 | 2 | 15.04 | 11.26 | moderate |
| MP2 | pair, non-inverting input (node C) | 16 | 80 | 2 | 15.09 | 11.24 | moderate |
| MPT | tail source | 14 | 70 | 1 | 14.43 | 22.50 | moderate |
| MPB | bias diode | 3 | 15 | 1 | 14.46 | 5.00 | moderate |
| MPC | cascode-bias mirror | 6 | 30 | 1 | 14.46 | 9.94 | moderate |
| MP7 | second-stage load | 45 | 225 | 1 | 14.45 | 75.49 | moderate |
| MN1 | load input | 12 | 60 | 0.5 | 22.3 | 11.26 | weak |
| MN4 | load output | 12 | 60 | 0.5 | 22.3 | 11.24 | weak |
| MN1C | cascode of MN1 | 4 | 20 | 0.5 | 20.58 | 11.26 | weak |
| MN4C | cascode of MN4 | 4 | 20 | 0.5 | 20.59 | 11.24 | weak |
| MN2 | load follower | 27 | 135 | 0.5 | 24.09 | 12.08 | weak |
| MN3 | load diode on node B | 12 | 60 | 0.5 | 22.2 | 12.08 | weak |
| MN6 | second stage | 7 | 35 | 0.5 | 15.75 | 75.49 | moderate |
| MN6C | second-stage cascode | 4 | 20 | 0.5 | 13.55 | 75.49 | moderate |
| MNC | cascode-bias diode | 2 | 10 | 2 | 14.53 | 9.94 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 8 | 3.47 | 9.94 | triode |

| passive | value | made of |
| --- | --- | --- |
| C1 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| C2 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CC | 4456 fF | 84 MIM units of 5 x 5 um (2 x 42) |
| CF1 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| CF2 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| CT1 | 637 fF | 12 MIM units of 5 x 5 um (2 x 6) |
| CT2 | 637 fF | 12 MIM units of 5 x 5 um (2 x 6) |
| RF1 | 16.00 kOhm | 4 res_high_po segments of 1.41 x 16.16 um |
| RF2 | 16.00 kOhm | 4 res_high_po segments of 1.41 x 16.16 um |
| RZ | 11.00 kOhm | 3 res_high_po segments of 1.41 x 14.715 um |

## Reference

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 24 | 120 | 2 | 15.13 | 16.68 | moderate |
| MP2 | pair, non-inverting input (node C) | 24 | 120 | 2 | 15.06 | 17.07 | moderate |
| MPT | tail source | 21 | 105 | 1 | 14.43 | 33.75 | moderate |
| MPB | bias diode | 3 | 15 | 1 | 14.46 | 5.00 | moderate |
| MPC | cascode-bias mirror | 6 | 30 | 1 | 14.46 | 9.94 | moderate |
| MP7 | second-stage load | 45 | 225 | 1 | 14.45 | 75.48 | moderate |
| MN1 | load input | 15 | 75 | 0.5 | 22.04 | 16.68 | weak |
| MN4 | load output | 15 | 75 | 0.5 | 21.99 | 17.07 | weak |
| MN6 | second stage | 7 | 35 | 0.5 | 15.75 | 75.48 | moderate |
| MN6C | second-stage cascode | 4 | 20 | 0.5 | 13.56 | 75.48 | moderate |
| MNC | cascode-bias diode | 2 | 10 | 2 | 14.53 | 9.94 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 8 | 3.47 | 9.94 | triode |

| passive | value | made of |
| --- | --- | --- |
| CC | 6684 fF | 126 MIM units of 5 x 5 um (2 x 63) |
| RZ | 11.00 kOhm | 3 res_high_po segments of 1.41 x 14.715 um |

## Predicted figures of the amplifier

| figure | tt | ss_hot | ff_cold | slow_cold |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 108.8 | 105.9 | 110.8 | 110.6 |
| unity-gain frequency (MHz) | 7.84 | 6.28 | 10.16 | 3.48 |
| phase margin (deg) | 64.3 | 68.2 | 58.9 | 83.1 |
| supply current (uA) | 125.0 | 123.6 | 126.0 | 101.9 |
| window low edge (V) | 0.223 | 0.250 | 0.204 | 0.260 |
| window high edge (V) | 0.780 | 0.687 | 0.861 | 0.481 |
| saturation window low edge (V) | 0.292 | 0.346 | 0.227 | n/a |
| saturation window high edge (V) | 0.619 | 0.504 | 0.723 | n/a |
| MN6 saturation margin at the window target's low end (mV) | 68 | 75 | 53 | 51 |
| MN6C saturation margin at the window target's low end (mV) | 88 | 34 | 154 | 154 |
| load natural frequency, or mirror pole of a plain load (MHz) | 50.9 | 39.6 | 65.0 | 22.9 |
| load damping | 1.06 | 1.07 | 1.07 | 1.07 |
| systematic offset (mV) | -1.20 | -1.33 | -1.10 | -0.96 |
| random offset, 1 sigma (mV) | 1.44 | 1.43 | 1.39 | 1.30 |
| \|systematic\| + 3 sigma (mV) | 5.51 | 5.62 | 5.27 | 4.86 |
| second pole (MHz) | 17.8 | 15.9 | 20.5 | 20.0 |
| zero of RZ and CC (MHz) | 3.5 | 2.6 | 5.0 | 3.6 |
| 3 dB corner of the filters in the loop (MHz) | 5.8 | 4.6 | 7.4 | 6.1 |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. The sizing holds only the window there and lists the rows that it misses.

## Simulated figures of the amplifier's schematic

| figure | tt | ss_hot | ff_cold | slow_cold |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 109.0 | 105.8 | 108.2 | 110.9 |
| unity-gain frequency (MHz) | 7.59 | 6.05 | 9.90 | 3.65 |
| phase margin (deg) | 64.0 | 68.3 | 57.8 | 74.7 |
| supply current (uA) | 125.0 | 124.0 | 125.8 | 103.0 |
| window low edge (V) | 0.218 | 0.247 | 0.197 | 0.250 |
| window high edge (V) | 1.301 | 1.172 | 1.359 | 0.984 |
| load natural frequency, or mirror pole of a plain load (MHz) | 61.0 | 47.5 | 77.6 | 29.3 |
| load damping | 1.06 | 1.08 | 1.04 | 1.08 |
| systematic offset (mV) | -1.20 | -1.34 | -1.10 | -0.97 |
| \|systematic\| + 3 sigma (mV) | 5.51 | 5.63 | 5.27 | 4.87 |
| step overshoot (%) | 2.3 | 0.0 | 9.0 | 0.0 |
| step ringing (mV) | 0.000 | 0.000 | 0.000 | 0.000 |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. The sizing holds only the window there and lists the rows that it misses.

## Predicted against simulated at tt

| figure | predicted | simulated | tolerance | within |
| --- | --- | --- | --- | --- |
| DC gain | 108.77 | 108.96 | 3 dB | yes |
| unity-gain frequency | 7.842 | 7.595 | 20 % | yes |
| phase margin | 64.35 | 64.01 | 8 deg | yes |
| systematic offset | -1.196 | -1.199 | 1 mV | yes |
| supply current | 125.01 | 125.02 | 2 % | yes |
| load natural frequency | 50.88 | 60.98 | 20 % | yes |
| load damping | 1.065 | 1.062 | 20 % | yes |

## EMI margins of the schematic

Each cell gives the margin of the amplifier's 100 mV threshold over the reference's, then both thresholds (peak mV), from the EMI benches on the schematic. The amplifier's netlist carries the tail estimate of 102.7 fF to vss, and no other layout parasitic. The 100 MHz row is the chosen candidate's of designs/immunity_sky130.json, and step 9 ran no EMI bench.

| frequency | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| 100 MHz | at least 12.04 dB (2884 / 721) | at least 12.04 dB (2450 / 613) | 8.20 dB (4614 / 1796) |

## EMI margins after extraction

Each cell gives the schematic's margin from step 9 above, then the extracted amplifier's margin from sign-off's EMI benches, as hodemir extracted --kit sky130, from the sign-off run of 2026-12-24 18:56 UTC in build/signoff/opamp_sky130 (SIGNOFF PASS) read them. Where step 9 ran no EMI bench at a frequency, the cell gives the extracted margin alone. The reference stays at schematic level in both.

| frequency | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| 100 MHz | at least 12.04 dB / at least 12.04 dB | at least 12.04 dB / at least 12.04 dB | 8.20 dB / 8.84 dB |
| 300 MHz | at least 12.04 dB | at least 12.04 dB | at least 12.04 dB |
| 1000 MHz | at least 12.04 dB | at least 12.04 dB | at least 12.04 dB |

## Immunity sizing (step 8)

'hodemir immunity --kit sky130' took 36 symmetric splits from the design file's ranges and ordered them by the share of a unit drive at inp that reaches inp_f at 100 MHz, one AC run each at ff_cold, the corner where the design file's own split passes the most. The loop model of the tables dropped a split whose predicted unity-gain frequency fell below 4 MHz or phase margin below 47 deg at a sign-off corner. Of the rest, 24 were sized with step 9 and simulated with the loop, rejection and 100 MHz EMI benches at every sign-off corner, on the sizing netlist that carries the tail's parasitic estimate, and the best got 6 fault copies. The run took 22.2 minutes.

| candidate | RF (kOhm) | CF (fF) | CT (fF) | CC (pF) | RZ (kOhm) | share at inp_f | passive area (um2) | outcome |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| c36 | 20.00 | 424 | 637 | 5.30 | 12.50 | 0.130 | 3799 | misses emi_margin_100mhz; 2 guard-band shortfalls |
| c32 | 20.00 | 424 | 424 | 4.46 | 11.00 | 0.134 | 3190 | misses emi_margin_100mhz; 4 guard-band shortfalls |
| c33 | 20.00 | 424 | 424 | 5.30 | 12.50 | 0.134 | 3599 | misses emi_margin_100mhz; 2 guard-band shortfalls |
| c34 | 20.00 | 424 | 637 | 3.61 | 9.00 | 0.144 | 2980 | misses phase_margin; 3 guard-band shortfalls |
| c35 | 20.00 | 424 | 637 | 4.46 | 11.00 | 0.144 | 3390 | 2 guard-band shortfalls; catches half_filter_r |
| c31 | 20.00 | 424 | 424 | 3.61 | 9.00 | 0.150 | 2780 | 4 guard-band shortfalls |
| c29 | 20.00 | 318 | 637 | 4.46 | 11.00 | 0.156 | 3290 | 2 guard-band shortfalls; catches no_tail_cap, half_filter_r |
| c30 | 20.00 | 318 | 637 | 5.30 | 12.50 | 0.156 | 3699 | misses emi_margin_100mhz; 2 guard-band shortfalls |
| c27 | 20.00 | 318 | 424 | 5.30 | 12.50 | 0.160 | 3499 | misses emi_margin_100mhz; 3 guard-band shortfalls |
| c25 | 20.00 | 318 | 424 | 3.61 | 9.00 | 0.160 | 2680 | misses phase_margin; 3 guard-band shortfalls |
| c26 | 20.00 | 318 | 424 | 4.46 | 11.00 | 0.161 | 3090 | 2 guard-band shortfalls |
| c24 | 16.00 | 424 | 637 | 5.30 | 12.50 | 0.162 | 3754 | misses emi_margin_100mhz; 3 guard-band shortfalls |
| c23 | 16.00 | 424 | 637 | 4.46 | 11.00 | 0.162 | 3345 | 1 guard-band shortfalls; catches no_tail_cap, half_filter_r |
| c21 | 16.00 | 424 | 424 | 5.30 | 12.50 | 0.166 | 3554 | 5 guard-band shortfalls |
| c20 | 16.00 | 424 | 424 | 4.46 | 11.00 | 0.166 | 3145 | 3 guard-band shortfalls |
| c19 | 16.00 | 424 | 424 | 3.61 | 9.00 | 0.166 | 2734 | misses phase_margin; 2 guard-band shortfalls |
| c28 | 20.00 | 318 | 637 | 3.61 | 9.00 | 0.175 | 2880 | misses phase_margin; 3 guard-band shortfalls |
| c22 | 16.00 | 424 | 637 | 3.61 | 9.00 | 0.179 | 2934 | 4 guard-band shortfalls |
| c17 | 16.00 | 318 | 637 | 4.46 | 11.00 | 0.193 | 3245 | 2 guard-band shortfalls |
| c18 | 16.00 | 318 | 637 | 5.30 | 12.50 | 0.193 | 3654 | misses emi_margin_100mhz; 4 guard-band shortfalls |
| c16 | 16.00 | 318 | 637 | 3.61 | 9.00 | 0.193 | 2834 | misses phase_margin; 5 guard-band shortfalls |
| c15 | 16.00 | 318 | 424 | 5.30 | 12.50 | 0.197 | 3454 | misses emi_margin_100mhz; 4 guard-band shortfalls |
| c14 | 16.00 | 318 | 424 | 4.46 | 11.00 | 0.198 | 3045 | misses emi_margin_100mhz; 1 guard-band shortfalls |
| c13 | 16.00 | 318 | 424 | 3.61 | 9.00 | 0.198 | 2634 | misses phase_margin; 4 guard-band shortfalls |
| c12 | 12.00 | 424 | 637 | 5.30 | 12.50 | 0.211 | 3708 | dropped: past the count of 24 candidates |
| c11 | 12.00 | 424 | 637 | 4.46 | 11.00 | 0.211 | 3299 | dropped: past the count of 24 candidates |
| c10 | 12.00 | 424 | 637 | 3.61 | 9.00 | 0.211 | 2888 | dropped: past the count of 24 candidates |
| c09 | 12.00 | 424 | 424 | 5.30 | 12.50 | 0.230 | 3508 | dropped: past the count of 24 candidates |
| c08 | 12.00 | 424 | 424 | 4.46 | 11.00 | 0.231 | 3099 | dropped: past the count of 24 candidates |
| c07 | 12.00 | 424 | 424 | 3.61 | 9.00 | 0.231 | 2688 | dropped: past the count of 24 candidates |
| c04 | 12.00 | 318 | 637 | 3.61 | 9.00 | 0.249 | 2788 | dropped: past the count of 24 candidates |
| c02 | 12.00 | 318 | 424 | 4.46 | 11.00 | 0.256 | 2999 | dropped: past the count of 24 candidates |
| c06 | 12.00 | 318 | 637 | 5.30 | 12.50 | 0.264 | 3608 | dropped: past the count of 24 candidates |
| c05 | 12.00 | 318 | 637 | 4.46 | 11.00 | 0.264 | 3199 | dropped: past the count of 24 candidates |
| c03 | 12.00 | 318 | 424 | 5.30 | 12.50 | 0.273 | 3408 | dropped: past the count of 24 candidates |
| c01 | 12.00 | 318 | 424 | 3.61 | 9.00 | 0.274 | 2588 | dropped: past the count of 24 candidates |

Each cell gives the unity-gain frequency (MHz) and the phase margin (deg) that the tables predict, then those that the loop bench simulated. The last columns give the least loop gain at 1 MHz and the least CMRR at 1 MHz over the sign-off corners.

| candidate | tt | ss_hot | ff_cold | loop gain at 1 MHz (dB) | CMRR at 1 MHz (dB) |
| --- | --- | --- | --- | --- | --- |
| c36 | 6.70 / 65.4 (6.45 / 65.2) | 5.37 / 68.8 (5.14 / 68.8) | 8.68 / 60.5 (8.40 / 59.6) | 8.6 | 43.7 |
| c32 | 7.14 / 61.8 (7.62 / 63.3) | 5.74 / 65.8 (6.11 / 67.4) | 9.20 / 56.3 (9.86 / 57.3) | 10.4 | 45.3 |
| c33 | 7.55 / 66.7 (7.36 / 66.8) | 6.10 / 69.8 (5.90 / 70.2) | 9.68 / 61.8 (9.53 / 61.3) | 8.7 | 43.8 |
| c34 | 6.96 / 57.6 (6.75 / 57.9) | 5.41 / 61.9 (5.23 / 62.2) | 9.34 / 51.8 (9.08 / 51.9) | 12.4 | 44.7 |
| c35 | 7.65 / 64.7 (7.43 / 65.9) | 6.03 / 68.4 (5.83 / 69.9) | 10.11 / 59.2 (9.88 / 60.0) | 10.8 | 44.9 |
| c31 | 7.53 / 59.2 (7.98 / 61.7) | 5.91 / 63.6 (6.24 / 66.1) | 10.00 / 53.1 (10.63 / 55.3) | 12.7 | 44.5 |
| c29 | 6.90 / 62.0 (6.64 / 61.4) | 5.52 / 66.1 (5.29 / 65.7) | 8.95 / 56.5 (8.65 / 55.3) | 10.2 | 45.2 |
| c30 | 7.47 / 63.7 (7.43 / 64.3) | 6.03 / 66.9 (5.96 / 67.7) | 9.59 / 59.0 (9.60 / 58.8) | 8.9 | 45.0 |
| c27 | 7.59 / 64.9 (7.49 / 65.0) | 6.19 / 67.9 (6.06 / 68.4) | 9.65 / 60.2 (9.59 / 59.5) | 8.7 | 43.9 |
| c25 | 6.73 / 59.8 (6.47 / 58.4) | 5.33 / 64.8 (5.10 / 63.4) | 8.84 / 53.3 (8.53 / 51.4) | 11.7 | 44.3 |
| c26 | 7.76 / 64.2 (7.49 / 63.8) | 6.28 / 68.1 (6.03 / 68.1) | 9.93 / 58.7 (9.64 / 57.6) | 10.2 | 45.7 |
| c24 | 7.83 / 66.0 (7.83 / 65.9) | 6.30 / 69.1 (6.25 / 69.4) | 10.08 / 61.2 (10.18 / 60.1) | 8.7 | 44.0 |
| c23 | 7.84 / 64.3 (7.59 / 64.0) | 6.28 / 68.2 (6.05 / 68.3) | 10.16 / 58.9 (9.90 / 57.8) | 10.2 | 45.8 |
| c21 | 7.38 / 66.6 (7.63 / 66.5) | 6.03 / 69.6 (6.16 / 70.1) | 9.42 / 61.7 (9.85 / 60.6) | 8.5 | 46.2 |
| c20 | 6.81 / 65.2 (8.71 / 61.2) | 5.50 / 69.2 (7.02 / 65.2) | 8.80 / 59.2 (11.17 / 55.2) | 10.4 | 45.2 |
| c19 | 7.25 / 61.8 (6.98 / 60.1) | 5.75 / 66.6 (5.50 / 65.2) | 9.52 / 55.3 (9.21 / 53.1) | 11.7 | 44.4 |
| c28 | 7.24 / 58.5 (7.03 / 58.9) | 5.65 / 62.9 (5.47 / 63.2) | 9.67 / 52.6 (9.42 / 52.6) | 12.4 | 44.8 |
| c22 | 8.00 / 62.0 (7.80 / 62.8) | 6.25 / 66.3 (6.06 / 67.2) | 10.68 / 56.0 (10.46 / 56.4) | 12.5 | 45.0 |
| c17 | 7.85 / 62.6 (7.87 / 63.1) | 6.32 / 66.4 (6.29 / 67.2) | 10.11 / 57.2 (10.21 / 56.9) | 10.2 | 45.6 |
| c18 | 7.98 / 64.8 (7.59 / 67.9) | 6.46 / 67.9 (6.07 / 71.6) | 10.22 / 60.1 (9.89 / 61.9) | 8.5 | 46.1 |
| c16 | 7.00 / 60.7 (6.76 / 59.3) | 5.52 / 65.5 (5.30 / 64.3) | 9.24 / 54.3 (8.95 / 52.4) | 11.7 | 44.4 |
| c15 | 7.33 / 66.1 (7.63 / 69.2) | 6.03 / 69.0 (6.17 / 72.4) | 9.28 / 61.3 (9.76 / 63.8) | 6.8 | 45.1 |
| c14 | 7.75 / 64.4 (8.16 / 66.0) | 6.33 / 68.2 (6.59 / 70.2) | 9.87 / 58.8 (10.51 / 59.5) | 10.0 | 44.6 |
| c13 | 6.84 / 62.3 (6.57 / 59.9) | 5.44 / 67.4 (5.20 / 65.3) | 8.98 / 55.4 (8.66 / 52.4) | 11.4 | 44.9 |

Each cell gives the 100 MHz margin in dB, 'at least' where the amplifier did not cross below four times the reference's threshold, and the transients that both searches used. The target is 8 dB at every corner, and a fault is caught where the margin with it falls below 6 dB at one corner or more, as in sign-off.

| candidate | design | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| c36 | clean | at least 12.04 (17) | at least 12.04 (16) | no value: reference at 100 MHz: the last two windows at 2832.6 mV still disagree by more than 2 mV at 4 us (after 29 transients) |
| c32 | clean | at least 12.04 (18) | at least 12.04 (17) | no value: reference at 100 MHz: the last two windows at 2885.3 mV still disagree by more than 2 mV at 4 us (after 36 transients) |
| c33 | clean | at least 12.04 (20) | at least 12.04 (17) | no value: reference: the search needs more than 40 transients (after 40 transients) |
| c34 | clean | at least 12.04 (31) | at least 12.04 (30) | 11.46 (33) |
| c35 | clean | at least 12.04 (31) | at least 12.04 (35) | 11.39 (34) |
| c35 | no_tail_cap | 8.38 (34) | 9.82 (40) | 6.61 (34) |
| c35 | half_filter_r | 7.19 (34) | 8.69 (38) | 5.82 (34) |
| c31 | clean | at least 12.04 (31) | at least 12.04 (31) | 11.18 (33) |
| c29 | clean | at least 12.04 (19) | at least 12.04 (16) | 8.13 (39) |
| c29 | no_tail_cap | at least 12.04 (22) | at least 12.04 (20) | 4.99 (40) |
| c29 | half_filter_r | at least 12.04 (22) | at least 12.04 (19) | 2.66 (39) |
| c30 | clean | at least 12.04 (18) | at least 12.04 (16) | no value: reference: the search needs more than 40 transients (after 40 transients) |
| c27 | clean | at least 12.04 (19) | at least 12.04 (17) | 4.52 (42) |
| c25 | clean | 9.18 (37) | at least 12.04 (19) | 8.54 (34) |
| c26 | clean | at least 12.04 (20) | at least 12.04 (18) | 7.82 (34) |
| c24 | clean | at least 12.04 (20) | at least 12.04 (17) | 5.18 (43) |
| c23 | clean | at least 12.04 (20) | at least 12.04 (17) | 8.20 (34) |
| c23 | no_tail_cap | at least 12.04 (22) | at least 12.04 (20) | 4.72 (35) |
| c23 | half_filter_r | at least 12.04 (23) | at least 12.04 (20) | 2.72 (34) |
| c21 | clean | 7.37 (44) | at least 12.04 (20) | 7.69 (36) |
| c20 | clean | at least 12.04 (21) | at least 12.04 (18) | 7.57 (35) |
| c19 | clean | 9.03 (37) | at least 12.04 (20) | 8.36 (35) |
| c28 | clean | 11.26 (33) | at least 12.04 (30) | 9.55 (32) |
| c22 | clean | 11.42 (32) | at least 12.04 (31) | 9.74 (33) |
| c17 | clean | at least 12.04 (20) | at least 12.04 (18) | 6.40 (34) |
| c18 | clean | no value: reference at 100 MHz: the last two windows at 2506.7 mV still disagree by more than 2 mV at 4 us (after 25 transients) | at least 12.04 (20) | 6.67 (35) |
| c16 | clean | 7.83 (36) | at least 12.04 (19) | 7.25 (34) |
| c15 | clean | no value: reference at 100 MHz: the last two windows at 2346.8 mV still disagree by more than 2 mV at 4 us (after 25 transients) | at least 12.04 (21) | 6.11 (36) |
| c14 | clean | at least 12.04 (22) | at least 12.04 (19) | 5.92 (36) |
| c13 | clean | 8.31 (33) | at least 12.04 (22) | 7.21 (33) |

Step 8 kept c23: no candidate holds every row with its guard band; the best standing.
Its tail-node capacitors buy +3.47 dB at ff_cold of 100 MHz margin (clean less no_tail_cap). At tt, ss_hot both margins are bounds, so the bench does not resolve what they buy.

## Perturbation with the sizing held

'hodemir perturb --kit sky130 --patch tests/faults/ct2_to_vss.patch' netlisted the present sizing twice, clean and with tests/faults/ct2_to_vss.patch applied to a copy of the package, each with the tail estimate, and ran the 100 MHz EMI bench against the clean reference and the rejection bench at every sign-off corner on the schematic. The patch: the tail-node capacitor CT2 runs from inn_f to vss instead of the tail, in the amplifier's schematic and layout.

| design | margin at tt (dB) | margin at ss_hot (dB) | margin at ff_cold (dB) | CMRR at tt (dB) | CMRR at ss_hot (dB) | CMRR at ff_cold (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| clean | at least 12.04 (20) | at least 12.04 (17) | 8.20 (34) | 51.1 | 45.8 | 54.1 |
| ct2_to_vss | at least 12.04 (21) | at least 12.04 (19) | 7.90 (34) | 23.8 | 21.4 | 26.7 |

Each margin cell gives the margin and, in parentheses, the transients that both searches used.

The clean design over ct2_to_vss: no resolved margin at tt (both bounds), +27.2 dB of CMRR at tt, no resolved margin at ss_hot (both bounds), +24.4 dB of CMRR at ss_hot, +0.30 dB of margin at ff_cold, +27.4 dB of CMRR at ff_cold.

## Predicted figures of the reference

| figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| DC gain (dB) | 90.5 | 89.3 | 90.8 |
| unity-gain frequency (MHz) | 35.30 | 30.99 | 42.08 |
| phase margin (deg) | 75.3 | 74.5 | 74.4 |
| supply current (uA) | 124.2 | 123.1 | 124.5 |
| window low edge (V) | 0.160 | 0.176 | 0.132 |
| window high edge (V) | 0.780 | 0.685 | 0.861 |
| saturation window low edge (V) | 0.288 | 0.343 | 0.220 |
| saturation window high edge (V) | 0.619 | 0.503 | 0.722 |
| MN6 saturation margin at the window target's low end (mV) | 68 | 75 | 53 |
| MN6C saturation margin at the window target's low end (mV) | 91 | 38 | 157 |
| load natural frequency, or mirror pole of a plain load (MHz) | 114.9 | 97.2 | 134.0 |
| load damping | n/a | n/a | n/a |
| systematic offset (mV) | 1.73 | 1.94 | 1.53 |
| random offset, 1 sigma (mV) | 1.25 | 1.25 | 1.21 |
| \|systematic\| + 3 sigma (mV) | 5.48 | 5.68 | 5.16 |
| second pole (MHz) | 17.7 | 15.8 | 20.5 |
| zero of RZ and CC (MHz) | 2.3 | 1.7 | 3.3 |
| 3 dB corner of the filters in the loop (MHz) | n/a | n/a | n/a |


## Tail capacitance of the drawn pair

Sign-off's extraction of input_pair (`signoff extract`) puts this capacitance from the tail to vss. Most of it is the pair's n-well, which sits on the tail. The n-well figure is its drawn area times the area capacitance of the kit's extraction rules, so the rest is wiring. The pair's junctions add nothing here, because the sources and the n-well are both the tail, and the drain junctions tie da and db to the tail, not to vss. The sizing's benches carry the estimate of 102.7 fF from the tail to vss as an include of their own, worked from the drawn pair (its n-well, the edge of its n-tap ring and its tail wiring), while the tables' loop takes the tail as following the filtered inputs.

| figure | extracted input_pair | the sizing |
| --- | --- | --- |
| tail to vss | 94.1 fF | 102.7 fF (estimate) |
| n-well of the pair | 88.2 fF (735.2 um2) | 88.2 fF (735.3 um2) |
| tail to vss in the extracted emi_opamp (sign-off's netlist) | 98.5 fF | 102.7 fF (estimate) |
| tail-node capacitors CT1, CT2 (tail to the filtered inputs) | | 637 fF, 637 fF |

## Slow and cold crossing on the extracted netlist

The window, loop, load and step benches ran once at slow_cold (ss, the lowest temperature and supply of the limits file) on sign-off's extracted netlist, outside CI. The crossing is not a sign-off corner, so a row that misses here is listed in signoff/pending and not sized for.

| figure | extracted | specification | holds |
| --- | --- | --- | --- |
| window low edge (V) | 0.252 | at most 0.380 | yes |
| window high edge (V) | 0.947 | at least 0.620 | yes |
| DC gain (dB) | 110.8 | at least 65 | yes |
| unity-gain frequency (MHz) | 3.39 | at least 5 | no |
| phase margin (deg) | 73.2 | at least 55 | yes |
| load damping | 1.07 | 0.7 to 1.4 | yes |
| load natural frequency (MHz) | 25.5 | none | yes |
| step overshoot (%) | 0.0 | none | yes |
| step ringing (mV) | 0.000 | at most 1 | yes |

## Offset Monte Carlo, extracted against schematic

Sign-off ran the offset bench with mismatch at each seed on the extracted netlist, and 'hodemir extracted' ran the same seeds and models on xschem's netlist. The extracted netlist numbers its devices otherwise, so one seed does not give a device the same mismatch in both, and only the statistics compare. Worst is the mean plus or minus 3 sigma (sample sigma), signed, as sign-off holds it to 8 mV.

| corner | netlist | mean (mV) | sigma (mV) | worst (mV) |
| --- | --- | --- | --- | --- |
| tt | extracted | -1.256 | 1.483 | -5.704 |
| tt | schematic | -1.411 | 1.256 | -5.179 |
| ss_hot | extracted | -1.403 | 1.479 | -5.842 |
| ss_hot | schematic | -1.550 | 1.253 | -5.310 |
| ff_cold | extracted | -1.145 | 1.433 | -5.442 |
| ff_cold | schematic | -1.313 | 1.209 | -4.941 |

At tt the layout's share (extracted less schematic) is +0.155 mV in the mean, +0.227 mV in sigma and +0.525 mV in the magnitude of the worst.

At ss_hot the layout's share (extracted less schematic) is +0.147 mV in the mean, +0.226 mV in sigma and +0.532 mV in the magnitude of the worst.

At ff_cold the layout's share (extracted less schematic) is +0.169 mV in the mean, +0.223 mV in sigma and +0.502 mV in the magnitude of the worst.

## Rounds

- round 1: UGF scale 1.000, p2 scale 1.000, wn scale 1.000, pair gm/ID 15, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: input offset 8.10 mV misses 6.50 mV by 1.60 mV; tt: load natural frequency 32.06 MHz is below 6 times the unity-gain frequency (48.86 MHz); ss_hot: input offset 8.38 mV misses 6.50 mV by 1.88 mV; ss_hot: load natural frequency 24.28 MHz is below 6 times the unity-gain frequency (38.97 MHz); ff_cold: phase margin 55.69 deg misses 60.00 deg by 4.31 deg; ff_cold: input offset 7.65 mV misses 6.50 mV by 1.15 mV; ff_cold: load natural frequency 42.59 MHz is below 6 times the unity-gain frequency (64.42 MHz); slow_cold: window high edge 0.496 V is 124 mV below 0.620 V
- round 2: UGF scale 0.942, p2 scale 1.100, wn scale 1.300, pair gm/ID 15, MP1 L = 1.5, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: input offset 6.79 mV misses 6.50 mV by 0.29 mV; tt: load natural frequency 39.54 MHz is below 6 times the unity-gain frequency (44.59 MHz); ss_hot: unity-gain frequency 5.93 MHz misses 6.00 MHz by 0.07 MHz; ss_hot: input offset 7.02 mV misses 6.50 mV by 0.52 mV; ss_hot: load natural frequency 30.17 MHz is below 6 times the unity-gain frequency (35.57 MHz); ff_cold: phase margin 57.88 deg misses 60.00 deg by 2.12 deg; ff_cold: load natural frequency 51.94 MHz is below 6 times the unity-gain frequency (58.45 MHz); slow_cold: window high edge 0.489 V is 131 mV below 0.620 V
- round 3: UGF scale 0.973, p2 scale 1.210, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; ss_hot: unity-gain frequency 5.71 MHz misses 6.00 MHz by 0.29 MHz; ff_cold: phase margin 58.83 deg misses 60.00 deg by 1.17 deg; slow_cold: window high edge 0.484 V is 136 mV below 0.620 V
- round 4: UGF scale 1.042, p2 scale 1.331, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; ff_cold: phase margin 58.87 deg misses 60.00 deg by 1.13 deg; slow_cold: window high edge 0.481 V is 139 mV below 0.620 V
- round 5: UGF scale 1.042, p2 scale 1.464, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: supply current 133.39 uA misses 130.00 uA by 3.39 uA; ss_hot: supply current 131.99 uA misses 130.00 uA by 1.99 uA; ff_cold: supply current 134.35 uA misses 130.00 uA by 4.35 uA; slow_cold: window high edge 0.481 V is 139 mV below 0.620 V
- round 6: UGF scale 1.042, p2 scale 1.318, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; ff_cold: phase margin 58.87 deg misses 60.00 deg by 1.13 deg; slow_cold: window high edge 0.481 V is 139 mV below 0.620 V
- round 7: UGF scale 1.042, p2 scale 1.449, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: supply current 131.72 uA misses 130.00 uA by 1.72 uA; ss_hot: supply current 130.31 uA misses 130.00 uA by 0.31 uA; ff_cold: phase margin 59.81 deg misses 60.00 deg by 0.19 deg; ff_cold: supply current 132.67 uA misses 130.00 uA by 2.67 uA; slow_cold: window high edge 0.481 V is 139 mV below 0.620 V
- no adjustment is left for the remaining shortfalls
- round 1: UGF scale 1.042, p2 scale 1.464, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: supply current 133.39 uA misses 130.00 uA by 3.39 uA; ss_hot: supply current 131.99 uA misses 130.00 uA by 1.99 uA; ff_cold: supply current 134.35 uA misses 130.00 uA by 4.35 uA; slow_cold: window high edge 0.481 V is 139 mV below 0.620 V
- simulation round 1: UGF scale 1.042, p2 scale 1.331, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; ff_cold: phase margin 57.75 deg misses 60.00 deg by 2.25 deg
- simulation round 2: UGF scale 1.042, p2 scale 1.464, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: supply current 133.41 uA misses 130.00 uA by 3.41 uA; ss_hot: supply current 132.34 uA misses 130.00 uA by 2.34 uA; ff_cold: phase margin 59.31 deg misses 60.00 deg by 0.69 deg; ff_cold: supply current 134.22 uA misses 130.00 uA by 4.22 uA
- no adjustment is left for the remaining simulated shortfalls

## Notes

- the cascode bias reaches casc = 0.941 V against 0.982 V at the typical corner
