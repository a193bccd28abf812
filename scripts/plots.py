# Datasheet plots from recorded runs

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow_cold", "fast_hot"]
CROSSINGS = ["slow_hot_low", "fast_cold", "fast_hot_low", "slow_bcs", "fast_wcs"]
FIELDS = ["plot", "series", "x", "y", "bench", "corner", "source", "run"]


class MissingValue(Exception):
    pass


def read_values(paths):
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
        reader = csv.DictReader(lines)
        if reader.fieldnames != FIELDS:
            raise MissingValue(f"{path}: columns must be {','.join(FIELDS)}")
        for number, row in enumerate(reader, start=2):
            if any(not (row.get(field) or "").strip() for field in FIELDS):
                raise MissingValue(f"{path}: row {number} has an empty field")
            try:
                row["y"] = float(row["y"])
            except ValueError:
                raise MissingValue(f"{path}: row {number}: {row['y']!r} is not a number")
            rows.append(row)
    print(f"plots: {len(rows)} recorded values from {', '.join(str(path) for path in paths)}")
    return rows


def series_of(rows, plot):
    names = []
    for row in rows:
        if row["plot"] == plot and row["series"] not in names:
            names.append(row["series"])
    return names


def points(rows, plot, series, xs):
    found = {}
    for row in rows:
        if row["plot"] == plot and row["series"] == series:
            if row["x"] in found:
                raise MissingValue(f"{plot}: {series} at {row['x']} is recorded twice")
            found[row["x"]] = row
    missing = [x for x in xs if x not in found]
    if missing:
        raise MissingValue(f"{plot}: {series} has no value at {', '.join(missing)}")
    return [found[x] for x in xs]


def source_label(records):
    sources = sorted({record["source"] for record in records})
    runs = sorted({record["run"] for record in records})
    return f"{' and '.join(sources)}, {' and '.join(runs)}"


def read_crossed(path, bench, figure):
    values = {}
    pattern = re.compile(rf"^{re.escape(bench)} (\S+): (.*)$")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            if name == figure:
                try:
                    values[match.group(1)] = float(value)
                except ValueError:
                    raise MissingValue(f"{path}: {bench} {match.group(1)}: {figure} reads {value!r}")
    missing = [corner for corner in CROSSINGS if corner not in values]
    if missing:
        raise MissingValue(f"{path}: {bench}.{figure} has no value at {', '.join(missing)}")
    return [values[corner] for corner in CROSSINGS]


def read_seeds(path, figure):
    values = []
    for line in Path(path).read_text().splitlines():
        if not re.match(r"^tt_sample_\d+:", line):
            continue
        match = re.search(rf"\b{re.escape(figure)} = (\S+)", line)
        if not match:
            raise MissingValue(f"{path}: {line.split(':')[0]} has no {figure}")
        values.append(float(match.group(1)))
    if not values:
        raise MissingValue(f"{path}: no seed records")
    return values


def finish(figure, axes, name, note, columns=1):
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.legend(fontsize=7 if columns == 1 else 6, frameon=False, ncol=columns,
                loc="best" if columns == 1 else "upper center")
    figure.text(0.01, 0.01, note, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = Path("doc") / f"{name}.png"
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}, {path.stat().st_size} bytes")


# Carrier against LO frequency, one curve a series
def plot_carrier(rows):
    frequencies = ["432", "600", "864"]
    for corner in CORNERS:
        if corner not in series_of(rows, "carrier_lo"):
            raise MissingValue(f"carrier_lo: no {corner} series")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    notes = []
    for series in series_of(rows, "carrier_lo"):
        records = points(rows, "carrier_lo", series, frequencies)
        style = "--" if records[0]["source"] == "model" else "-"
        axes.plot([int(x) for x in frequencies], [record["y"] for record in records], style,
                  marker="o", label=f"{series} ({records[0]['source']})")
        notes.append(source_label(records))
    axes.axhline(-15, color="red", linewidth=1, linestyle=":", label="limit -15 dBm")
    axes.set_xlabel("LO frequency (MHz)")
    axes.set_ylabel("carrier at fLO+fBB (dBm)")
    axes.set_xticks([432, 600, 864])
    finish(figure, axes, "carrier_lo", "; ".join(sorted(set(notes))))


# HRR3 and HRR5 at each corner, with the five mismatch seeds at tt
def plot_rejection(rows, seeds_path):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    records = []
    for index, series in enumerate(["HRR3", "HRR5"]):
        found = points(rows, "rejection", series, CORNERS)
        records += found
        axes.plot([i + 0.1 * index for i in range(3)], [record["y"] for record in found], "o",
                  color=f"C{index}", label=f"{series}, every corner")
        seeds = read_seeds(seeds_path, series.lower() + "_db")
        axes.plot([0.1 * index + 0.25] * len(seeds), seeds, "x", markersize=4,
                  color=f"C{index}", label=f"{series}, {len(seeds)} seeds at tt")
    axes.axhline(45, color="red", linewidth=1, linestyle=":", label="limit 45 dB")
    axes.axhline(55, color="0.5", linewidth=1, linestyle=":", label="stretch 55 dB")
    axes.set_xticks(range(3), CORNERS)
    axes.set_ylabel("rejection (dB)")
    axes.set_title("LO 600 MHz, 10 MHz tone", fontsize=8)
    finish(figure, axes, "rejection",
           f"{source_label(records)}; seeds from {seeds_path} (make mc)")


# One figure at the locked corners and at the crossings
def plot_conditions(rows, crossed_path, plot, bench, figure_name, limit, unit, label, log):
    locked = points(rows, plot, plot, CORNERS)
    crossed = read_crossed(crossed_path, bench, figure_name)
    names = CORNERS + CROSSINGS
    values = [record["y"] for record in locked] + crossed
    figure, axes = plt.subplots(figsize=(5, 3.2))
    colours = ["C0" if value <= limit else "C3" for value in values]
    axes.bar(range(len(names)), values, color=colours)
    axes.axhline(limit, color="red", linewidth=1, linestyle=":", label=f"limit {limit:g} {unit}")
    if log:
        axes.set_yscale("log")
    axes.set_xticks(range(len(names)), names, rotation=30, ha="right", fontsize=7)
    axes.set_ylabel(label)
    finish(figure, axes, plot,
           f"locked corners: {source_label(locked)}; crossings: {crossed_path} (make crossed)")


# Untrimmed and trimmed LRR of each mismatch seed at every corner, from the model
def plot_lrr(rows):
    seeds = [str(seed) for seed in range(1, 21)]
    figure, axes = plt.subplots(figsize=(5, 3.2))
    records = []
    for index, corner in enumerate(CORNERS):
        for kind, marker in (("untrimmed", "x"), ("trimmed", "o")):
            found = points(rows, "lrr", f"{kind} {corner}", seeds)
            records += found
            axes.plot([int(seed) + 0.2 * (index - 1) for seed in seeds], [record["y"] for record in found],
                      marker, markersize=4, linestyle="none", color=f"C{index}",
                      label=f"{kind}, {corner}")
    axes.axhline(40, color="red", linewidth=1, linestyle=":", label="limit 40 dB after trim")
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("carrier over LO leak (dB)")
    axes.set_xticks(range(1, 21, 2))
    axes.set_ylim(15, 95)
    finish(figure, axes, "lrr", source_label(records), columns=3)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from recorded runs")
    parser.add_argument("--values", action="append", default=[],
                        help="more values files, such as the model's curves")
    arguments = parser.parse_args()

    try:
        rows = read_values([Path("doc/datasheet_values.csv")] + [Path(p) for p in arguments.values])
        plot_carrier(rows)
        plot_rejection(rows, Path("runs/mc.txt"))
        plot_lrr(rows)
        plot_conditions(rows, Path("runs/crossed.txt"), "standby", "standby", "standby_ua",
                        1.0, "uA", "supply current, en low (uA)", log=True)
        plot_conditions(rows, Path("runs/crossed.txt"), "startup", "startup", "settle_ns",
                        2000.0, "ns", "start-up to 1 % (ns)", log=False)
    except (MissingValue, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
