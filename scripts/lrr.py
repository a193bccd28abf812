#!/usr/bin/env python3
"""LRR of one corner and seed: block runs, fit, trim loop model in Icarus."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "choir_trim_loop.sv"
LOGIC = ROOT / "rtl" / "choir_trim.sv"
FULL_SCALE = 0.3
CODES = (0, 32, 63)
GROUPS = ("ia", "ib", "ic", "qa", "qb", "qc")
GROUP_STEP_SPREAD = 0.01
SPREAD = 1 + 10 / 7 * math.cos(math.pi / 4)

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
INDEXED = re.compile(r"^(net \w+ \w+|ibit [iq] \d|held \d+)\s*=\s*([-+0-9.eE]+)\s*$")


class Failure(Exception):
    pass


INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)""", re.IGNORECASE)


def flatten(path):
    """A deck's lines with the project's own included files read in and $ROOT filled in, so that
    it runs from any folder."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text()).replace("ROOT/", f"{ROOT}/")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        included = Path(path.parent, match.group(1)) if match else None
        if included is not None and included.is_file() and ROOT in included.resolve().parents:
            lines += [f"* {line.strip()}"] + flatten(included.resolve())
        else:
            lines.append(line)
    return lines


def run_deck(deck, parameters, directory, header, netlist):
    """Run one deck behind the run's models and cells, and return what it printed."""
    lines = flatten(deck)
    written = directory / f"{deck.stem}.sp"
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [f".param {name}={value}" for name, value in parameters.items()]
    written.write_text("\n".join(body + lines[1:]) + "\n")

    print(f"lrr: running {deck.name}", flush=True)
    log = directory / f"{deck.stem}.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", str(written)], stdout=output,
                                stderr=subprocess.STDOUT, cwd=directory).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise Failure(f"ngspice stopped with status {status} on {deck.name} (see {log})")

    figures = {}
    seconds = 0.0
    for line in text.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            raise Failure(f"ngspice reported an error on {deck.name}: {line.strip()}")
        if line.strip().startswith("meas") and line.strip().endswith("failed!"):
            raise Failure(f"a measure failed on {deck.name}: {line.strip()}")
        match = INDEXED.match(line.strip()) or FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        time = re.match(r"^Total analysis time \(seconds\) = (\S+)", line)
        if time:
            seconds = float(time.group(1))
    if not figures:
        raise Failure(f"{deck.name} printed no figure")
    print(f"lrr: {deck.name} took {seconds:.1f} s of analysis", flush=True)
    return figures, seconds


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise Failure(f"{deck} printed no {name}")
    return figures[name]


def channel_mv(values):
    """A channel's offset as its centre group sees it, from its groups' values a, b, c."""
    a, b, c = values
    return complex(7 * b + 5 * math.cos(math.pi / 4) * (a + c),
                   5 * math.sin(math.pi / 4) * (a - c)) / (7 + 10 * math.cos(math.pi / 4))


def ab_step_mv(parameters, channel, values):
    """Step at A - B, in mV, when a channel's networks move by values, as the plant computes it."""
    name = "iq"[channel]
    moved = channel_mv(values)
    leak = 1e-3 * parameters[f"path_{name}_gain"] * moved * cmath.exp(
        -1j * math.radians(parameters[f"path_{name}_lag_deg"]))
    along = (leak * cmath.exp(1j * math.radians(parameters[f"axis_{name}_deg"]))).real
    return 1000 * parameters[f"det_{name}_gain"] * along


def fit(top, detector, comparator):
    """Turn the block runs into the model's parameters and the figures of the trim path."""
    net = {(group, state, code): need(top, f"net {group} {state}{code}", "lrr_top")
           for group in GROUPS for state, codes in (("b", CODES), ("c", (0, 63))) for code in codes}
    with_den = {group: need(top, f"net {group} den32", "lrr_top") for group in GROUPS}
    current = {(channel, bit): need(top, f"ibit {channel} {bit}", "lrr_top")
               for channel in "iq" for bit in range(6)}
    for channel in "iq":
        if min(current[channel, bit] for bit in range(6)) <= 0:
            raise Failure(f"a bit of the {channel.upper()} DAC carries no current")

    # Each group's load factor: state B loads it one way and state C the other, and the running LO
    # loads it with their mean. The follower is a Thevenin source, so one factor scales its offset
    # and every step alike.
    parameters = {}
    figures = {}
    full_scale = {}
    for group in GROUPS:
        step_b = net[group, "b", 63] - net[group, "b", 0]
        step_c = net[group, "c", 63] - net[group, "c", 0]
        if step_b == 0 or step_b * step_c <= 0:
            raise Failure(f"group {group}'s full-scale steps {step_b:.3f} and {step_c:.3f} mV "
                          "in states B and C do not agree in sign")
        load = (1 + step_c / step_b) / 2
        full_scale[group] = load * step_b
        parameters[f"base_{group}"] = load * net[group, "b", 0]
        parameters[f"half_{group}"] = load * (with_den[group] - net[group, "b", 32])
        # Each bit takes its current's share of the full-scale step
        total = sum(current[group[0], bit] for bit in range(6))
        for bit in range(6):
            parameters[f"step_{group}_{bit}"] = full_scale[group] * current[group[0], bit] / total
        print(f"fit: group {group} load factor {load:.5f}, full-scale step {full_scale[group]:.3f} mV, "
              f"half-unit cell {parameters[f'half_{group}']:.4f} mV")

    # The MSB's share of the currents must give the step that code 32 reads, or the model's DAC is
    # wrong
    worst = 0.0
    for group in GROUPS:
        load = full_scale[group] / (net[group, "b", 63] - net[group, "b", 0])
        built = net[group, "b", 0] + parameters[f"step_{group}_5"] / load
        worst = max(worst, abs(built - net[group, "b", 32]))
    lsb = {group: abs(full_scale[group]) / 63 for group in GROUPS}
    figures["lsb_net_mv"] = sum(lsb.values()) / len(lsb)
    print(f"fit: DAC LSB at the networks {min(lsb.values()):.4f} to {max(lsb.values()):.4f} mV, "
          f"superposition error {worst:.4f} mV")
    if worst > 0.1 * min(lsb.values()):
        raise Failure(f"DAC bits do not add up: {worst:.4f} mV against an LSB of "
                      f"{min(lsb.values()):.3f} mV")

    # A channel's three groups must step alike, or the trim leaves a residue at the harmonics
    for channel in ("i", "q"):
        steps = [full_scale[channel + letter] for letter in "abc"]
        mean = sum(steps) / 3
        difference = (max(steps) - min(steps)) / abs(mean)
        print(f"fit: channel {channel.upper()} group full-scale steps differ by {100 * difference:.3f} %")
        if difference > GROUP_STEP_SPREAD:
            raise Failure(f"channel {channel.upper()}'s group full-scale steps "
                          f"{', '.join(f'{step:.3f}' for step in steps)} mV differ by "
                          f"{100 * difference:.2f} %, more than {100 * GROUP_STEP_SPREAD:.0f} %")

    # Path from the networks to rfp - rfn at fLO: the centre group's current-driven path over its
    # source resistance, with groups a and c at 45 degrees on either side, and the staircase's
    # fundamental (4/pi of a square wave). Q runs 90 degrees behind I.
    paths = {}
    for channel in ("i", "q"):
        path = complex(need(top, f"path_{channel}_re", "lrr_top"),
                       need(top, f"path_{channel}_im", "lrr_top"))
        source = need(top, f"source_{channel}", "lrr_top")
        paths[channel] = 4 / math.pi * SPREAD * path / source
    paths["q"] *= cmath.exp(-0.5j * math.pi)
    for channel, path in paths.items():
        parameters[f"path_{channel}_gain"] = abs(path)
        parameters[f"path_{channel}_lag_deg"] = -math.degrees(cmath.phase(path))
        print(f"fit: path {channel.upper()} {abs(path):.3f} V/V, lag "
              f"{-math.degrees(cmath.phase(path)):.1f} deg after the lo0 fundamental")

    # Full-scale carrier at the networks
    parameters["carrier_i_v"] = FULL_SCALE * need(top, "bb_gain_i", "lrr_top")
    parameters["carrier_q_v"] = FULL_SCALE * need(top, "bb_gain_q", "lrr_top")

    # Detector: cosine and sine parts of each set, axis, conversion to A - B, offsets
    held = [need(detector, f"held {k}", "lrr_det") for k in range(11)]
    stage_gain, lag, peak = held[8], held[9], held[10]
    if peak <= 0 or stage_gain <= 0:
        raise Failure("the detector's tone or stage gain is missing")
    for name, first, frame in (("i", 0, 0.0), ("q", 4, 90.0)):
        cosine = (held[first] - held[first + 2]) / 2
        direct = (held[first] + held[first + 2]) / 2
        sine = held[first + 1] - direct
        swapped = held[first + 3] + cosine
        axis = math.degrees(math.atan2(sine, cosine)) + lag + frame
        gain = stage_gain * math.hypot(cosine, sine) / peak
        parameters[f"axis_{name}_deg"] = axis
        parameters[f"det_{name}_gain"] = gain
        parameters[f"det_{name}_offset_direct_mv"] = 1000 * stage_gain * direct
        parameters[f"det_{name}_offset_swapped_mv"] = 1000 * stage_gain * swapped
        print(f"fit: detector {name.upper()} axis {axis:.1f} deg, gain {20 * math.log10(gain):.1f} dB, "
              f"offsets {1000 * stage_gain * direct:.2f} and {1000 * stage_gain * swapped:.2f} mV")
    parameters["detector_level_v"] = need(top, "detector_level", "lrr_top")
    parameters["comparator_offset_mv"] = need(comparator, "comparator_offset_mv", "mm_comparator")

    # One LSB at A - B on each axis, every group of the channel moving by its own LSB, and the
    # detector's direct-against-swapped offset there
    lsb_ab = []
    for channel, name in enumerate("iq"):
        values = [full_scale[name + letter] / 63 for letter in "abc"]
        lsb_ab.append(abs(ab_step_mv(parameters, channel, values)))
    figures["lsb_step_ab_mv"] = min(lsb_ab)
    figures["det_offset_split_mv"] = max(
        abs(parameters[f"det_{name}_offset_direct_mv"] - parameters[f"det_{name}_offset_swapped_mv"]) / 2
        for name in "iq")
    figures["det_offset_split_lsb"] = figures["det_offset_split_mv"] / figures["lsb_step_ab_mv"]
    print(f"fit: one LSB at A - B {lsb_ab[0]:.2f} mV (I) and {lsb_ab[1]:.2f} mV (Q), comparator offset "
          f"{parameters['comparator_offset_mv']:.2f} mV")
    return parameters, figures


def write_parameters(parameters, path, corner, seed):
    lines = [f"// Trim loop parameters at {corner}, seed {seed}, written by scripts/lrr.py"]
    lines += [f"localparam real {name} = {value:.9e};" for name, value in sorted(parameters.items())]
    path.write_text("\n".join(lines) + "\n")


def run_model(directory):
    image = directory / "choir_trim_loop.vvp"
    print("lrr: compiling the model with choir_trim", flush=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(directory), "-o", str(image),
                                  str(MODEL), str(LOGIC)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise Failure("iverilog failed:\n" + compile_run.stdout + compile_run.stderr)
    print("lrr: running the model", flush=True)
    model_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               timeout=600)
    log = model_run.stdout + model_run.stderr
    (directory / "choir_trim_loop.log").write_text(log)
    if model_run.returncode != 0 or "ERROR" in log:
        raise Failure("the model run failed:\n" + log)
    return log


def seeded_header(header, seed, directory):
    """The run's header with the kit's mismatch sections and a fixed seed, as a sample of that seed
    has it, for a row that has no samples of its own."""
    text = Path(header).read_text()
    if "_mismatch" in text:
        raise Failure("the run's header already holds mismatch sections")
    text, count = re.subn(r"(?m)^(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+)$", r"\1_mismatch", text)
    text, seeds = re.subn(r"(?m)^(\.option seed=)\d+", rf"\g<1>{seed}", text)
    if count != 5 or seeds != 1:
        raise Failure(f"the run's header {header} is not in the form expected of it")
    written = directory / f"header_seed_{seed}.spice"
    written.write_text(text)
    return str(written)


def transmit(deck, codes, directory, header, netlist):
    """The whole IP on transistors with the trimmed codes loaded: carrier and LO leak."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import tones

    figures, seconds = run_deck(deck, {"trim_code_i": codes[0], "trim_code_q": codes[1]}, directory,
                                header, netlist)
    loaded = (int(need(figures, "loaded_code_i", deck.name)), int(need(figures, "loaded_code_q", deck.name)))
    if loaded != codes:
        raise Failure(f"the logic holds codes {loaded} at the end of {deck.name}, not the trimmed {codes}")
    text = (directory / f"{deck.stem}.log").read_text(errors="replace")
    try:
        tone = tones.transmit(tones.read_table(text, "vout"), 600e6, 10e6)
        rate = tones.cpu_per_ns(text)
    except (tones.MeasureError, ValueError) as error:
        raise Failure(f"{deck.name}: {error}") from None
    return {"fund_dbm": tone["fund_dbm"], "lo_dbc": tone["lo_dbc"], "lrr_db": -tone["lo_dbc"],
            "cpu_s_per_ns": rate}, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int,
                        help="draw mismatch with this seed, for a run that has no sample of its own")
    parser.add_argument("--transistors", type=Path,
                        help="then run this whole-IP deck with the trimmed codes loaded")
    args = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            raise Failure(f"{name} is not set")
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    if args.seed is not None:
        header = seeded_header(header, args.seed, directory)
        seed = str(args.seed)
        print(f"lrr: mismatch drawn with seed {seed}", flush=True)
    benches = ROOT / "benches"

    # Block runs: the whole IP's operating point, the comparator at its level, the detector alone
    top, seconds_top = run_deck(benches / "lrr_top.sp", {}, directory, header, netlist)
    level = {"detector_level": need(top, "detector_level", "lrr_top")}
    comparator, seconds_comparator = run_deck(benches / "mm_comparator.sp", level, directory,
                                              header, netlist)
    detector, seconds_detector = run_deck(benches / "lrr_det.sp", {}, directory, header, netlist)
    seconds = seconds_top + seconds_comparator + seconds_detector

    # Fit and model
    parameters, figures = fit(top, detector, comparator)
    write_parameters(parameters, directory / "lrr_parameters.svh", corner, seed)
    log = run_model(directory)

    # With a transistor run after it, the model's figures are printed as model_NAME
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        print(f"model_{line.strip()}" if match and args.transistors is not None else line)

    printed = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    for name in ("lrr_db", "lrr_untrimmed_db", "axis_error_i_deg", "axis_error_q_deg"):
        if name not in printed or not math.isfinite(printed[name]):
            raise Failure(f"the model printed no {name}")

    if args.transistors is None:
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    else:
        codes = re.search(r"model: codes (\d+) (\d+) after trim", log)
        if not codes:
            raise Failure("the model printed no trimmed codes")
        codes = (int(codes.group(1)), int(codes.group(2)))
        print(f"lrr: the model's trim ends at codes {codes[0]} and {codes[1]}; the model's figures "
              "above are the model's, the figures below the transistors'", flush=True)
        measured, seconds_transmit = transmit(ROOT / args.transistors, codes, directory, header, netlist)
        seconds += seconds_transmit
        for name, value in measured.items():
            print(f"{name} = {value:.4f}")
    print(f"Total analysis time (seconds) = {seconds}")


if __name__ == "__main__":
    try:
        main()
    except (Failure, subprocess.TimeoutExpired, OSError) as error:
        print(f"lrr: {error}")
        sys.exit(1)
