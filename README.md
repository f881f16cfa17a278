# hodemir

hodemir sizes and draws the baseband op-amp of a wake-up receiver so that it resists RF that couples onto its inputs. The amplifier is a two-stage Miller op-amp with a PMOS input pair, an on-chip RC input filter, capacitors from the filtered inputs to the tail node, the EMI-resisting 4-transistor mirror load of "EMC of Analog Integrated Circuits" (chapter 3, section 5.4) and a cascoded second stage. The tool targets SKY130 (1.8 V) and SG13G2 (1.2 V) from one topology.

The sizing works by gm/ID from lookup tables that ngspice sweeps from the kit. Its result drives two separate views: xschem schematics, which xschem netlists for simulation and LVS, and layouts drawn with klayout.db by the project's own primitives. No kit PCell or kit cell is used, so LVS compares two independent views.

## What is built today

On SKY130 the tables, the sizing of the amplifier and its unhardened reference with the simulation round of its schematic, the immunity sizing of the filter, the tail-node capacitors and the compensation (step 8), their schematics, the benches (the EMI threshold benches included), and the amplifier's top cell `emi_opamp` with its blocks are built, clean in DRC and LVS and signed off on the extracted netlist. On SG13G2 the kit module, its lookup tables, the sizing of the amplifier and its reference with the simulation round of its schematic, and the schematics are built, sign-off measures every bench on the schematic (`signoff/opamp_sg13g2.toml`), and the immunity split by hand has three recorded attempts, whose clean and faulted 100 MHz margins the sizing report prints. Its PSP models are loaded from the kit's compiled OSDI files through the project's own ngspice start-up file in each run folder, because the kit's own builds its paths from `$PDK`, which can name the other kit.

| cell | contents | ports |
| --- | --- | --- |
| `input_pair` | MP1 (inn, drain da) and MP2 (inp, drain db) interdigitated with dummies in an n-well on the tail net, an n-tap ring on tail and a p-tap ring on vss | inp, inn, tail, da, db, vss |
| `load_mirror` | the 4-transistor load MN1 to MN4 with the matched cascodes MN1C and MN4C, C1 on node a and C2 on node b as MIM arrays, inside a p-tap ring on vss | a, c, casc, vdd, vss |
| `filter_resistor` | the filter resistor RF1 from inp to inp_f, res_high_po segments inside a p-tap ring on vss | inp, inp_f, vss |
| `nulling_resistor` | the nulling resistor RZ from c to cz, res_high_po segments inside a p-tap ring on vss | c, cz, vss |
| `pmos_mirror` | MPB (the ibias diode), the tail source MPT, the cascode-bias source MPC and the second-stage load MP7 in an n-well on vdd, an n-tap ring on vdd and a p-tap ring on vss | ibias, tail, casc, out, vdd, vss |
| `second_stage` | MN6 and its cascode MN6C, and the cascode bias MNC over MND, inside a p-tap ring on vss | c, casc, out, vss |
| `emi_opamp` | the top cell: RF1, RF2, CF1, CF2, CT1, CT2, the pair, the PMOS mirror, the load, the second stage, RZ and CC, each a block of its own | inp, inn, out, ibias, vdd, vss |
| `reference` | schematic only: the unhardened reference of equal supply current | inp, inn, out, ibias, vdd, vss |

Node b of the load is labelled in its cell, so a bench can probe it. Every device is a whole number of 5 um fingers, and the schematic gives the same finger count (`nf`) as the layout draws. The pair and MN1 with MN4 are each drawn as one row of two-finger units, each unit a drain strip between two source strips, in the order A B B A, so both devices of a row have one drain strip for every two fingers and the dummies at the ends sit between source strips. MN4 may differ from MN1, and its extra units are placed symmetrically about the row's centre, an odd one at the centre itself.

A resistor is drawn as straight segments of res_high_po joined in met1 at alternate ends, never bent in poly. Its width is one of the kit's list (0.35, 0.69, 1.41, 2.85 and 5.73 um), and any other width ends with an error. Each head is a contact run of 2.16 um with 0.19 by 2.0 um contact slots, and poly, the resistor marker (poly_rs) over the body, the resistor implant (rpm), psdm and npc are all drawn, because a resistor without one of them still passes DRC and fails only LVS.

Everything that the specification asks for and that is not built yet is listed in `signoff/pending`. Read it to see what is open.

## Set-up

You need Python 3.11 or newer, ngspice, xschem, the kits under `$PDK_ROOT` (sky130A and ihp-sg13g2), and the `signoff` command, which runs the kit's DRC, LVS, extraction and the benches. These two commands do all the rest:

```
make        # creates .venv, builds the tables, sizes the amplifier and builds every view
make test   # runs the tests and every sign-off configuration, as CI does
```

`make` installs from PyPI only what the package imports (`klayout` and `numpy`) and, for the tests, `pytest`. Built files land in `build/`, which is never committed.

| path | contents |
| --- | --- |
| `build/lut/KIT/CORNER.npz` | lookup tables, one file a corner, for sky130 and sg13g2 |
| `build/sky130/sizing.json` | the sizing result that both views read |
| `build/sky130/sizing_sky130.md` | the sizing report |
| `build/sky130/xschem/` | schematics and symbols |
| `build/sky130/netlist/` | the netlists that xschem writes from them |
| `build/sky130/gds/` | layouts |
| `build/sky130/extracted.json` | the extracted tail capacitance of `input_pair` |

The schematics, the LEF abstracts and the sizing report are also committed, in `xschem/sky130/`, `lef/sky130/` and `doc/sizing_sky130.md`. After a change that moves them, run `make views` and commit the copies. Sign-off checks that the committed views equal the ones just built.

The sizing report also shows figures of the extracted amplifier that only a sign-off run gives: the EMI margins beside those of the schematic, the tail's capacitance to vss, the slow and cold crossing and the offset Monte Carlo beside the same seeds on the schematic. After a change that moves them, run `signoff run signoff/opamp_sky130.toml`, then `hodemir extracted --kit sky130` (a few minutes, outside CI), and commit `doc/extracted_sky130.json` with the report that `make views` then writes. The file names the sign-off run that it was read from.

## Command line

| command | what it does |
| --- | --- |
| `hodemir lut --kit sky130` | sweeps one finger of each device type at every corner of the limits file and at the slow and cold crossing, one ngspice process a corner (`--kit sg13g2` for SG13G2) |
| `hodemir size --kit sky130` | sizes the amplifier and its reference, and writes the sizing result and its report |
| `hodemir schematic --kit sky130` | writes the xschem schematics and symbols from the sizing result |
| `hodemir netlist --kit sky130` | runs xschem on the schematics and writes their SPICE netlists |
| `hodemir layout --kit sky130` | draws every cell from the sizing result |
| `hodemir lef --kit sky130` | writes the LEF abstract of every drawn cell: its size, a pin on the metal under each port's label, and every other metal as obstruction |
| `hodemir extract --kit sky130` | extracts `input_pair` with `signoff extract` and keeps its tail-to-vss capacitance and n-well area |
| `hodemir report --kit sky130` | writes the sizing report again from the stored result, with the extracted figures (`make report` runs both) |
| `hodemir extracted --kit sky130` | after a sign-off run, keeps the extracted amplifier's EMI margins and tail capacitance, runs the slow and cold crossing on its extracted netlist, and runs sign-off's offset seeds on the schematic beside the extracted Monte Carlo, into `doc/extracted_sky130.json` (outside CI) |
| `hodemir emi --kit sky130 --frequency F` | the EMI threshold bench of the amplifier against its reference |
| `hodemir immunity --kit sky130` | sizing step 8: sizes the filter, the tail-node capacitors, CC and RZ together from the design file's ranges, plants the faults in copies of the best candidates, and writes `designs/immunity_sky130.json` (outside CI) |
| `hodemir perturb --kit sky130 --patch P` | measures the 100 MHz margins and the CMRR of the present sizing at every sign-off corner, clean and with the patch P applied to a copy of the package, the sizing held, into `doc/perturb_sky130.json` (outside CI) |
| `hodemir split --kit sg13g2` | runs the attempts of the immunity split by hand in `designs/split_sg13g2.toml` and keeps their clean and faulted EMI margins in `doc/split_sg13g2.json` (outside CI) |
| `hodemir check-rings --kit sky130 --cell CELL GDS` | checks the guard rings of a drawn cell |

Each command names its inputs and outputs with options (`--design`, `--limits`, `--tables`, `--sizing`, `--out`, `--report`), and `--cell` builds one cell. An unknown kit ends with an error that lists the known kits. A missing or stale table ends with an error that names the command that builds it, and a missing or garbled design or limits file ends with an error and writes nothing.

## Sizing

You choose the design in `designs/opamp_sky130.toml` or `designs/opamp_sg13g2.toml`: the gm/ID and length of each device that sets the others, the compensation and load ratios, the guard bands, the loop counts, the filter and tail-node capacitors where no immunity file holds them, and the ranges of the immunity sizing. The targets come from the limits file in `signoff/`, so the tool and sign-off share one specification. Each target is the specification's limit tightened by its guard band, and the input window must hold vcm - 70 mV to vcm + 170 mV at every corner and at the slow and cold crossing (ss, -40 C, the lowest supply).

The sizing follows steps 1 to 7 of the plan and predicts, at every corner, the operating point, gain, unity-gain frequency, phase margin, supply current, window, cascode saturation margins, the load's natural frequency and damping, and the systematic and random offset. It repeats with adjusted choices until every target holds, at most the number of rounds that the design file gives, and prints every shortfall as `size: SHORT ...`. The round that it keeps misses the fewest rows of the specification at their limits, then has the fewest shortfalls of a target with its guard band, because a guard band is a target and not a row. The report lists the rounds, and each shortfall stands in `signoff/pending`.

Step 9 then simulates the schematic that xschem netlists with the benches below at every corner and the crossing, judges the simulated figures against the same targets, and sizes again from any shortfall, at most the number of simulation rounds that the design file gives. The report sets the tables' predictions beside the simulated figures, with the plan's tolerances at tt (gain 3 dB, unity-gain frequency 20 %, phase margin 8 deg, systematic offset 1 mV). The amplifier's netlist of these benches includes, inside `emi_opamp`, the estimate of the tail's parasitic capacitance to vss (below), which the netlist that LVS compares never holds. Without `--without-emi`, step 9 also runs the EMI benches on the chosen round's schematic at the sign-off corners, except the 100 MHz bench where an immunity file gives its figures. `make` passes `--without-emi`, because sign-off measures the same rows, so CI runs no EMI search twice. `--predict-only` leaves step 9 out, and `--without-immunity` sizes from the design file's filter and steps 1 and 2 alone, while you try choices.

Step 8, the immunity sizing, sizes the symmetric input filter (RF1 = RF2, CF1 = CF2), the tail-node capacitors CT1 and CT2 and the compensation together. You give its ranges in the `[immunity]` table of the design file: lists of RF, CF units and CT units, and pairs of CC units and RZ, which move together because RF2 and CF2 sit inside the follower's loop. `hodemir immunity --kit sky130` then works through these steps:

1. It sizes every split of the ranges on the tables with its CC and RZ held as fixed inputs of steps 1 and 2, and does the same for the design file's own filter.
2. It measures the share of a unit drive at `inp` that reaches `inp_f` at 100 MHz (`benches/share.sp`) at every sign-off corner for the design file's filter, takes the corner with the largest share as the worst, and runs each split once there.
3. It drops a split only where the tables' loop model puts its unity-gain frequency below 4.0 MHz or its phase margin below 47 deg at a sign-off corner, and takes the rest by their share, the least first, up to the design file's count of candidates (at most 24).
4. It sizes each candidate whole with step 9 and runs the rejection bench and the 100 MHz EMI bench at every sign-off corner, on the netlist with the tail estimate, against the candidate's own reference.
5. It plants each fault of the sign-off configuration in copies of the best candidates (at most 6 copies): first those that hold every row with its guard band, the smallest passive area first. A fault is caught where the 100 MHz row fails with it at one corner or more, as in sign-off.
6. It keeps the smallest passive area among the candidates that hold every binding row with its guard band (the 100 MHz margin with its 2 dB) and catch both faults. If none catches both, it keeps the one that misses the fewest faults, and that fault stays listed. If none holds every guard band, it keeps the best standing by the rule of step 9.

The run of `hodemir immunity --kit sky130 --jobs 5` that wrote the committed SKY130 file took 35.0 minutes on a machine of 8 cores for 36 splits, 24 candidates and 6 fault copies. Commit `designs/immunity_KIT.json`. It holds every candidate's figures, the chosen split and the sizing that the split was measured on. `hodemir size` then holds the file's split, prints its candidates' table in the report and takes its 100 MHz figures, and it fails and names `hodemir immunity` when its own sizing differs from the stored one. Run `hodemir immunity` again after a change that moves the sizing.

The tail estimate (`hodemir/tail.py`) draws `input_pair` in memory, traces the tail and vss nets, and charges the pair's n-well at the area capacitance of the kit's Magic extraction rules (120 aF/um2, and no perimeter term, which Magic does not have), the edge of the n-tap ring at the li and met1 perimeter capacitances, and the tail's wiring over the substrate and over vss metal. The include `tail_estimate.spice` holds it as one capacitor.

On SG13G2, where step 8 does not run yet, you choose the filter resistors and the filter and tail-node capacitors by hand and record each attempt in `designs/split_KIT.toml`, as changes to the design file's choices. `hodemir split --kit sg13g2` sizes each attempt (step 9 without its EMI benches), plants each fault of the sign-off configuration in a copy of the package, and runs the EMI bench at the file's frequency at every sign-off corner against the attempt's own reference, with the file's transient limit. Its run of the change that added it (49affcc) took 12.5 minutes for four attempts with `--jobs 7` on a machine of 8 cores. Commit `doc/split_KIT.json`: the sizing report prints its table of clean and faulted margins, judged against 6 dB plus the 2 dB guard band, and a fault counts as caught where its margin is at least 1 dB below 6 dB at one corner or more.

The reference has no filter, no tail-node capacitors and a plain two-transistor load. Its tail also takes the current of the load's follower branch, so that both amplifiers draw the same supply current within 2 %.

## Benches

The benches are plain ngspice decks in `benches/`. Each instantiates `emi_opamp` as a unity-gain follower with the load `{cload}` at `{vcm}`, draws the 5 uA reference out of `ibias`, and prints its figures as `name = value`. `inp` is driven from an ideal voltage source, and the specification's rows hold for a low-impedance source. A source resistance adds to RF1 inside the follower's loop through CT1 and lowers the unity-gain frequency. The sign-off command and step 9 put the models, the corner and the cells in front of them.

| bench | figures | method |
| --- | --- | --- |
| window | low_v, high_v | DC sweep of the input from vcm outwards, the edges where the output error moves 10 mV from its value at vcm |
| loop | gain_db, ugf_mhz, pm_deg, loop_1mhz_db | loop gain by Tian's probe at the feedback connection, gain at 1 Hz and at 1 MHz |
| loop_open | gain_db, ugf_mhz, pm_deg, loop_1mhz_db | the loop broken by a large L and C, a second opinion of the phase margin |
| load | load_fn_mhz, load_zeta | AC current into node a with the main loop open, second-order fit on node b |
| step | overshoot_pct, ringing_mv | 10 mV input step, overshoot of out, peak-to-peak of node a and out over the last 1 us of 4 us |
| supply | idd_ua | operating point, current from vdd |
| offset | offset_mv | operating point, out minus inp, one value per mismatch sample |
| rejection | cmrr_db, psrr_db | AC at 1 MHz, the worse of the vdd and vss paths for psrr |
| noise | vn_nv | input-referred noise density at 10 kHz |

The EMI benches (`emi_100mhz`, `emi_300mhz`, `emi_1000mhz`) are commands, `hodemir emi --kit sky130 --frequency F`, because their search needs the answer of one run to choose the next. The follower's input is driven by vcm plus a CW sine whose amplitude rises over the first 20 cycles. The output shift is the average of `out` over the last window of whole RF cycles (at least 200 ns) less that of a run without RF, and the two last windows must agree within 2 mV, or the run is repeated at twice its stop, at most twice. The threshold is the smallest amplitude whose shift reaches 100 mV. The search starts from one weak-region run and the amplitude-squared law, scans upward in 2 dB steps, searches every hump above 50 mV for its peak by golden section, and bisects the first crossing to 0.5 dB. The reference is searched first, up to 4 V, and the amplifier up to four times the reference's threshold. Each design runs in its own ngspice process through the shared library, with at most 40 transients, counting the run without RF and every repeat, and the bench prints margin_db, threshold_mv, reference_mv, runs and stop_us. Outside sign-off, give `--corner` and the bench writes its own model header. For a study outside sign-off, `--limit N` lets each design use N transients; the bench then says so in its first lines, and sign-off refuses the option, so its benches always keep 40.

Sign-off holds the window edges to vcm - 70 mV and vcm + 170 mV, the load's damping to 0.7 to 1.4 and the step's ringing to 1 mV, as rows of the project's own in `signoff/opamp_sky130.toml` and `signoff/opamp_sg13g2.toml` (vcm is 0.45 V on SKY130 and 0.40 V on SG13G2). On SKY130 a row of the project's own also holds the unity-gain frequency to at least 5 MHz at -40 C and 1.62 V at every corner (`ugf_cold_low_supply`), because no sign-off corner pairs the coldest temperature with the lowest supply, where the pair's source-gate voltage leaves the tail source the least headroom. On SKY130 every row is measured on the extracted top cell, which sign-off extracts from the layout with Magic, while the EMI benches' reference stays at schematic level. On SG13G2 every row is measured on the schematic until its top cell is drawn.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and configures in `signoff/opamp_sky130.toml` and `signoff/opamp_sg13g2.toml`. Run it from the project's root:

```
signoff run signoff/opamp_sky130.toml
signoff run signoff/opamp_sg13g2.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI. The locked limits files under `signoff/*.limits.toml` are unchanged copies of the specification, and `make lock` copies them again. Never edit them.

The configuration plants three faults, each a patch in `tests/faults/` that sign-off applies to a copy of the project:

| fault | patch | must fail |
| --- | --- | --- |
| `no_guard_ring` | deletes the p-tap ring around the load from the layout generator, in load_mirror and so in the top cell | the guard-ring check |
| `no_tail_cap` | leaves CT1 and CT2 out of the schematic writer and the top cell | the 100 MHz EMI margin |
| `half_filter_r` | puts a second, equal resistor beside RF1 and RF2 in the schematic writer and the top cell | the 100 MHz EMI margin |

`tests/faults/make_patches.py` writes the patches from the present sources, and a test fails when a committed patch differs from what it writes.

A fault can only be judged where its row passes without it, so a fault whose row already fails stands in the pending list with the clean margins.

## Top cell

`emi_opamp` places its blocks in one column, from the bottom RF1, RF2, CF1, CF2, CT1, CT2, the pair, the PMOS mirror, the load, the second stage, RZ and CC, 1.5 um apart. Each block carries every net that it shares with the rest of the amplifier on a met2 track to its left edge. Beside the column runs a channel of met3 lines, one a net, and each track goes on to its net's line and up a via stack. The ports are labelled on their lines. The pair and the PMOS mirror each have their own n-well inside their own rings, and the MIM arrays and the resistors lie clear of both. CT1 and CT2 have their top plates on the tail, so that the bottom plates' capacitance to the substrate falls on the filtered inputs rather than on the tail.

## Guard-ring check

R-C extraction cannot see a missing guard ring, so the project checks its rings itself. `hodemir check-rings` reads the GDS and requires every ring that the cell lists to be a closed loop of tap of its kind (p-tap outside the n-well, or n-tap inside it), covered by met1 over all of its tap and contacted, connected through licon, li, mcon, met1, via1 and met2 to a label of its net, and enclosing every gate of its device type, or every resistor body for a resistor's ring. A gap of one grid step in the tap opens the ring. For `emi_opamp` the check runs on each block inside the top cell, against the rings of the cell that the block was drawn as.

## Layout

| folder | contents |
| --- | --- |
| `hodemir/kits/` | one module a kit: devices, models, passives, layers, rules, grid, finger widths and table grids |
| `hodemir/sizing/` | design choices and targets, the operating point and small-signal figures from the tables, the procedure and its report |
| `hodemir/layout/` | the canvas, the primitives (device row, interdigitated pair, matched pair, guard ring, MIM array, via stack, poly resistor), the cells and blocks, the top cell and the LEF writer |
| `hodemir/checks/` | the guard-ring check |
| `hodemir/tail.py` | the estimate of the tail's capacitance to vss from the drawn pair, and its include for the sizing's benches |
| `hodemir/extraction.py` | reads the extracted tail capacitance, and the extracted amplifier's figures from a sign-off run, for the sizing report |
| `designs/` | design choices per block and kit |
| `signoff/` | sign-off configurations, locked limits copies and the pending list |
| `xschem/` | committed schematics and symbols |
| `lef/` | committed LEF abstracts |
| `benches/` | ngspice benches |
| `doc/` | the sizing report, the figures of the extracted amplifier and the design-review table |
| `tests/` | pytest, planted cases in `cases/`, fault patches in `faults/` |
