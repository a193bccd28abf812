#!/usr/bin/env python3
"""Drain headroom of every conducting transistor at the operating point"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

MIN_CURRENT = 1e-6
SWITCH_SHARE = 1 / 3
FIELDS = ("ids", "vds", "vdss", "vsat", "vgt")


class MeasureError(Exception):
    pass


def read_devices(text):
    """{device: {field: value}} from the tables that 'set altshow' and 'show n : ids vds vdss vsat vgt' print."""
    devices = {}
    for name, model, body in re.findall(r"(?m)^(\S+):\n\s+model\s+= (\S+)\n((?:[ \t]+\w+[ \t]+\S+\n?)*)", text):
        if "mos" not in model.lower():
            continue
        rows = dict(line.split() for line in body.strip().split("\n") if len(line.split()) == 2)
        if any(field not in rows for field in FIELDS):
            raise MeasureError(f"{name} lacks one of {', '.join(FIELDS)}")
        try:
            values = {field: float(rows[field]) for field in FIELDS}
        except ValueError:
            raise MeasureError(f"no number for {name}") from None
        if not all(map(math.isfinite, values.values())):
            raise MeasureError(f"{name} has a value that is not finite")
        devices[name] = values
    if not devices:
        raise MeasureError("the log has no transistor table")
    return devices


def margins(devices):
    """Vds - Vdsat of the conducting transistors, smallest first.

    A switch works in triode by design and is left out: its drain voltage is under a third of its
    gate overdrive, so its channel is nearly uniform.
    """
    chosen = {name: values["vsat"] for name, values in devices.items()
              if abs(values["ids"]) >= MIN_CURRENT and abs(values["vds"]) >= SWITCH_SHARE * values["vgt"]}
    if not chosen:
        raise MeasureError("no transistor carries current outside a switch")
    return sorted(chosen.items(), key=lambda item: item[1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--list", type=int, default=40, help="how many of the smallest margins to list")
    args = parser.parse_args(arguments)

    path = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not path.is_file():
            raise MeasureError(f"no log at {path}")
        print(f"reading transistor tables in {path}", file=sys.stderr)
        ranked = margins(read_devices(path.read_text(errors="replace")))
    except MeasureError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    print(f"{len(ranked)} transistors conduct outside switches; smallest Vds - Vdsat first:")
    for name, margin in ranked[:args.list]:
        print(f"  {margin * 1000:8.1f} mV  {name}")
    print(f"headroom_min_v = {ranked[0][1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
