import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
         "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0)}

FIGURE = re.compile(r"^(\w+): (\w+) = (\S+)$")
PLACE = re.compile(r"at \((-?[\d.]+), (-?[\d.]+)\)")


def write_gds(path, boxes, cell="demo"):
    """Boxes are (layer, x1, y1, x2, y2) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def run_rules(*paths):
    return subprocess.run([sys.executable, "layout/rules.py", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(stdout):
    values = {}
    for match in map(FIGURE.match, stdout.splitlines()):
        if match:
            values[match[2]] = None if match[3] == "none" else float(match[3])
    return values


def places(stderr, rule=None):
    return [tuple(map(float, PLACE.search(line).groups()))
            for line in stderr.splitlines() if rule is None or f": {rule}: " in line]


def check(tmp_path, boxes, name="demo.gds"):
    result = run_rules(write_gds(tmp_path / name, boxes))
    assert result.returncode in (0, 1), result.stderr
    return result, figures(result.stdout)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# LU.b

@pytest.mark.parametrize("reach, code", [(19.5, 0), (20.5, 1)])
def test_n_plus_reach_to_tie(tmp_path, reach, code):
    result, values = check(tmp_path, tie(0, 0) + n_plus(2, 0, 1 + reach, 1))
    assert result.returncode == code, result.stderr
    assert values["lu_b_worst_um"] == pytest.approx(reach, abs=0.002)
    assert result.stdout.splitlines()[-1] == ("layout rules: pass" if code == 0 else "layout rules: fail (1 violation)")
    if code:
        (x, y), = places(result.stderr, "LU.b")
        assert x == pytest.approx(1 + reach, abs=0.01) and 0 <= y <= 1


def ring_gds(path, rings):
    """Tie rings (x, y, outer side) around N+ boxes (x1, y1, x2, y2 in um from the ring corner)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    for x, y, side, inner in rings:
        ring = db.Region(db.DBox(x, y, x + side, y + side).to_itype(layout.dbu))
        ring -= db.Region(db.DBox(x + 1, y + 1, x + side - 1, y + side - 1).to_itype(layout.dbu))
        top.shapes(layout.layer(*ACTIV)).insert(ring)
        top.shapes(layout.layer(*PSD)).insert(ring.sized(200))
        for x1, y1, x2, y2 in inner:
            top.shapes(layout.layer(*ACTIV)).insert(db.DBox(x + x1, y + y1, x + x2, y + y2))
    layout.write(str(path))
    return path


def off_centre(side):
    # the worst point is the middle of the ring, well inside the N+ and off its own centre
    return [(3, 3, side / 2 + 5, side - 3)]


@pytest.mark.parametrize("side, reach", [(40, 19.0), (43, 20.5)])
def test_guard_ring_worst_inside(tmp_path, side, reach):
    result = run_rules(ring_gds(tmp_path / "ring.gds", [(0, 0, side, off_centre(side))]))
    assert figures(result.stdout)["lu_b_worst_um"] == pytest.approx(reach, abs=0.002)
    assert result.returncode == (1 if reach > 20 else 0), result.stderr
    if reach > 20:
        (x, y), = places(result.stderr, "LU.b")
        assert (x, y) == pytest.approx((side / 2, side / 2), abs=0.01)


@pytest.mark.parametrize("first, second", [(43, 45), (45, 43)])
def test_two_guard_rings_both_reported(tmp_path, first, second):
    rings = [(0, 0, first, off_centre(first)), (0, 100, second, off_centre(second))]
    result = run_rules(ring_gds(tmp_path / "ring.gds", rings))
    assert result.returncode == 1
    assert figures(result.stdout)["lu_b_worst_um"] == pytest.approx(21.5, abs=0.002)
    found = sorted(places(result.stderr, "LU.b"), key=lambda point: point[1])
    assert found == [pytest.approx((first / 2, first / 2), abs=0.01),
                     pytest.approx((second / 2, 100 + second / 2), abs=0.01)]
    reported = sorted(float(value) for value in re.findall(r"is ([\d.]+) um", result.stderr))
    assert reported == [pytest.approx(side / 2 - 1, abs=0.01) for side in sorted((first, second))]


def test_guard_ring_with_l_shaped_n_plus(tmp_path):
    # the middle of the ring lies in the bounding box of the N+ but not in the N+
    result = run_rules(ring_gds(tmp_path / "ring.gds", [(0, 0, 43, [(3, 3, 40, 8), (3, 3, 8, 40)])]))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lu_b_worst_um"] == pytest.approx(7.0, abs=0.002)


def test_slanted_n_plus(tmp_path):
    # a right triangle whose free bounding box corner would be 21.3 um from the tie
    path = tmp_path / "triangle.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("triangle")
    for layer, *corners in tie(0, 0):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    triangle = db.DPolygon([db.DPoint(2, 0), db.DPoint(2, 15), db.DPoint(17, 0)])
    top.shapes(layout.layer(*ACTIV)).insert(triangle)
    layout.write(str(path))

    result = run_rules(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lu_b_worst_um"] == pytest.approx(16.0, abs=0.002)


def test_distance_is_euclidean(tmp_path):
    # the far corner sits 12.6 um right and 16.8 um up from the tie corner, 21 um away
    _, values = check(tmp_path, tie(0, 0) + n_plus(12, 16, 13.6, 17.8))
    assert values["lu_b_worst_um"] == pytest.approx(21.0, abs=0.01)


def test_thick_oxide_n_plus_counts(tmp_path):
    result, values = check(tmp_path, tie(0, 0) + n_plus(2, 0, 21.5, 1) + [(THICK_OXIDE, 1.5, -0.5, 22, 1.5)])
    assert result.returncode == 1
    assert values["lu_b_worst_um"] == pytest.approx(20.5, abs=0.002)


def test_n_plus_in_nwell_is_not_counted(tmp_path):
    boxes = tie(0, 0) + n_plus(2, 0, 6, 1) + [(NWELL, 30, -5, 80, 10)] + n_plus(70, 0, 72, 1)
    result, values = check(tmp_path, boxes)
    assert result.returncode == 0, result.stderr
    assert values["lu_b_worst_um"] == pytest.approx(5.0, abs=0.002)


def test_p_plus_in_nwell_is_not_a_tie(tmp_path):
    pfet = [(NWELL, 20, -5, 30, 6), (ACTIV, 22, 0, 24, 1), (PSD, 21.8, -0.2, 24.2, 1.2)]
    result, values = check(tmp_path, tie(0, 0) + n_plus(2, 0, 32, 1) + pfet)
    assert result.returncode == 1
    assert values["lu_b_worst_um"] == pytest.approx(31.0, abs=0.005)


def test_p_plus_active_is_not_n_plus(tmp_path):
    far_tie = [(ACTIV, 60, 0, 61, 1), (PSD, 59.8, -0.2, 61.2, 1.2)]
    result, values = check(tmp_path, tie(0, 0) + n_plus(2, 0, 6, 1) + far_tie)
    assert result.returncode == 0, result.stderr
    assert values["lu_b_worst_um"] == pytest.approx(5.0, abs=0.002)


def test_nsd_block_is_not_n_plus(tmp_path):
    blocked = n_plus(50, 0, 52, 1) + [(NSD_BLOCK, 49.5, -0.5, 52.5, 1.5)]
    result, values = check(tmp_path, tie(0, 0) + n_plus(2, 0, 6, 1) + blocked)
    assert result.returncode == 0, result.stderr
    assert values["lu_b_worst_um"] == pytest.approx(5.0, abs=0.002)


def test_no_tie_fails(tmp_path):
    result, values = check(tmp_path, n_plus(0, 0, 2, 1))
    assert result.returncode == 1
    assert math.isinf(values["lu_b_worst_um"])
    assert "no substrate tie" in result.stderr


def test_ties_only(tmp_path):
    result, values = check(tmp_path, tie(0, 0))
    assert result.returncode == 0, result.stderr
    assert values["lu_b_worst_um"] is None


@pytest.mark.parametrize("first, second", [(12.0, 15.0), (15.0, 12.0), (20.5, 21.5), (21.5, 20.5)])
def test_worst_reach_of_two(tmp_path, first, second):
    boxes = tie(0, 0) + n_plus(2, 0, 1 + first, 1) + tie(0, 100) + n_plus(2, 100, 1 + second, 101)
    result, values = check(tmp_path, boxes)
    assert values["lu_b_worst_um"] == pytest.approx(max(first, second), abs=0.002)
    # every point of the far edge is equally far, so only the band of y is known
    found = sorted(places(result.stderr, "LU.b"), key=lambda point: point[1])
    expected = [(1 + reach, low) for reach, low in ((first, 0), (second, 100)) if reach > 20]
    assert len(found) == len(expected)
    for (x, y), (far, low) in zip(found, expected):
        assert x == pytest.approx(far, abs=0.01) and low <= y <= low + 1
    assert result.returncode == (1 if expected else 0)


# wide-line spacing

def pair(layer, width, space, run, neighbour=0.2):
    """A long line of the given width and a narrow neighbour beside it over the given run."""
    return [(METAL[layer], 0, -width, width, run + width),
            (METAL[layer], width + space, 0, width + space + neighbour, run)]


SPACES = [("metal1", 0.4, 0.22, 2, "metal1_wide_space_um", 0),
          ("metal1", 0.4, 0.21, 2, "metal1_wide_space_um", 1),
          *[(f"metal{number}", 0.4, space, 2, f"metal{number}_wide_space_um", code)
            for number in range(2, 6) for space, code in ((0.24, 0), (0.23, 1))],
          ("metal1", 12, 0.6, 12, "metal1_very_wide_space_um", 0),
          ("metal1", 12, 0.55, 12, "metal1_very_wide_space_um", 1),
          ("metal3", 12, 0.6, 12, "metal3_very_wide_space_um", 0),
          ("metal3", 12, 0.55, 12, "metal3_very_wide_space_um", 1),
          ("topmetal2", 6, 5.0, 60, "topmetal2_wide_space_um", 0),
          ("topmetal2", 6, 4.9, 60, "topmetal2_wide_space_um", 1)]


@pytest.mark.parametrize("layer, width, space, run, name, code", SPACES)
def test_wide_line_space(tmp_path, layer, width, space, run, name, code):
    result, values = check(tmp_path, tie(-20, 0) + pair(layer, width, space, run))
    assert result.returncode == code, result.stderr
    assert values[name] == pytest.approx(space, abs=1e-6)
    others = [key for key, value in values.items() if key.endswith("space_um") and value is not None]
    assert set(others) <= {name, f"{layer}_wide_space_um"}
    if code:
        (x, y), = places(result.stderr)
        assert x == pytest.approx(width + space / 2, abs=0.01)
        assert y == pytest.approx(run / 2, abs=0.01)


@pytest.mark.parametrize("layer, width, space, run, name", [
    ("metal1", 0.3, 0.18, 5, "metal1_wide_space_um"),           # not wider than 0.3 um
    ("metal2", 0.39, 0.21, 5, "metal2_wide_space_um"),          # not wider than 0.39 um
    ("metal1", 0.4, 0.21, 1.0, "metal1_wide_space_um"),         # run not above 1 um
    ("metal4", 10, 0.55, 12, "metal4_very_wide_space_um"),      # not wider than 10 um
    ("metal4", 12, 0.55, 10, "metal4_very_wide_space_um"),      # run not above 10 um
    ("topmetal2", 5, 2.5, 60, "topmetal2_wide_space_um"),       # not wider than 5 um
    ("topmetal2", 6, 4.9, 50, "topmetal2_wide_space_um")])      # run not above 50 um
def test_not_a_wide_line_case(tmp_path, layer, width, space, run, name):
    result, values = check(tmp_path, tie(-20, 0) + pair(layer, width, space, run))
    assert result.returncode == 0, result.stderr
    assert values[name] is None
    assert "very_wide" not in name or values[f"{layer}_wide_space_um"] == pytest.approx(space, abs=1e-6)


def test_far_neighbour_is_reported(tmp_path):
    result, values = check(tmp_path, tie(-20, 0) + pair("metal1", 0.4, 1.5, 2))
    assert result.returncode == 0, result.stderr
    assert values["metal1_wide_space_um"] == pytest.approx(1.5, abs=1e-6)


def test_inductor_topmetal2_is_exempt(tmp_path):
    boxes = tie(-20, 0) + pair("topmetal2", 6, 4.9, 60) + [(INDUCTOR, -1, -7, 7, 67)]
    result, values = check(tmp_path, boxes)
    assert result.returncode == 0, result.stderr
    assert values["topmetal2_wide_space_um"] is None


@pytest.mark.parametrize("left, right", [(0.25, 0.3), (0.3, 0.25), (0.21, 0.215), (0.215, 0.21)])
def test_smallest_space_of_two(tmp_path, left, right):
    boxes = tie(-20, 0) + [(METAL["metal1"], 0, 0, 0.4, 3),
                           (METAL["metal1"], -left - 0.2, 0, -left, 3),
                           (METAL["metal1"], 0.4 + right, 0, 0.6 + right, 3)]
    result, values = check(tmp_path, boxes)
    assert values["metal1_wide_space_um"] == pytest.approx(min(left, right), abs=1e-6)
    found = sorted(x for x, _ in places(result.stderr, "M1.e"))
    expected = sorted(x for space, x in ((left, -left / 2), (right, 0.4 + right / 2)) if space < 0.22)
    assert found == [pytest.approx(x, abs=0.01) for x in expected]
    assert result.returncode == (1 if expected else 0)


# unusable input

def assert_unusable(result, reason):
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error" in result.stderr and reason in result.stderr


def test_missing_file(tmp_path):
    assert_unusable(run_rules(tmp_path / "missing.gds"), "no such file")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_unusable(run_rules(path), "empty file")


def test_random_bytes(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(7, 256)) * 8)
    assert_unusable(run_rules(path), "not a GDS file")


def test_truncated_gds(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0) + n_plus(2, 0, 6, 1)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert_unusable(run_rules(path), "does not read")


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("drccm", "pmirror"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_unusable(run_rules(path), "exactly one top cell")


def test_no_activ(tmp_path):
    path = write_gds(tmp_path / "metal.gds", pair("metal1", 0.4, 0.21, 2))
    assert_unusable(run_rules(path), "no shapes on Activ")


def test_one_bad_file_prints_no_figure(tmp_path):
    good = write_gds(tmp_path / "good.gds", tie(0, 0) + n_plus(2, 0, 6, 1))
    assert_unusable(run_rules(good, tmp_path / "missing.gds"), "no such file")


def test_two_files(tmp_path):
    good = write_gds(tmp_path / "good.gds", tie(0, 0) + n_plus(2, 0, 6, 1), cell="pmirror")
    bad = write_gds(tmp_path / "bad.gds", tie(0, 0) + n_plus(2, 0, 22, 1), cell="drccm")
    result = run_rules(good, bad)
    assert result.returncode == 1
    assert "pmirror: lu_b_worst_um = 5" in result.stdout.splitlines()
    assert "drccm: lu_b_worst_um = 21" in result.stdout.splitlines()
    assert "drccm: LU.b:" in result.stderr and "pmirror:" not in result.stderr
