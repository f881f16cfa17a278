# EMI threshold bench

import argparse
import dataclasses
import math
import os
import pathlib
import sys
import time

from hodemir import benches, corners, kits, lut
from hodemir.emi import ngspice, search

REFERENCE_CEILING_V = 4.0
CEILING_OVER_REFERENCE = 4.0
LIMIT = search.LIMIT
SIGNOFF = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VCM",
           "SIGNOFF_CLOAD", "SIGNOFF_SHIFT_V", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Setup:
    corner: str
    about: str
    header: pathlib.Path
    netlist: pathlib.Path
    reference: pathlib.Path
    folder: pathlib.Path
    shift_v: float
    startup: str = None  # ngspice start-up file, with the kit's compiled models
    limit: int = LIMIT  # transients a design may use


def add_arguments(parser):
    parser.add_argument("--kit", required=True)
    parser.add_argument("--frequency", type=float, required=True, help="CW frequency (Hz), e.g. 100e6")
    parser.add_argument("--corner", help="corner of the limits file or slow_cold (outside sign-off)")
    parser.add_argument("--limits", help="limits file (default signoff/opamp_KIT.limits.toml)")
    parser.add_argument("--netlist", help="amplifier netlist (default build/KIT/netlist/emi_opamp.spice)")
    parser.add_argument("--reference", help="reference netlist (default build/KIT/netlist/reference.spice)")
    parser.add_argument("--folder", help="run folder (default build/KIT/emi/CORNER_FREQUENCYmhz)")
    parser.add_argument("--points", type=int, default=ngspice.POINTS_PER_CYCLE,
                        help=f"time points a cycle (default {ngspice.POINTS_PER_CYCLE})")
    parser.add_argument("--limit", type=int, help=f"transients a design may use, for a study outside sign-off "
                        f"(default the EMI method's {LIMIT}; refused in sign-off)")
    return parser


def main(arguments):
    """Run the bench for the parsed arguments; 0 when both searches finish, else non-zero."""
    started = time.monotonic()
    try:
        kits.load(arguments.kit)
        if not 0 < arguments.frequency < math.inf or arguments.points < 4:
            raise BenchError(f"frequency {arguments.frequency} Hz and {arguments.points} points a cycle "
                             "must be positive, with at least 4 points")
        if arguments.limit is not None and arguments.limit < 2:
            raise BenchError(f"a limit of {arguments.limit} transients leaves no room for the A = 0 run")
        setup = signoff_setup(arguments) if "SIGNOFF_DIR" in os.environ else own_setup(arguments)
    except (BenchError, kits.UnknownKit, corners.CornerError, benches.BenchError) as error:
        print(f"emi: {error}", file=sys.stderr)
        return 2

    megahertz = arguments.frequency / 1e6
    print(f"# emi_opamp against the reference at {megahertz:g} MHz, {setup.about}, "
          f"shift {setup.shift_v * 1e3:g} mV, {arguments.points} points a cycle")
    if setup.limit != LIMIT:
        print(f"# study outside sign-off: at most {setup.limit} transients a design, against the EMI method's {LIMIT}")
    try:
        figures = measure(setup, arguments.frequency, arguments.points)
    except search.SearchError as error:
        for run in getattr(error, "transients", []):
            print(f"# transient: {run['amplitude_v'] * 1e3:9.2f} mV, stop {run['stop_s'] * 1e6:g} us, "
                  f"average {run['average_v'] * 1e3:.3f} mV, windows {'agree' if run['agrees'] else 'disagree'}")
        print(f"emi: FAIL at {megahertz:g} MHz, corner {setup.corner}: {error}", file=sys.stderr)
        return 1

    # Samples of both searches, then the figures
    for design in ("reference", "emi_opamp"):
        found = figures[design]
        print(f"# {design}: {found['runs']} transients, longest stop {found['stop_s'] * 1e6:g} us")
        for amplitude_v, shift_v in found["samples"]:
            print(f"# {design} sample: {amplitude_v * 1e3:9.2f} mV gives {shift_v * 1e3:+9.3f} mV")
    if figures["note"]:
        print(f"note: {figures['note']}")
    print(f"threshold_mv = {figures['threshold_v'] * 1e3:.2f}")
    print(f"reference_mv = {figures['reference_v'] * 1e3:.2f}")
    print(f"margin_db = {figures['margin_db']:.3f}")
    print(f"runs = {figures['runs']}")
    print(f"stop_us = {figures['stop_s'] * 1e6:.4g}")
    print(f"# wall time {time.monotonic() - started:.1f} s")
    return 0


def measure(setup, frequency_hz, points_per_cycle=ngspice.POINTS_PER_CYCLE):
    """Both searches, the reference first; the figures and each design's samples, or SearchError."""
    common = dict(header=setup.header, frequency_hz=frequency_hz, points_per_cycle=points_per_cycle,
                  limit=setup.limit, startup=setup.startup)

    # Search the reference up to the fixed ceiling
    reference = ngspice.threshold("reference", netlists=[setup.reference], folder=setup.folder / "reference",
                                  shift_v=setup.shift_v, ceiling_v=REFERENCE_CEILING_V, **common)
    if reference["threshold_v"] is None:
        raise search.SearchError(f"the reference shows no shift of {setup.shift_v * 1e3:g} mV up to "
                                 f"{REFERENCE_CEILING_V * 1e3:g} mV, so the margin has no bound")

    # Search the amplifier up to four times the reference's threshold
    ceiling_v = CEILING_OVER_REFERENCE * reference["threshold_v"]
    amplifier = ngspice.threshold("emi_opamp", netlists=[setup.netlist], folder=setup.folder / "emi_opamp",
                                  shift_v=setup.shift_v, ceiling_v=ceiling_v, **common)
    threshold_v, note = amplifier["threshold_v"], ""
    if threshold_v is None:
        threshold_v = ceiling_v
        note = f"no crossing up to {ceiling_v * 1e3:.2f} mV, the margin is a lower bound"

    return {"threshold_v": threshold_v, "reference_v": reference["threshold_v"],
            "margin_db": 20 * math.log10(threshold_v / reference["threshold_v"]), "note": note,
            "runs": reference["runs"] + amplifier["runs"], "stop_s": max(reference["stop_s"], amplifier["stop_s"]),
            "reference": reference, "emi_opamp": amplifier}


def signoff_setup(arguments):
    """Corner, files and folder that the sign-off command sets in the environment."""
    missing = [name for name in SIGNOFF if not os.environ.get(name)]
    if missing:
        raise BenchError(f"SIGNOFF_DIR is set, but not {', '.join(missing)}")
    given = [f"--{name}" for name in ("corner", "limits", "netlist", "folder", "limit")
             if getattr(arguments, name) is not None]
    if given:
        raise BenchError(f"{', '.join(given)} cannot be given in sign-off, which sets them")
    environment = os.environ
    try:
        shift_v = float(environment["SIGNOFF_SHIFT_V"])
        about = (f"corner {environment['SIGNOFF_CORNER']} ({environment['SIGNOFF_PROCESS']}, "
                 f"{float(environment['SIGNOFF_TEMP']):g} C, {float(environment['SIGNOFF_VDD']):g} V, "
                 f"vcm {float(environment['SIGNOFF_VCM']):g} V, cload {float(environment['SIGNOFF_CLOAD']) * 1e12:g} pF)")
    except ValueError as error:
        raise BenchError(f"a SIGNOFF_ setting is not a number ({error})") from None
    reference = pathlib.Path(arguments.reference or f"build/{arguments.kit}/netlist/reference.spice")
    return Setup(environment["SIGNOFF_CORNER"], about, pathlib.Path(environment["SIGNOFF_HEADER"]),
                 pathlib.Path(environment["SIGNOFF_NETLIST"]), reference, pathlib.Path(environment["SIGNOFF_DIR"]),
                 shift_v, lut.startup_file(kits.load(arguments.kit)))


def own_setup(arguments):
    """Corner from the limits file, with a header that the project's runner writes."""
    if not arguments.corner:
        raise BenchError("--corner is needed outside sign-off")
    kit = kits.load(arguments.kit)
    limits = pathlib.Path(arguments.limits or f"signoff/opamp_{arguments.kit}.limits.toml")
    every = corners.with_crossing(corners.load(limits))
    corner = next((corner for corner in every if corner.name == arguments.corner), None)
    if corner is None:
        raise BenchError(f"{limits} has no corner {arguments.corner}; "
                         f"known: {', '.join(corner.name for corner in every)}")

    # Write the header into the run folder
    megahertz = arguments.frequency / 1e6
    folder = pathlib.Path(arguments.folder or f"build/{arguments.kit}/emi/{corner.name}_{megahertz:g}mhz")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* header of the EMI bench at {corner.name}, written by 'hodemir emi'\n"
                      + benches.header(kit, corner))

    about = (f"corner {corner.name} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V, "
             f"vcm {corner.param('vcm'):g} V, cload {corner.param('cload') * 1e12:g} pF)")
    netlist = pathlib.Path(arguments.netlist or f"build/{arguments.kit}/netlist/emi_opamp.spice")
    reference = pathlib.Path(arguments.reference or f"build/{arguments.kit}/netlist/reference.spice")
    return Setup(corner.name, about, header, netlist, reference, folder, float(corner.param("shift_v")),
                 lut.startup_file(kit), LIMIT if arguments.limit is None else arguments.limit)


if __name__ == "__main__":
    sys.exit(main(add_arguments(argparse.ArgumentParser(prog="hodemir emi")).parse_args()))
