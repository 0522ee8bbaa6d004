import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from rule_check import RULES, RuleCheckError, check, load  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)
METALS = {"wide_space_metal2": (10, 0), "wide_space_metal3": (30, 0),
          "wide_space_metal4": (50, 0), "wide_space_metal5": (67, 0)}


def tie(left):
    return [(ACTIV, (left, 0, left + 1, 1)), (PSD, (left - 0.3, -0.3, left + 1.3, 1.3))]


OTHER_LAYERS = [(NWELL, (-60, -60, -50, -50)), (METAL1, (-60, 10, -59.8, 11))]
BASE = tie(-1) + OTHER_LAYERS  # tie ends at x = 0


def write(path, shapes, tops=("TOP",)):
    layout = db.Layout()
    for name in tops:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def markers(tmp_path, shapes):
    return check(load(write(tmp_path / "case.gds", shapes)))


def count(tmp_path, shapes, rule):
    return len(markers(tmp_path, shapes)[rule])


def rule_check(*arguments):
    command = [sys.executable, str(ROOT / "scripts" / "rule_check.py"), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True)


def in_um(box):
    return box.to_dtype(0.001)


# CLEAN LAYOUT
CLEAN = BASE + [
    (ACTIV, (12, 0, 13, 1)),
    (METAL1, (0, 20, 10, 20.5)), (METAL1, (2, 20.72, 4, 20.92)),
    (METAL2, (0, 30, 12, 42)), (METAL2, (0, 42.6, 12, 43.6)),
]


def test_clean_layout_passes(tmp_path):
    assert all(boxes == [] for boxes in markers(tmp_path, CLEAN).values())
    result = rule_check(write(tmp_path / "clean.gds", CLEAN))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [f"rule_check.{rule} = 0" for rule in RULES]
    assert "Metal3: not drawn" in result.stderr
    assert "TopMetal2: not drawn" in result.stderr


def test_violation_exits_with_one(tmp_path):
    result = rule_check(write(tmp_path / "far.gds", BASE + [(ACTIV, (25, 0, 25.5, 1))]))
    assert result.returncode == 1
    assert "rule_check.lu_b = 1" in result.stdout.splitlines()
    assert "N+ Activ farther than 20 um from a substrate tie at (25.000, 0.000)" in result.stderr


# LU.B
@pytest.mark.parametrize("gap, expected", [(25, 1), (19, 0)])
def test_nplus_distance_to_tie(tmp_path, gap, expected):
    assert count(tmp_path, BASE + [(ACTIV, (gap, 0, gap + 0.5, 1))], "lu_b") == expected


@pytest.mark.parametrize("left, right", [(-26, 15.5), (-16, 25.5)])
def test_nearer_tie_decides_either_side(tmp_path, left, right):
    shapes = tie(left) + tie(right) + OTHER_LAYERS + [(ACTIV, (0, 0, 0.5, 1))]
    assert count(tmp_path, shapes, "lu_b") == 0


def test_only_the_far_part_is_marked(tmp_path):
    [box] = markers(tmp_path, BASE + [(ACTIV, (10, 0, 30, 1))])["lu_b"]
    assert in_um(box).left == pytest.approx(20, abs=0.03)
    assert in_um(box).right == pytest.approx(30)


@pytest.mark.parametrize("corner, expected", [(15, 1), (13, 0)])
def test_distance_is_euclidean_across_a_corner(tmp_path, corner, expected):
    nplus = (ACTIV, (corner, 1 + corner, corner + 0.5, 1.5 + corner))
    assert count(tmp_path, BASE + [nplus], "lu_b") == expected


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = OTHER_LAYERS + tie(-1) + [(NWELL, (-3, -2, 2, 3)), (ACTIV, (5, 0, 6, 1))]
    assert count(tmp_path, shapes, "lu_b") == 1


def test_nplus_in_nwell_is_not_judged(tmp_path):
    shapes = BASE + [(NWELL, (40, -2, 50, 3)), (ACTIV, (42, 0, 43, 1))]
    assert count(tmp_path, shapes, "lu_b") == 0


# WIDE METAL SPACING
def line_and_neighbour(layer, width, gap, run, length=10, neighbour_width=0.2):
    return BASE + [(layer, (0, 0, length, width)),
                   (layer, (0, width + gap, run, width + gap + neighbour_width))]


@pytest.mark.parametrize("gap, run, expected", [(0.20, 2, 1), (0.22, 2, 0), (0.20, 0.8, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, run, expected):
    shapes = line_and_neighbour(METAL1, 0.5, gap, run)
    assert count(tmp_path, shapes, "wide_space_metal1") == expected


def test_narrow_metal1_is_not_wide(tmp_path):
    assert count(tmp_path, line_and_neighbour(METAL1, 0.2, 0.18, 5), "wide_space_metal1") == 0


def test_notch_in_one_shape(tmp_path):
    shapes = BASE + [(METAL1, (0, 0, 10, 0.5)), (METAL1, (9.8, 0.5, 10, 0.9)),
                     (METAL1, (2, 0.7, 10, 0.9))]  # arm folded back 0.2 um above the line
    assert count(tmp_path, shapes, "wide_space_metal1") == 1


@pytest.mark.parametrize("rule", METALS)
@pytest.mark.parametrize("gap, expected", [(0.22, 1), (0.24, 0)])
def test_lower_metals_beside_wide_line(tmp_path, rule, gap, expected):
    assert count(tmp_path, line_and_neighbour(METALS[rule], 0.5, gap, 2), rule) == expected


@pytest.mark.parametrize("gap, run, expected", [(0.5, 12, 1), (0.6, 12, 0), (0.5, 9, 0)])
def test_metal2_beside_very_wide_line(tmp_path, gap, run, expected):
    shapes = line_and_neighbour(METAL2, 12, gap, run, length=12, neighbour_width=1)
    assert count(tmp_path, shapes, "wide_space_metal2") == expected


@pytest.mark.parametrize("gap, expected", [(4, 1), (5, 0)])
def test_topmetal2_beside_wide_line(tmp_path, gap, expected):
    shapes = line_and_neighbour(TOPMETAL2, 6, gap, 60, length=60, neighbour_width=2)
    assert count(tmp_path, shapes, "wide_space_topmetal2") == expected


@pytest.mark.parametrize("above, below", [(0.20, 0.30), (0.30, 0.20)])
def test_nearer_neighbour_marked_either_side(tmp_path, above, below):
    shapes = BASE + [(METAL1, (0, 0, 10, 0.5)),
                     (METAL1, (2, 0.5 + above, 6, 0.7 + above)),
                     (METAL1, (2, -0.2 - below, 6, -below))]
    [box] = markers(tmp_path, shapes)["wide_space_metal1"]
    expected = db.DBox(2, 0.5, 6, 0.7) if above < below else db.DBox(2, -0.2, 6, 0)
    assert in_um(box) == expected


# CANNOT RUN
def test_missing_required_layer(tmp_path):
    shapes = [shape for shape in BASE if shape[0] != PSD]
    path = write(tmp_path / "no_psd.gds", shapes)
    with pytest.raises(RuleCheckError, match="pSD"):
        check(load(path))
    result = rule_check(path)
    assert (result.returncode, result.stdout) == (2, "")


def test_garbled_truncated_and_missing_files(tmp_path):
    whole = write(tmp_path / "whole.gds", CLEAN).read_bytes()
    (tmp_path / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    (tmp_path / "garbled.gds").write_bytes(bytes(range(7, 256)) * 3)
    for name in ("truncated.gds", "garbled.gds", "missing.gds"):
        with pytest.raises(RuleCheckError):
            load(tmp_path / name)
        result = rule_check(tmp_path / name)
        assert (result.returncode, result.stdout) == (2, "")


def test_top_cell_choice(tmp_path):
    path = write(tmp_path / "two.gds", CLEAN, tops=("LEFT", "RIGHT"))
    with pytest.raises(RuleCheckError, match="--top"):
        check(load(path))
    assert rule_check(path).returncode == 2
    assert rule_check(path, "--top", "NOCELL").returncode == 2
    assert rule_check(path, "--top", "RIGHT").returncode == 0
