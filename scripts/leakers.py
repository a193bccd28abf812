#!/usr/bin/env python3
"""Supply current by block and the largest leakers"""

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

PREFIX = "xdut.xanalog."
LEAVES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}


class MeasureError(Exception):
    pass


def read_lines(path):
    """Lines of a SPICE file in lower case, continuations joined and comments dropped."""
    lines = []
    for line in path.read_text(errors="replace").lower().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def read_circuits(paths):
    """{subckt: (ports, [(instance, nets, cell, parameters)])}, with '' for the top level."""
    circuits = {"": ([], [])}
    current = ""
    for path in paths:
        for line in read_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                circuits[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = ""
            elif words[0].startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                circuits[current][1].append((words[0], nets[:-1], nets[-1], parameters))
    return circuits


def flatten(circuits, cell="", prefix="", nets=None):
    """Yield (device path, kind, nets, w, l) of every transistor and rppd, nets named from the top.

    Transistor nets are drain, gate, source and bulk; resistor nets are its two ends and its body.
    """
    ports, instances = circuits[cell]
    mapping = dict(zip(ports, nets or []))
    for name, connections, child, parameters in instances:
        outer = [mapping.get(net, net if net == "0" else prefix + net) for net in connections]
        if child in LEAVES:
            size = {key: float(re.sub(r"u$", "e-6", parameters.get(key, "0"))) for key in ("w", "l")}
            yield prefix + name, LEAVES[child], outer, size["w"], size["l"]
        elif child in circuits:
            yield from flatten(circuits, child, prefix + name + ".", outer)


def read_table(text):
    """{device path: {field: value}} from the tables that 'set altshow' and 'show n : ...' print."""
    table = {}
    for name, body in re.findall(r"(?m)^n\.(\S+)\.n(?:sg13_lv_[np]mos|r1):\n\s+model\s+= \S+\n((?:[ \t]+\w+[ \t]+\S+\n?)*)", text):
        rows = dict(line.split() for line in body.strip().split("\n") if len(line.split()) == 2)
        values = {}
        for field, word in rows.items():
            try:
                values[field] = float(word)
            except ValueError:
                continue
        table[name] = values
    if not table:
        raise MeasureError("the log has no device table")
    return table


def drawn_current(kind, nets, values, supply):
    """Current a device draws from the supply net."""
    # Note that r3_cmc reports v as the second end less the first, and PSP reports a PMOS's terminal
    # currents with the signs of an NMOS.
    if kind == "rppd":
        through = -values["v"] / values["r_dc"]
        return ((nets[0] == supply) - (nets[1] == supply)) * through
    terminals = dict(zip(("ide", "ige", "ise", "ibe"), nets))
    sign = -1 if kind == "pmos" else 1
    return sign * sum(values[field] for field, net in terminals.items() if net == supply)


def short(path):
    """Device path below the analog top: xdut.xanalog.xbiquad_i.x3.xm16 gives xbiquad_i.x3.xm16."""
    return path[len(PREFIX):] if path.startswith(PREFIX) else path


def block(path):
    """Block of a device path: xdut.xanalog.xbiquad_i.x3.xm16 gives biquad_i.3."""
    parts = short(path).split(".")[:-1]
    return ".".join(part[1:] if part.startswith("x") else part for part in parts) or "top"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder with run.sp, cells.spice and run.log (default: $SIGNOFF_DIR)")
    parser.add_argument("--supply", default="vdd", help="top-level supply net")
    parser.add_argument("--list", type=int, default=30, help="how many of the largest leakers to list")
    args = parser.parse_args(arguments)

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name in ("run.sp", "cells.spice", "run.log"):
            if not (folder / name).is_file():
                raise MeasureError(f"no {name} in {folder}")
        print(f"reading the netlist and transistor tables in {folder}", file=sys.stderr)
        devices = list(flatten(read_circuits([folder / "cells.spice", folder / "run.sp"])))
        table = read_table((folder / "run.log").read_text(errors="replace"))
        for path, kind, *_ in devices:
            needed = ("v", "r_dc") if kind == "rppd" else ("ids", "ide", "ige", "ise", "ibe")
            if path not in table or any(field not in table[path] for field in needed):
                raise MeasureError(f"{path} has no {', '.join(needed)} in the log")
    except MeasureError as error:
        print(f"leakers: {error}", file=sys.stderr)
        return 1

    # Current drawn from the supply by each device with a terminal on it
    by_block = defaultdict(float)
    drawn = []
    for path, kind, nets, width, length in devices:
        current = drawn_current(kind, nets, table[path], args.supply)
        by_block[block(path)] += current
        if current:
            drawn.append((current, path, kind, width, length))
    drawn.sort(reverse=True)
    total = sum(current for current, *_ in drawn)

    # Transistors ranked by their own drain current
    ranked = sorted(((abs(table[path]["ids"]), path, kind, width, length)
                     for path, kind, nets, width, length in devices if kind != "rppd"), reverse=True)

    print("current drawn from the supply by block, uA:")
    for name, current in sorted(by_block.items(), key=lambda item: -item[1]):
        if abs(current) >= 1e-9:
            print(f"  {current * 1e6:9.3f}  {name}")
    print("largest currents drawn from the supply, uA:")
    for current, path, kind, width, length in drawn[:args.list]:
        print(f"  {current * 1e6:9.3f}  {short(path):28s} {kind} {width * 1e6:g}/{length * 1e6:g}")
    print("largest drain currents, uA (w/l in um, nA per um of width):")
    for current, path, kind, width, length in ranked[:args.list]:
        print(f"  {current * 1e6:9.3f}  {short(path):28s} {kind} {width * 1e6:g}/{length * 1e6:g}  {current * 1e9 / (width * 1e6):.2f}")
    print(f"supply_devices_ua = {total * 1e6:.6g}")
    print(f"largest_leaker_ua = {ranked[0][0] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
