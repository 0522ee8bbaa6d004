import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from buka import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "model_params.json"


def params_with(tmp_path, **changes):
    data = json.loads(GOOD.read_text())
    for key, value in changes.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


# EQUATIONS AGAINST HAND-WORKED VALUES

def test_split_is_current_times_time_over_capacitance():
    # 66 uA for 0.2 ns on 26.4 fF: 13.2 fC / 26.4 fF = 0.5 V
    assert model.bitline_split_mv(66.0, 0.2, 26.4) == pytest.approx(500.0, rel=1e-9)


def test_resolve_follows_the_log_of_the_split():
    points = [{"split_mv": 100, "resolve_ns": 0.33}, {"split_mv": 400, "resolve_ns": 0.30}]
    # tau = 0.03 / ln 4 = 21.64 ps, and 200 mV is one ln 2 below 400 mV
    assert model.resolve_ns(200, points) == pytest.approx(0.315, abs=1e-6)
    assert model.resolve_ns(800, points) == pytest.approx(0.285, abs=1e-6)
    assert model.resolve_ns(50, points) > model.resolve_ns(100, points)


def test_output_delay_between_two_splits():
    points = [{"split_mv": 100, "latch_to_q_ns": 0.22}, {"split_mv": 400, "latch_to_q_ns": 0.21}]
    assert model.latch_to_q_ns(250, points) == pytest.approx(0.215, abs=1e-9)


def test_access_sums_the_terms_of_the_slower_read():
    params = model.load(GOOD)
    terms = model.access(params)
    # split 500 mV; resolve 0.30 - 21.64 ps * ln 1.25 = 0.29517 ns; read of zero is slower:
    # latch to Q 0.25 - 0.01/300 * 100 = 0.24667 ns
    assert terms["split_mv"] == pytest.approx(500.0)
    assert terms["slower_read"] == "zero"
    assert terms["resolve_ns"] == pytest.approx(0.29517, abs=1e-5)
    assert terms["latch_to_q_ns"] == pytest.approx(0.24667, abs=1e-5)
    assert terms["access_ns"] == pytest.approx(1.1 + 0.2 + 0.29517 + 0.24667, abs=1e-5)


@pytest.mark.parametrize("slow", ["one", "zero"])
def test_access_takes_the_worst_read_in_either_order(tmp_path, slow):
    data = json.loads(GOOD.read_text())
    fast = "zero" if slow == "one" else "one"
    for point in data["sense"][slow]:
        point["latch_to_q_ns"] = 0.40
    for point in data["sense"][fast]:
        point["latch_to_q_ns"] = 0.10
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    terms = model.access(model.load(path))
    assert terms["slower_read"] == slow
    assert terms["latch_to_q_ns"] == pytest.approx(0.40)


def test_discharge_stops_at_the_earlier_of_word_line_close_and_sae(tmp_path):
    early_close = model.load(params_with(tmp_path, wl_on_ns=0.1))
    assert model.access(early_close)["split_mv"] == pytest.approx(250.0)
    assert model.access(model.load(GOOD))["split_mv"] == pytest.approx(500.0)


def test_error_is_a_magnitude():
    assert model.error_pct(1.9, 2.0) == pytest.approx(5.0)
    assert model.error_pct(2.1, 2.0) == pytest.approx(5.0)


# FAILURE PROBABILITIES

def test_gaussian_tail_at_three_sigma():
    probability, sigmas = model.gaussian_tail(30.0, 10.0)
    assert sigmas == pytest.approx(3.0)
    assert probability == pytest.approx(1.3499e-3, rel=1e-3)


def test_gaussian_tail_below_zero_mean():
    probability, sigmas = model.gaussian_tail(-10.0, 10.0)
    assert sigmas == pytest.approx(-1.0)
    assert probability == pytest.approx(0.8413, rel=1e-3)


def test_log10_tail_beyond_underflow():
    # 40 sigma: ln P = -40^2/2 - ln(40 sqrt(2 pi)) = -804.6, log10 P = -349.4
    assert model.log10_tail(40.0, 1.0) == pytest.approx(-349.4, abs=0.1)


def test_array_of_256_bits():
    # 1 - 0.999^256 = 0.2260
    assert model.array_probability(1e-3) == pytest.approx(0.2260, abs=1e-4)
    assert model.array_probability(1e-20) == pytest.approx(2.56e-18, rel=1e-9)
    assert model.log10_array(-20.0) == pytest.approx(-20.0 + math.log10(256))


def test_hold_margin_between_array_voltages():
    params = model.load(GOOD)
    mean, sigma = model.hold_margin_mv(0.4, params["hold"])
    assert mean == pytest.approx(150.0)
    assert sigma == pytest.approx(4.5)
    with pytest.raises(model.ModelError):
        model.hold_margin_mv(0.1, params["hold"])


def test_failure_mechanisms_at_the_clamp():
    fail = model.failures(model.load(GOOD))
    # read current: split per uA = 0.2 ns / 26.4 fF = 7.576 mV; mean 500 - 60 = 440 mV over
    # 3 uA * 7.576 = 22.73 mV sigma is 19.36 sigma
    assert fail["mechanisms"]["read_current"][1] == pytest.approx(19.36, abs=0.01)
    assert fail["mechanisms"]["read_snm"][1] == pytest.approx(20.0)
    assert fail["cell_sigma"] == pytest.approx(19.36, abs=0.01)
    assert fail["vdda_v"] == pytest.approx(0.86)


# PARAMETER FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(tmp_path / "absent.json")


def test_truncated_file_fails():
    with pytest.raises(model.ModelError, match="not a JSON"):
        model.load(CASES / "model_params_truncated.json")


def test_garbled_file_fails():
    with pytest.raises(model.ModelError):
        model.load(CASES / "garbled.txt")


def test_missing_parameter_fails(tmp_path):
    with pytest.raises(model.ModelError, match="bitline_ff is missing"):
        model.load(params_with(tmp_path, bitline_ff=None))


def test_parameter_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not a finite number"):
        model.load(params_with(tmp_path, read_current_ua="66 uA"))


def test_one_split_is_not_enough(tmp_path):
    data = json.loads(GOOD.read_text())
    data["sense"]["one"] = data["sense"]["one"][:1]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="two splits"):
        model.load(path)


def test_command_line_exits_non_zero_on_a_bad_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "buka.model", str(CASES / "model_params_truncated.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a JSON" in result.stderr
    result = subprocess.run([sys.executable, "-m", "buka.model", str(GOOD)], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0
    assert "access" in result.stdout


def test_cell_failure_is_led_by_the_weakest_mechanism(tmp_path):
    fail = model.failures(model.load(params_with(tmp_path, read_snm_mean_mv=30.0, read_snm_sigma_mv=10.0)))
    # 3 sigma: P = 1.35e-3, and the other two mechanisms add nothing visible
    assert fail["cell_sigma"] == pytest.approx(3.0)
    assert fail["cell_log10"] == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    # 1 - (1 - 1.35e-3)^256 = 0.2921
    assert fail["array_log10"] == pytest.approx(math.log10(0.2921), abs=2e-3)
