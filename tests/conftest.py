# Shared test fixtures

import pathlib

import pytest

from hodemir import corners, kits, lut

ROOT = pathlib.Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "opamp_sky130.limits.toml"


@pytest.fixture(scope="session")
def every_corner():
    return corners.with_crossing(corners.load(LIMITS))


@pytest.fixture(scope="session")
def table_folder(every_corner, tmp_path_factory):
    """The tables of every corner: those that make built, when they are fresh, or new ones."""
    kit = kits.load("sky130")
    built = ROOT / "build" / "lut"
    try:
        for corner in every_corner:
            lut.load(kit, corner, built)
        print(f"\ntables: using the fresh tables in {built}")
        return built
    except lut.TableError as error:
        out = tmp_path_factory.mktemp("tables")
        print(f"\ntables: {error}; building every corner in {out}")
        lut.build(kit, every_corner, out, jobs=2)
        return out
