#!/usr/bin/env python3
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "results"
# margins drawn in the kwire = 2 plot, in the datasheet's order; codes and counts are left out
MARGINS = [("lane", "wr_eye_ui"), ("lane", "rd_eye_ui"), ("mux", "ui_spread_ps"), ("dline", "max_step_ps"),
           ("dline", "min_step_ps"), ("dline", "range_ps"), ("slicer", "t_resolve_ps"), ("slicer", "aperture_ps"),
           ("ser", "window_margin_ps"), ("driver", "edge_2080_ps"), ("lane", "rd_slack_left_ps"),
           ("lane", "rd_slack_right_ps"), ("model", "margin_ui"), ("lane", "energy_pj_bit")]
CORNERS = ["tt", "ss", "ff"]


class PlotError(ValueError):
    pass


# READERS

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text}")
    return value


def rows(path, columns):
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path}: missing")
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames != columns:
            raise PlotError(f"{path}: columns {reader.fieldnames}, expected {columns}")
        found = list(reader)
    if not found:
        raise PlotError(f"{path}: no rows")
    if any(None in row or None in row.values() for row in found):
        raise PlotError(f"{path}: a row with the wrong number of fields")
    return found


def read_bathtub(path):
    """Offsets in ps and the two error-rate curves."""
    found = rows(path, ["offset_ps", "ber_budget", "ber_lane_burst"])
    table = {name: [] for name in ("offset_ps", "ber_budget", "ber_lane_burst")}
    for number_, row in enumerate(found, start=2):
        for name in table:
            table[name].append(number(row[name], f"{path}:{number_}"))
    if table["offset_ps"] != sorted(table["offset_ps"]):
        raise PlotError(f"{path}: offsets out of order")
    return table


def read_window(path):
    """The read decks (code, offset_ps, errors, bits) and the named figures of the read-window record."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path}: missing")
    decks, figures = [], {}
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number_}"
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] == "deck" and len(fields) == 7:
            decks.append({"code": int(number(fields[1], where)), "offset_ps": number(fields[2], where),
                          "errors": int(number(fields[3], where)), "bits": int(number(fields[4], where))})
        elif re.fullmatch(r"\w+ = \S+", line):
            name, text = line.split(" = ")
            figures[name] = number(text, where)
        else:
            raise PlotError(f"{where}: unparsed line: {line}")
    if not decks:
        raise PlotError(f"{path}: no decks")
    if "trained_code" not in figures:
        raise PlotError(f"{path}: no trained_code")
    return decks, figures


def read_kwire2(path):
    """{(bench, corner, figure): (kwire1, kwire2)}, None where a run printed no such figure."""
    table = {}
    for number_, row in enumerate(rows(path, ["bench", "corner", "figure", "kwire1", "kwire2"]), start=2):
        where = f"{path}:{number_}"
        values = tuple(number(row[name], where) if row[name] != "" else None for name in ("kwire1", "kwire2"))
        key = (row["bench"], row["corner"], row["figure"])
        if key in table:
            raise PlotError(f"{where}: {key} twice")
        table[key] = values
    return table


def changes(table):
    """Percent change from kwire = 1 to kwire = 2 of each drawn margin at each corner; None where either is missing."""
    found = {}
    for bench, name in MARGINS:
        for corner in CORNERS:
            old, new = table.get((bench, corner, name), (None, None))
            found[(bench, name, corner)] = None if old in (None, 0) or new is None else 100 * (new - old) / abs(old)
    return found


# PLOTS

def read_trace(path):
    """The first training of a logic-bench trace: {step: [(code, every DQ passed, DQs passing)]} and its result."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path}: missing")
    steps, chosen = {1: [], 2: [], 3: []}, None
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        fields = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if words[0] != "trace" or "case" not in fields:
            raise PlotError(f"{path}: unreadable line {line!r}")
        if fields["case"] != "1":
            continue
        try:
            if "done" in words:
                chosen = {name: int(fields[name]) for name in ("passed", "dly", "vref", "window")}
            else:
                steps[int(fields["step"])].append((int(fields["code"]), int(fields["pass"]), int(fields["dq_pass"])))
        except (KeyError, ValueError):
            raise PlotError(f"{path}: unreadable line {line!r}") from None
    if chosen is None or not steps[1] or not steps[3]:
        raise PlotError(f"{path}: no complete first training")
    return steps, chosen


def axes_for(size):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=size, dpi=100)
    return plt, figure, axes


def bathtub(out):
    curve = read_bathtub(RESULTS / "bathtub_ss.csv")
    decks, figures = read_window(RESULTS / "read_window_ss.txt")
    plt, figure, axes = axes_for((6.0, 3.8))
    floor = 1e-16
    axes.semilogy(curve["offset_ps"], [max(value, floor) for value in curve["ber_budget"]], color="tab:blue",
                  label="model budget, 16 DQs")
    axes.semilogy(curve["offset_ps"], [max(value, floor) for value in curve["ber_lane_burst"]], color="tab:blue",
                  linestyle="--", label="model, the lane's read burst")
    bits = decks[0]["bits"]
    passing = [deck["offset_ps"] for deck in decks if deck["errors"] == 0]
    failing = [(deck["offset_ps"], deck["errors"] / deck["bits"]) for deck in decks if deck["errors"] > 0]
    axes.semilogy(passing, [1 / bits] * len(passing), linestyle="none", marker="^", markerfacecolor="none",
                  color="tab:green", label=f"transistors, 0 errors in {bits} bits (at 1/{bits})")
    if failing:
        axes.semilogy(*zip(*failing), linestyle="none", marker="x", color="tab:red", label="transistors, errors / bits")
    axes.axhline(1e-12, color="grey", linewidth=0.6)
    axes.axhline(1 / bits, color="grey", linewidth=0.6, linestyle=":")
    for deck in decks:
        axes.annotate(str(deck["code"]), (deck["offset_ps"], max(deck["errors"], 1) / deck["bits"]), fontsize=6,
                      textcoords="offset points", xytext=(0, 5), ha="center")
    axes.set_ylim(floor, 1)
    axes.set_xlabel(f"sampling offset from the trained code {int(figures['trained_code'])} (ps)")
    axes.set_ylabel("bit error ratio")
    axes.set_title("read at ss: model bathtub and transistor decks (schematic)", fontsize=9)
    axes.legend(fontsize=6, loc="lower center")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def kwire2(out):
    found = changes(read_kwire2(RESULTS / "kwire2.csv"))
    plt, figure, axes = axes_for((6.0, 4.6))
    height = 0.27
    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:orange"}
    for index, corner in enumerate(CORNERS):
        places = [row - height + index * height for row in range(len(MARGINS))]
        values = [found[(bench, name, corner)] for bench, name in MARGINS]
        axes.barh([place for place, value in zip(places, values) if value is not None],
                  [value for value in values if value is not None], height=height, color=colours[corner], label=corner)
        for place, value in zip(places, values):
            if value is None:
                axes.text(0, place, " no figure", fontsize=5, va="center", color=colours[corner])
    axes.set_yticks(range(len(MARGINS)))
    axes.set_yticklabels([f"{bench}.{name}" for bench, name in MARGINS], fontsize=7)
    axes.invert_yaxis()
    axes.axvline(0, color="black", linewidth=0.6)
    axes.set_xlabel("change at kwire = 2 against kwire = 1 (%)")
    axes.set_title("margins with every wire load doubled (schematic)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def training(out):
    steps, chosen = read_trace(RESULTS / "training_trace_tt.txt")
    plt, figure, axes = axes_for((6.0, 4.2))
    figure.clear()
    delay, vref = figure.subplots(2, 1)
    for axis, step, name, code in ((delay, 1, "strobe delay code", "dly"), (vref, 3, "Vref code", "vref")):
        codes, passed, dqs = zip(*steps[step])
        axis.step(codes, dqs, where="mid", color="tab:blue", label="DQs passing")
        axis.fill_between(codes, 0, [16 * value for value in passed], step="mid", color="tab:green", alpha=0.25,
                          label="every DQ passes")
        label = f"chosen {chosen[code]}" + (f", window {chosen['window']} codes" if step == 1 else "")
        axis.axvline(chosen[code], color="tab:red", label=label)
        axis.set_xlabel(name, fontsize=8)
        axis.set_ylabel("DQs passing", fontsize=8)
        axis.set_ylim(0, 17)
        axis.legend(fontsize=6, loc="lower right")
    figure.suptitle("training from reset: logic bench on the tt model parameters (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    plots = {"bathtub": bathtub, "kwire2": kwire2, "training": training}
    if len(sys.argv) != 3 or sys.argv[1] not in plots:
        sys.exit(f"usage: plots.py {{{'|'.join(plots)}}} OUT.png")
    try:
        plots[sys.argv[1]](Path(sys.argv[2]))
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
