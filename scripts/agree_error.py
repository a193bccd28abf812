#!/usr/bin/env python3
"""Model's carrier against the transistors' carrier"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tones import LOAD_OHMS, MeasureError, read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="ngspice log of the transistor run")
    parser.add_argument("--model", type=Path, required=True, help="what the model printed")
    parser.add_argument("--flo", type=float, default=600e6)
    parser.add_argument("--fbb", type=float, default=12e6)
    args = parser.parse_args()

    try:
        printed = args.model.read_text()
        match = re.search(r"^model_fund_dbm = ([-+0-9.eE]+)\s*$", printed, re.M)
        if not match:
            raise MeasureError("the model printed no carrier")
        model_dbm = float(match[1])

        # Find the carrier in the transistors' Fourier table
        table = read_table(args.log.read_text(errors="replace"), "vout")
        carrier = args.flo + args.fbb
        frequency = min(table, key=lambda f: abs(f - carrier))
        if abs(frequency - carrier) > 1e-3 * carrier:
            raise MeasureError(f"no harmonic at {carrier:g} Hz in the Fourier table")
        peak = table[frequency]
        if not peak > 0:
            raise MeasureError("no carrier on transistors")
    except (OSError, MeasureError) as error:
        print(f"agree_error: {error}")
        return 1

    transistor_dbm = 10 * math.log10(peak ** 2 / (2 * LOAD_OHMS) / 1e-3)
    print(f"agree_error: carrier at {carrier / 1e6:g} MHz, model {model_dbm:.3f} dBm, transistors {transistor_dbm:.3f} dBm")
    print(f"transistor_fund_dbm = {transistor_dbm:.4f}")
    print(f"fund_error_db = {abs(model_dbm - transistor_dbm):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
