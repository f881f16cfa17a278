<!-- Written by 'hodemir size --kit sg13g2' from designs/opamp_sg13g2.toml, the limits file and the lookup tables, and again by 'hodemir report --kit sg13g2' with the extracted cells and doc/extracted_sg13g2.json. Do not edit. -->

# Sizing of the SG13G2 amplifier

This report gives the sizing of the amplifier and its reference. The predicted figures per corner come from the lookup tables at each corner, with the currents that the mirrors set from the 5 uA reference. The simulated figures come from the benches in benches/, run with ngspice on the schematic that xschem netlists (step 9 of the sizing); they are schematic figures, without layout parasitics. Step 9 runs the offset bench without mismatch, so its \|systematic\| + 3 sigma takes the tables' sigma, and sign-off's Monte Carlo measures the whole. The filter and tail-node capacitors keep the values of the design file, and steps 1 and 2 set CC and RZ, because no immunity file of step 8 exists for this kit.

MN1 and MN4 carry matched cascodes (MN1C and MN4C) on the cascode bias node, so that both drains sit within a few millivolts of each other at every corner. Without them, and with the MN4 count that serves it best (4 against MN1's 4), the tables give -7.1, -7.1, -7.2, -10.3 mV of systematic offset at the four corners of the table below, a spread of 3.3 mV. One step of MN4 (two fingers) moves the ratio by 50 %.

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
| input window | 0.330 V to 0.570 V |
| load natural frequency | at least 6 times the unity-gain frequency |
| load damping | 0.7 to 1.4 |

## Shortfalls

Every target holds at every sign-off corner, and the window target holds at the slow and cold crossing too.

## Saturation window

The window target is held by the follower's output error, as the window bench measures it. The tables show that a device of the signal path (MP1, MP2, MPT, MN6, MN6C or MP7, or the load's cascodes) leaves saturation inside the target at these corners, where the DC error stays small because the loop gain is still large but the tail current and the bandwidth fall:

- tt: the devices stay saturated from 0.347 V to 0.658 V only
- ss_hot: a device of the signal path is out of saturation at vcm
- slow_cold: the devices stay saturated from 0.361 V to 0.488 V only

## Slow and cold crossing

Every row of the specification holds at the crossing of the slow process, the lowest temperature and the lowest supply.

## Amplifier

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 12 | 60 | 2 | 17.64 | 8.75 | moderate |
| MP2 | pair, non-inverting input (node C) | 12 | 60 | 2 | 17.82 | 8.66 | moderate |
| MPT | tail source | 7 | 35 | 1 | 14.73 | 17.41 | moderate |
| MPB | bias diode | 2 | 10 | 1 | 14.73 | 5.00 | moderate |
| MPC | cascode-bias mirror | 3 | 15 | 1 | 14.74 | 7.65 | moderate |
| MP7 | second-stage load | 54 | 270 | 2 | 14.34 | 74.88 | moderate |
| MN1 | load input | 4 | 20 | 1.5 | 20.36 | 8.75 | weak |
| MN4 | load output | 4 | 20 | 1.5 | 20.39 | 8.66 | weak |
| MN1C | cascode of MN1 | 2 | 10 | 0.25 | 23.79 | 8.75 | weak |
| MN4C | cascode of MN4 | 2 | 10 | 0.25 | 23.62 | 8.66 | weak |
| MN2 | load follower | 3 | 15 | 0.5 | 24.76 | 9.24 | weak |
| MN3 | load diode on node B | 4 | 20 | 1.5 | 20.11 | 9.24 | weak |
| MN6 | second stage | 7 | 35 | 1 | 14.02 | 74.88 | moderate |
| MN6C | second-stage cascode | 21 | 105 | 1 | 19.81 | 74.88 | moderate |
| MNC | cascode-bias diode | 1 | 5 | 2 | 12.57 | 7.65 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 10 | 4.47 | 7.65 | triode |

| passive | value | made of |
| --- | --- | --- |
| C1 | 536 fF | 14 MIM units of 5 x 5 um (2 x 7) |
| C2 | 153 fF | 4 MIM units of 5 x 5 um (2 x 2) |
| CC | 3064 fF | 80 MIM units of 5 x 5 um (2 x 40) |
| CF1 | 230 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CF2 | 230 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CT1 | 230 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CT2 | 230 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| RF1 | 4.00 kOhm | 1 rppd segments of 1 x 15.295 um |
| RF2 | 4.00 kOhm | 1 rppd segments of 1 x 15.295 um |
| RZ | 5.60 kOhm | 2 rppd segments of 1 x 10.625 um |

## Reference

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 16 | 80 | 2 | 17.07 | 13.30 | moderate |
| MP2 | pair, non-inverting input (node C) | 16 | 80 | 2 | 16.75 | 14.02 | moderate |
| MPT | tail source | 11 | 55 | 1 | 14.73 | 27.32 | moderate |
| MPB | bias diode | 2 | 10 | 1 | 14.73 | 5.00 | moderate |
| MPC | cascode-bias mirror | 3 | 15 | 1 | 14.74 | 7.65 | moderate |
| MP7 | second-stage load | 54 | 270 | 2 | 14.34 | 74.87 | moderate |
| MN1 | load input | 5 | 25 | 1.5 | 19.37 | 13.30 | moderate |
| MN4 | load output | 5 | 25 | 1.5 | 19.11 | 14.02 | moderate |
| MN6 | second stage | 7 | 35 | 1 | 14.02 | 74.87 | moderate |
| MN6C | second-stage cascode | 21 | 105 | 1 | 19.81 | 74.87 | moderate |
| MNC | cascode-bias diode | 1 | 5 | 2 | 12.57 | 7.65 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 10 | 4.47 | 7.65 | triode |

| passive | value | made of |
| --- | --- | --- |
| CC | 4596 fF | 120 MIM units of 5 x 5 um (2 x 60) |
| RZ | 5.60 kOhm | 2 rppd segments of 1 x 10.625 um |

## Predicted figures of the amplifier

| figure | tt | ss_hot | ff_cold | slow_cold |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 90.0 | 85.2 | 92.3 | 90.3 |
| unity-gain frequency (MHz) | 8.14 | 6.33 | 11.07 | 9.96 |
| phase margin (deg) | 68.7 | 70.7 | 65.6 | 70.1 |
| supply current (uA) | 114.2 | 111.5 | 118.1 | 114.2 |
| window low edge (V) | 0.211 | 0.248 | 0.220 | 0.317 |
| window high edge (V) | 0.866 | 0.736 | 0.997 | 0.744 |
| saturation window low edge (V) | 0.347 | n/a | 0.280 | 0.361 |
| saturation window high edge (V) | 0.658 | n/a | 0.824 | 0.488 |
| MN6 saturation margin at the window target's low end (mV) | 64 | 71 | 50 | 36 |
| MN6C saturation margin at the window target's low end (mV) | -16 | -72 | 50 | 58 |
| load natural frequency, or mirror pole of a plain load (MHz) | 50.2 | 39.4 | 66.8 | 61.4 |
| load damping | 1.07 | 1.10 | 1.03 | 1.12 |
| systematic offset (mV) | -1.45 | -1.49 | -1.57 | -2.82 |
| random offset, 1 sigma (mV) | 1.19 | 1.14 | 1.24 | 1.22 |
| \|systematic\| + 3 sigma (mV) | 5.01 | 4.92 | 5.28 | 6.48 |
| second pole (MHz) | 14.4 | 11.9 | 17.9 | 17.3 |
| zero of RZ and CC (MHz) | 11.2 | 9.4 | 13.5 | 10.9 |
| 3 dB corner of the filters in the loop (MHz) | 37.1 | 33.5 | 40.6 | 36.4 |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. The sizing holds only the window there and lists the rows that it misses.

## Simulated figures of the amplifier's schematic

| figure | tt | ss_hot | ff_cold | slow_cold |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 90.0 | 85.8 | 92.5 | 90.5 |
| unity-gain frequency (MHz) | 7.91 | 6.09 | 10.87 | 9.50 |
| phase margin (deg) | 64.8 | 67.3 | 61.1 | 67.0 |
| supply current (uA) | 114.2 | 111.5 | 118.1 | 114.2 |
| window low edge (V) | 0.203 | 0.210 | 0.213 | 0.312 |
| window high edge (V) | 1.009 | 0.862 | 1.159 | 0.888 |
| load natural frequency, or mirror pole of a plain load (MHz) | 51.9 | 40.7 | 67.7 | 63.9 |
| load damping | 0.99 | 1.05 | 0.90 | 1.03 |
| systematic offset (mV) | -1.45 | -1.48 | -1.54 | -2.76 |
| \|systematic\| + 3 sigma (mV) | 5.01 | 4.91 | 5.25 | 6.42 |
| step overshoot (%) | 2.4 | 0.4 | 6.5 | 0.9 |
| step ringing (mV) | 0.000 | 0.000 | 0.000 | 0.000 |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. The sizing holds only the window there and lists the rows that it misses.

## Predicted against simulated at tt

| figure | predicted | simulated | tolerance | within |
| --- | --- | --- | --- | --- |
| DC gain | 90.02 | 90.03 | 3 dB | yes |
| unity-gain frequency | 8.142 | 7.913 | 20 % | yes |
| phase margin | 68.67 | 64.85 | 8 deg | yes |
| systematic offset | -1.454 | -1.45 | 1 mV | yes |
| supply current | 114.18 | 114.18 | 2 % | yes |
| load natural frequency | 50.2 | 51.92 | 20 % | yes |
| load damping | 1.069 | 0.995 | 20 % | yes |

## Immunity split by hand

Sizing step 8 is not built, so the filter and tail-node capacitors are chosen by hand. 'hodemir split --kit sg13g2' ran each attempt of designs/split_sg13g2.toml: it sized the amplifier with the attempt's choices (step 9 without its EMI benches), planted each fault of the sign-off configuration in a copy of the package, and ran the EMI bench at 100 MHz at every sign-off corner on the schematic, against the attempt's own reference. The bench allowed a design 40 transients, against the EMI method's 20 that sign-off keeps. A cell gives the margin in dB, 'at least' where the amplifier did not cross below its ceiling, and 'no value' with the bench's reason where a search failed. The worst column is the least margin measured. The target is 8 dB clean at every corner. As in sign-off, the faults are judged only where the clean design holds 6 dB at every corner, and a fault is caught where its margin is at least 1 dB below 6 dB at one corner or more.

| attempt | design | tt | ss_hot | ff_cold | worst |
| --- | --- | --- | --- | --- | --- |
| design file | clean | -2.25 | -1.26 | -7.23 | -7.23 (ff_cold) |
| design file | no_tail_cap | -0.70 | -0.70 | -5.38 | -5.38 (ff_cold) |
| design file | half_filter_r | -1.84 | -3.28 | -5.15 | -5.15 (ff_cold) |
| RF doubled | clean | 0.55 | 2.34 | no value: reference at 100 MHz: the last two windows at 2237.6 mV still disagree by more than 2 mV at 4 us (after 28 transients) | 0.55 (tt) |
| RF doubled | no_tail_cap | -0.53 | 0.08 | no value: reference at 100 MHz: the last two windows at 2237.6 mV still disagree by more than 2 mV at 4 us (after 28 transients) | -0.53 (tt) |
| RF doubled | half_filter_r | -3.83 | -0.98 | no value: reference at 100 MHz: the last two windows at 2237.6 mV still disagree by more than 2 mV at 4 us (after 28 transients) | -3.83 (tt) |
| RF four times | clean | no value: reference at 100 MHz: the last two windows at 2509.7 mV still disagree by more than 2 mV at 4 us (after 32 transients) | 6.65 | no value: reference at 100 MHz: the last two windows at 2461.5 mV still disagree by more than 2 mV at 4 us (after 25 transients) | 6.65 (ss_hot) |
| RF four times | no_tail_cap | no value: reference at 100 MHz: the last two windows at 2509.7 mV still disagree by more than 2 mV at 4 us (after 32 transients) | 7.73 | no value: reference at 100 MHz: the last two windows at 2461.5 mV still disagree by more than 2 mV at 4 us (after 25 transients) | 7.73 (ss_hot) |
| RF four times | half_filter_r | no value: reference at 100 MHz: the last two windows at 2509.7 mV still disagree by more than 2 mV at 4 us (after 32 transients) | no value: emi_opamp at 100 MHz: the last two windows at 3000.5 mV still disagree by more than 2 mV at 4 us (after 11 transients) | no value: reference at 100 MHz: the last two windows at 2461.5 mV still disagree by more than 2 mV at 4 us (after 25 transients) | none |
| short pair, RF four times | clean | at least 12.04 | at least 12.04 | 11.36 | 11.36 (ff_cold) |
| short pair, RF four times | no_tail_cap | at least 12.04 | at least 12.04 | 10.61 | 10.61 (ff_cold) |
| short pair, RF four times | half_filter_r | 7.49 | 7.91 | 5.73 | 5.73 (ff_cold) |

- design file (RF 4 kOhm with 6 CF and 6 CT units of 38 fF, as the design file holds them): the least clean margin measured is -7.23 dB at ff_cold, short of 8 dB; the faults are not judged, because the clean design does not hold 6 dB at every corner; sizing shortfalls: none
- RF doubled (the filter resistors doubled, the capacitors kept): the least clean margin measured is 0.55 dB at tt, short of 8 dB, with no value at ff_cold; the faults are not judged, because the clean design does not hold 6 dB at every corner; sizing shortfalls: tt: phase margin 56.95 deg misses 60.00 deg by 3.05 deg; ss_hot: unity-gain frequency 5.84 MHz misses 6.00 MHz by 0.16 MHz; ff_cold: phase margin 52.67 deg misses 60.00 deg by 7.33 deg
- RF four times (the filter resistors four times the design file's, the capacitors kept): the least clean margin measured is 6.65 dB at ss_hot, short of 8 dB, with no value at tt, ff_cold; the faults are not judged, because the clean design does not hold 6 dB at every corner; sizing shortfalls: tt: unity-gain frequency 5.54 MHz misses 6.00 MHz by 0.46 MHz; tt: phase margin 53.13 deg misses 60.00 deg by 6.87 deg; tt: load natural frequency 32.44 MHz is below 6 times the unity-gain frequency (33.24 MHz); ss_hot: unity-gain frequency 4.37 MHz misses 6.00 MHz by 1.63 MHz; ss_hot: phase margin 55.49 deg misses 60.00 deg by 4.51 deg; ss_hot: load natural frequency 24.93 MHz is below 6 times the unity-gain frequency (26.23 MHz); ff_cold: phase margin 50.06 deg misses 60.00 deg by 9.94 deg; ff_cold: load natural frequency 43.47 MHz is below 6 times the unity-gain frequency (43.75 MHz)
- short pair, RF four times (the pair at 1 um first, so that its smaller gate lifts the filter's pole in the loop, with RF four times): the least clean margin measured is 11.36 dB at ff_cold, which reaches 8 dB; caught no fault, not caught no_tail_cap, half_filter_r; sizing shortfalls: tt: input offset 6.53 mV misses 6.50 mV by 0.03 mV; tt: load natural frequency 31.71 MHz is below 6 times the unity-gain frequency (36.03 MHz); ss_hot: unity-gain frequency 4.65 MHz misses 6.00 MHz by 1.35 MHz; ss_hot: load natural frequency 24.30 MHz is below 6 times the unity-gain frequency (27.92 MHz); ff_cold: input offset 6.92 mV misses 6.50 mV by 0.42 mV; ff_cold: load natural frequency 42.42 MHz is below 6 times the unity-gain frequency (48.88 MHz)

## Predicted figures of the reference

| figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| DC gain (dB) | 74.0 | 70.5 | 76.2 |
| unity-gain frequency (MHz) | 11.61 | 8.81 | 16.47 |
| phase margin (deg) | 96.0 | 97.6 | 93.1 |
| supply current (uA) | 114.8 | 112.4 | 118.3 |
| window low edge (V) | 0.195 | 0.237 | 0.152 |
| window high edge (V) | 0.856 | 0.725 | 0.989 |
| saturation window low edge (V) | 0.342 | n/a | 0.275 |
| saturation window high edge (V) | 0.647 | n/a | 0.813 |
| MN6 saturation margin at the window target's low end (mV) | 65 | 73 | 50 |
| MN6C saturation margin at the window target's low end (mV) | -11 | -67 | 55 |
| load natural frequency, or mirror pole of a plain load (MHz) | 81.4 | 68.2 | 99.5 |
| load damping | n/a | n/a | n/a |
| systematic offset (mV) | 3.38 | 4.14 | 2.69 |
| random offset, 1 sigma (mV) | 1.06 | 1.01 | 1.11 |
| \|systematic\| + 3 sigma (mV) | 6.55 | 7.18 | 6.03 |
| second pole (MHz) | 14.7 | 12.2 | 18.4 |
| zero of RZ and CC (MHz) | 7.5 | 6.2 | 9.0 |
| 3 dB corner of the filters in the loop (MHz) | n/a | n/a | n/a |


## Tail capacitance of the drawn pair

No extraction was given to this report. Run 'make report' after the layout to add it.

## Rounds

- round 1: UGF scale 1.000, p2 scale 1.000, wn scale 1.000, pair gm/ID 17, MP1 L = 2, MN1 L = 1.5, MN6 L = 1, MP7 L = 2; tt: load natural frequency 32.13 MHz is below 6 times the unity-gain frequency (39.40 MHz); ss_hot: unity-gain frequency 5.08 MHz misses 6.00 MHz by 0.92 MHz; ss_hot: load natural frequency 24.78 MHz is below 6 times the unity-gain frequency (30.49 MHz); ff_cold: load natural frequency 43.73 MHz is below 6 times the unity-gain frequency (53.90 MHz)
- round 2: UGF scale 1.204, p2 scale 1.000, wn scale 1.257, pair gm/ID 17, MP1 L = 2, MN1 L = 1.5, MN6 L = 1, MP7 L = 2; ss_hot: unity-gain frequency 5.66 MHz misses 6.00 MHz by 0.34 MHz
- round 3: UGF scale 1.302, p2 scale 1.000, wn scale 1.257, pair gm/ID 17, MP1 L = 2, MN1 L = 1.5, MN6 L = 1, MP7 L = 2; ff_cold: supply current 132.48 uA misses 130.00 uA by 2.48 uA; ff_cold: load natural frequency 66.80 MHz is below 6 times the unity-gain frequency (67.34 MHz)
- round 4: UGF scale 1.243, p2 scale 0.900, wn scale 1.293, pair gm/ID 17, MP1 L = 2, MN1 L = 1.5, MN6 L = 1, MP7 L = 2; every target holds
- simulation round 1: UGF scale 1.243, p2 scale 0.900, wn scale 1.293, pair gm/ID 17, MP1 L = 2, MN1 L = 1.5, MN6 L = 1, MP7 L = 2; every target holds
