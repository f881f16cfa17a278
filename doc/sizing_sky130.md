<!-- Written by 'hodemir size --kit sky130' from designs/opamp_sky130.toml, the limits file and the lookup tables, and again by 'hodemir report --kit sky130' with the extracted cells and doc/extracted_sky130.json. Do not edit. -->

# Sizing of the SKY130 amplifier

This report gives the sizing of the amplifier and its reference. The predicted figures per corner come from the lookup tables at each corner, with the currents that the mirrors set from the 5 uA reference. The simulated figures come from the benches in benches/, run with ngspice on the schematic that xschem netlists (step 9 of the sizing); they are schematic figures, without layout parasitics. Step 9 runs the offset bench without mismatch, so its \|systematic\| + 3 sigma takes the tables' sigma, and sign-off's Monte Carlo measures the whole. The filter and tail-node capacitors keep the values of the design file, because the immunity sizing does not exist yet.

MN1 and MN4 carry matched cascodes (MN1C and MN4C) on the cascode bias node, so that both drains sit within a few millivolts of each other at every corner. Without them, and with the MN4 count that serves it best (8 against MN1's 8), the tables give -6.7, -6.1, -7.4, -5.8 mV of systematic offset at the four corners of the table below, a spread of 1.6 mV. One step of MN4 (two fingers) moves the ratio by 25 %.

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

- ss_hot: the devices stay saturated from 0.350 V to 0.515 V only
- slow_cold: a device of the signal path is out of saturation at vcm

## Slow and cold crossing

At the crossing of the slow process, the lowest temperature and the lowest supply, these rows of the specification are missed. The crossing is not a sign-off corner, so the sizing lists them and does not size for them:

- slow_cold: unity-gain frequency 4.297 MHz misses the specification's 5 MHz

## Amplifier

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 16 | 80 | 2 | 15.48 | 9.66 | moderate |
| MP2 | pair, non-inverting input (node C) | 16 | 80 | 2 | 15.53 | 9.65 | moderate |
| MPT | tail source | 12 | 60 | 1 | 14.44 | 19.31 | moderate |
| MPB | bias diode | 3 | 15 | 1 | 14.46 | 5.00 | moderate |
| MPC | cascode-bias mirror | 6 | 30 | 1 | 14.46 | 9.94 | moderate |
| MP7 | second-stage load | 47 | 235 | 1 | 14.45 | 78.84 | moderate |
| MN1 | load input | 8 | 40 | 0.5 | 21.93 | 9.66 | weak |
| MN4 | load output | 8 | 40 | 0.5 | 21.93 | 9.65 | weak |
| MN1C | cascode of MN1 | 2 | 10 | 0.5 | 19.18 | 9.66 | moderate |
| MN4C | cascode of MN4 | 2 | 10 | 0.5 | 19.17 | 9.65 | moderate |
| MN2 | load follower | 24 | 120 | 0.5 | 24.2 | 10.45 | weak |
| MN3 | load diode on node B | 8 | 40 | 0.5 | 21.82 | 10.45 | weak |
| MN6 | second stage | 7 | 35 | 0.5 | 15.62 | 78.84 | moderate |
| MN6C | second-stage cascode | 5 | 25 | 0.5 | 14.4 | 78.84 | moderate |
| MNC | cascode-bias diode | 2 | 10 | 2 | 14.53 | 9.94 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 8 | 3.47 | 9.94 | triode |

| passive | value | made of |
| --- | --- | --- |
| C1 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| C2 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| CC | 3077 fF | 58 MIM units of 5 x 5 um (2 x 29) |
| CF1 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CF2 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CT1 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CT2 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| RF1 | 4.00 kOhm | 1 res_high_po segments of 1.41 x 16.16 um |
| RF2 | 4.00 kOhm | 1 res_high_po segments of 1.41 x 16.16 um |
| RZ | 5.21 kOhm | 2 res_high_po segments of 1.41 x 10.105 um |

## Reference

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 20 | 100 | 2 | 15.05 | 14.29 | moderate |
| MP2 | pair, non-inverting input (node C) | 20 | 100 | 2 | 14.98 | 14.63 | moderate |
| MPT | tail source | 18 | 90 | 1 | 14.43 | 28.92 | moderate |
| MPB | bias diode | 3 | 15 | 1 | 14.46 | 5.00 | moderate |
| MPC | cascode-bias mirror | 6 | 30 | 1 | 14.46 | 9.94 | moderate |
| MP7 | second-stage load | 47 | 235 | 1 | 14.45 | 78.84 | moderate |
| MN1 | load input | 13 | 65 | 0.5 | 22.06 | 14.29 | weak |
| MN4 | load output | 13 | 65 | 0.5 | 22.01 | 14.63 | weak |
| MN6 | second stage | 7 | 35 | 0.5 | 15.62 | 78.84 | moderate |
| MN6C | second-stage cascode | 5 | 25 | 0.5 | 14.41 | 78.84 | moderate |
| MNC | cascode-bias diode | 2 | 10 | 2 | 14.53 | 9.94 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 8 | 3.47 | 9.94 | triode |

| passive | value | made of |
| --- | --- | --- |
| CC | 4668 fF | 88 MIM units of 5 x 5 um (2 x 44) |
| RZ | 5.21 kOhm | 2 res_high_po segments of 1.41 x 10.105 um |

## Predicted figures of the amplifier

| figure | tt | ss_hot | ff_cold | slow_cold |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 109.2 | 106.0 | 111.6 | 111.2 |
| unity-gain frequency (MHz) | 8.01 | 6.17 | 10.93 | 4.09 |
| phase margin (deg) | 73.3 | 78.8 | 66.2 | 78.6 |
| supply current (uA) | 123.5 | 122.4 | 124.4 | 104.6 |
| window low edge (V) | 0.244 | 0.272 | 0.218 | 0.274 |
| window high edge (V) | 0.789 | 0.697 | 0.868 | 0.487 |
| saturation window low edge (V) | 0.295 | 0.350 | 0.232 | n/a |
| saturation window high edge (V) | 0.629 | 0.515 | 0.731 | n/a |
| MN6 saturation margin at the window target's low end (mV) | 78 | 87 | 62 | 60 |
| MN6C saturation margin at the window target's low end (mV) | 85 | 31 | 151 | 151 |
| load natural frequency, or mirror pole of a plain load (MHz) | 46.5 | 35.8 | 60.2 | 22.7 |
| load damping | 1.08 | 1.07 | 1.10 | 1.09 |
| systematic offset (mV) | -1.25 | -1.43 | -1.11 | -1.02 |
| random offset, 1 sigma (mV) | 1.64 | 1.64 | 1.57 | 1.49 |
| \|systematic\| + 3 sigma (mV) | 6.16 | 6.33 | 5.83 | 5.50 |
| second pole (MHz) | 18.2 | 16.3 | 21.0 | 20.5 |
| zero of RZ and CC (MHz) | 11.8 | 8.6 | 16.6 | 11.9 |
| 3 dB corner of the filters in the loop (MHz) | 31.4 | 25.6 | 38.9 | 32.9 |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. The sizing holds only the window there and lists the rows that it misses.

## Simulated figures of the amplifier's schematic

| figure | tt | ss_hot | ff_cold | slow_cold |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 109.4 | 106.2 | 108.6 | 111.3 |
| unity-gain frequency (MHz) | 7.91 | 6.06 | 10.79 | 4.30 |
| phase margin (deg) | 69.1 | 75.1 | 61.1 | 68.8 |
| supply current (uA) | 123.6 | 122.7 | 124.2 | 105.7 |
| window low edge (V) | 0.236 | 0.268 | 0.212 | 0.265 |
| window high edge (V) | 1.306 | 1.183 | 1.361 | 0.986 |
| load natural frequency, or mirror pole of a plain load (MHz) | 54.0 | 41.5 | 70.0 | 28.4 |
| load damping | 1.08 | 1.08 | 1.08 | 1.10 |
| systematic offset (mV) | -1.24 | -1.42 | -1.12 | -1.02 |
| \|systematic\| + 3 sigma (mV) | 6.15 | 6.33 | 5.83 | 5.50 |
| step overshoot (%) | 0.0 | 0.0 | 5.9 | 0.3 |
| step ringing (mV) | 0.000 | 0.000 | 0.000 | 0.000 |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. The sizing holds only the window there and lists the rows that it misses.

## Predicted against simulated at tt

| figure | predicted | simulated | tolerance | within |
| --- | --- | --- | --- | --- |
| DC gain | 109.23 | 109.36 | 3 dB | yes |
| unity-gain frequency | 8.013 | 7.906 | 20 % | yes |
| phase margin | 73.33 | 69.13 | 8 deg | yes |
| systematic offset | -1.249 | -1.243 | 1 mV | yes |
| supply current | 123.54 | 123.56 | 2 % | yes |
| load natural frequency | 46.45 | 54.04 | 20 % | yes |
| load damping | 1.083 | 1.082 | 20 % | yes |

## EMI margins of the schematic

Each cell gives the margin of the amplifier's 100 mV threshold over the reference's, then both thresholds (peak mV), from the EMI benches on the schematic. The schematic has no n-well, junction or wiring capacitance on the tail node, so these margins read high until the extracted top cell is measured.

| frequency | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| 100 MHz | 0.51 dB (1505 / 1419) | failed: reference: the search needs more than 20 transients (after 20 transients) | 0.12 dB (1391 / 1372) |
| 300 MHz | 6.70 dB (3602 / 1666) | at least 12.04 dB (3826 / 957) | failed: reference: the search needs more than 20 transients (after 20 transients) |
| 1000 MHz | at least 12.04 dB (3471 / 868) | at least 12.04 dB (3302 / 826) | at least 12.04 dB (4000 / 1000) |

## EMI margins after extraction

Each cell gives the schematic's margin from step 9 above, then the extracted amplifier's margin from sign-off's EMI benches, as hodemir extracted --kit sky130, from the sign-off run of 2026-12-24 04:46 UTC in build/signoff/opamp_sky130 (SIGNOFF OPEN) read them. The reference stays at schematic level in both.

| frequency | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| 100 MHz | 0.51 dB / -0.46 dB | failed / failed | 0.12 dB / -1.35 dB |
| 300 MHz | 6.70 dB / 6.22 dB | at least 12.04 dB / at least 12.04 dB | failed / failed |
| 1000 MHz | at least 12.04 dB / at least 12.04 dB | at least 12.04 dB / at least 12.04 dB | at least 12.04 dB / at least 12.04 dB |

## Predicted figures of the reference

| figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| DC gain (dB) | 90.8 | 89.3 | 91.6 |
| unity-gain frequency (MHz) | 11.05 | 8.95 | 14.56 |
| phase margin (deg) | 106.4 | 111.8 | 100.5 |
| supply current (uA) | 122.7 | 121.7 | 123.0 |
| window low edge (V) | 0.181 | 0.190 | 0.139 |
| window high edge (V) | 0.777 | 0.683 | 0.859 |
| saturation window low edge (V) | 0.290 | 0.345 | 0.223 |
| saturation window high edge (V) | 0.616 | 0.500 | 0.720 |
| MN6 saturation margin at the window target's low end (mV) | 78 | 88 | 62 |
| MN6C saturation margin at the window target's low end (mV) | 88 | 35 | 154 |
| load natural frequency, or mirror pole of a plain load (MHz) | 113.9 | 96.4 | 132.9 |
| load damping | n/a | n/a | n/a |
| systematic offset (mV) | 1.78 | 2.00 | 1.57 |
| random offset, 1 sigma (mV) | 1.36 | 1.35 | 1.31 |
| \|systematic\| + 3 sigma (mV) | 5.85 | 6.05 | 5.51 |
| second pole (MHz) | 18.2 | 16.3 | 21.1 |
| zero of RZ and CC (MHz) | 7.8 | 5.7 | 10.9 |
| 3 dB corner of the filters in the loop (MHz) | n/a | n/a | n/a |


## Tail capacitance of the drawn pair

Sign-off's extraction of input_pair (`signoff extract`) puts this capacitance from the tail to vss. Most of it is the pair's n-well, which sits on the tail. The n-well figure is its drawn area times the area capacitance of the kit's extraction rules, so the rest is wiring. The pair's junctions add nothing here, because the sources and the n-well are both the tail, and the drain junctions tie da and db to the tail, not to vss. The sizing puts no capacitance from the tail to vss, because the tables' loop takes the tail as following the filtered inputs and the schematic has no n-well.

| figure | extracted input_pair | the sizing |
| --- | --- | --- |
| tail to vss | 94.1 fF | 0 fF |
| n-well of the pair | 88.2 fF (735.2 um2) | none |
| tail to vss in the extracted emi_opamp (sign-off's netlist) | 97.7 fF | 0 fF |
| tail-node capacitors CT1, CT2 (tail to the filtered inputs) | | 318 fF, 318 fF |

## Slow and cold crossing on the extracted netlist

The window, loop, load and step benches ran once at slow_cold (ss, the lowest temperature and supply of the limits file) on sign-off's extracted netlist, outside CI. The crossing is not a sign-off corner, so a row that misses here is listed in signoff/pending and not sized for.

| figure | extracted | specification | holds |
| --- | --- | --- | --- |
| window low edge (V) | 0.267 | at most 0.380 | yes |
| window high edge (V) | 0.954 | at least 0.620 | yes |
| DC gain (dB) | 111.3 | at least 65 | yes |
| unity-gain frequency (MHz) | 4.02 | at least 5 | no |
| phase margin (deg) | 67.6 | at least 55 | yes |
| load damping | 1.09 | 0.7 to 1.4 | yes |
| load natural frequency (MHz) | 24.8 | none | yes |
| step overshoot (%) | 1.1 | none | yes |
| step ringing (mV) | 0.000 | at most 1 | yes |

## Rounds

- round 1: UGF scale 1.000, p2 scale 1.000, wn scale 1.000, pair gm/ID 15, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: unity-gain frequency 5.49 MHz misses 6.00 MHz by 0.51 MHz; tt: input offset 9.31 mV misses 6.50 mV by 2.81 mV; tt: load natural frequency 31.27 MHz is below 6 times the unity-gain frequency (32.95 MHz); ss_hot: unity-gain frequency 4.22 MHz misses 6.00 MHz by 1.78 MHz; ss_hot: input offset 9.43 mV misses 6.50 mV by 2.93 mV; ss_hot: load natural frequency 23.64 MHz is below 6 times the unity-gain frequency (25.30 MHz); ff_cold: input offset 9.01 mV misses 6.50 mV by 2.51 mV; ff_cold: load natural frequency 41.40 MHz is below 6 times the unity-gain frequency (45.14 MHz); slow_cold: window high edge 0.483 V is 137 mV below 0.620 V
- round 2: UGF scale 1.300, p2 scale 1.000, wn scale 1.112, pair gm/ID 15, MP1 L = 1.5, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: input offset 6.72 mV misses 6.50 mV by 0.22 mV; tt: load natural frequency 46.91 MHz is below 6 times the unity-gain frequency (48.17 MHz); ss_hot: input offset 6.95 mV misses 6.50 mV by 0.45 mV; ss_hot: load natural frequency 36.30 MHz is below 6 times the unity-gain frequency (37.28 MHz); ff_cold: load natural frequency 60.78 MHz is below 6 times the unity-gain frequency (65.66 MHz); slow_cold: window high edge 0.492 V is 128 mV below 0.620 V
- round 3: UGF scale 1.280, p2 scale 1.000, wn scale 1.226, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: input offset 6.53 mV misses 6.50 mV by 0.03 mV; ss_hot: unity-gain frequency 5.75 MHz misses 6.00 MHz by 0.25 MHz; ss_hot: input offset 6.66 mV misses 6.50 mV by 0.16 mV; slow_cold: window high edge 0.474 V is 146 mV below 0.620 V
- round 4: UGF scale 1.362, p2 scale 1.000, wn scale 1.226, pair gm/ID 15, MP1 L = 2, MN1 L = 0.75, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 44.61 MHz is below 6 times the unity-gain frequency (50.04 MHz); ss_hot: load natural frequency 35.55 MHz is below 6 times the unity-gain frequency (38.58 MHz); ff_cold: load natural frequency 55.53 MHz is below 6 times the unity-gain frequency (67.85 MHz); slow_cold: window high edge 0.484 V is 136 mV below 0.620 V
- round 5: UGF scale 1.296, p2 scale 1.000, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.75, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 41.98 MHz is below 6 times the unity-gain frequency (44.95 MHz); ss_hot: unity-gain frequency 5.72 MHz misses 6.00 MHz by 0.28 MHz; ss_hot: load natural frequency 33.23 MHz is below 6 times the unity-gain frequency (34.33 MHz); ff_cold: load natural frequency 52.43 MHz is below 6 times the unity-gain frequency (61.11 MHz); slow_cold: window high edge 0.474 V is 146 mV below 0.620 V
- round 6: UGF scale 1.387, p2 scale 1.000, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.75, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 44.32 MHz is below 6 times the unity-gain frequency (49.83 MHz); ss_hot: load natural frequency 35.33 MHz is below 6 times the unity-gain frequency (38.38 MHz); ff_cold: load natural frequency 55.19 MHz is below 6 times the unity-gain frequency (67.64 MHz); slow_cold: window high edge 0.484 V is 136 mV below 0.620 V
- round 7: UGF scale 1.327, p2 scale 1.000, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.75, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 44.89 MHz is below 6 times the unity-gain frequency (50.41 MHz); ss_hot: load natural frequency 35.77 MHz is below 6 times the unity-gain frequency (38.93 MHz); ff_cold: load natural frequency 55.89 MHz is below 6 times the unity-gain frequency (68.25 MHz); slow_cold: window high edge 0.484 V is 136 mV below 0.620 V
- round 8: UGF scale 1.251, p2 scale 1.000, wn scale 1.500, pair gm/ID 15, MP1 L = 2, MN1 L = 0.75, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 42.25 MHz is below 6 times the unity-gain frequency (44.81 MHz); ss_hot: unity-gain frequency 5.72 MHz misses 6.00 MHz by 0.28 MHz; ss_hot: load natural frequency 33.43 MHz is below 6 times the unity-gain frequency (34.34 MHz); ff_cold: load natural frequency 52.79 MHz is below 6 times the unity-gain frequency (60.75 MHz); slow_cold: window high edge 0.474 V is 146 mV below 0.620 V
- round 1: UGF scale 1.300, p2 scale 1.000, wn scale 1.112, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 46.45 MHz is below 6 times the unity-gain frequency (47.63 MHz); ss_hot: load natural frequency 35.84 MHz is below 6 times the unity-gain frequency (36.74 MHz); ff_cold: load natural frequency 60.23 MHz is below 6 times the unity-gain frequency (64.71 MHz); slow_cold: window high edge 0.487 V is 133 mV below 0.620 V
- round 1: UGF scale 1.300, p2 scale 1.100, wn scale 1.112, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: load natural frequency 46.45 MHz is below 6 times the unity-gain frequency (48.08 MHz); ss_hot: load natural frequency 35.84 MHz is below 6 times the unity-gain frequency (37.00 MHz); ff_cold: load natural frequency 60.23 MHz is below 6 times the unity-gain frequency (65.55 MHz); slow_cold: window high edge 0.487 V is 133 mV below 0.620 V
- simulation round 1: UGF scale 1.300, p2 scale 1.000, wn scale 1.112, pair gm/ID 15, MP1 L = 1.5, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: input offset 6.71 mV misses 6.50 mV by 0.21 mV; ss_hot: input offset 6.94 mV misses 6.50 mV by 0.44 mV
- simulation round 2: UGF scale 1.300, p2 scale 1.000, wn scale 1.112, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; ff_cold: phase margin 59.79 deg misses 60.00 deg by 0.21 deg
- simulation round 3: UGF scale 1.300, p2 scale 1.100, wn scale 1.112, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; every target holds

## Notes

- the cascode bias reaches casc = 0.941 V against 0.969 V at the typical corner
