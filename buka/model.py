"""Access time and bit-failure model of the macro, on parameters from block simulations."""

import json
import math
import sys

from scipy.stats import norm

BITS = 256
REQUIRED_SPLIT_V = 0.060    # the bound that the sense-amplifier rows put on its 3-sigma offset

# PARAMETERS
# Times in ns, currents in uA, capacitance in fF, voltages in V and margins in mV, as the
# model bench writes them for one corner.
SCALARS = {
    "vdd_v": "supply of the corner",
    "clk_to_wl_ns": "clock at half rail to the selected word line at half rail",
    "wl_to_sae_ns": "word line at half rail to SAE at half rail",
    "wl_on_ns": "time the word line stays above half rail",
    "read_current_ua": "read current of the nominal cell, bitline at the supply",
    "read_current_mean_ua": "mean read current over the mismatch cells",
    "read_current_sigma_ua": "sigma of the read current over the mismatch cells",
    "bitline_ff": "bitline capacitance with its cells, precharge, write driver and sense nodes",
    "read_snm_mean_mv": "mean read SNM over the mismatch cells",
    "read_snm_sigma_mv": "sigma of the read SNM",
    "clamp_vdda_v": "array voltage that the retention clamp settles to in sleep",
}
SENSE_KEYS = ("split_mv", "resolve_ns", "latch_to_q_ns")
HOLD_KEYS = ("vdda_v", "mean_mv", "sigma_mv")


class ModelError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number")
    return float(value)


def load(path):
    """Parameters of one corner from the model bench's JSON file, checked for every field."""
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError):
        raise ModelError(f"{path}: not a JSON parameter file") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a table of parameters")

    params = {"corner": str(data.get("corner", "?"))}
    for key in SCALARS:
        if key not in data:
            raise ModelError(f"{path}: {key} is missing")
        params[key] = _number(data[key], f"{path}: {key}")
    for key in ("vdd_v", "wl_on_ns", "wl_to_sae_ns", "read_current_ua", "read_current_mean_ua", "bitline_ff", "clamp_vdda_v"):
        if params[key] <= 0:
            raise ModelError(f"{path}: {key} must be positive")
    if params["read_current_sigma_ua"] < 0 or params["read_snm_sigma_mv"] < 0:
        raise ModelError(f"{path}: a sigma is negative")

    # Two splits for each read polarity give the latch's time constant.
    sense = data.get("sense")
    if not isinstance(sense, dict) or set(sense) != {"one", "zero"}:
        raise ModelError(f"{path}: sense must hold the reads of one and of zero")
    params["sense"] = {}
    for polarity, points in sense.items():
        if not isinstance(points, list) or len(points) != 2:
            raise ModelError(f"{path}: sense.{polarity} must hold two splits")
        rows = []
        for index, point in enumerate(points):
            if not isinstance(point, dict):
                raise ModelError(f"{path}: sense.{polarity}[{index}] is not a table")
            rows.append({key: _number(point.get(key), f"{path}: sense.{polarity}[{index}].{key}")
                         for key in SENSE_KEYS})
        rows.sort(key=lambda row: row["split_mv"])
        if not 0 < rows[0]["split_mv"] < rows[1]["split_mv"]:
            raise ModelError(f"{path}: sense.{polarity} needs two different positive splits")
        params["sense"][polarity] = rows

    hold = data.get("hold")
    if not isinstance(hold, list) or len(hold) < 2:
        raise ModelError(f"{path}: hold must list the hold SNM at two array voltages or more")
    params["hold"] = sorted(({key: _number(point.get(key) if isinstance(point, dict) else None,
                                           f"{path}: hold[{index}].{key}") for key in HOLD_KEYS}
                             for index, point in enumerate(hold)), key=lambda point: point["vdda_v"])

    # Array voltages where some cells lost a lobe, outside the Gaussian's table
    params["hold_lost"] = []
    for index, point in enumerate(data.get("hold_lost", [])):
        if not isinstance(point, dict):
            raise ModelError(f"{path}: hold_lost[{index}] is not a table")
        params["hold_lost"].append({key: _number(point.get(key), f"{path}: hold_lost[{index}].{key}")
                                    for key in ("vdda_v", "cells_lost", "cells")})
    return params


# ACCESS TIME

def bitline_split_mv(current_ua, time_ns, bitline_ff):
    """dV = I t / C. uA times ns over fF gives volts, so 1000 turns it into mV."""
    return 1000.0 * current_ua * time_ns / bitline_ff


def resolve_ns(split_mv, points):
    """Latch regeneration, t = t1 + tau ln(dV1 / dV), with tau from the two simulated splits."""
    low, high = points
    tau = (low["resolve_ns"] - high["resolve_ns"]) / math.log(high["split_mv"] / low["split_mv"])
    return high["resolve_ns"] + tau * math.log(high["split_mv"] / split_mv)


def latch_to_q_ns(split_mv, points):
    """Output stage delay, linear in the split between the two simulated points."""
    low, high = points
    slope = (high["latch_to_q_ns"] - low["latch_to_q_ns"]) / (high["split_mv"] - low["split_mv"])
    return low["latch_to_q_ns"] + slope * (split_mv - low["split_mv"])


def discharge_ns(params):
    """The bitline falls while the word line is open, until SAE cuts the sense nodes away."""
    return min(params["wl_on_ns"], params["wl_to_sae_ns"])


def access(params):
    """Clock to Q of a read, term by term, for the slower of the two read values."""
    split = bitline_split_mv(params["read_current_ua"], discharge_ns(params), params["bitline_ff"])
    terms = {"clk_to_wl_ns": params["clk_to_wl_ns"], "wl_to_sae_ns": params["wl_to_sae_ns"],
             "split_mv": split}
    worst = None
    for polarity in ("one", "zero"):
        points = params["sense"][polarity]
        resolve = resolve_ns(split, points)
        output = latch_to_q_ns(split, points)
        total = params["clk_to_wl_ns"] + params["wl_to_sae_ns"] + resolve + output
        if worst is None or total > worst[0]:
            worst = (total, polarity, resolve, output)
    total, polarity, resolve, output = worst
    terms.update({"resolve_ns": resolve, "latch_to_q_ns": output, "access_ns": total,
                  "slower_read": polarity})
    return terms


def error_pct(model_ns, transistor_ns):
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


# BIT FAILURES
# Each margin is taken as Gaussian over the mismatch cells, and a cell fails where the margin
# falls below zero. The tail probability and its distance in sigma are returned together.

def gaussian_tail(mean, sigma):
    """P(X < 0) for X ~ N(mean, sigma), with the number of sigma from the mean to zero."""
    if sigma <= 0:
        return (0.0 if mean > 0 else 1.0), math.inf if mean > 0 else -math.inf
    sigmas = mean / sigma
    return float(norm.sf(sigmas)), sigmas


def log10_tail(mean, sigma):
    """log10 of P(X < 0), which stays finite where the probability itself underflows."""
    if sigma <= 0:
        return 0.0 if mean <= 0 else -math.inf
    return float(norm.logsf(mean / sigma)) / math.log(10)


def log10_array(log10_cell, bits=BITS):
    """log10 of 1 - (1 - p)^n, from log10 p."""
    cell = 10.0 ** log10_cell
    if cell > 1e-12:
        return math.log10(array_probability(cell, bits))
    return log10_cell + math.log10(bits)


def array_probability(cell_probability, bits=BITS):
    """1 - (1 - p)^n without losing small p to rounding."""
    return -math.expm1(bits * math.log1p(-cell_probability)) if cell_probability < 1 else 1.0


def hold_margin_mv(vdda_v, hold):
    """Mean and sigma of the hold SNM at an array voltage, linear between the simulated ones."""
    if not hold[0]["vdda_v"] <= vdda_v <= hold[-1]["vdda_v"]:
        raise ModelError(f"array voltage {vdda_v:.3f} V is outside the simulated "
                         f"{hold[0]['vdda_v']:.3f} to {hold[-1]['vdda_v']:.3f} V")
    for below, above in zip(hold, hold[1:]):
        if below["vdda_v"] <= vdda_v <= above["vdda_v"]:
            share = (vdda_v - below["vdda_v"]) / (above["vdda_v"] - below["vdda_v"])
            return tuple(below[key] + share * (above[key] - below[key]) for key in ("mean_mv", "sigma_mv"))
    raise ModelError("hold points are not in order")


def failures(params, vdda_v=None):
    """Failure probability of each mechanism with its sigma, and of one cell and the array.

    The cell and array are given as log10, which stays finite far beyond a double's range.
    """
    vdda_v = params["clamp_vdda_v"] if vdda_v is None else vdda_v
    hold_mean, hold_sigma = hold_margin_mv(vdda_v, params["hold"])
    split_per_ua = bitline_split_mv(1.0, discharge_ns(params), params["bitline_ff"])
    split_mean = split_per_ua * params["read_current_mean_ua"] - 1000 * REQUIRED_SPLIT_V
    margins = {
        "hold": (hold_mean, hold_sigma),
        "read_snm": (params["read_snm_mean_mv"], params["read_snm_sigma_mv"]),
        "read_current": (split_mean, split_per_ua * params["read_current_sigma_ua"]),
    }
    mechanisms = {name: gaussian_tail(*margin) for name, margin in margins.items()}
    logs = {name: log10_tail(*margin) for name, margin in margins.items()}

    # The cell fails if any mechanism does; for rare events that is the sum of the three.
    largest = max(logs.values())
    if largest == -math.inf:
        cell_log = -math.inf
    else:
        cell_log = largest + math.log10(sum(10 ** (value - largest) for value in logs.values()))
    smallest = min(sigmas for _, sigmas in mechanisms.values())
    return {"vdda_v": vdda_v, "mechanisms": mechanisms, "log10": logs,
            "cell_log10": min(cell_log, 0.0), "cell_sigma": smallest,
            "array_log10": min(log10_array(cell_log), 0.0) if cell_log > -math.inf else -math.inf}


# REPORT

def report(params, transistor_ns=None):
    terms = access(params)
    lines = [f"corner {params['corner']}, {params['vdd_v']:.2f} V",
             f"  clock to word line      {terms['clk_to_wl_ns']:.3f} ns",
             f"  word line to SAE        {terms['wl_to_sae_ns']:.3f} ns",
             f"  bitline split           {terms['split_mv']:.1f} mV "
             f"({params['read_current_ua']:.2f} uA for {discharge_ns(params):.3f} ns on {params['bitline_ff']:.1f} fF)",
             f"  latch resolve           {terms['resolve_ns']:.3f} ns",
             f"  latch to Q              {terms['latch_to_q_ns']:.3f} ns (read of {terms['slower_read']})",
             f"  access                  {terms['access_ns']:.3f} ns"]
    if transistor_ns is not None:
        lines.append(f"  transistors             {transistor_ns:.3f} ns, "
                     f"error {error_pct(terms['access_ns'], transistor_ns):.1f}%")
    fail = failures(params)
    lines.append(f"  bit failure at VDDA = {fail['vdda_v']:.3f} V (Gaussian tails, log10 of the probability)")
    for name, (_, sigmas) in fail["mechanisms"].items():
        lines.append(f"    {name:<14} {fail['log10'][name]:8.1f} per cell at {sigmas:.1f} sigma")
    lines.append(f"    cell           {fail['cell_log10']:8.1f} at {fail['cell_sigma']:.1f} sigma")
    lines.append(f"    array          {fail['array_log10']:8.1f} for {BITS} bits")
    return "\n".join(lines)


def main(paths):
    if not paths:
        print("usage: python3 -m buka.model PARAMETERS.json...", file=sys.stderr)
        return 2
    try:
        for path in paths:
            print(report(load(path)))
    except ModelError as error:
        print(f"buka.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
