#!/usr/bin/env python3
"""Copy of a comparator netlist with sources in series with chosen MOS gates (a diagnostic).

Usage: force_window.py IN OUT --shift DRAIN:GATE:VOLTS [--shift ...]
"""
import argparse
import re
import sys


class ForceError(Exception):
    pass


def force(lines, shifts):
    """lines: the netlist; shifts: [(drain, gate, volts)]. Returns the new lines. Each shift must
    find at least one device inside a .subckt."""
    out, found, extra = [], {s: 0 for s in shifts}, []
    for line in lines:
        words = line.split()
        low = line.lower()
        if low.startswith(".ends") and extra:
            out.extend(extra)
            extra = []
        if words and words[0][0] in "xXmM" and len(words) >= 6 and re.search(r"sg13_(hv|lv)_[np]mos", low):
            for n, (drain, gate, volts) in enumerate(shifts):
                if words[1] == drain and words[2] == gate:
                    node = f"{gate}_forced{n}"
                    words[2] = node
                    if found[(drain, gate, volts)] == 0:
                        extra.append(f"vforce{n} {node} {gate} dc {volts:.6g}\n")
                    found[(drain, gate, volts)] += 1
                    line = " ".join(words) + "\n"
                    break
        out.append(line)
    missing = [f"{d}:{g}" for (d, g, _), k in found.items() if k == 0]
    if missing:
        raise ForceError("no device with drain:gate " + ", ".join(missing))
    return out


def parse_shift(text):
    try:
        drain, gate, volts = text.split(":")
        return drain, gate, float(volts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"shift must be DRAIN:GATE:VOLTS, got {text!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--shift", type=parse_shift, action="append", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as f:
            lines = f.readlines()
        new = force(lines, args.shift)
    except (OSError, ForceError) as e:
        print(f"force_window: {e}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.writelines(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
