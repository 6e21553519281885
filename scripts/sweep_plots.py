import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]


def read_rows(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"error: {path} has no rows")
    return rows


def number(text):
    return float(text) if text != "" else None


def pick(rows, **conditions):
    return [row for row in rows if all(float(row[name]) == value if isinstance(value, (int, float)) else row[name] == value
                                       for name, value in conditions.items())]


def worst(rows, figure, magnitude=False):
    values = [number(row[figure]) if isinstance(figure, str) else figure(row) for row in rows]
    values = [value for value in values if value is not None]
    if not values:
        return None
    return max(abs(value) for value in values) if magnitude else max(values)


def settling(row):
    rise, fall = number(row["rise_settling_us"]), number(row["fall_settling_us"])
    return None if rise is None or fall is None else max(rise, fall)


def load_plot(rows, output):
    model = pick(rows, view="model", setting_v=1.2, cload_pf=100)
    transistors = pick(rows, view="transistors", setting_v=1.2, cload_pf=100)
    edges = sorted({float(row["edge_ns"]) for row in model})
    steps = sorted({float(row["step_ma"]) for row in model})
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, quantity, label, limit in ((axes[0], "undershoot_mv", "undershoot (mV)", 150),
                                         (axes[1], settling, "settling, longer edge (us)", 3)):
        for index, step in enumerate(steps):
            color = f"C{index}"
            typical = [worst(pick(model, corner="tt", step_ma=step, edge_ns=edge), quantity) for edge in edges]
            over = [worst(pick(model, step_ma=step, edge_ns=edge), quantity) for edge in edges]
            axis.plot(edges, [value if value is not None else float("nan") for value in typical], "-o", color=color,
                      markersize=3, label=f"{step:g} mA, tt")
            axis.plot(edges, [value if value is not None else float("nan") for value in over], "--", color=color,
                      label=f"{step:g} mA, worst of the corners")
            points = pick(transistors, step_ma=step)
            for row in points:
                value = number(row["undershoot_mv"]) if isinstance(quantity, str) else settling(row)
                if value is not None:
                    axis.plot(float(row["edge_ns"]), value, "x", color=color, markersize=8, markeredgewidth=2)
        axis.axhline(limit, color="gray", linewidth=0.8)
        axis.annotate("limit at 20 mA, 100 ns, 100 pF", (edges[-1], limit), xytext=(0, -8), textcoords="offset points",
                      fontsize=6, color="gray", ha="right")
        axis.set_xscale("log")
        axis.set_xlabel("edge (ns)")
        axis.set_ylabel(label)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle("make sweep-load: model, 1.2 V, 100 pF (x: extracted-core transistors at tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def line_plot(rows, output):
    model = pick(rows, view="model")
    transistors = pick(rows, view="transistors")
    ramps = sorted({float(row["ramp_ns"]) for row in model})
    pairs = sorted({(float(row["low_v"]), float(row["high_v"])) for row in model})
    loads = sorted({float(row["load_ma"]) for row in model})
    figure, axes = plt.subplots(1, len(loads), figsize=(9, 3.4), sharey=True)

    def deviation(row):
        values = [number(row[name]) for name in ("rise_deviation_mv", "fall_deviation_mv")]
        values = [abs(value) for value in values if value is not None]
        return max(values) if len(values) == 2 else None

    for axis, load in zip(axes, loads):
        for index, (low, high) in enumerate(pairs):
            color = f"C{index}"
            group = pick(model, load_ma=load, low_v=low, high_v=high)
            typical = [worst(pick(group, corner="tt", ramp_ns=ramp), deviation) for ramp in ramps]
            over = [worst(pick(group, ramp_ns=ramp), deviation) for ramp in ramps]
            axis.plot(ramps, [value if value is not None else float("nan") for value in typical], "-o", color=color,
                      markersize=3, label=f"{low:.1f} and {high:.1f} V, tt")
            axis.plot(ramps, [value if value is not None else float("nan") for value in over], "--", color=color,
                      label=f"{low:.1f} and {high:.1f} V, worst of the corners")
            for row in pick(transistors, load_ma=load, low_v=low, high_v=high):
                value = deviation(row)
                if value is not None:
                    axis.plot(float(row["ramp_ns"]), value, "x", color=color, markersize=8, markeredgewidth=2)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlabel("VIN ramp (ns)")
        axis.set_title(f"{load:g} mA", fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("largest |VOUT deviation|, either direction (mV)")
    axes[0].legend(fontsize=6)
    figure.suptitle("make sweep-line: model, 1.2 V, 100 pF (x: extracted-core transistors at tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("load", "line"):
        sys.exit("usage: python3 scripts/sweep_plots.py load|line CSV PNG")
    kind, path, output = sys.argv[1:]
    rows = read_rows(path)
    (load_plot if kind == "load" else line_plot)(rows, output)


if __name__ == "__main__":
    main()
