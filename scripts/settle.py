#!/usr/bin/env python3
"""Start-up time of bias and common-mode nodes"""

import argparse
import math
import os
import sys
from pathlib import Path

BAND = 0.01


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """{name: (times, values)} from an ngspice wrdata file of the named vectors, in order."""
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numbers") from None
        if len(row) != 2 * len(names) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path.name} line {number} has {len(row)} values, not {2 * len(names)} finite ones")
        rows.append(row)
    if len(rows) < 10:
        raise MeasureError(f"{path.name} holds {len(rows)} rows: the run stopped early")
    return {name: ([row[2 * index] for row in rows], [row[2 * index + 1] for row in rows]) for index, name in enumerate(names)}


def settle_time(times, values, start):
    """Time after start when the node last leaves a band of 1 % about its final value."""
    final = values[-1]
    if abs(final) < 0.05:
        raise MeasureError(f"final value {final:.4g} V is too near 0 V for a 1 % band")
    band = BAND * abs(final)
    outside = [time for time, value in zip(times, values) if abs(value - final) > band]
    last = max(outside, default=start)
    if last > times[0] + 0.9 * (times[-1] - times[0]):
        raise MeasureError("the node was still moving in the last tenth of the run")
    return max(last - start, 0.0)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="wrdata files, one a run")
    parser.add_argument("--names", required=True, help="comma-separated vector names, in the files' order")
    parser.add_argument("--start", type=float, required=True, help="time of the enable edge, seconds")
    args = parser.parse_args(arguments)
    names = args.names.split(",")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = []
        for file in args.files:
            columns = read_columns(folder / file, names)
            print(f"reading {len(names)} nodes of {file}", file=sys.stderr)
            times = {name: settle_time(*columns[name], args.start) for name in names}
            slowest = max(times, key=times.get)
            results.append((times[slowest], slowest, file))
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    for seconds, node, file in results:
        print(f"slowest node of {file}: {node}")
        print(f"settle_ns = {seconds * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
