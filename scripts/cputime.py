#!/usr/bin/env python3
"""CPU seconds per simulated nanosecond of an ngspice run"""

import os
import sys
from pathlib import Path

from tones import MeasureError, cpu_per_ns


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not path.is_file():
            raise MeasureError(f"no log at {path}")
        print(f"reading the analysis time in {path}", file=sys.stderr)
        value = cpu_per_ns(path.read_text(errors="replace"))
    except MeasureError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s_per_ns = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
