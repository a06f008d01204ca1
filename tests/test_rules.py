# LU.b and wide-line spacing scripts
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

PYTHON = os.environ.get("PYTHON_EXE") or "python3"
RULES = Path(__file__).resolve().parent.parent / "layout" / "rules"

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

WRITER = """
import json, sys
import klayout.db as db
path, cell_name, shapes, child_shapes = json.loads(sys.argv[1])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(cell_name)
for layer, datatype, x1, y1, x2, y2 in shapes:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
if child_shapes:
    child = layout.create_cell("child")
    for layer, datatype, x1, y1, x2, y2 in child_shapes:
        child.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0)))
layout.write(path)
"""


@pytest.fixture(scope="module", autouse=True)
def klayout_python():
    try:
        found = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"cannot start {PYTHON}: {error}")
    if found.returncode != 0:
        pytest.fail(f"{PYTHON} has no klayout module: {found.stderr}")


def box(layer, x1, y1, x2, y2):
    return [layer[0], layer[1], x1, y1, x2, y2]


def write(tmp_path, shapes, child_shapes=(), cell="top"):
    path = tmp_path / "case.gds"
    subprocess.run([PYTHON, "-c", WRITER, json.dumps([str(path), cell, shapes, list(child_shapes)])],
                   check=True)
    return path


def run(script, path, cell="top"):
    result = subprocess.run([PYTHON, str(RULES / script), str(path), cell], capture_output=True, text=True)
    return result.returncode, result.stdout


# LU.b

def tie(x, y):
    return [box(ACTIV, x, y, x + 1, y + 1), box(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_active(x, y):
    return [box(ACTIV, x, y, x + 1, y + 1)]


def lu_b_worst(output):
    found = re.search(r"^lu_b_worst_um = (\S+) \(limit 20\)$", output, re.M)
    assert found, output
    return float(found.group(1))


@pytest.mark.parametrize("tie_x, expected, code", [
    (10.0, 10.0, 0),
    (19.99, 19.99, 0),
    (20.01, 20.01, 1),
    (40.0, 40.0, 1),
])
def test_lu_b_straight_distance(tmp_path, tie_x, expected, code):
    path = write(tmp_path, n_active(0, 0) + tie(tie_x, 0))
    returncode, output = run("latchup.py", path)
    assert returncode == code, output
    assert lu_b_worst(output) == pytest.approx(expected, abs=0.003)


@pytest.mark.parametrize("corner, code", [(13.1, 0), (13.2, 1)])
def test_lu_b_distance_is_euclidean(tmp_path, corner, code):
    path = write(tmp_path, n_active(-1, -1) + tie(corner, corner))
    returncode, output = run("latchup.py", path)
    assert returncode == code, output
    assert lu_b_worst(output) == pytest.approx((corner + 1) * 2 ** 0.5, abs=0.003)


@pytest.mark.parametrize("near_x, far_x, tie_x", [(-7, 14, 0), (6, -15, 0)])
def test_lu_b_picks_the_farthest_area(tmp_path, near_x, far_x, tie_x):
    path = write(tmp_path, n_active(near_x, 0) + n_active(far_x, 0) + tie(tie_x, 0))
    returncode, output = run("latchup.py", path)
    assert returncode == 0, output
    assert lu_b_worst(output) == pytest.approx(14.0 if far_x > 0 else 15.0, abs=0.003)
    where = re.search(r"near \((\S+), (\S+)\) um", output)
    assert (float(where.group(1)) > 0) == (far_x > 0), output


def test_lu_b_uses_the_nearest_tie(tmp_path):
    path = write(tmp_path, n_active(0, 0) + tie(-16, 0) + tie(16, 0))
    returncode, output = run("latchup.py", path)
    assert returncode == 0, output
    assert lu_b_worst(output) == pytest.approx(15.5, abs=0.003)


@pytest.mark.parametrize("size, code", [(40.0, 0), (44.1, 1)])
def test_lu_b_inside_a_guard_ring(tmp_path, size, code):
    ring = [(0, 0, size, 2), (0, size - 2, size, size), (0, 0, 2, size), (size - 2, 0, size, size)]
    shapes = [box(ACTIV, *side) for side in ring] + [box(PSD, *side) for side in ring]
    middle = size / 2
    shapes += [box(CONT, 0.5, 0.5, 0.66, 0.66), box(ACTIV, middle - 1, middle - 1, middle + 1, middle + 1)]
    returncode, output = run("latchup.py", write(tmp_path, shapes))
    assert returncode == code, output
    assert lu_b_worst(output) == pytest.approx(size / 2 - 2, abs=0.003)


def test_lu_b_finds_ties_in_subcells(tmp_path):
    path = write(tmp_path, n_active(0, 0), child_shapes=tie(12, 0))
    returncode, output = run("latchup.py", path)
    assert returncode == 0, output
    assert lu_b_worst(output) == pytest.approx(12.0, abs=0.003)


def test_lu_b_needs_a_contact_in_the_tie(tmp_path):
    shapes = n_active(0, 0) + tie(5, 0)[:2]
    returncode, output = run("latchup.py", write(tmp_path, shapes))
    assert returncode == 1, output
    assert "substrate ties with contact: 0" in output
    assert lu_b_worst(output) == float("inf")


def test_lu_b_tie_needs_psd(tmp_path):
    shapes = n_active(0, 0) + [tie(5, 0)[0], tie(5, 0)[2]]
    returncode, output = run("latchup.py", write(tmp_path, shapes))
    assert returncode == 1, output
    assert "N+ areas outside NWell: 2, substrate ties with contact: 0" in output


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK, PSD])
def test_lu_b_ignores_active_that_is_not_n_plus_in_pwell(tmp_path, cover):
    shapes = n_active(0, 0) + tie(5, 0) + n_active(60, 0) + [box(cover, 59, -1, 62, 2)]
    returncode, output = run("latchup.py", write(tmp_path, shapes))
    assert returncode == 0, output
    assert lu_b_worst(output) == pytest.approx(5.0, abs=0.003)


def test_lu_b_without_n_plus_says_so(tmp_path):
    shapes = tie(0, 0) + [box(METAL5, 0, 0, 10, 10)]
    returncode, output = run("latchup.py", write(tmp_path, shapes))
    assert returncode == 0, output
    assert "N+ areas outside NWell: 0" in output
    assert "no N+ area outside NWell" in output
    assert lu_b_worst(output) == 0


def test_lu_b_without_any_layer_says_so(tmp_path):
    returncode, output = run("latchup.py", write(tmp_path, [box(METAL1, 0, 0, 1, 1)]))
    assert returncode == 0, output
    assert "N+ areas outside NWell: 0, substrate ties with contact: 0" in output


# Wide-line spacing

def lines(layer, width_a, width_b, gap, length_a, length_b, x=0.0):
    right = x + width_a + gap
    return [box(layer, x, 0, x + width_a, length_a), box(layer, right, 0, right + width_b, length_b)]


def layer_result(output, name):
    found = re.search(rf"^{name}: (pass|VIOLATION), (\S+) space \S+ um against \S+ um .*"
                      rf"margin (\S+) um at \((\S+), (\S+)\) um$", output, re.M)
    return found and (found.group(1), found.group(2), float(found.group(3)),
                      float(found.group(4)), float(found.group(5)))


def violations(output):
    found = re.search(r"^wide_space_violations = (\d+)$", output, re.M)
    assert found, output
    return int(found.group(1))


SPACE_CASES = [
    # layer, width a, width b, gap, length a, length b, rule, margin (None when no rule applies)
    ("Metal1", METAL1, 0.5, 0.16, 0.22, 2, 2, "M1.e", 0.0),
    ("Metal1", METAL1, 0.5, 0.16, 0.215, 2, 2, "M1.e", -0.005),
    ("Metal1", METAL1, 0.3, 0.16, 0.2, 2, 2, None, None),
    ("Metal1", METAL1, 0.305, 0.16, 0.2, 2, 2, "M1.e", -0.02),
    ("Metal1", METAL1, 0.5, 0.16, 0.2, 2, 1.0, None, None),
    ("Metal1", METAL1, 0.5, 0.16, 0.2, 2, 1.005, "M1.e", -0.02),
    ("Metal1", METAL1, 0.5, 0.16, 0.23, 2, 2, "M1.e", 0.01),
    ("Metal2", METAL2, 0.5, 0.16, 0.23, 2, 2, "Mn.e", -0.01),
    ("Metal2", METAL2, 0.5, 0.2, 0.24, 2, 2, "Mn.e", 0.0),
    ("Metal3", METAL3, 0.5, 0.2, 0.235, 2, 2, "Mn.e", -0.005),
    ("Metal4", METAL4, 0.39, 0.2, 0.22, 2, 2, None, None),
    ("Metal4", METAL4, 0.395, 0.2, 0.22, 2, 2, "Mn.e", -0.02),
    ("Metal5", METAL5, 0.5, 0.2, 0.22, 2, 1.0, None, None),
    ("Metal5", METAL5, 0.5, 0.2, 0.22, 2, 1.005, "Mn.e", -0.02),
    ("Metal1", METAL1, 10.5, 10.5, 0.6, 20, 20, "M1.f", 0.0),
    ("Metal1", METAL1, 10.5, 10.5, 0.595, 20, 20, "M1.f", -0.005),
    ("Metal1", METAL1, 10.0, 10.0, 0.5, 20, 20, "M1.e", 0.28),
    ("Metal1", METAL1, 10.005, 10.0, 0.5, 20, 20, "M1.f", -0.1),
    ("Metal2", METAL2, 10.5, 10.5, 0.6, 20, 20, "Mn.f", 0.0),
    ("Metal3", METAL3, 10.5, 10.5, 0.595, 20, 20, "Mn.f", -0.005),
    ("Metal4", METAL4, 10.5, 10.5, 0.5, 20, 10.0, "Mn.e", 0.26),
    ("Metal5", METAL5, 10.5, 10.5, 0.5, 20, 10.005, "Mn.f", -0.1),
    ("TopMetal2", TOPMETAL2, 5.5, 2.0, 5.0, 60, 60, "TM2.bR", 0.0),
    ("TopMetal2", TOPMETAL2, 5.5, 2.0, 4.995, 60, 60, "TM2.bR", -0.005),
    ("TopMetal2", TOPMETAL2, 5.0, 2.0, 4.0, 60, 60, None, None),
    ("TopMetal2", TOPMETAL2, 5.005, 2.0, 4.0, 60, 60, "TM2.bR", -1.0),
    ("TopMetal2", TOPMETAL2, 5.5, 2.0, 4.0, 60, 50.0, None, None),
    ("TopMetal2", TOPMETAL2, 5.5, 2.0, 4.0, 60, 50.005, "TM2.bR", -1.0),
]


@pytest.mark.parametrize("name, layer, width_a, width_b, gap, length_a, length_b, rule, margin", SPACE_CASES)
def test_wide_space_limits(tmp_path, name, layer, width_a, width_b, gap, length_a, length_b, rule, margin):
    path = write(tmp_path, lines(layer, width_a, width_b, gap, length_a, length_b))
    returncode, output = run("wide_space.py", path)
    result = layer_result(output, name)
    if rule is None:
        assert returncode == 0, output
        assert re.search(rf"^{name}: no wide-line pair", output, re.M), output
        return
    failing = margin < 0
    assert returncode == (1 if failing else 0), output
    assert result[:2] == ("VIOLATION" if failing else "pass", rule), output
    assert result[2] == pytest.approx(margin, abs=1e-6)
    assert violations(output) == (1 if failing else 0)


def test_wide_space_skips_topmetal2_inside_inductor(tmp_path):
    shapes = lines(TOPMETAL2, 5.5, 2.0, 4.0, 60, 60) + [box(IND, -10, -10, 30, 70)]
    returncode, output = run("wide_space.py", write(tmp_path, shapes))
    assert returncode == 0, output
    assert "TopMetal2: no wide-line pair" in output


@pytest.mark.parametrize("tight_first", [True, False])
def test_wide_space_picks_the_tighter_pair(tmp_path, tight_first):
    tight = lines(METAL2, 0.5, 0.2, 0.25, 2, 2, x=0.0 if tight_first else 20.0)
    loose = lines(METAL2, 0.5, 0.2, 0.30, 2, 2, x=20.0 if tight_first else 0.0)
    returncode, output = run("wide_space.py", write(tmp_path, tight + loose))
    assert returncode == 0, output
    verdict, rule, margin, x, y = layer_result(output, "Metal2")
    assert (verdict, rule) == ("pass", "Mn.e")
    assert margin == pytest.approx(0.01, abs=1e-6)
    assert x == pytest.approx(0.625 if tight_first else 20.625, abs=1e-6)


@pytest.mark.parametrize("metal1_gap, metal3_gap, worst", [(0.27, 0.26, "Metal3 Mn.e"),
                                                           (0.23, 0.28, "Metal1 M1.e")])
def test_wide_space_worst_layer(tmp_path, metal1_gap, metal3_gap, worst):
    shapes = lines(METAL1, 0.5, 0.2, metal1_gap, 2, 2) + lines(METAL3, 0.5, 0.2, metal3_gap, 2, 2)
    returncode, output = run("wide_space.py", write(tmp_path, shapes))
    assert returncode == 0, output
    found = re.search(r"^wide_space_worst_margin_um = (\S+) \((.*)\)$", output, re.M)
    assert found, output
    assert found.group(2) == worst
    assert float(found.group(1)) == pytest.approx(0.01 if worst.startswith("Metal1") else 0.02, abs=1e-6)


def test_wide_space_counts_every_violation(tmp_path):
    shapes = lines(METAL2, 0.5, 0.2, 0.2, 2, 2) + lines(METAL2, 0.5, 0.2, 0.1, 2, 2, x=20.0)
    shapes += lines(METAL5, 0.5, 0.2, 0.2, 2, 2)
    returncode, output = run("wide_space.py", write(tmp_path, shapes))
    assert returncode == 1, output
    assert violations(output) == 3
    assert layer_result(output, "Metal2")[2] == pytest.approx(-0.14, abs=1e-6)


def test_wide_space_needs_a_metal(tmp_path):
    returncode, output = run("wide_space.py", write(tmp_path, n_active(0, 0)))
    assert returncode == 2, output
    assert "nothing was checked" in output


# Bad inputs

@pytest.mark.parametrize("script", ["latchup.py", "wide_space.py"])
def test_missing_file_fails(tmp_path, script):
    returncode, output = run(script, tmp_path / "absent.gds")
    assert returncode == 2
    assert "no such file" in output


@pytest.mark.parametrize("script", ["latchup.py", "wide_space.py"])
def test_missing_cell_fails(tmp_path, script):
    path = write(tmp_path, n_active(0, 0) + tie(5, 0) + lines(METAL1, 0.5, 0.2, 0.3, 2, 2))
    returncode, output = run(script, path, cell="cap_array")
    assert returncode == 2
    assert "no cell cap_array" in output


@pytest.mark.parametrize("script", ["latchup.py", "wide_space.py"])
def test_unreadable_file_fails(tmp_path, script):
    path = tmp_path / "broken.gds"
    path.write_text("not a layout\n")
    returncode, output = run(script, path)
    assert returncode == 2
    assert "cannot read" in output


@pytest.mark.parametrize("script", ["latchup.py", "wide_space.py"])
def test_missing_argument_fails(script):
    result = subprocess.run([PYTHON, str(RULES / script)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stdout
