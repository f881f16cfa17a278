# Shared test fixtures and helpers

import pathlib
import re

import pytest

from hodemir import corners, kits, lut

ROOT = pathlib.Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "opamp_sky130.limits.toml"


def printed(log, names):
    """{name: value} of every 'name = value' line that ngspice printed, failing on any that is missing."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        assert match, f"ngspice printed no {name}"
        values[name] = float(match[1])
    return values


def fresh_tables(kit_name, tmp_path_factory):
    """The tables of every corner of a kit: those that make built, when they are fresh, or new ones."""
    kit = kits.load(kit_name)
    every_corner = corners.with_crossing(corners.load(ROOT / "signoff" / f"opamp_{kit_name}.limits.toml"))
    built = ROOT / "build" / "lut"
    try:
        for corner in every_corner:
            lut.load(kit, corner, built)
        print(f"\ntables: using the fresh {kit_name} tables in {built}")
        return built
    except lut.TableError as error:
        out = tmp_path_factory.mktemp(f"tables_{kit_name}")
        print(f"\ntables: {error}; building every {kit_name} corner in {out}")
        lut.build(kit, every_corner, out, jobs=2)
        return out


@pytest.fixture(scope="session")
def every_corner():
    return corners.with_crossing(corners.load(LIMITS))


@pytest.fixture(scope="session")
def table_folder(tmp_path_factory):
    return fresh_tables("sky130", tmp_path_factory)
