# Fault patches

import pathlib
import subprocess
import tempfile

HEADER_END = "Written by tests/faults/make_patches.py from the present sources; run it again after they move."


def make(out, header, edits):
    """Write a patch: its header, then the diff of each file after its replacements, run from the project's root."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        parts = [header.rstrip("\n") + "\n" + HEADER_END + "\n\n"]
        for name, replacements in edits.items():
            original = pathlib.Path(name).read_text()
            text = original
            for old, new in replacements:
                if text.count(old) != 1:
                    raise SystemExit(f"{out}: the text to replace is not found once in {name}: {old[:60]!r}")
                text = text.replace(old, new)

            # Diff the file before and after, named as patch -p1 wants
            for side, content in (("a", original), ("b", text)):
                path = folder / side / name
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(content)
            command = ["git", "diff", "--no-index", "--src-prefix=", "--dst-prefix=", f"a/{name}", f"b/{name}"]
            parts.append(subprocess.run(command, cwd=folder, capture_output=True, text=True).stdout)
        pathlib.Path(out).write_text("".join(parts))
        print(f"faults: wrote {out}")


FAULTS = {
    # Tail-node capacitors left out
    "no_tail_cap": (
"""Deliberate test bug: the tail-node capacitors CT1 and CT2 are left out of the amplifier's schematic and layout.
The fault no_tail_cap plants it in a copy, and the 100 MHz EMI margin must fail.""",
{
 "hodemir/schematic.py": [
  ('''def _emi_opamp(block):
    return [''', '''def _emi_opamp(block):
    block[2].update({"CT1", "CT2"})
    return ['''),
  ('''        _mim(block, "CT1", "tail", "inp_f"),
        _mim(block, "CT2", "tail", "inn_f"),
''', ''),
 ],
 "hodemir/layout/top.py": [
  ('''        ("mim_ct1", lambda canvas: mim_block(canvas, design, "CT1", "tail", "inp_f"), {}),
        ("mim_ct2", lambda canvas: mim_block(canvas, design, "CT2", "tail", "inn_f"), {}),
''', ''),
 ],
}),

    # Filter resistors halved by a twin chain
    "half_filter_r": (
"""Deliberate test bug: each input filter resistor RF1 and RF2 gets a second, equal chain in parallel, which halves it,
in the amplifier's schematic and layout.
The fault half_filter_r plants it in a copy, and the 100 MHz EMI margin must fail.""",
{
 "hodemir/schematic.py": [
  ('''        _resistor(block, "RF1", "inp", "inp_f") + _resistor(block, "RF2", "inn", "inn_f"),
        [_subcell("input_pair", "xpair",''', '''        _resistor(block, "RF1", "inp", "inp_f") + _resistor(block, "RF2", "inn", "inn_f")
        + _twin(block, "RF1", "inp", "inp_f") + _twin(block, "RF2", "inn", "inn_f"),
        [_subcell("input_pair", "xpair",'''),
  ('''def _reference(block):''', '''def _twin(block, name, start, end):
    """A second chain of the same segments beside the first, which halves the resistance between start and end."""
    chain = _resistor(block, name, start, end)
    twin = []
    for symbol, kind, properties, pins in chain:
        properties = [(key, value.replace(name, f"{name}T") if key == "name" else value) for key, value in properties]
        pins = {pin: net.replace(name.lower(), f"{name.lower()}t") for pin, net in pins.items()}
        twin.append((symbol, kind, properties, pins))
    return twin


def _reference(block):'''),
 ],
 "hodemir/layout/top.py": [
  ('''        ("filter_rf2", lambda canvas: resistor.filter_resistor(canvas, design, "RF2", "inn", "inn_f"), {}),
''', '''        ("filter_rf2", lambda canvas: resistor.filter_resistor(canvas, design, "RF2", "inn", "inn_f"), {}),
        ("filter_rf1_twin", lambda canvas: resistor.filter_resistor(canvas, design, "RF1", "inp", "inp_f"), {}),
        ("filter_rf2_twin", lambda canvas: resistor.filter_resistor(canvas, design, "RF2", "inn", "inn_f"), {}),
'''),
 ],
}),

    # One tail-node capacitor wired to a rail
    "ct2_to_vss": (
"""Deliberate test bug: the tail-node capacitor CT2 runs from inn_f to vss instead of the tail, in the amplifier's
schematic and layout. 'hodemir perturb' applies it to a copy of the package to measure what the tail connection of
CT2 buys.""",
{
 "hodemir/schematic.py": [
  ('''        _mim(block, "CT2", "tail", "inn_f"),''', '''        _mim(block, "CT2", "vss", "inn_f"),'''),
 ],
 "hodemir/layout/top.py": [
  ('''        ("mim_ct2", lambda canvas: mim_block(canvas, design, "CT2", "tail", "inn_f"), {}),''',
   '''        ("mim_ct2", lambda canvas: mim_block(canvas, design, "CT2", "vss", "inn_f"), {}),'''),
 ],
}),

    # Load ring left out
    "no_guard_ring": (
"""Deliberate test bug: the p-tap guard ring around the load is not drawn.
The fault no_guard_ring plants it in a copy, and the guard-ring check must fail.""",
{
 "hodemir/layout/cells.py": [
  ('''    ring = prim.guard_ring(canvas, "ptap", _grow(content, CLEARANCE))
''', '''    ring = _grow(_grow(content, CLEARANCE), prim.RING_WIDTH)
'''),
 ],
}),
}


def main(folder=pathlib.Path(__file__).parent):
    for name, (header, edits) in FAULTS.items():
        make(pathlib.Path(folder) / f"{name}.patch", header, edits)


if __name__ == "__main__":
    main()
