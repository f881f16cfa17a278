# Simulation round of the sizing

import concurrent.futures
import pathlib
import time

from hodemir import benches, lut, schematic, tail
from hodemir import design as designs
from hodemir.emi import bench as emi_bench
from hodemir.emi import search

# Benches of step 9 and the figures that each prints. The offset bench runs
# without mismatch here, so it gives the systematic offset; the random part
# stays the tables' and the sign-off's Monte Carlo measures the whole.
BENCHES = {
    "window": ("low_v", "high_v"),
    "loop": ("gain_db", "ugf_mhz", "pm_deg", "loop_1mhz_db"),
    "supply": ("idd_ua",),
    "load": ("load_fn_mhz", "load_zeta"),
    "step": ("overshoot_pct", "ringing_mv"),
    "offset": ("offset_mv",),
}


def simulate(kit, sizing, every_corner, folder, bench_folder=pathlib.Path("benches"), jobs=2, log=print):
    """Run the benches of step 9 on the schematic of a sizing at every corner.

    Return {corner: figures} in the form of the sizing's predictions, or
    {corner: {"error": text}} for a corner whose benches failed.
    """
    folder = pathlib.Path(folder)
    schematic.write(sizing, folder / "xschem")
    schematic.netlist(kit, folder / "xschem", folder / "netlist", ["input_pair", "load_mirror", "emi_opamp", "reference"])
    netlist, _ = sizing_netlist(kit, sizing, folder / "netlist")

    # Every bench at every corner, one ngspice process each
    runs = {(corner.name, bench): corner for corner in every_corner for bench in BENCHES}
    results, errors = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(_timed, kit, corner, bench_folder / f"{bench}.sp", netlist, folder / name / bench, BENCHES[bench]):
                   (name, bench) for (name, bench), corner in runs.items()}
        for future in concurrent.futures.as_completed(futures):
            name, bench = futures[future]
            try:
                values, seconds = future.result()
                results[(name, bench)] = values
                log(f"size: simulated {bench} at {name} in {seconds:.1f} s")
            except benches.BenchError as error:
                errors.setdefault(name, []).append(str(error))
                log(f"size: {bench} at {name} failed")

    # Figures per corner
    figures = {}
    for corner in every_corner:
        name = corner.name
        if name in errors:
            figures[name] = {"error": "; ".join(sorted(errors[name])), "signoff": name != "slow_cold"}
            continue
        first = {bench: {key: values[0] for key, values in results[(name, bench)].items()} for bench in BENCHES}
        figures[name] = {
            "signoff": name != "slow_cold",
            "gain_db": round(first["loop"]["gain_db"], 2),
            "ugf_mhz": round(first["loop"]["ugf_mhz"], 3),
            "pm_deg": round(first["loop"]["pm_deg"], 2),
            "loop_1mhz_db": round(first["loop"]["loop_1mhz_db"], 2),
            "idd_ua": round(first["supply"]["idd_ua"], 2),
            "window_v": [round(first["window"]["low_v"], 3), round(first["window"]["high_v"], 3)],
            "load_fn_mhz": round(first["load"]["load_fn_mhz"], 2),
            "load_zeta": round(first["load"]["load_zeta"], 3),
            "overshoot_pct": round(first["step"]["overshoot_pct"], 2),
            "ringing_mv": round(first["step"]["ringing_mv"], 4),
            "offset_systematic_mv": round(first["offset"]["offset_mv"], 3),
        }
    return figures


def sizing_netlist(kit, sizing, folder):
    """The amplifier's netlist for the sizing's benches, and the tail estimate that it carries, or None.

    Where the kit has the figures of the pair's n-well, the estimate of the tail's parasitic capacitance to vss is
    written as an include of its own and included inside the emi_opamp subcircuit of a copy of xschem's netlist,
    so the netlist that LVS compares never holds it.
    """
    folder = pathlib.Path(folder)
    netlist = folder / "emi_opamp.spice"
    if not tail.known(kit):
        return netlist, None
    estimate = tail.estimate(kit, designs.from_sizing(sizing))
    include = folder / "tail_estimate.spice"
    tail.write_include(include, estimate, f"hodemir size --kit {kit.NAME}")

    # Insert the include before the end of emi_opamp
    lines = netlist.read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "emi_opamp"]), None)
    end = next((index for index, line in enumerate(lines) if start is not None and index > start
                and line.strip().lower().startswith(".ends")), None)
    if end is None:
        raise benches.BenchError(f"{netlist}: no complete subcircuit emi_opamp to carry the tail estimate")
    lines.insert(end, f".include {include.resolve()}")
    sized = folder / "emi_opamp_sizing.spice"
    sized.write_text("\n".join(lines) + "\n")
    return sized, estimate


def _timed(kit, corner, deck, netlist, folder, expect):
    started = time.monotonic()
    values = benches.run(kit, corner, deck, [netlist], folder, expect)
    return values, time.monotonic() - started


def emi_margins(kit, signoff_corners, folder, frequencies=(100e6, 300e6, 1e9), jobs=2, log=print):
    """The EMI bench at every frequency and sign-off corner on the schematic that simulate() netlisted in folder.

    Return {corner: {"MHz": figures or {"error": text}}}.
    """
    folder = pathlib.Path(folder)
    netlist = folder / "netlist" / ("emi_opamp_sizing.spice" if tail.known(kit) else "emi_opamp.spice")
    reference = folder / "netlist" / "reference.spice"

    def one(corner, frequency):
        started = time.monotonic()
        run = folder / "emi" / f"{corner.name}_{frequency / 1e6:g}mhz"
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(benches.header(kit, corner))
        setup = emi_bench.Setup(corner.name, corner.name, header, netlist, reference, run, float(corner.param("shift_v")),
                                lut.startup_file(kit))
        try:
            figures = emi_bench.measure(setup, frequency)
            found = {"margin_db": round(figures["margin_db"], 3), "threshold_mv": round(figures["threshold_v"] * 1e3, 2),
                     "reference_mv": round(figures["reference_v"] * 1e3, 2), "runs": figures["runs"],
                     "stop_us": round(figures["stop_s"] * 1e6, 4), "note": figures["note"]}
        except search.SearchError as error:
            found = {"error": str(error)}
        return corner.name, f"{frequency / 1e6:g}", found, time.monotonic() - started

    margins = {corner.name: {} for corner in signoff_corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(one, corner, frequency) for corner in signoff_corners for frequency in frequencies]
        for future in concurrent.futures.as_completed(futures):
            name, megahertz, found, seconds = future.result()
            margins[name][megahertz] = found
            log(f"size: EMI at {megahertz} MHz and {name} in {seconds:.1f} s")
    return margins
