# hodemir

hodemir sizes and draws the baseband op-amp of a wake-up receiver so that it resists RF that couples onto its inputs. The amplifier is a two-stage Miller op-amp with a PMOS input pair, an on-chip RC input filter, capacitors from the filtered inputs to the tail node, and the EMI-resisting 4-transistor mirror load of "EMC of Analog Integrated Circuits" (chapter 3, section 5.4). The tool targets SKY130 (1.8 V) and SG13G2 (1.2 V) from one topology.

The layout is drawn with klayout.db by the project's own primitives. No kit PCell or kit cell is used. The SPICE schematic of each cell is written from the same design file by separate code, so LVS compares two independent views.

## What is built today

| cell | contents | ports |
| --- | --- | --- |
| `input_pair` | MP1 and MP2 interdigitated (D ABBA ABBA D) in an n-well on the tail net, an n-tap ring on tail and a p-tap ring on vss | inp, inn, tail, da, db, vss |
| `load_mirror` | the 4-transistor load MN1 to MN4, with C1 on node A and C2 on node B as MIM arrays, inside a p-tap ring on vss | a, c, vdd, vss |

Node b of the load is labelled in its cell, so a bench can probe it. The sizes in `designs/opamp_sky130.toml` are hand-calculated first sizes, and the file says so. Every device is a whole number of 5 um fingers, and the schematic gives the same finger count (`nf`) as the layout draws.

Everything that the specification asks for and that is not built yet is listed in `signoff/pending`. Read it to see what is open.

## Set-up

You need Python 3.11 or newer, the kits under `$PDK_ROOT` (sky130A today), and the `signoff` command, which runs the kit's DRC, LVS, extraction and the benches. These two commands do all the rest:

```
make        # creates .venv, installs hodemir with the KLayout module, builds every view
make test   # runs the tests and every sign-off configuration, as CI does
```

`make` installs from PyPI only what the package imports (`klayout`) and, for the tests, `pytest`. The views land in `build/sky130/gds/` (layouts) and `build/sky130/netlist/` (schematics). Neither folder is committed.

## Command line

| command | what it does |
| --- | --- |
| `hodemir layout --kit sky130` | draws every cell into `build/sky130/gds/` |
| `hodemir netlist --kit sky130` | writes every cell's SPICE schematic into `build/sky130/netlist/` |
| `hodemir check-rings --kit sky130 --cell CELL GDS` | checks the guard rings of a drawn cell |

Give `--cell` to build one cell and `--design` to use another design file. An unknown kit ends with an error that lists the known kits.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and configures in `signoff/opamp_sky130.toml`. Run it from the project's root:

```
signoff run signoff/opamp_sky130.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI. The locked limits files under `signoff/*.limits.toml` are unchanged copies of the specification, and `make lock` copies them again. Never edit them.

The configuration plants one fault, `no_guard_ring`. Its patch in `tests/faults/` deletes the p-tap ring around the load from the generator, the layout is rebuilt in a copy of the project, and the guard-ring check must fail.

## Guard-ring check

R-C extraction cannot see a missing guard ring, so the project checks its rings itself. `hodemir check-rings` reads the GDS and requires every ring that the cell lists to be a closed loop of tap of its kind (p-tap outside the n-well, or n-tap inside it), covered by met1 over all of its tap and contacted, connected through licon, li, mcon, met1, via1 and met2 to a label of its net, and enclosing every gate of its device type. A gap of one grid step in the tap opens the ring.

## Layout

| folder | contents |
| --- | --- |
| `hodemir/kits/` | one module a kit: devices, models, layers, rules, grid and finger widths |
| `hodemir/layout/` | the canvas, the primitives (device row, interdigitated pair, guard ring, MIM array, via stack) and the cells |
| `hodemir/checks/` | the guard-ring check |
| `designs/` | design choices per block and kit |
| `signoff/` | sign-off configurations, locked limits copies and the pending list |
| `doc/` | the design-review table |
| `tests/` | pytest, planted cases in `cases/`, fault patches in `faults/` |
