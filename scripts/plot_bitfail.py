import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from buka import model  # noqa: E402

FLOOR = -30


def hold_curves(params, voltages):
    cell = []
    for vdda in voltages:
        mean, sigma = model.hold_margin_mv(vdda, params["hold"])
        cell.append(model.log10_tail(mean, sigma))
    array = [model.log10_array(value) for value in cell]
    return np.array(cell), np.array(array)


def worst_corner(corners):
    """The corner whose hold margin at its own clamp voltage is fewest sigma from zero."""
    def sigmas(params):
        mean, sigma = model.hold_margin_mv(params["clamp_vdda_v"], params["hold"])
        return mean / sigma
    return min(corners, key=lambda name: sigmas(corners[name]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder of the model bench's runs, one folder a corner")
    parser.add_argument("--out", type=Path, default=Path("doc/bitfail_vs_vdda.png"))
    args = parser.parse_args()

    paths = sorted(args.runs.rglob("model_params.json"))
    if not paths:
        print(f"plot_bitfail: no model_params.json under {args.runs}", file=sys.stderr)
        return 1
    try:
        corners = {}
        for path in paths:
            params = model.load(path)
            corners[params["corner"]] = params
    except model.ModelError as error:
        print(f"plot_bitfail: {error}", file=sys.stderr)
        return 1
    if "tt" not in corners:
        print("plot_bitfail: the typical corner was not run", file=sys.stderr)
        return 1
    worst = worst_corner(corners)

    # CURVES
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    shown = [("tt", "-")] + ([(worst, "--")] if worst != "tt" else [])
    for name, style in shown:
        params = corners[name]
        voltages = np.linspace(params["hold"][0]["vdda_v"], params["hold"][-1]["vdda_v"], 200)
        cell, array = hold_curves(params, voltages)
        label = f"{name}, {params['vdd_v']:.2f} V"
        axes.plot(voltages, np.maximum(cell, FLOOR), style, color="tab:blue", label=f"one cell, {label}")
        axes.plot(voltages, np.maximum(array, FLOOR), style, color="tab:red", label=f"256-bit array, {label}")
        if params["hold_lost"]:
            axes.plot([point["vdda_v"] for point in params["hold_lost"]],
                      [np.log10(point["cells_lost"] / point["cells"]) for point in params["hold_lost"]],
                      "x", color="tab:blue", label=f"share of cells that lost a lobe, {name}")

    # CLAMP VOLTAGES
    for name, params in sorted(corners.items(), key=lambda item: item[1]["clamp_vdda_v"]):
        axes.axvline(params["clamp_vdda_v"], color="grey", linewidth=0.8)
        axes.text(params["clamp_vdda_v"], FLOOR + 1, f" {name}", rotation=90, fontsize=7, color="grey",
                  va="bottom")

    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("array voltage VDDA in sleep (V)")
    axes.set_ylabel("log10 of failure probability")
    axes.set_title("Hold failure from the hold-SNM spread (model, Gaussian tail)\n"
                   "grey lines: the clamp's VDDA at each corner", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_bitfail: {args.out} from {len(corners)} corners, worst {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
