import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from buka.snm import CurveError, main, read_butterfly, static_noise_margin

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def margin_of(name):
    return static_noise_margin(*read_butterfly(CASES / name))


# KNOWN ANSWERS
def test_square_of_symmetric_steps():
    assert margin_of("step_symmetric.txt") == pytest.approx(0.600, abs=1e-6)


@pytest.mark.parametrize("name", ["step_left_smaller.txt", "step_right_smaller.txt"])
def test_smaller_lobe_either_side(name):
    assert margin_of(name) == pytest.approx(0.400, abs=1e-6)


def test_lobes_are_unequal():
    u, v1, v2 = read_butterfly(CASES / "step_left_smaller.txt")
    gap = (v1 - v2) / np.sqrt(2)
    assert gap[u < 0].max() == pytest.approx(0.400, abs=1e-6)
    assert (-gap[u > 0]).max() == pytest.approx(0.600, abs=1e-6)


def test_smallest_of_several_files_in_either_order(capsys):
    for order in (["step_symmetric.txt", "step_left_smaller.txt"],
                  ["step_left_smaller.txt", "step_symmetric.txt"]):
        assert main([str(CASES / name) for name in order]) == 0
        assert capsys.readouterr().out == "snm_mv = 400.000\n"


# NO TWO LOBES
def test_stuck_inverter_has_no_left_lobe():
    with pytest.raises(CurveError, match="two lobes"):
        margin_of("step_stuck_low.txt")


def test_swapped_curves_give_no_lobes():
    u, v1, v2 = read_butterfly(CASES / "step_symmetric.txt")
    with pytest.raises(CurveError, match="two lobes"):
        static_noise_margin(u, v2, v1)


# BAD FILES
@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "no curve points"),
    ("header_only.txt", "no curve points"),
    ("garbled.txt", "not a number"),
    ("four_columns.txt", "three columns"),
    ("truncated.txt", "three columns"),
])
def test_bad_file_is_refused(name, message):
    with pytest.raises(CurveError, match=message):
        read_butterfly(CASES / name)


def test_command_line():
    good = run_snm(CASES / "step_right_smaller.txt")
    assert (good.returncode, good.stdout, good.stderr) == (0, "snm_mv = 400.000\n", "")

    bad = run_snm(CASES / "step_symmetric.txt", CASES / "garbled.txt")
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert bad.stderr.count("\n") == 1 and "garbled.txt" in bad.stderr

    assert run_snm().returncode != 0


def run_snm(*paths):
    return subprocess.run([sys.executable, "-m", "buka.snm", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)
