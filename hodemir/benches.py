# Bench runs of the sizing

import pathlib
import re

from hodemir import kits, lut

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def header(kit, corner, seed=None):
    """Models at the corner's process and passive corner, its temperature, vdd and parameters, and a mismatch seed."""
    try:
        lines = list(kit.model_cards(corner, mismatch=seed is not None))
    except kits.ModelError as error:
        raise BenchError(str(error)) from None
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    return "\n".join(lines) + "\n"


def run(kit, corner, deck, netlists, folder, expect, seed=None, flat=False):
    """Run a bench deck on the given cell netlists at a corner; return {figure: [values]} of what it printed.

    Every name in expect must be printed at least once as 'name = number'. With
    flat, the cells are an extracted netlist, whose subcircuits are flattened
    into names such as xload_b, so the deck's probes into them are renamed so.
    """
    deck = pathlib.Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except OSError:
        raise BenchError(f"{deck}: no such bench deck") from None
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck}: a bench deck starts with its title line")

    # Title, models and corner, cells, then the bench itself
    text = "\n".join([lines[0], header(kit, corner, seed).rstrip(),
                      *[f".include {pathlib.Path(path).resolve()}" for path in netlists], *lines[1:]]) + "\n"
    if flat:
        text = flatten_probes(text)
    try:
        log = lut.run(text, pathlib.Path(folder), deck.stem, kit)
    except lut.TableError as error:
        raise BenchError(f"{deck.name} at {corner.name}: {error}") from None
    return figures(log, expect, f"{deck.name} at {corner.name}")


def flatten_probes(text):
    """Rename probes into the amplifier's subcircuits (xdut.xload.b) to the flattened names (xdut.xload_b)."""
    probe = re.compile(r"\b(xdut\.x\w+)\.(\w+)")
    while probe.search(text):
        text = probe.sub(r"\1_\2", text)
    return text


def figures(log, expect, where):
    """{name: [values]} of every 'name = number' line of a log, failing where an expected one is missing or garbled."""
    found = {}
    for match in re.finditer(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", log, re.M):
        name, value = match[1], match[2]
        if name not in expect:
            continue
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"{where}: {name} = {value} is not a number")
        found.setdefault(name, []).append(float(value))
    missing = [name for name in expect if name not in found]
    if missing:
        raise BenchError(f"{where}: the bench printed no {', '.join(missing)}")
    return found
