#!/usr/bin/env python3
# ============================================================================
# layout/reduce.py : extracted interpolator reduced for simulation
# ============================================================================
import argparse
import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = {"vss", "vdd", "vcc"}
GROUND = "vss"
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MATES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# Magic's netlist couples almost every pair of signal nets that cross, most
# of them by under 0.1 fF, and gives every gate finger a device of its own.
# The matrix fill and the device count made the pi bench 18 times slower than
# with couplings under SMALLEST moved to ground on both of their nets (which
# keeps or adds capacitance on every net) and each transistor's fingers
# joined again, while its edges moved by 1 ps at most.
SMALLEST = 1e-15


def number(text):
    text = text.lower()
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def reduced(text, smallest=SMALLEST):
    lines, grounded, fingers, counts = [], Counter(), {}, Counter()
    for line in text.splitlines():
        fields = line.split()

        # couplings
        if len(fields) == 4 and re.fullmatch(r"C\w+", fields[0]):
            first, second, value = fields[1], fields[2], float(fields[3])
            if value < smallest and not {first, second} & SUPPLIES:
                grounded[first] += value
                grounded[second] += value
                counts["couplings"] += 1
                continue

        # fingers of one transistor, drain and source either way round
        if len(fields) > 5 and fields[0].startswith("X") and MOS.fullmatch(fields[5]):
            drain, gate, source, body = fields[1:5]
            values = dict(field.split("=") for field in fields[6:])
            key = (min(drain, source), max(drain, source), gate, body, fields[5], values["l"], values["w"])
            if key in fingers:
                fingers[key][1].append((drain, values))
                counts["fingers"] += 1
                continue
            fingers[key] = (fields[:6], [(drain, values)])
            lines.append(key)
            continue

        if line.strip().lower().startswith(".ends"):
            lines += [f"Cg{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(grounded.items())]
        lines.append(line)
    return "\n".join(joined(*fingers[line]) if isinstance(line, tuple) else line for line in lines) + "\n", counts


def joined(head, fingers):
    values = dict(fingers[0][1])
    if len(fingers) > 1:
        values["w"] = f"{number(values['w']) * len(fingers):.6g}"
        values["ng"] = str(len(fingers))

        # A finger that lists drain and source the other way round holds its
        # drain junction on the joined device's source net, and so it counts there.
        for key, mate in MATES.items():
            if key not in values:
                continue
            if any(key not in finger or mate not in finger for _, finger in fingers):
                raise ValueError(f"{head[0]}: a finger of the device has no {key} or {mate}")
            total = sum(number(finger[key if drain == head[1] else mate]) for drain, finger in fingers)
            values[key] = f"{total:.6g}"
    return " ".join(head + [f"{key}={value}" for key, value in values.items()])


def main():
    parser = argparse.ArgumentParser(description="Grounds the small couplings of an extracted netlist and joins fingers.")
    parser.add_argument("source", nargs="?", default=str(ROOT / "build/extracted/pi.spice"))
    parser.add_argument("target", nargs="?", default=str(ROOT / "build/extracted/pi_reduced.spice"))
    args = parser.parse_args()
    text, counts = reduced(Path(args.source).read_text())
    Path(args.target).write_text(text)
    print(f"layout/reduce.py: {counts['couplings']} couplings under {SMALLEST * 1e15:g} fF grounded, "
          f"{counts['fingers']} fingers joined, wrote {args.target}")


if __name__ == "__main__":
    main()
