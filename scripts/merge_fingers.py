# Merge transistor fingers of an extracted netlist
#
# Magic writes one transistor a finger, which triples the device count of the driver array
# and the cost of every whole-IP transient. Fingers that share gate, bulk, length and the
# pair of drain and source nets become one device of ng fingers with their junction areas
# summed, as the kit's model takes them. Dummies with every terminal on one net are dropped.
import argparse
import re
from collections import OrderedDict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    return float(match.group(1)) * UNITS[match.group(2)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()

    # Collect the fingers
    kept, devices, dropped = [], OrderedDict(), 0
    for line in open(args.source):
        words = line.split()
        if not words or words[0][0] not in "Xx" or not words[5].startswith("sg13_"):
            kept.append(line.rstrip("\n"))
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if drain == gate == source == bulk:
            dropped += 1
            continue
        pair = tuple(sorted((drain, source)))
        fixed = tuple((key, value) for key, value in values.items() if key not in ("w", "ad", "as", "pd", "ps"))
        merged = devices.setdefault((model, gate, bulk, pair, fixed),
                                    {"d": drain, "s": source, "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        flip = drain != merged["d"]
        merged["w"] += number(values["w"])
        merged["ng"] += 1
        for first, second in (("ad", "as"), ("pd", "ps")):
            merged[first] += number(values[second if flip else first])
            merged[second] += number(values[first if flip else second])

    # Write one device for each set of fingers
    lines = []
    for n, ((model, gate, bulk, pair, fixed), merged) in enumerate(devices.items()):
        extra = " ".join(f"{key}={value}" for key, value in fixed)
        lines.append(f"X{n} {merged['d']} {gate} {merged['s']} {bulk} {model} w={merged['w']:.6g} ng={merged['ng']} "
                     f"ad={merged['ad']:.6g} as={merged['as']:.6g} pd={merged['pd']:.6g} ps={merged['ps']:.6g} {extra}".rstrip())
    if kept and kept[0].startswith("*"):
        kept[0] += ", fingers merged by scripts/merge_fingers.py"
    end = next(n for n, line in enumerate(kept) if line.lower().startswith(".ends"))
    with open(args.target, "w") as out:
        out.write("\n".join(kept[:end] + lines + kept[end:]) + "\n")
    fingers = sum(merged["ng"] for merged in devices.values())
    print(f"merge_fingers: {fingers} fingers into {len(devices)} devices, {dropped} shorted dummies dropped, wrote {args.target}")


if __name__ == "__main__":
    main()
