# Wiring of the filter and tail-node capacitors, and the perturbation study

import shutil

import pytest

from hodemir import kits
from hodemir.sizing import immunity, perturb, report, split

from tests.conftest import LIMITS, ROOT

KIT = kits.load("sky130")
CASE = ROOT / "tests" / "cases" / "sizing_sky130.json"
PATCH = ROOT / "tests" / "faults" / "ct2_to_vss.patch"

# Nets of each capacitor's plates in emi_opamp, top plate first
WIRING = {"CT1": ("tail", "inp_f"), "CT2": ("tail", "inn_f"), "CF1": ("inp_f", "vss"), "CF2": ("inn_f", "vss")}


def wiring_misses(text):
    """The units of CT1, CT2, CF1 and CF2 in an emi_opamp netlist that do not run between their nets."""
    misses, seen = [], {name: 0 for name in WIRING}
    for line in text.splitlines():
        words = line.split()
        name = words[0][1:].rsplit("_", 1)[0].upper() if words and words[0][:1] in "xX" else None
        if name not in WIRING:
            continue
        seen[name] += 1
        if tuple(words[1:3]) != WIRING[name]:
            misses.append(f"{words[0]} runs from {words[1]} to {words[2]}, not {' to '.join(WIRING[name])}")
    misses += [f"{name} has no unit" for name, count in seen.items() if count == 0]
    return misses


@pytest.fixture(scope="module")
def clean_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return split.write_netlists("sky130", CASE, folder, split.PACKAGE.parent)


def test_capacitors_run_between_their_nets(clean_netlist):
    misses = wiring_misses(clean_netlist.read_text())
    print(f"perturb: {clean_netlist} wiring misses {misses}")
    assert misses == []


def test_ct2_to_vss_is_refused(tmp_path):
    source = tmp_path / "source"
    shutil.copytree(split.PACKAGE, source / "hodemir", ignore=shutil.ignore_patterns("__pycache__"))
    split.checked(["patch", "--quiet", "-p1", "-d", str(source), "-i", str(PATCH)], "the patch of ct2_to_vss")
    misses = wiring_misses(split.write_netlists("sky130", CASE, tmp_path, source).read_text())
    print(f"perturb: with ct2_to_vss: {misses[:2]} and {len(misses) - 2} more")
    assert misses and all(miss.startswith("XCT2_") and "from vss to inn_f" in miss for miss in misses)


@pytest.mark.parametrize("text, miss", [
    ("XCT1_1 tail inp_f m\nXCT2_1 tail inn_f m\nXCF1_1 inp_f vss m\n", "CF2 has no unit"),
    ("XCT1_1 inp_f tail m\nXCT2_1 tail inn_f m\nXCF1_1 inp_f vss m\nXCF2_1 inn_f vss m\n",
     "XCT1_1 runs from inp_f to tail, not tail to inp_f"),
])
def test_swapped_or_missing_capacitors_are_refused(text, miss):
    assert wiring_misses(text) == [miss]


def test_missing_patch_fails(tmp_path):
    with pytest.raises(immunity.ImmunityError, match="no such patch"):
        perturb.run(KIT, CASE, tmp_path / "none.patch", LIMITS, tmp_path / "out.json", tmp_path / "runs")
    assert not (tmp_path / "out.json").exists()


def test_report_gives_what_the_patch_costs():
    def figures(margins, cmrr):
        return {corner: {"margin": ({"margin_db": margin, "runs": 30, "note": "bound" if margin >= 12.04 else ""}),
                         "rejection": {"cmrr_db": value}}
                for corner, margin, value in zip(("tt", "ss_hot", "ff_cold"), margins, cmrr)}

    data = {"generated": "by 'hodemir perturb --kit sky130 --patch p' from s; do not edit", "patch": "p",
            "about": "Deliberate test bug: CT2 runs to vss.\nSecond line.", "frequency_hz": 1e8,
            "corners": ["tt", "ss_hot", "ff_cold"],
            "figures": {"clean": figures((12.041, 9.5, 8.2), (51.0, 45.8, 54.1)),
                        "ct2_to_vss": figures((12.041, 9.0, 7.9), (23.8, 21.4, 26.7))}}
    text = "\n".join(report.perturbation_table(data))
    print(text)
    assert "The patch: CT2 runs to vss." in text
    assert "| ct2_to_vss | at least 12.04 (30) | 9.00 (30) | 7.90 (30) | 23.8 | 21.4 | 26.7 |" in text
    assert ("no resolved margin at tt (both bounds), +27.2 dB of CMRR at tt, +0.50 dB of margin at ss_hot, "
            "+24.4 dB of CMRR at ss_hot, +0.30 dB of margin at ff_cold") in text


def test_patch_that_does_not_apply_fails(tmp_path, capsys):
    from hodemir import cli

    stale = tmp_path / "stale.patch"
    stale.write_text(PATCH.read_text().replace('_mim(block, "CT2", "tail", "inn_f")', '_mim(block, "CT9", "tail", "inn_f")'))
    code = cli.main(["perturb", "--kit", "sky130", "--patch", str(stale), "--sizing", str(CASE), "--out",
                     str(tmp_path / "out.json"), "--folder", str(tmp_path / "runs")])
    error = capsys.readouterr().err
    print(f"perturb: {error.strip()[:120]}")
    assert code == 2 and "the patch of stale does not apply" in error
    assert not (tmp_path / "out.json").exists()
