#!/usr/bin/env python3
"""Drain headroom of every conducting transistor at the operating point"""

import argparse
import fnmatch
import math
import os
import re
import sys
from pathlib import Path

MIN_CURRENT = 1e-6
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


def read_switches(path):
    """[(pattern, role)] from a list of switches, one glob pattern and its role a line."""
    if not path.is_file():
        raise MeasureError(f"no switch list at {path}")
    switches = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise MeasureError(f"{path.name} line {number} has a pattern and no role")
        switches.append((words[0], words[1]))
    return switches


def instance(name):
    """Instance path of a device in the table: n.xdut.x1.xm3.nsg13_lv_nmos gives xdut.x1.xm3."""
    parts = name.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else name


def split_switches(devices, switches):
    """Named switches {device: role}, and every other device.

    Each pattern must name at least one device, so that a list left behind by a changed circuit fails.
    """
    named = {}
    for pattern, role in switches:
        hits = [name for name in devices if fnmatch.fnmatchcase(instance(name), pattern)]
        if not hits:
            raise MeasureError(f"switch pattern {pattern} ({role}) names no transistor")
        named.update((name, role) for name in hits)
    return named, {name: values for name, values in devices.items() if name not in named}


def margins(devices):
    """Vds - Vdsat of the conducting transistors, smallest first."""
    chosen = {name: values["vsat"] for name, values in devices.items() if abs(values["ids"]) >= MIN_CURRENT}
    if not chosen:
        raise MeasureError("no transistor carries current outside the named switches")
    return sorted(chosen.items(), key=lambda item: item[1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--switches", required=True, help="list of the circuit's switches: a glob pattern and its role a line")
    parser.add_argument("--list", type=int, default=40, help="how many of the smallest margins to list")
    args = parser.parse_args(arguments)

    path = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not path.is_file():
            raise MeasureError(f"no log at {path}")
        print(f"reading transistor tables in {path}", file=sys.stderr)
        named, others = split_switches(read_devices(path.read_text(errors="replace")), read_switches(Path(args.switches)))
        ranked = margins(others)
    except MeasureError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    print(f"{len(named)} named switches left out, by role:")
    for role in dict.fromkeys(named.values()):
        print(f"  {sum(1 for each in named.values() if each == role):4d}  {role}")
    print(f"{len(ranked)} other transistors conduct; smallest Vds - Vdsat first:")
    for name, margin in ranked[:args.list]:
        print(f"  {margin * 1000:8.1f} mV  {name}")
    print(f"headroom_min_v = {ranked[0][1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
