import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from peaknull import rules

ROOT = Path(__file__).resolve().parent.parent
ACTIV, CONT, PSD, NWELL, NSD_BLOCK, PWELL_BLOCK, IND = (rules.ACTIV, rules.CONT, rules.PSD, rules.NWELL,
                                                        rules.NSD_BLOCK, rules.PWELL_BLOCK, rules.IND)
METAL1 = rules.METALS["Metal1"]
TOPMETAL2 = rules.METALS["TopMetal2"]


# LAYOUT CASES

def tie(left, bottom, right, upper, contact=True):
    drawn = [(ACTIV, (left, bottom, right, upper)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, upper + 0.1))]
    if contact:
        x, y = (left + right) / 2, (bottom + upper) / 2
        drawn.append((CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    return drawn


DEVICE = [(ACTIV, (-60, -60, -58, -58))] + tie(-57, -60, -56, -58)  # clean N+ area, so that LU.b passes


def write(folder, drawn, name="case.gds", tops=("lna_core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell in tops:
        top = layout.create_cell(cell)
        for layer, box in drawn:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def measured(folder, drawn):
    return {result.rule: result for result in rules.measure(write(folder, drawn))}


def worst(result):
    return float(result.text.split("worst ")[1].split(" um")[0])


def line(x, width, bottom, length, layer=METAL1):
    return (layer, (x, bottom, x + width, bottom + length))


# LU.b

@pytest.mark.parametrize("gap, violations", [(19.9, 0), (20.1, 1), (20.5, 1)])
def test_latchup_tie_beside_the_far_edge(tmp_path, gap, violations):
    lu_b = measured(tmp_path, [(ACTIV, (0, 0, 4, 2))] + tie(gap, 0, gap + 1, 2))["LU.b"]
    assert lu_b.violations == violations
    assert worst(lu_b) == pytest.approx(gap, abs=0.001)


@pytest.mark.parametrize("corner, distance", [((11.94, 15.92), 19.9), ((12.06, 16.08), 20.1)])
def test_latchup_tie_diagonal_from_the_far_corner(tmp_path, corner, distance):
    x, y = corner
    lu_b = measured(tmp_path, [(ACTIV, (0, 0, 2, 2))] + tie(x, y, x + 1, y + 1))["LU.b"]
    assert lu_b.violations == (distance > 20)
    assert worst(lu_b) == pytest.approx(distance, abs=0.011)


@pytest.mark.parametrize("hole", [39.8, 40.2])
def test_latchup_ring_reaches_the_middle_of_its_hole(tmp_path, hole):
    # The farthest point is the centre of the hole, on no corner of the N+ area.
    middle = hole / 2
    ring = tie(-2, -2, hole + 2, 0) + tie(-2, hole, hole + 2, hole + 2) + tie(-2, 0, 0, hole) + tie(hole, 0, hole + 2, hole)
    lu_b = measured(tmp_path, ring + [(ACTIV, (middle - 3, middle - 1, middle + 1, middle + 1))])["LU.b"]
    assert lu_b.violations == (middle > 20)
    assert worst(lu_b) == pytest.approx(middle, abs=0.011)


def test_latchup_measures_every_part_of_an_area(tmp_path):
    # The kit's deck passes this strip, since its near end touches the tie's reach.
    lu_b = measured(tmp_path, [(ACTIV, (0, 0, 30, 1))] + tie(-2, 0, -0.5, 1))["LU.b"]
    assert lu_b.violations == 1
    assert worst(lu_b) == pytest.approx(30.5, abs=0.001)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gaps", [(21.0, 23.0), (23.0, 21.0)])
def test_latchup_worst_of_two_areas(tmp_path, gaps, order):
    drawn = []
    for row, gap in enumerate(gaps):
        bottom = 100 * row
        drawn += [(ACTIV, (0, bottom, 2, bottom + 2))] + tie(gap, bottom, gap + 1, bottom + 2)
    lu_b = measured(tmp_path, drawn[::order])["LU.b"]
    assert lu_b.violations == 2
    assert worst(lu_b) == pytest.approx(23.0, abs=0.001)


def test_latchup_takes_the_kit_layer_definitions(tmp_path):
    drawn = [(ACTIV, (0, 0, 2, 2))] + tie(30, 0, 31, 2)
    drawn += tie(10, 0, 11, 2) + [(NWELL, (9, -1, 12, 3))]  # P+ in NWell is no tie
    drawn += tie(0, 10, 1, 11) + [(PWELL_BLOCK, (-1, 9, 2, 12))]  # nor under PWell:block
    drawn += [(ACTIV, (200, 0, 202, 2)), (NWELL, (199, -1, 203, 3))]  # N+ in NWell is an N-well tap
    drawn += [(ACTIV, (0, 200, 2, 202)), (NSD_BLOCK, (-1, 199, 3, 203))]  # Activ under nSD:block is no N+
    lu_b = measured(tmp_path, drawn)["LU.b"]
    assert lu_b.violations == 1
    assert worst(lu_b) == pytest.approx(30.0, abs=0.001)


def test_latchup_without_ties(tmp_path):
    lu_b = measured(tmp_path, [(ACTIV, (0, 0, 2, 2)), (ACTIV, (10, 0, 12, 2)), line(0, 1, 5, 1)])["LU.b"]
    assert lu_b.violations == 2
    assert "no substrate tie" in lu_b.text


def test_latchup_without_nplus_is_not_measured(tmp_path):
    lu_b = measured(tmp_path, tie(0, 0, 1, 1) + [line(0, 1, 5, 1)])["LU.b"]
    assert lu_b.violations is None and not lu_b.passed


# WIDE-METAL SPACING

@pytest.mark.parametrize("gap, violations", [(0.23, 0), (0.21, 1)])
def test_metal1_space_beside_a_wide_line(tmp_path, gap, violations):
    drawn = DEVICE + [line(0, 0.31, 0, 5), line(0.31 + gap, 0.16, 1, 2)]
    found = measured(tmp_path, drawn)
    assert found["M1.e"].violations == violations
    assert worst(found["M1.e"]) == pytest.approx(gap, abs=1e-6)
    assert found["M1.f"].violations == 0 and "no Metal1 wider than 10" in found["M1.f"].text


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gaps, violations, smallest", [((0.23, 0.21), 1, 0.21), ((0.21, 0.23), 1, 0.21),
                                                         ((0.19, 0.21), 2, 0.19), ((0.21, 0.19), 2, 0.19)])
def test_metal1_worst_of_two_neighbours(tmp_path, gaps, violations, smallest, order):
    left, right = gaps
    drawn = [line(0, 0.31, 0, 5), line(-left - 0.16, 0.16, 1, 2), line(0.31 + right, 0.16, 1, 2)]
    found = measured(tmp_path, DEVICE + drawn[::order])["M1.e"]
    assert found.violations == violations
    assert worst(found) == pytest.approx(smallest, abs=1e-6)


@pytest.mark.parametrize("width, violations", [(0.29, 0), (0.31, 1)])
def test_metal1_wide_threshold(tmp_path, width, violations):
    found = measured(tmp_path, DEVICE + [line(0, width, 0, 5), line(width + 0.21, 0.16, 1, 2)])["M1.e"]
    assert found.violations == violations
    if width < 0.3:
        assert "no Metal1 wider than 0.3 um" in found.text


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, run, violations):
    found = measured(tmp_path, DEVICE + [line(0, 0.31, 0, 5), line(0.52, 0.16, 1, run)])["M1.e"]
    assert found.violations == violations


def test_lone_wide_line_has_no_space(tmp_path):
    found = measured(tmp_path, DEVICE + [line(0, 0.5, 0, 5)])["M1.e"]
    assert found.violations == 0 and "no space under 0.88 um" in found.text


@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, gap, violations", [(0.40, 0.23, 1), (0.40, 0.25, 0), (0.38, 0.23, 0)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, name, width, gap, violations):
    layer = rules.METALS[name]
    drawn = DEVICE + [line(0, width, 0, 5, layer), line(width + gap, 0.2, 1, 2, layer)]
    found = measured(tmp_path, drawn)
    rule = f"M{name[-1]}.e"
    assert found[rule].violations == violations
    assert all(result.violations == 0 for key, result in found.items() if key != rule)
    if width > 0.39:
        assert worst(found[rule]) == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("name", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, run, gap, violations", [(10.1, 10.5, 0.59, 1), (10.1, 10.5, 0.61, 0),
                                                         (9.9, 10.5, 0.59, 0), (10.1, 9.9, 0.59, 0)])
def test_ten_micron_class(tmp_path, name, width, run, gap, violations):
    layer = rules.METALS[name]
    drawn = DEVICE + [line(0, width, 0, 12, layer), line(width + gap, 1, 1, run, layer)]
    found = measured(tmp_path, drawn)[f"M{name[-1]}.f"]
    assert found.violations == violations
    if violations:
        assert worst(found) == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("width, run, gap, violations", [(5.1, 51, 4.9, 1), (5.1, 51, 5.1, 0),
                                                         (4.9, 51, 4.9, 0), (5.1, 49, 4.9, 0)])
def test_topmetal2_space(tmp_path, width, run, gap, violations):
    drawn = DEVICE + [line(0, width, 0, 60, TOPMETAL2), line(width + gap, 2, 1, run, TOPMETAL2)]
    found = measured(tmp_path, drawn)["TM2.bR"]
    assert found.violations == violations


def test_topmetal2_inside_an_inductor_is_left_out(tmp_path):
    drawn = DEVICE + [line(0, 5.1, 0, 60, TOPMETAL2), line(10, 2, 1, 51, TOPMETAL2), (IND, (-1, -1, 5.5, 61))]
    found = measured(tmp_path, drawn)["TM2.bR"]
    assert found.violations == 0 and "no TopMetal2 wider than 5 um" in found.text


def test_kit_values():
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    kit = json.loads(table.read_text())["drc_rules"]
    assert float(kit["LU_b"]) == rules.LATCHUP_REACH
    for rule in rules.SPACINGS:
        key = rule.name.replace(".", "_") if rule.layer in ("Metal1", "TopMetal2") else "Mn_" + rule.name[-1]
        assert (float(kit[key]), float(kit[key + "_w"]), float(kit[key + "_cr"])) == (rule.space, rule.wide, rule.run)


# FILES

def test_clean_layout_passes(tmp_path, capsys):
    path = write(tmp_path, DEVICE + [line(0, 0.31, 0, 5), line(0.56, 0.16, 1, 2)])
    assert rules.main([str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 + len(rules.SPACINGS)
    assert printed[0].startswith("LU.b: 0 violations, worst 3.00 um")


def test_module_exit_status(tmp_path):
    clean = write(tmp_path, DEVICE, "clean.gds")
    failing = write(tmp_path, [(ACTIV, (0, 0, 2, 2))] + tie(25, 0, 26, 2), "failing.gds")
    command = [sys.executable, "-m", "peaknull.rules"]
    assert subprocess.run(command + [str(clean)], cwd=ROOT, capture_output=True).returncode == 0
    run = subprocess.run(command + [str(failing)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "LU.b: 1 violation," in run.stdout and "LU.b failed" in run.stderr


def test_garbled_and_missing_files_fail(tmp_path):
    (tmp_path / "text.gds").write_text("lna_core is not drawn yet\n")
    whole = write(tmp_path, DEVICE + [line(0, 0.31, 0, 5)]).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    (tmp_path / "empty.gds").write_bytes(b"")
    for name in ("missing.gds", "text.gds", "cut.gds", "empty.gds"):
        with pytest.raises(SystemExit) as stop:
            rules.main([str(tmp_path / name)])
        assert stop.value.code not in (None, 0) and str(tmp_path / name) in str(stop.value.code)


def test_layouts_without_shapes_or_top_cell_fail(tmp_path):
    bare = db.Layout()
    bare.write(str(tmp_path / "nocell.gds"))
    bare.create_cell("lna_core")
    bare.write(str(tmp_path / "blank.gds"))
    for name, reason in (("nocell.gds", "no top cell"), ("blank.gds", "holds no shapes")):
        with pytest.raises(SystemExit) as stop:
            rules.main([str(tmp_path / name)])
        assert reason in str(stop.value.code)
