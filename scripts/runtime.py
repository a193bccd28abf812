#!/usr/bin/env python3
"""CPU time and simulated time of every ngspice run of a sign-off"""

import argparse
import re
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_run(text):
    """(CPU seconds or None, simulated ns or None) from an ngspice log: its last analysis time and sim_ns."""
    seconds = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    simulated = re.findall(r"(?m)^sim_ns = (\S+)", text)
    try:
        return (float(seconds[-1]) if seconds else None, float(simulated[-1]) if simulated else None)
    except ValueError:
        raise MeasureError("an analysis time or sim_ns is not a number") from None


def collect(folder):
    """[(run, CPU seconds, simulated ns)] for every deck's run.log and every command bench's
    command.log below folder (scripts/chain.tcl ends the latter with the time of all its decks)."""
    logs = sorted(list(folder.rglob("run.log")) + list(folder.rglob("command.log")))
    if not logs:
        raise MeasureError(f"no run.log or command.log below {folder}")
    runs = []
    for log in logs:
        try:
            seconds, simulated = read_run(log.read_text(errors="replace"))
        except MeasureError as error:
            raise MeasureError(f"{log}: {error}") from None
        runs.append((str(log.parent.relative_to(folder)), seconds, simulated))
    return runs


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a sign-off's output folder, such as build/signoff/choir")
    args = parser.parse_args(arguments)

    try:
        print(f"reading run logs below {args.folder}", file=sys.stderr)
        runs = collect(Path(args.folder))
    except MeasureError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1

    timed = sorted((run for run in runs if run[1] is not None), key=lambda run: -run[1])
    print(f"{'run':50s} {'CPU min':>8s} {'sim ns':>8s} {'CPU s/ns':>9s}")
    for name, seconds, simulated in timed:
        rate = f"{seconds / simulated:9.3f}" if simulated else f"{'':9s}"
        shown = f"{simulated:8.0f}" if simulated is not None else f"{'':8s}"
        print(f"{name:50s} {seconds / 60:8.2f} {shown} {rate}")
    untimed = len(runs) - len(timed)
    total = sum(run[1] for run in timed)
    simulated = sum(run[2] for run in timed if run[2] is not None)
    print(f"runs = {len(runs)}")
    print(f"runs_without_analysis_time = {untimed}")
    print(f"cpu_minutes_total = {total / 60:.4g}")
    print(f"cpu_minutes_longest = {(timed[0][1] / 60) if timed else 0:.4g}")
    print(f"simulated_ns_total = {simulated:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
