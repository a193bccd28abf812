#!/usr/bin/env python3
"""Tone levels from ngspice's Fourier table"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

LOAD_OHMS = 100.0
HEADER = re.compile(r"^Fourier analysis for (.+?):\s*$")
ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_table(text, signal=None):
    """Return {frequency: peak magnitude} of the last Fourier table (of signal, if given)."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if HEADER.match(line)
              and (signal is None or HEADER.match(line)[1].replace(" ", "") == signal.replace(" ", ""))]
    if not starts:
        raise MeasureError(f"no Fourier table{' for ' + signal if signal else ''} in the log")
    start = starts[-1]
    counted = re.search(r"No\. Harmonics:\s*(\d+)", lines[start + 1] if start + 1 < len(lines) else "")
    if not counted:
        raise MeasureError("the Fourier table has no harmonic count")
    wanted = int(counted[1])

    # Read one row a harmonic
    table, expected = {}, 0
    for line in lines[start + 2:]:
        if not line.strip() or line.startswith(("Harmonic", "--------")):
            if table and not line.strip():
                break
            continue
        match = ROW.match(line)
        if not match:
            raise MeasureError(f"unreadable line in the Fourier table: {line.strip()[:80]!r}")
        number = int(match[1])
        if number != expected:
            raise MeasureError(f"harmonic {expected} expected, found {number}")
        try:
            frequency, magnitude = float(match[2]), float(match[3])
        except ValueError:
            raise MeasureError(f"unreadable numbers in the Fourier table: {line.strip()[:80]!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(magnitude)) or number and magnitude < 0:
            raise MeasureError(f"harmonic {number} is not a finite level")
        table[frequency] = abs(magnitude)
        expected += 1
        if expected == wanted:
            break
    if expected != wanted:
        raise MeasureError(f"the Fourier table stops at harmonic {expected - 1} of {wanted - 1}")
    return table


def level(table, frequency):
    """Peak magnitude at frequency, which must lie on the table's grid."""
    for known, magnitude in table.items():
        if abs(known - frequency) <= 1e-6 * max(frequency, 1.0):
            return magnitude
    top = max(table)
    reason = f"above the table's last harmonic ({top:g} Hz)" if frequency > top else "not on the table's grid"
    raise MeasureError(f"{frequency:g} Hz is {reason}: the run is not over a common period")


def dbm(peak):
    if peak <= 0:
        raise MeasureError("a tone of zero amplitude has no level in dBm")
    return 10 * math.log10(peak * peak / (2 * LOAD_OHMS) / 1e-3)


def db(wanted, other):
    if other <= 0 or wanted <= 0:
        raise MeasureError("a ratio with a tone of zero amplitude")
    return 20 * math.log10(wanted / other)


def transmit(table, flo, fbb):
    """Carrier at fLO+fBB, rejection of 3fLO-fBB and 5fLO+fBB, image and LO leak."""
    carrier = level(table, flo + fbb)
    return {
        "fund_dbm": dbm(carrier),
        "hrr3_db": db(carrier, level(table, 3 * flo - fbb)),
        "hrr5_db": db(carrier, level(table, 5 * flo + fbb)),
        "image_dbc": db(level(table, flo - fbb), carrier),
        "lo_dbc": db(level(table, flo), carrier),
    }


def second_lo(table, flo, fbb):
    """Largest of the products at 2fLO and 2fLO +- fBB against the baseband tone."""
    products = [level(table, 2 * flo + offset) for offset in (-fbb, 0.0, fbb)]
    return db(max(products), level(table, fbb))


def intermodulation(table, flo, f1, f2):
    """Both tones in dBm and the worse third-order product against the weaker tone."""
    low, high = sorted((f1, f2))
    tones = [level(table, flo + low), level(table, flo + high)]
    products = [level(table, flo + 2 * low - high), level(table, flo + 2 * high - low)]
    return {
        "tone_dbm": [dbm(tone) for tone in tones],
        "im3_dbc": max(db(product, min(tones)) for product in products),
    }


def cpu_per_ns(text):
    """CPU seconds per simulated nanosecond, from the run's own printout."""
    seconds = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    simulated = re.findall(r"(?m)^sim_ns = (\S+)", text)
    if not seconds or not simulated:
        raise MeasureError("the log has no analysis time or no sim_ns line")
    return float(seconds[-1]) / float(simulated[-1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("tx", "im3"))
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--signal", default="vout", help="the vector whose table is read")
    parser.add_argument("--flo", type=float, help="LO frequency (default: $SIGNOFF_FLO, else 600 MHz)")
    parser.add_argument("--fbb", type=float, default=10e6, help="baseband tone of tx")
    parser.add_argument("--f1", type=float, default=10e6)
    parser.add_argument("--f2", type=float, default=12.5e6)
    parser.add_argument("--prefix", default="", help="put before every printed name")
    parser.add_argument("--follower", help="also print the largest 2fLO product of this vector against its baseband tone")
    parser.add_argument("--no-cpu", action="store_true", help="print no cpu_s_per_ns")
    args = parser.parse_args(arguments)

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        path = Path(args.log) if args.log else folder / "run.log"
        if not path.is_file():
            raise MeasureError(f"no log at {path}")
        text = path.read_text(errors="replace")
        flo = args.flo or float(os.environ.get("SIGNOFF_FLO", 600e6))
        print(f"reading the Fourier table of {args.signal} in {path}", file=sys.stderr)
        table = read_table(text, args.signal)
        if args.mode == "tx":
            figures = transmit(table, flo, args.fbb)
            if args.follower:
                figures["follower_2flo_dbc"] = second_lo(read_table(text, args.follower), flo, args.fbb)
        else:
            figures = intermodulation(table, flo, args.f1, args.f2)
        if not args.no_cpu:
            figures["cpu_s_per_ns"] = cpu_per_ns(text)
    except (MeasureError, OSError, ValueError) as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1

    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{args.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
