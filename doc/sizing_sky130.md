<!-- Written by 'hodemir size --kit sky130' from designs/opamp_sky130.toml, the limits file and the lookup tables. Do not edit. -->

# Sizing of the SKY130 amplifier

This report gives the sizing that the lookup tables predict. The figures per corner come from the tables at each corner, with the currents that the mirrors set from the 5 uA reference. They are predictions, not simulations of the schematic. The filter and tail-node capacitors keep the values of the design file, because the immunity sizing does not exist yet.

MN1 and MN4 carry matched cascodes (MN1C and MN4C) on the cascode bias node, so that both drains sit within a few millivolts of each other at every corner. Without them, and with the MN4 count that serves it best (8 against MN1's 8), the tables give -6.8, -6.2, -7.6, -5.8 mV of systematic offset at the four corners of the table below, a spread of 1.7 mV. One step of MN4 (two fingers) moves the ratio by 25 %.

The window is the input range in which the follower's output error stays within 10 mV of its value at vcm, as a DC sweep of the follower reads it. The saturation window in the tables below is the narrower range in which every device of the signal path keeps its drain-source voltage above its saturation voltage (at least 4 UT).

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

- slow_cold: window high edge 0.484 V is 136 mV below 0.620 V

## Amplifier

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 16 | 80 | 2 | 15.25 | 10.46 | moderate |
| MP2 | pair, non-inverting input (node C) | 16 | 80 | 2 | 15.31 | 10.45 | moderate |
| MPT | tail source | 13 | 65 | 1 | 14.44 | 20.90 | moderate |
| MPB | bias diode | 3 | 15 | 1 | 14.46 | 5.00 | moderate |
| MPC | cascode-bias mirror | 6 | 30 | 1 | 14.46 | 9.94 | moderate |
| MP7 | second-stage load | 46 | 230 | 1 | 14.45 | 77.16 | moderate |
| MN1 | load input | 8 | 40 | 0.5 | 21.84 | 10.46 | weak |
| MN4 | load output | 8 | 40 | 0.5 | 21.85 | 10.45 | weak |
| MN1C | cascode of MN1 | 4 | 20 | 0.5 | 20.74 | 10.46 | weak |
| MN4C | cascode of MN4 | 4 | 20 | 0.5 | 20.77 | 10.45 | weak |
| MN2 | load follower | 25 | 125 | 0.5 | 24.17 | 11.23 | weak |
| MN3 | load diode on node B | 8 | 40 | 0.5 | 21.74 | 11.23 | weak |
| MN6 | second stage | 7 | 35 | 0.5 | 15.64 | 77.16 | moderate |
| MN6C | second-stage cascode | 4 | 20 | 0.5 | 13.45 | 77.16 | moderate |
| MNC | cascode-bias diode | 2 | 10 | 2 | 14.53 | 9.94 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 8 | 3.47 | 9.94 | triode |

| passive | value | made of |
| --- | --- | --- |
| C1 | 637 fF | 12 MIM units of 5 x 5 um (2 x 6) |
| C2 | 424 fF | 8 MIM units of 5 x 5 um (2 x 4) |
| CC | 3077 fF | 58 MIM units of 5 x 5 um (2 x 29) |
| CF1 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CF2 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CT1 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| CT2 | 318 fF | 6 MIM units of 5 x 5 um (2 x 3) |
| RF1 | 4.00 kOhm | 1 res_high_po segments of 1.41 x 16.16 um |
| RF2 | 4.00 kOhm | 1 res_high_po segments of 1.41 x 16.16 um |
| RZ | 3.92 kOhm | 1 res_high_po segments of 1.41 x 15.81 um |

## Reference

Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.

| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MP1 | pair, inverting input (node A) | 24 | 120 | 2 | 15.42 | 15.09 | moderate |
| MP2 | pair, non-inverting input (node C) | 24 | 120 | 2 | 15.35 | 15.46 | moderate |
| MPT | tail source | 19 | 95 | 1 | 14.44 | 30.56 | moderate |
| MPB | bias diode | 3 | 15 | 1 | 14.46 | 5.00 | moderate |
| MPC | cascode-bias mirror | 6 | 30 | 1 | 14.46 | 9.94 | moderate |
| MP7 | second-stage load | 46 | 230 | 1 | 14.45 | 77.16 | moderate |
| MN1 | load input | 14 | 70 | 0.5 | 22.09 | 15.09 | weak |
| MN4 | load output | 14 | 70 | 0.5 | 22.05 | 15.46 | weak |
| MN6 | second stage | 7 | 35 | 0.5 | 15.64 | 77.16 | moderate |
| MN6C | second-stage cascode | 4 | 20 | 0.5 | 13.46 | 77.16 | moderate |
| MNC | cascode-bias diode | 2 | 10 | 2 | 14.53 | 9.94 | moderate |
| MND | cascode-bias lower device | 1 | 5 | 8 | 3.47 | 9.94 | triode |

| passive | value | made of |
| --- | --- | --- |
| CC | 4668 fF | 88 MIM units of 5 x 5 um (2 x 44) |
| RZ | 3.92 kOhm | 1 res_high_po segments of 1.41 x 15.81 um |

## Predicted figures of the amplifier

| figure | tt | ss_hot | ff_cold | slow_cold |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 108.7 | 105.8 | 110.7 | 110.3 |
| unity-gain frequency (MHz) | 8.02 | 6.10 | 11.03 | 4.12 |
| phase margin (deg) | 70.8 | 75.5 | 64.9 | 76.2 |
| supply current (uA) | 124.2 | 123.0 | 125.1 | 103.2 |
| window low edge (V) | 0.246 | 0.274 | 0.220 | 0.276 |
| window high edge (V) | 0.785 | 0.691 | 0.865 | 0.484 |
| saturation window low edge (V) | 0.292 | 0.346 | 0.230 | n/a |
| saturation window high edge (V) | 0.624 | 0.509 | 0.726 | n/a |
| MN6 saturation margin at the window target's low end (mV) | 66 | 74 | 52 | 50 |
| MN6C saturation margin at the window target's low end (mV) | 88 | 34 | 155 | 155 |
| load natural frequency, or mirror pole of a plain load (MHz) | 50.7 | 38.0 | 68.0 | 23.5 |
| load damping | 1.06 | 1.08 | 1.04 | 1.07 |
| systematic offset (mV) | -1.27 | -1.46 | -1.13 | -1.01 |
| random offset, 1 sigma (mV) | 1.65 | 1.65 | 1.58 | 1.49 |
| \|systematic\| + 3 sigma (mV) | 6.22 | 6.40 | 5.88 | 5.50 |
| second pole (MHz) | 17.8 | 15.9 | 20.4 | 19.9 |
| zero of RZ and CC (MHz) | 16.7 | 12.2 | 23.8 | 16.8 |
| filter pole in the loop (MHz) | 50.0 | 39.9 | 63.3 | 52.2 |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. Only the window is a target there.

## Predicted figures of the reference

| figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| DC gain (dB) | 90.4 | 89.3 | 90.8 |
| unity-gain frequency (MHz) | 9.35 | 7.30 | 12.67 |
| phase margin (deg) | 97.0 | 102.5 | 91.0 |
| supply current (uA) | 122.7 | 121.7 | 123.0 |
| window low edge (V) | 0.156 | 0.174 | 0.132 |
| window high edge (V) | 0.785 | 0.692 | 0.865 |
| saturation window low edge (V) | 0.287 | 0.343 | 0.220 |
| saturation window high edge (V) | 0.625 | 0.511 | 0.728 |
| MN6 saturation margin at the window target's low end (mV) | 67 | 74 | 52 |
| MN6C saturation margin at the window target's low end (mV) | 92 | 38 | 158 |
| load natural frequency, or mirror pole of a plain load (MHz) | 110.8 | 93.9 | 129.3 |
| load damping | n/a | n/a | n/a |
| systematic offset (mV) | 1.74 | 1.95 | 1.53 |
| random offset, 1 sigma (mV) | 1.27 | 1.27 | 1.22 |
| \|systematic\| + 3 sigma (mV) | 5.56 | 5.75 | 5.20 |
| second pole (MHz) | 17.8 | 15.9 | 20.5 |
| zero of RZ and CC (MHz) | 11.0 | 8.0 | 15.7 |
| filter pole in the loop (MHz) | n/a | n/a | n/a |

The crossing slow_cold is ss at the lowest temperature and supply of the limits file. Only the window is a target there.

## Rounds

- round 1: UGF scale 1.000, p2 scale 1.000, wn scale 1.000, pair gm/ID 15, MP1 L = 1, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: unity-gain frequency 5.17 MHz misses 6.00 MHz by 0.83 MHz; tt: input offset 9.31 mV misses 6.50 mV by 2.81 mV; tt: load natural frequency 30.77 MHz is below 6 times the unity-gain frequency (31.03 MHz); ss_hot: unity-gain frequency 3.93 MHz misses 6.00 MHz by 2.07 MHz; ss_hot: input offset 9.43 mV misses 6.50 mV by 2.93 mV; ss_hot: load natural frequency 22.85 MHz is below 6 times the unity-gain frequency (23.57 MHz); ff_cold: input offset 9.01 mV misses 6.50 mV by 2.51 mV; ff_cold: load natural frequency 41.76 MHz is below 6 times the unity-gain frequency (42.93 MHz); slow_cold: window high edge 0.483 V is 137 mV below 0.620 V
- round 2: UGF scale 1.300, p2 scale 1.000, wn scale 1.052, pair gm/ID 15, MP1 L = 1.5, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; tt: input offset 6.72 mV misses 6.50 mV by 0.22 mV; tt: load natural frequency 42.17 MHz is below 6 times the unity-gain frequency (45.07 MHz); ss_hot: unity-gain frequency 5.73 MHz misses 6.00 MHz by 0.27 MHz; ss_hot: input offset 6.95 mV misses 6.50 mV by 0.45 mV; ss_hot: load natural frequency 31.62 MHz is below 6 times the unity-gain frequency (34.38 MHz); ff_cold: load natural frequency 56.95 MHz is below 6 times the unity-gain frequency (62.29 MHz); slow_cold: window high edge 0.492 V is 128 mV below 0.620 V
- round 3: UGF scale 1.388, p2 scale 1.000, wn scale 1.174, pair gm/ID 15, MP1 L = 2, MN1 L = 0.5, MN6 L = 0.5, MP7 L = 1; slow_cold: window high edge 0.484 V is 136 mV below 0.620 V
- no adjustment is left for the remaining shortfalls

## Notes

- the cascode bias reaches casc = 0.941 V against 0.984 V at the typical corner
