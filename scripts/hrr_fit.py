#!/usr/bin/env python3
"""Parameters of the harmonic model from its block runs"""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

NODES = ["ia", "ib", "ic", "qa", "qb", "qc"]
WEIGHTS = [2, 3, 2]
UNITS = [5, 7, 5]
NUMBER = r"([-+0-9.eE]+)"
AC_COLUMNS = ([f"{part}{node}" for node in NODES for part in "ri"] + ["rout", "iout"]
              + [f"{part}f{node}" for node in NODES for part in "ri"]
              + [f"{part}s{node}" for node in NODES for part in "ri"] + ["rgain", "igain", "rzout", "izout"])


class FitError(Exception):
    pass


def pin(channel, group, path):
    """LO pin (multiple of 45 degrees) whose high half joins a path to its own side."""
    return (path + 6 + group + 2 * channel) % 8


def tones(flo, fbb):
    """Harmonic, sideband sign and frequency of the carrier, HRR3 and HRR5 products."""
    return [(1, 1, flo + fbb), (3, -1, 3 * flo - fbb), (5, 1, 5 * flo + fbb)]


def read_paths(text):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^hrr_path\s+(\w+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s*$", line)
        if match:
            key = (match[1], int(float(match[2])))
            found.setdefault(key, []).extend([float(match[4]), float(match[5])])
    if len(found) != 18 or any(len(values) != 4 for values in found.values()):
        raise FitError(f"expected 18 paths of 4 readings, found {len(found)}")
    conductance = [[[0.0] * 3 for _ in range(3)] for _ in range(2)]
    for (node, path), values in found.items():
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise FitError(f"path {node}{path} has an unusable conductance")
        index = NODES.index(node)
        conductance[index // 3][index % 3][path] = WEIGHTS[path] * sum(values) / 4
    for channel in range(2):
        for group in range(3):
            if not sum(conductance[channel][group]) > 0:
                raise FitError(f"group {NODES[3 * channel + group]} conducts through no path")
    return conductance


def read_driver(text):
    gains = {}
    for line in text.splitlines():
        match = re.match(rf"^hrr_driver\s+(\w+)\s+{NUMBER}\s+{NUMBER}\s*$", line)
        if match:
            gains[match[1]] = float(match[2])
    if sorted(gains) != sorted(NODES) or not all(gain > 0 for gain in gains.values()):
        raise FitError(f"expected a positive gain for each of six driver groups, found {gains}")
    return [[gains[NODES[3 * channel + group]] for group in range(3)] for channel in range(2)]


def read_ac(text):
    """AC table of each static LO state: frequency, then real and imaginary parts of the six gates, the
    output and the six follower outputs."""
    states, state, header = {}, None, False
    for line in text.splitlines():
        match = re.match(r"^hrr_ac_state (\d+)\s*$", line)
        if match:
            state, header = int(match[1]), False
            states[state] = []
            continue
        if state is None:
            continue
        if line.startswith("Index"):
            if line.split()[1:] != ["frequency", "f", *AC_COLUMNS]:
                raise FitError(f"unexpected AC columns: {line.split()[1:]}")
            header = True
            continue
        words = line.split()
        if header and words and words[0].isdigit():
            values = [float(word) for word in words[2:]]
            if len(values) != 1 + len(AC_COLUMNS) or not all(math.isfinite(value) for value in values):
                raise FitError(f"unreadable AC row: {line[:80]!r}")
            states[state].append(values)
        elif header and states[state] and not line.startswith("---"):
            state = None
    if sorted(states) != [0, 1] or min(len(rows) for rows in states.values()) < 50:
        raise FitError("the AC sweeps of both LO states are incomplete")
    return states


def interpolate(rows, column, frequency):
    """Complex response at a frequency, interpolated on log frequency."""
    for low, high in zip(rows, rows[1:]):
        if low[0] <= frequency <= high[0]:
            x = math.log(frequency / low[0]) / math.log(high[0] / low[0])
            value_low = complex(low[column], low[column + 1])
            value_high = complex(high[column], high[column + 1])
            return value_low + x * (value_high - value_low)
    raise FitError(f"{frequency:g} Hz is outside the AC sweep")


# LO pins held high in each static state of the AC sweeps
HIGH_PINS = [{4, 5, 6, 7}, {6, 7, 0, 1}]


def full_state(channel, group):
    """The static state in which all of a group's paths reach one side, and that side's sign."""
    for state, high in enumerate(HIGH_PINS):
        sides = {pin(channel, group, path) in high for path in range(3)}
        if len(sides) == 1:
            return state, (1 if sides.pop() else -1)
    raise FitError(f"no static state holds group {NODES[3 * channel + group]} on one side")


def responses(states, flo, fbb, driver):
    """Each group's gain from follower gate to output at each tone.

    The baseband reaches RF only behind the networks' switches, so the follower's own output pole
    stays out of the product: the follower is its open-circuit gain and output impedance at the
    baseband, loaded by the network's input impedance at the carrier (the group node's impedance
    there, translated down by the switches). The network and coupling then take the follower's
    output to the driver gate at each tone, and the driver's DC gain is shaped by its own response.
    """
    def column(state, name, f):
        index = 1 + AC_COLUMNS.index("r" + name)
        return interpolate(states[state], index, f)

    def driver_shape(f):
        summed = sum(UNITS[group] * column(0, NODES[3 * channel + group], f)
                     for channel in range(2) for group in range(3))
        return column(0, "out", f) / summed

    open_gain = column(0, "gain", fbb)
    output_impedance = column(0, "zout", fbb)
    print(f"hrr_fit: follower open-circuit gain {abs(open_gain):.4f}, output impedance "
          f"{abs(output_impedance):.1f} ohm differential at {fbb / 1e6:g} MHz")
    reference = driver_shape(states[0][0][0])
    carrier = tones(flo, fbb)[0][2]
    result = [[[0j] * 3 for _ in range(3)] for _ in range(2)]
    for channel in range(2):
        for group in range(3):
            node = NODES[3 * channel + group]
            state, sign = full_state(channel, group)
            load = column(state, "f" + node, carrier) / column(state, "s" + node, carrier)
            baseband = open_gain * load / (load + output_impedance)
            for tone, (_, _, f) in enumerate(tones(flo, fbb)):
                network = sign * column(state, node, f) / column(state, "f" + node, f)
                result[channel][group][tone] = (baseband * network * driver[channel][group]
                                                * driver_shape(f) / reference)
    return result


def read_biquad(text):
    """DC gain, f0 and Q at bandwidth code 0 (the first of each that the biquad bench prints)."""
    figures = {}
    for line in text.splitlines():
        match = re.match(rf"^(dc_gain_db|f0_code0_mhz|q_code0)\s*=\s*{NUMBER}\s*$", line)
        if match and match[1] not in figures:
            figures[match[1]] = float(match[2])
    if len(figures) != 3:
        raise FitError(f"biquad figures missing: {sorted(figures)}")
    return figures["dc_gain_db"], 1e6 * figures["f0_code0_mhz"], figures["q_code0"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", type=Path)
    parser.add_argument("--flo", type=float, default=600e6)
    parser.add_argument("--fbb", type=float, default=10e6)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    try:
        texts = {log.stem: log.read_text(errors="replace") for log in args.logs}
        if "hrr_paths" not in texts:
            raise FitError("no hrr_paths log given")
        paths = texts["hrr_paths"]
        conductance = read_paths(paths)
        driver = read_driver(paths)
        states = read_ac(paths)
        response = responses(states, args.flo, args.fbb, driver)
        biquad = read_biquad(texts["biquad_ac"]) if "biquad_ac" in texts else None
    except (OSError, FitError) as error:
        print(f"hrr_fit: {error}")
        return 1

    # Report what the fit found
    for channel, name in enumerate("IQ"):
        for group in range(3):
            units = [conductance[channel][group][path] / WEIGHTS[path] for path in range(3)]
            mean = sum(units) / 3
            errors = " ".join(f"{100 * (unit / mean - 1):+.3f}" for unit in units)
            carrier = response[channel][group][0]
            print(f"hrr_fit: {name}{'abc'[group]} path errors {errors} %, driver gain "
                  f"{driver[channel][group]:.4f}, gate to output at the carrier {abs(carrier):.4f} "
                  f"at {math.degrees(cmath.phase(carrier)):.1f} deg")
    if biquad:
        print(f"hrr_fit: biquad {biquad[0]:.3f} dB, f0 {biquad[1] / 1e6:.3f} MHz, Q {biquad[2]:.4f}")
    else:
        biquad = (0.0, 1e15, 0.7071)
        print("hrr_fit: no biquad run, so the model's carrier leaves out the biquad's gain")

    # Write the include that the model reads
    lines = [f"flo = {args.flo!r};", f"fbb = {args.fbb!r};",
             f"biquad_gain_db = {biquad[0]!r};", f"biquad_f0 = {biquad[1]!r};", f"biquad_q = {biquad[2]!r};"]
    for channel in range(2):
        for group in range(3):
            for path in range(3):
                lines.append(f"conductance[{channel}][{group}][{path}] = {conductance[channel][group][path]!r};")
                lines.append(f"pin[{channel}][{group}][{path}] = {pin(channel, group, path)};")
            for tone in range(3):
                value = response[channel][group][tone]
                lines.append(f"response_re[{channel}][{group}][{tone}] = {value.real!r};")
                lines.append(f"response_im[{channel}][{group}][{tone}] = {value.imag!r};")
    args.out.write_text("\n".join(lines) + "\n")
    print(f"hrr_fit: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
