import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kit_rules.py"
sys.path.insert(0, str(ROOT / "tools"))

import kit_rules  # noqa: E402

ACTIV, PSD, NSD, NWELL, CONT, METAL1 = (1, 0), (14, 0), (7, 0), (31, 0), (6, 0), (8, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


# HELPERS

def write(tmp_path, shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for gds, box in shapes:
        cell.shapes(layout.layer(*gds)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2, contact=True, metal=True, implant=PSD):
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    shapes = [(ACTIV, (x1, y1, x2, y2)), (implant, (x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18))]
    if contact:
        shapes.append((CONT, (xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)))
    if metal:
        shapes.append((METAL1, (x1, y1, x2, y2)))
    return shapes


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def measure(tmp_path, capsys, shapes):
    code = kit_rules.main([str(write(tmp_path, shapes))])
    out = capsys.readouterr().out
    values = dict(re.findall(r"^(\w+) = (\S+)", out, re.M))
    return code, out, values


# LU.B

@pytest.mark.parametrize("distance, code", [(19.9, 0), (20.1, 1)])
def test_lu_b_far_corner_on_a_slant(tmp_path, capsys, distance, code):
    x, y = 1 + 0.6 * distance, 1 + 0.8 * distance
    result, out, values = measure(tmp_path, capsys, tie(0, 0, 1, 1) + n_plus(x - 1, y - 1, x, y))
    assert result == code, out
    assert float(values["lu_b_worst_um"]) == pytest.approx(distance, abs=0.002)
    assert ("lu_b_violation" in out) == (code == 1)


@pytest.mark.parametrize("far_end, worst, code", [(20.9, 19.9, 0), (21.1, 20.1, 1), (26.0, 25.0, 1)])
def test_lu_b_every_part_of_a_long_area(tmp_path, capsys, far_end, worst, code):
    result, out, values = measure(tmp_path, capsys, tie(0, 0, 1, 1) + n_plus(1.5, 0, far_end, 1))
    assert result == code, out
    assert float(values["lu_b_worst_um"]) == pytest.approx(worst, abs=0.002)


@pytest.mark.parametrize("near_first", [True, False])
def test_lu_b_takes_the_nearer_of_two_ties(tmp_path, capsys, near_first):
    near, far = tie(-11, 0, -10, 1), tie(40, 0, 41, 1)
    ties = near + far if near_first else far + near
    result, out, values = measure(tmp_path, capsys, ties + n_plus(-9, 0, 0, 1))
    assert result == 0, out
    assert float(values["lu_b_worst_um"]) == pytest.approx(10.0, abs=0.002)


def test_gap_with_a_line_inside_is_not_judged(tmp_path, capsys):
    shapes = [(METAL1, (0, 0, 20, 10.01)), (METAL1, (0, 10.23, 20, 10.39)), (METAL1, (0, 10.59, 20, 10.75))]
    result, out, values = measure(tmp_path, capsys, shapes)
    assert result == 1, out
    assert values["metal_wide_space_violations"] == "1"
    assert "M1.f Metal1 0.220 um against 0.6 um at (10.000, 10.120)" in out


@pytest.mark.parametrize("small_first", [True, False])
def test_lu_b_worst_of_two_areas(tmp_path, capsys, small_first):
    small, large = n_plus(2, 0, 6, 1), n_plus(-16, 0, -2, 1)
    areas = small + large if small_first else large + small
    result, out, values = measure(tmp_path, capsys, tie(0, 0, 1, 1) + areas)
    assert result == 0, out
    assert float(values["lu_b_worst_um"]) == pytest.approx(16.0, abs=0.002)


@pytest.mark.parametrize("fake, worst", [
    (tie(-3, 0, -2, 1, contact=False), 26.0),
    (tie(-3, 0, -2, 1, metal=False), 26.0),
    (tie(-3, 0, -2, 1) + [(NWELL, (-4, -1, -1, 2))], 26.0),
    (tie(-3, 0, -2, 1, implant=NSD), 29.0),
])
def test_lu_b_counts_only_contacted_p_plus_outside_nwell(tmp_path, capsys, fake, worst):
    result, out, values = measure(tmp_path, capsys, fake + n_plus(0, 0, 1, 1) + tie(26, 0, 27, 1))
    assert result == 1, out
    assert float(values["lu_b_worst_um"]) == pytest.approx(worst, abs=0.002)


def test_lu_b_ignores_n_plus_inside_nwell(tmp_path, capsys):
    shapes = n_plus(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2)), (METAL1, (0, 0, 1, 1))]
    result, out, values = measure(tmp_path, capsys, shapes)
    assert result == 0, out
    assert values["lu_b_worst_um"] == "none"
    assert "nothing to check" in out


def test_lu_b_without_tie_fails(tmp_path, capsys):
    result, out, values = measure(tmp_path, capsys, n_plus(0, 0, 1, 1))
    assert result == 1, out
    assert values["lu_b_worst_um"] == "inf"


# WIDE-LINE SPACE

RULES = [(rule, name, wider, run, space) for rule, name, _, wider, run, space in kit_rules.WIDE_SPACE_RULES]


def wide_pair(name, wider, run, space, width=None, length=None):
    gds = METALS[name]
    width = wider + 0.01 if width is None else width
    length = run + 0.01 if length is None else length
    narrow = 2.0 if name == "TopMetal2" else 0.3
    return [(gds, (0, 0, 2 * run + 5, width)),
            (gds, (run, width + space, run + length, width + space + narrow))]


def measure_pair(tmp_path, capsys, name, wider, run, space, **size):
    return measure(tmp_path, capsys, wide_pair(name, wider, run, space, **size))


def test_rule_table_matches_the_specification():
    limits = {rule: (name, wider, run, space) for rule, name, wider, run, space in RULES}
    assert limits["M1.e"] == ("Metal1", 0.30, 1.0, 0.22)
    assert limits["M1.f"] == ("Metal1", 10.0, 10.0, 0.60)
    for number in range(2, 6):
        assert limits[f"M{number}.e"] == (f"Metal{number}", 0.39, 1.0, 0.24)
        assert limits[f"M{number}.f"] == (f"Metal{number}", 10.0, 10.0, 0.60)
    assert limits["TM2.bR"] == ("TopMetal2", 5.0, 50.0, 5.0)
    assert len(limits) == 11


@pytest.mark.parametrize("rule, name, wider, run, space", RULES)
def test_wide_space_just_inside_and_outside(tmp_path, capsys, rule, name, wider, run, space):
    result, out, values = measure_pair(tmp_path, capsys, name, wider, run, space + 0.005)
    assert result == 0, out
    assert values["metal_wide_space_violations"] == "0"

    result, out, values = measure_pair(tmp_path, capsys, name, wider, run, space - 0.005)
    assert result == 1, out
    faults = re.findall(r"^metal_wide_space_violation (\S+) (\S+) (\S+) um", out, re.M)
    assert (rule, name, f"{space - 0.005:.3f}") in faults
    assert all(found_name == name for _, found_name, _ in faults)


@pytest.mark.parametrize("rule, name, wider, run, space", RULES)
def test_line_not_wider_than_the_limit_is_not_judged(tmp_path, capsys, rule, name, wider, run, space):
    _, out, _ = measure_pair(tmp_path, capsys, name, wider, run, space - 0.005, width=wider)
    assert rule not in out


@pytest.mark.parametrize("rule, name, wider, run, space", RULES)
def test_run_not_above_the_limit_is_not_judged(tmp_path, capsys, rule, name, wider, run, space):
    _, out, _ = measure_pair(tmp_path, capsys, name, wider, run, space - 0.005, length=run)
    assert rule not in out


@pytest.mark.parametrize("name, width, space", [("Metal1", 0.30, 0.18), ("Metal2", 0.39, 0.21),
                                                ("TopMetal2", 5.0, 2.0)])
def test_narrow_lines_at_narrow_space_pass(tmp_path, capsys, name, width, space):
    gds = METALS[name]
    shapes = [(gds, (0, 0, 60, width)), (gds, (0, width + space, 60, 2 * width + space))]
    result, out, values = measure(tmp_path, capsys, shapes)
    assert result == 0, out
    assert values["metal_wide_space_violations"] == "0"


def test_gap_between_two_wide_lines_counts_once(tmp_path, capsys):
    shapes = [(METAL1, (0, 0, 5, 1)), (METAL1, (0, 1.2, 5, 2.2))]
    result, out, values = measure(tmp_path, capsys, shapes)
    assert result == 1, out
    assert values["metal_wide_space_violations"] == "1"
    assert "M1.e Metal1 0.200 um against 0.22 um at (2.500, 1.100)" in out


@pytest.mark.parametrize("small_first", [True, False])
def test_worst_of_two_wide_space_faults(tmp_path, capsys, small_first):
    metal3 = METALS["Metal3"]
    close = [(metal3, (0, 0, 5, 1)), (metal3, (0, 1.21, 5, 1.51))]
    near = [(metal3, (20, 0, 25, 1)), (metal3, (20, 1.23, 25, 1.53))]
    result, out, values = measure(tmp_path, capsys, close + near if small_first else near + close)
    assert result == 1, out
    assert values["metal_wide_space_violations"] == "2"
    assert "(worst M3.e Metal3 0.210 um against 0.24 um at (2.500, 1.105))" in out


@pytest.mark.parametrize("metal1_first", [True, False])
def test_worst_is_the_largest_shortfall_across_rules(tmp_path, capsys, metal1_first):
    metal1 = [(METAL1, (0, 0, 5, 1)), (METAL1, (0, 1.21, 5, 1.51))]
    top = METALS["TopMetal2"]
    topmetal2 = [(top, (0, 10, 60, 16)), (top, (0, 20.9, 60, 22.9))]
    result, out, values = measure(tmp_path, capsys, metal1 + topmetal2 if metal1_first else topmetal2 + metal1)
    assert result == 1, out
    assert values["metal_wide_space_violations"] == "2"
    assert "(worst TM2.bR TopMetal2 4.900 um against 5 um at (30.000, 18.450))" in out


# INPUT AND COMMAND LINE

def test_command_line_pass_and_fail(tmp_path):
    good = write(tmp_path, tie(0, 0, 1, 1) + n_plus(2, 0, 10, 1), name="good")
    bad = write(tmp_path, tie(0, 0, 1, 1) + n_plus(2, 0, 30, 1), name="bad")
    passed = subprocess.run([sys.executable, SCRIPT, good], capture_output=True, text=True)
    failed = subprocess.run([sys.executable, SCRIPT, bad], capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr
    assert "lu_b_worst_um = 9.000 (limit 20, 1 N+ areas, 1 ties)" in passed.stdout
    assert "metal_wide_space_violations = 0" in passed.stdout
    assert failed.returncode == 1, failed.stderr
    assert "lu_b_worst_um = 29.000" in failed.stdout
    assert "box (21.000, 0.000) to (30.000, 1.000)" in failed.stdout


def broken_files(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    (tmp_path / "garbled.gds").write_bytes(bytes(range(256)) * 8)
    whole = write(tmp_path, n_plus(0, 0, 1, 1), name="whole").read_bytes()
    (tmp_path / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    return ["absent.gds", "empty.gds", "garbled.gds", "truncated.gds"]


def test_broken_files_fail(tmp_path, capsys):
    for name in broken_files(tmp_path):
        code = kit_rules.main([str(tmp_path / name)])
        captured = capsys.readouterr()
        assert code == 2, name
        assert captured.out == "" and name in captured.err


def test_broken_file_fails_on_the_command_line(tmp_path):
    broken_files(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "garbled.gds"], capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == "" and "garbled.gds" in result.stderr


def test_cell_choice(tmp_path, capsys):
    layout = db.Layout()
    for name, shapes in (("near", tie(0, 0, 1, 1) + n_plus(2, 0, 5, 1)), ("far", tie(0, 0, 1, 1) + n_plus(2, 0, 25, 1))):
        cell = layout.create_cell(name)
        for gds, box in shapes:
            cell.shapes(layout.layer(*gds)).insert(db.DBox(*box))
    layout.create_cell("blank")
    path = tmp_path / "cells.gds"
    layout.write(str(path))

    assert kit_rules.main([str(path)]) == 2
    assert "top cells" in capsys.readouterr().err
    assert kit_rules.main([str(path), "--cell", "absent"]) == 2
    assert "no cell absent" in capsys.readouterr().err
    assert kit_rules.main([str(path), "--cell", "blank"]) == 2
    assert "holds no shapes" in capsys.readouterr().err
    assert kit_rules.main([str(path), "--cell", "near"]) == 0
    assert kit_rules.main([str(path), "--cell", "far"]) == 1


def test_hierarchy_is_flattened(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("ptap")
    for gds, box in tie(0, 0, 1, 1):
        child.shapes(layout.layer(*gds)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(30.0, 0.0)))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 25, 1))
    path = tmp_path / "hier.gds"
    layout.write(str(path))
    assert kit_rules.main([str(path)]) == 1
    assert "lu_b_worst_um = 30.000" in capsys.readouterr().out
