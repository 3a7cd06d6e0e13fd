"""Merges the parallel units of an extracted netlist into one device with m units, keeping every
parasitic capacitor.

A DAC drawn unit by unit extracts as hundreds of identical devices on shared nets. The kit scales
mismatch with 1/sqrt(m*W*L), so one device of m units holds the same statistics as m devices, and
the transient evaluates one model instead of m.
"""

import argparse
import re
from pathlib import Path


def merge(lines):
    merged = {}
    order = []
    rest = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            rest.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        units = 1.0
        kept = []
        for param in params:
            key, value = param.split("=", 1)
            if key.lower() == "m":
                units = float(value)
            else:
                kept.append(param)
        key = (tuple(nodes), tuple(sorted(kept)))
        if key not in merged:
            merged[key] = [words[0], nodes, kept, 0.0]
            order.append(key)
        merged[key][3] += units
    devices = []
    for key in order:
        name, nodes, kept, units = merged[key]
        count = int(units) if units == int(units) else units
        devices.append(" ".join([name] + nodes + kept + [f"m={count}"]))
    return devices, rest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args()

    text = Path(args.extracted).read_text()
    if not re.search(r"^\.subckt ", text, re.M | re.I):
        raise SystemExit(f"no .subckt in {args.extracted}")
    lines = text.splitlines()
    head = [line for line in lines if line.lower().startswith(".subckt")]
    if len(head) != 1:
        raise SystemExit(f"{args.extracted} holds {len(head)} subcircuits, not one")
    start = lines.index(head[0])
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    devices, rest = merge(lines[start + 1:end])
    body = [f"* {head[0].split()[1]}: written by layout/merge_units.py from {args.extracted}"]
    body += lines[:start] + [head[0]] + devices + [line for line in rest if line.strip()] + lines[end:]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(body) + "\n")
    before = sum(1 for line in lines[start + 1:end] if line.split() and line.split()[0].upper().startswith("X"))
    print(f"{args.output}: {before} devices merged into {len(devices)}")


if __name__ == "__main__":
    main()
