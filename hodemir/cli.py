# hodemir command line

import argparse
import pathlib
import sys

from hodemir import corners as corner_files
from hodemir import design as designs
from hodemir import kits

CELLS = ("input_pair", "load_mirror", "filter_resistor", "nulling_resistor", "pmos_mirror", "second_stage",
         "emi_opamp")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hodemir", description="Size and draw EMI-hardened baseband op-amps.")
    commands = parser.add_subparsers(dest="command", required=True)

    # Lookup tables
    lut = commands.add_parser("lut", help="sweep one finger of each device type into gm/ID lookup tables")
    lut.add_argument("--kit", required=True)
    lut.add_argument("--limits", help="limits file with the corners (default signoff/opamp_KIT.limits.toml)")
    lut.add_argument("--out", default="build/lut", help="table folder (default build/lut)")
    lut.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")

    # Sizing
    size = commands.add_parser("size", help="size the amplifier and its reference from the lookup tables")
    size.add_argument("--kit", required=True)
    size.add_argument("--design", help="design choices (default designs/opamp_KIT.toml)")
    size.add_argument("--limits", help="limits file (default signoff/opamp_KIT.limits.toml)")
    size.add_argument("--tables", default="build/lut", help="table folder (default build/lut)")
    size.add_argument("--out", help="sizing result (default build/KIT/sizing.json)")
    size.add_argument("--report", help="sizing report (default doc/sizing_KIT.md)")
    size.add_argument("--runs", help="folder of the simulation round's runs (default build/KIT/sizing_runs)")
    size.add_argument("--predict-only", action="store_true", help="leave out step 9, the simulation of the schematic")
    size.add_argument("--without-emi", action="store_true", help="leave the EMI benches out of step 9")
    size.add_argument("--immunity", help="immunity file of step 8 (default designs/immunity_KIT.json, where it exists)")
    size.add_argument("--without-immunity", action="store_true", help="size from the design file's filter and steps 1 "
                      "and 2 alone, without the immunity file, while you try choices")

    # Immunity sizing, step 8
    immunity = commands.add_parser("immunity", help="size the filter, the tail-node capacitors and the compensation "
                                   "for immunity (step 8, outside CI)")
    _study_arguments(immunity, "design choices with the [immunity] ranges", "immunity file (default "
                     "designs/immunity_KIT.json)", "build/KIT/immunity", "candidates at a time")

    # Schematics
    schematic = commands.add_parser("schematic", help="write the xschem schematics and symbols from the sizing")
    schematic.add_argument("--kit", required=True)
    schematic.add_argument("--sizing", help="sizing result (default build/KIT/sizing.json)")
    schematic.add_argument("--out", help="schematic folder (default build/KIT/xschem)")

    # EMI threshold bench
    from hodemir.emi import bench as emi_bench

    emi = commands.add_parser("emi", help="EMI threshold of the amplifier over that of its reference")
    emi_bench.add_arguments(emi)

    # Views of the cells
    layout = commands.add_parser("layout", help="draw the cells with klayout.db")
    netlist = commands.add_parser("netlist", help="netlist the xschem schematics into SPICE")
    for sub in (layout, netlist):
        sub.add_argument("--kit", required=True)
        sub.add_argument("--cell", action="append", help="one cell (default: all)")
        sub.add_argument("--out", help="output folder (default build/KIT/gds or build/KIT/netlist)")
    layout.add_argument("--sizing", help="sizing result (default build/KIT/sizing.json)")
    abstract = commands.add_parser("lef", help="write the LEF abstracts of the drawn cells")
    abstract.add_argument("--kit", required=True)
    abstract.add_argument("--cell", action="append", help="one cell (default: all)")
    abstract.add_argument("--gds", help="GDS folder (default build/KIT/gds)")
    abstract.add_argument("--out", help="LEF folder (default build/KIT/lef)")
    netlist.add_argument("--schematics", help="schematic folder (default build/KIT/xschem)")

    # Extracted figures and the report that carries them
    extract = commands.add_parser("extract", help="extract the input pair with sign-off's extraction and keep its tail "
                                  "figures")
    extract.add_argument("--kit", required=True)
    extract.add_argument("--config", help="sign-off configuration (default signoff/opamp_KIT.toml)")
    extract.add_argument("--gds", help="GDS folder (default build/KIT/gds)")
    extract.add_argument("--out", help="figures (default build/KIT/extracted.json)")
    extracted = commands.add_parser("extracted", help="keep the extracted amplifier's figures from a sign-off run, and "
                                    "run the slow and cold crossing on its netlist")
    extracted.add_argument("--kit", required=True)
    extracted.add_argument("--limits", help="limits file (default signoff/opamp_KIT.limits.toml)")
    extracted.add_argument("--run", help="sign-off run folder (default build/signoff/opamp_KIT)")
    extracted.add_argument("--out", help="figures (default doc/extracted_KIT.json)")
    split = commands.add_parser("split", help="run the attempts of an immunity split by hand and keep their EMI margins "
                                "(step 8 on a kit where it does not run yet, outside CI)")
    split.add_argument("--split", help="attempts (default designs/split_KIT.toml)")
    _study_arguments(split, "design choices that the attempts change", "margins (default doc/split_KIT.json)",
                     "build/KIT/split", "EMI searches at a time")
    perturb = commands.add_parser("perturb", help="measure the 100 MHz margins and the rejection of the sized amplifier "
                                  "clean and with a patch applied, the sizing held (outside CI)")
    perturb.add_argument("--kit", required=True)
    perturb.add_argument("--patch", required=True, help="patch of the package, e.g. tests/faults/ct2_to_vss.patch")
    perturb.add_argument("--sizing", help="sizing result (default build/KIT/sizing.json)")
    perturb.add_argument("--limits", help="limits file (default signoff/opamp_KIT.limits.toml)")
    perturb.add_argument("--out", help="figures (default doc/perturb_KIT.json)")
    perturb.add_argument("--folder", help="run folder (default build/KIT/perturb)")
    report = commands.add_parser("report", help="write the sizing report again, with the extracted figures")
    report.add_argument("--kit", required=True)
    report.add_argument("--sizing", help="sizing result (default build/KIT/sizing.json)")
    report.add_argument("--extracted", help="extracted figures (default build/KIT/extracted.json)")
    report.add_argument("--signoff-figures", help="figures of the extracted amplifier (default doc/extracted_KIT.json)")
    report.add_argument("--out", help="sizing report (default doc/sizing_KIT.md)")

    # Guard rings
    rings = commands.add_parser("check-rings", help="check the guard rings of a drawn cell")
    rings.add_argument("--kit", required=True)
    rings.add_argument("--cell", required=True, choices=CELLS)
    rings.add_argument("gds")

    arguments = parser.parse_args(argv)
    try:
        return COMMANDS[arguments.command](arguments)
    except (kits.UnknownKit, designs.DesignError, corner_files.CornerError) as error:
        print(f"hodemir: {error}", file=sys.stderr)
        return 2


def _study_arguments(parser, design, out, folder, jobs):
    """The options of a study outside CI that sizes designs and plants the sign-off configuration's faults."""
    parser.add_argument("--kit", required=True)
    parser.add_argument("--design", help=f"{design} (default designs/opamp_KIT.toml)")
    parser.add_argument("--limits", help="limits file (default signoff/opamp_KIT.limits.toml)")
    parser.add_argument("--config", help="sign-off configuration whose faults are planted (default signoff/opamp_KIT.toml)")
    parser.add_argument("--tables", default="build/lut", help="table folder (default build/lut)")
    parser.add_argument("--out", help=out)
    parser.add_argument("--folder", help=f"run folder (default {folder})")
    parser.add_argument("--jobs", type=int, default=2, help=f"{jobs} (default 2)")


def _limits(arguments):
    return pathlib.Path(arguments.limits or f"signoff/opamp_{arguments.kit}.limits.toml")


def _lut(arguments):
    from hodemir import lut

    kit = kits.load(arguments.kit)
    corners = corner_files.with_crossing(corner_files.load(_limits(arguments)))
    try:
        lut.build(kit, corners, pathlib.Path(arguments.out), jobs=arguments.jobs)
    except lut.TableError as error:
        print(f"hodemir: {error}", file=sys.stderr)
        return 1
    return 0


def _size(arguments):
    from hodemir import benches, lut
    from hodemir.sizing import immunity, opamp, report

    kit = kits.load(arguments.kit)
    choices = arguments.design or f"designs/opamp_{arguments.kit}.toml"
    out = pathlib.Path(arguments.out or f"build/{arguments.kit}/sizing.json")
    document = pathlib.Path(arguments.report or f"doc/sizing_{arguments.kit}.md")
    if arguments.immunity and not pathlib.Path(arguments.immunity).is_file():
        raise designs.DesignError(f"{arguments.immunity}: no such immunity file")
    stored = None if arguments.without_immunity else immunity.read(arguments.immunity or f"designs/immunity_{kit.NAME}.json",
                                                                   kit.NAME)
    try:
        runs = None if arguments.predict_only else pathlib.Path(arguments.runs or f"build/{arguments.kit}/sizing_runs")
        result = opamp.size(kit, choices, _limits(arguments), pathlib.Path(arguments.tables), runs,
                            not arguments.without_emi, split=stored and stored["split"],
                            emi_frequencies=(300e6, 1e9) if stored else (100e6, 300e6, 1e9))
    except (lut.TableError, benches.BenchError) as error:
        print(f"hodemir: {error}", file=sys.stderr)
        return 2

    # Take the 100 MHz figures from the immunity file, whose sizing must be this one
    if stored:
        immunity.check(result, stored, kit.NAME, simulated=not arguments.predict_only)
        emi = result.setdefault("emi", {})
        for corner, figures in stored["margins"].items():
            emi.setdefault(corner, {})["100"] = dict(figures, source=stored["path"])
        result["immunity_file"] = stored["path"]
    report.write(result, out, document, split=_split_figures(arguments.kit), immunity=stored and stored["data"],
                 perturbation=_perturbation(arguments.kit))
    print(f"size: {out}, {document}")
    for line in result["shortfalls"]:
        print(f"size: SHORT {line}")
    return 0


def _split_figures(kit):
    """The committed margins of the immunity split by hand, where a study was run for the kit."""
    return _study(f"doc/split_{kit}.json", "split study")


def _perturbation(kit):
    """The committed figures of the perturbation study, where one was run for the kit."""
    return _study(f"doc/perturb_{kit}.json", "perturbation study")


def _study(path, what):
    import json

    path = pathlib.Path(path)
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise designs.DesignError(f"{path} is not a readable {what} ({error})") from None


def _schematic(arguments):
    from hodemir import schematic

    kits.load(arguments.kit)
    sizing = designs.read_sizing(arguments.sizing or f"build/{arguments.kit}/sizing.json", arguments.kit)
    for path in schematic.write(sizing, pathlib.Path(arguments.out or f"build/{arguments.kit}/xschem")):
        print(f"schematic: {path}")
    return 0


def _netlist(arguments):
    from hodemir import schematic

    kit = kits.load(arguments.kit)
    folder = pathlib.Path(arguments.schematics or f"build/{arguments.kit}/xschem")
    out = pathlib.Path(arguments.out or f"build/{arguments.kit}/netlist")
    for path in schematic.netlist(kit, folder, out, arguments.cell):
        print(f"netlist: {path}")
    return 0


def _layout(arguments):
    from hodemir.layout import cells

    kits.load(arguments.kit)
    sizing = designs.read_sizing(arguments.sizing or f"build/{arguments.kit}/sizing.json", arguments.kit)
    design = designs.from_sizing(sizing)
    out = pathlib.Path(arguments.out or f"build/{arguments.kit}/gds")
    for cell in arguments.cell or CELLS:
        print(f"layout: {cell} -> {cells.write(design, cell, out)}")
    return 0


def _lef(arguments):
    from hodemir import schematic
    from hodemir.layout import lef

    kit = kits.load(arguments.kit)
    folder = pathlib.Path(arguments.gds or f"build/{arguments.kit}/gds")
    out = pathlib.Path(arguments.out or f"build/{arguments.kit}/lef")
    for cell in arguments.cell or CELLS:
        path = lef.write(kit, folder / f"{cell}.gds", cell, schematic.PORTS[cell], out, f"hodemir lef --kit {kit.NAME}")
        print(f"lef: {cell} -> {path}")
    return 0


def _extract(arguments):
    from hodemir import extraction

    kit = kits.load(arguments.kit)
    config = arguments.config or f"signoff/opamp_{arguments.kit}.toml"
    out = pathlib.Path(arguments.out or f"build/{arguments.kit}/extracted.json")
    figures = extraction.write(kit, config, arguments.gds or f"build/{arguments.kit}/gds", out)
    pair = figures["input_pair"]
    print(f"extract: input_pair tail to vss {pair['tail_vss_ff']:.1f} fF, n-well {pair['well_um2']:.1f} um2 "
          f"({pair['well_ff']:.1f} fF) -> {out}")
    return 0


def _extracted(arguments):
    from hodemir import extraction

    kit = kits.load(arguments.kit)
    corners = corner_files.load(_limits(arguments))
    run = pathlib.Path(arguments.run or f"build/signoff/opamp_{arguments.kit}")
    out = pathlib.Path(arguments.out or f"doc/extracted_{arguments.kit}.json")
    extraction.summary(kit, [corner.name for corner in corners], corner_files.slow_cold(corners), run, out,
                       pathlib.Path(f"build/{arguments.kit}/extracted_runs"),
                       schematic=pathlib.Path(f"build/{arguments.kit}/netlist/emi_opamp.spice"), offset_corners=corners)
    print(f"extracted: {out}")
    return 0


def _report(arguments):
    import json

    from hodemir.sizing import immunity, report

    kits.load(arguments.kit)
    sizing = pathlib.Path(arguments.sizing or f"build/{arguments.kit}/sizing.json")
    extracted = pathlib.Path(arguments.extracted or f"build/{arguments.kit}/extracted.json")
    signoff = pathlib.Path(arguments.signoff_figures or f"doc/extracted_{arguments.kit}.json")
    needed = ((sizing, "make sizing"), (extracted, "make report"), (signoff, f"hodemir extracted --kit {arguments.kit}"))
    for path, command in needed:
        if not path.is_file():
            raise designs.DesignError(f"no {path}; run '{command}' to build it")
    out = pathlib.Path(arguments.out or f"doc/sizing_{arguments.kit}.md")
    result = json.loads(sizing.read_text())
    out.parent.mkdir(parents=True, exist_ok=True)
    stored = immunity.read(f"designs/immunity_{arguments.kit}.json", arguments.kit)
    out.write_text(report.render(result, json.loads(extracted.read_text()), json.loads(signoff.read_text()),
                                 _split_figures(arguments.kit), stored and stored["data"], _perturbation(arguments.kit)))
    print(f"report: {out}")
    return 0


def _split(arguments):
    from hodemir.sizing import split

    kit = kits.load(arguments.kit).NAME
    try:
        split.run(arguments.split or f"designs/split_{kit}.toml", arguments.config or f"signoff/opamp_{kit}.toml",
                  arguments.design or f"designs/opamp_{kit}.toml", _limits(arguments), pathlib.Path(arguments.tables),
                  pathlib.Path(arguments.out or f"doc/split_{kit}.json"),
                  pathlib.Path(arguments.folder or f"build/{kit}/split"), arguments.jobs)
    except split.SplitError as error:
        print(f"hodemir: {error}", file=sys.stderr)
        return 2
    print(f"split: {arguments.out or f'doc/split_{kit}.json'}")
    return 0


def _immunity(arguments):
    from hodemir.sizing import immunity, split

    kit = kits.load(arguments.kit)
    out = pathlib.Path(arguments.out or f"designs/immunity_{kit.NAME}.json")
    try:
        immunity.run(kit, arguments.design or f"designs/opamp_{kit.NAME}.toml", _limits(arguments),
                     arguments.config or f"signoff/opamp_{kit.NAME}.toml", pathlib.Path(arguments.tables), out,
                     pathlib.Path(arguments.folder or f"build/{kit.NAME}/immunity"), arguments.jobs)
    except split.SplitError as error:
        print(f"hodemir: {error}", file=sys.stderr)
        return 2
    print(f"immunity: {out}")
    return 0


def _perturb(arguments):
    from hodemir.sizing import perturb, split

    kit = kits.load(arguments.kit)
    out = pathlib.Path(arguments.out or f"doc/perturb_{kit.NAME}.json")
    try:
        perturb.run(kit, arguments.sizing or f"build/{kit.NAME}/sizing.json", arguments.patch, _limits(arguments), out,
                    pathlib.Path(arguments.folder or f"build/{kit.NAME}/perturb"))
    except split.SplitError as error:
        print(f"hodemir: {error}", file=sys.stderr)
        return 2
    print(f"perturb: {out}")
    return 0


def _emi(arguments):
    from hodemir.emi import bench

    return bench.main(arguments)


def _check_rings(arguments):
    from hodemir.checks import guard_ring

    kit = kits.load(arguments.kit)
    failures = guard_ring.check(kit, arguments.gds, arguments.cell)
    for line in failures:
        print(f"guard ring: FAIL {line}")
    if failures:
        return 1
    print(f"guard ring: PASS {arguments.cell}")
    return 0


COMMANDS = {"lut": _lut, "size": _size, "schematic": _schematic, "netlist": _netlist, "layout": _layout, "lef": _lef,
            "extract": _extract, "extracted": _extracted, "report": _report, "split": _split, "immunity": _immunity, "perturb": _perturb, "emi": _emi, "check-rings": _check_rings}
