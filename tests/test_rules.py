import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL_LAYERS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rules(*args):
    result = subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def violations(output, rule):
    return [line for line in output.splitlines() if line.startswith(rule + "  ") and " at " in line]


def summary_count(output, rule):
    match = re.search(rf"^{re.escape(rule)}  (\d+) violation", output, re.MULTILINE)
    assert match, f"no summary line for {rule}:\n{output}"
    return int(match.group(1))


# LU.b
def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def check_latchup(tmp_path, shapes):
    code, output = run_rules(write_gds(tmp_path / "lu.gds", shapes))
    return code, output, summary_count(output, "LU.b")


def test_latchup_flags_n_plus_25um_from_tie(tmp_path):
    code, output, count = check_latchup(tmp_path, tie(0, 0) + n_plus(26, 0, 28, 1))
    assert code == 1 and count == 1
    line = violations(output, "LU.b")[0]
    assert "(26.000, 0.000; 28.000, 1.000)" in line
    assert "farthest vertex 27.000 um" in line


def test_latchup_passes_n_plus_15um_from_tie(tmp_path):
    code, output, count = check_latchup(tmp_path, tie(0, 0) + n_plus(16, 0, 18, 1))
    assert code == 0 and count == 0


def test_latchup_flags_only_the_far_part(tmp_path):
    code, output, count = check_latchup(tmp_path, tie(0, 0) + n_plus(10, 0, 30, 1))
    assert code == 1 and count == 1
    assert "(21.000, 0.000; 30.000, 1.000)" in violations(output, "LU.b")[0]


def test_latchup_measures_diagonal_distance(tmp_path):
    near = tie(0, 0) + n_plus(14, 14, 15, 15)  # far corner 19.80 um from the tie corner
    far = tie(0, 0) + n_plus(15, 15, 16, 16)  # far corner 21.21 um
    assert check_latchup(tmp_path, near)[2] == 0
    assert check_latchup(tmp_path, far)[2] == 1


def test_latchup_ignores_n_plus_in_nwell(tmp_path):
    shapes = tie(0, 0) + n_plus(26, 0, 28, 1) + [(NWELL, (25, -1, 29, 2))]
    code, output, count = check_latchup(tmp_path, shapes)
    assert code == 0 and count == 0


def test_latchup_needs_contact_on_tie(tmp_path):
    uncontacted = [shape for shape in tie(0, 0) if shape[0] != CONT]
    code, output, count = check_latchup(tmp_path, uncontacted + n_plus(6, 0, 8, 1))
    assert code == 1 and count == 1
    assert "no substrate tie" in output


def test_latchup_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + n_plus(6, 0, 8, 1)
    code, output, count = check_latchup(tmp_path, shapes)
    assert code == 1 and count == 1


def test_latchup_p_plus_is_not_n_plus(tmp_path):
    far_p_plus = [(ACTIV, (26, 0, 28, 1)), (PSD, (25.9, -0.1, 28.1, 1.1))]
    code, output, count = check_latchup(tmp_path, tie(0, 0) + far_p_plus)
    assert code == 0 and count == 0


# WIDE METAL SPACING
def line_pair(layer, wide, gap, run, narrow=0.2, length=None):
    """A line of the given width and a narrow line above it, overlapping over run."""
    length = length if length is not None else run + 4
    return [(layer, (0, 0, length, wide)), (layer, (2, wide + gap, 2 + run, wide + gap + narrow))]


def check_metal(tmp_path, shapes, rule):
    code, output = run_rules(write_gds(tmp_path / "metal.gds", shapes))
    return code, output, summary_count(output, rule)


@pytest.mark.parametrize("wide, gap, run, expected", [
    (0.4, 0.2, 2.0, 1),
    (0.4, 0.2, 0.8, 0),  # short run
    (0.4, 0.22, 2.0, 0),  # exactly the rule
    (0.3, 0.2, 5.0, 0),  # not wider than 0.3
    (0.4, 0.2, 1.5, 1),
    (0.4, 0.2, 1.0, 0),  # run not above 1 um
])
def test_metal1_wide_space(tmp_path, wide, gap, run, expected):
    code, output, count = check_metal(tmp_path, line_pair(METAL_LAYERS[1], wide, gap, run), "M1.e")
    assert count == expected
    assert code == (1 if expected else 0)
    assert summary_count(output, "M1.f") == 0


@pytest.mark.parametrize("layer, rule, wide, gap, run", [
    (METAL_LAYERS[1], "M1.e", 0.4, 0.2, 2.0),
    (METAL_LAYERS[3], "M3.e", 0.45, 0.22, 2.0),
    (METAL_LAYERS[2], "M2.f", 12.0, 0.4, 12.0),
    (TOPMETAL2, "TM2.bR", 6.0, 4.0, 60.0),
])
def test_two_wide_lines_give_one_violation(tmp_path, layer, rule, wide, gap, run):
    shapes = line_pair(layer, wide, gap, run, narrow=wide)
    code, output, count = check_metal(tmp_path, shapes, rule)
    assert code == 1 and count == 1


def test_metal1_report_gives_space_and_run(tmp_path):
    code, output, count = check_metal(tmp_path, line_pair(METAL_LAYERS[1], 0.4, 0.2, 2.0), "M1.e")
    line = violations(output, "M1.e")[0]
    assert "space 0.200 um" in line and "run 2.000 um" in line
    assert "(2.000, 0.400; 4.000, 0.600)" in line


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("wide, gap, run, expected", [
    (0.45, 0.22, 2.0, 1),  # passes the Metal1 value
    (0.45, 0.24, 2.0, 0),
    (0.35, 0.22, 2.0, 0),  # wide for Metal1 only
    (0.45, 0.22, 0.8, 0),
    (0.39, 0.22, 2.0, 0),  # not wider than 0.39
])
def test_metaln_wide_space(tmp_path, number, wide, gap, run, expected):
    shapes = line_pair(METAL_LAYERS[number], wide, gap, run)
    code, output, count = check_metal(tmp_path, shapes, f"M{number}.e")
    assert count == expected
    assert code == (1 if expected else 0)
    others = [name for name in ("M1.e", "M2.e", "M3.e", "M4.e", "M5.e") if name != f"M{number}.e"]
    for other in others:
        assert f"{other}  not checked" in output


@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("wide, gap, run, expected", [
    (12.0, 0.4, 12.0, 1),
    (12.0, 0.65, 12.0, 0),
    (12.0, 0.4, 9.0, 0),  # short run
    (9.0, 0.4, 12.0, 0),  # narrow line
])
def test_very_wide_space(tmp_path, number, wide, gap, run, expected):
    shapes = line_pair(METAL_LAYERS[number], wide, gap, run, narrow=1.0)
    code, output, count = check_metal(tmp_path, shapes, f"M{number}.f")
    assert count == expected
    assert code == (1 if expected else 0)
    assert summary_count(output, f"M{number}.e") == 0


@pytest.mark.parametrize("wide, gap, run, expected", [
    (6.0, 4.0, 60.0, 1),
    (6.0, 2.6, 55.0, 1),
    (6.0, 5.0, 60.0, 0),
    (6.0, 4.0, 45.0, 0),  # short run
    (4.5, 4.0, 60.0, 0),  # narrow line
])
def test_topmetal2_wide_space(tmp_path, wide, gap, run, expected):
    shapes = line_pair(TOPMETAL2, wide, gap, run, narrow=2.0)
    code, output, count = check_metal(tmp_path, shapes, "TM2.bR")
    assert count == expected
    assert code == (1 if expected else 0)


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path):
    shapes = line_pair(TOPMETAL2, 6.0, 4.0, 60.0, narrow=2.0) + [(IND, (-1, -1, 65, 6.5))]
    code, output, count = check_metal(tmp_path, shapes, "TM2.bR")
    assert code == 0 and count == 0


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("line")
    child.shapes(layout.layer(*METAL_LAYERS[1])).insert(db.DBox(0, 0, 6, 0.2))
    top.shapes(layout.layer(*METAL_LAYERS[1])).insert(db.DBox(0, 0, 6, 0.4))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0.6)))
    path = tmp_path / "hier.gds"
    layout.write(str(path))
    code, output = run_rules(path)
    assert code == 1 and summary_count(output, "M1.e") == 1


# BAD INPUT
def test_missing_file_fails(tmp_path):
    code, output = run_rules(tmp_path / "absent.gds")
    assert code == 2 and "not found" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, output = run_rules(path)
    assert code == 2 and "cannot read" in output


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, output = run_rules(path)
    assert code == 2 and "empty" in output


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "cell.gds", line_pair(METAL_LAYERS[1], 0.4, 0.3, 2.0))
    code, output = run_rules(path, "ormvel_core")
    assert code == 2 and "no cell named ormvel_core" in output


def test_named_top_cell_is_used(tmp_path):
    path = write_gds(tmp_path / "cell.gds", line_pair(METAL_LAYERS[1], 0.4, 0.2, 2.0), top="core")
    code, output = run_rules(path, "core")
    assert code == 1 and summary_count(output, "M1.e") == 1


def test_layout_without_rule_layers_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", [((99, 0), (0, 0, 10, 10)), ((8, 1), (0, 0, 10, 10))])
    code, output = run_rules(path)
    assert code == 2 and "nothing to check" in output
