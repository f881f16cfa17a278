# Perturbation study of a sized amplifier

import json
import pathlib
import shutil
import time

from hodemir import corners as corner_files
from hodemir.sizing import immunity


def run(kit, sizing_path, patch, limits, out, folder, log=print):
    """The 100 MHz margins and the rejection of a sizing at every sign-off corner, clean and with one patch applied.

    The sizing is held: both designs are netlisted from the same sizing result, with the tail estimate, and are
    measured against the clean reference. Write the figures to out and return them.
    """
    started = time.monotonic()
    sizing_path, patch, folder = pathlib.Path(sizing_path), pathlib.Path(patch), pathlib.Path(folder)
    if not patch.is_file():
        raise immunity.ImmunityError(f"{patch}: no such patch")
    sizing = json.loads(sizing_path.read_text())
    signoff_corners = corner_files.load(limits)
    if folder.exists():
        shutil.rmtree(folder)

    # Netlist the clean design and the perturbed one from the same sizing
    clean = immunity.clean_netlist(kit, sizing, folder / "clean")
    perturbed = immunity.patched_netlist(kit, sizing_path, patch.stem, patch, folder / patch.stem)
    reference = folder / "clean" / "netlist" / "reference.spice"

    # Measure both at every corner
    figures = {}
    for design, netlist in (("clean", clean), (patch.stem, perturbed)):
        for corner in signoff_corners:
            where = folder / design / "runs" / corner.name
            found = {"margin": immunity.emi(kit, corner, netlist, reference, where / "emi"),
                     "rejection": immunity.rejection_figures(kit, corner, netlist, where / "rejection")}
            figures.setdefault(design, {})[corner.name] = found
            margin = found["margin"].get("margin_db")
            log(f"perturb: {design} at {corner.name}: margin {'no value' if margin is None else f'{margin:.2f} dB'}, "
                f"CMRR {found['rejection'].get('cmrr_db', 'no value')} dB")
    result = {"generated": f"by 'hodemir perturb --kit {kit.NAME} --patch {patch}' from {sizing_path}; do not edit",
              "kit": kit.NAME, "patch": str(patch), "about": patch.read_text().split("\nWritten by")[0].strip(),
              "frequency_hz": immunity.FREQUENCY_HZ, "corners": [corner.name for corner in signoff_corners],
              "split": sizing.get("split"), "figures": figures, "minutes": round((time.monotonic() - started) / 60, 1)}
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return result
