#!/usr/bin/env python3
"""Largest voltage across any two terminals of one block's devices (design review R21).

Post script of the soa_peakdet bench and of outbuf's delay bench. The devices come from the run's
netlist (cells.spice, the subcircuit of the instance named in run.sp), the voltages from the nodes
that the deck wrote to soa_peakdet.dat (--data). A device terminal on a node the deck did not save
is an error, so a new device or node is never left out. Devices are the subcircuit's instances
(X lines: the kit's transistors, resistors, MIM capacitors, the isolbox); plain R, C and L lines
are an extraction's wiring parasitics, not devices, and are counted and named as left out.

Usage: python3 scripts/soa.py [RUN_DIR] [--cell peakdet] [--data soa_peakdet.dat] [--device mdet]
       [--from 1e-6] [--limit 3.6]
RUN_DIR defaults to $SIGNOFF_DIR. Prints soa_max_v, the worst device and pair, the named device's
|V_gs|, |V_gd| and |V_ds| (mdet_vgs_v ...; none with --device ''), and with a rising carrier (amp
not constant) the largest peak within the limit.
"""
import argparse
import math
import os
import sys

MOS = ("d", "g", "s", "b")
TERMINALS = {
    "sg13_hv_nmos": MOS, "sg13_hv_pmos": MOS, "sg13_lv_nmos": MOS, "sg13_lv_pmos": MOS,
    "cap_cmim": ("top", "bot"),
    "rhigh": ("a", "b", "body"), "rppd": ("a", "b", "body"), "rsil": ("a", "b", "body"),
    "isolbox": ("isosub", "nwell", "bn"),
}
GROUNDS = {"0", "gnd"}
SLACK_V = 1e-3


class SoaError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments dropped, lowercased."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise SoaError("continuation line with nothing to continue")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [l.lower() for l in out]


def element(tokens):
    """(name, kind, nodes) of one element line, or None for an element without terminals of interest."""
    name = tokens[0]
    first = name[0]
    if first == "x":
        params = [i for i, t in enumerate(tokens) if "=" in t]
        end = params[0] if params else len(tokens)
        if end < 3:
            raise SoaError(f"garbled device line: {' '.join(tokens)}")
        model = tokens[end - 1]
        nodes = tokens[1:end - 1]
        terms = TERMINALS.get(model, tuple(f"t{i + 1}" for i in range(len(nodes))))
        if len(terms) != len(nodes):
            raise SoaError(f"{name}: {model} takes {len(terms)} terminals, the line has {len(nodes)}")
        return name, model, list(zip(terms, nodes))
    if first == "m":
        if len(tokens) < 6:
            raise SoaError(f"garbled device line: {' '.join(tokens)}")
        return name, tokens[5], list(zip(MOS, tokens[1:5]))
    if first == "d":
        if len(tokens) < 3:
            raise SoaError(f"garbled device line: {' '.join(tokens)}")
        return name, first, [("p", tokens[1]), ("n", tokens[2])]
    if first in "rcl":
        # an extraction's wiring parasitic (Magic's Cw*, R*): no device of the rule
        if len(tokens) < 3:
            raise SoaError(f"garbled device line: {' '.join(tokens)}")
        return name, "parasitic", None
    if first in "vi":
        return None
    raise SoaError(f"element {name} of unknown kind")


def subckt(text, cell):
    """Ports and devices of .subckt CELL."""
    lines = logical_lines(text)
    start = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]]
    if not start:
        raise SoaError(f"no .subckt {cell} in the netlist")
    i = start[0]
    ports = [t for t in lines[i].split()[2:] if "=" not in t]
    devices = []
    parasitics = []
    for line in lines[i + 1:]:
        if line.startswith(".ends"):
            return ports, devices, parasitics
        if line.startswith("."):
            continue
        dev = element(line.split())
        if dev and dev[1] == "parasitic":
            parasitics.append(dev[0])
        elif dev:
            devices.append(dev)
    raise SoaError(f".subckt {cell} has no .ends")


def instance(text, cell):
    """Name and nodes of the one instance of CELL in the deck."""
    found = []
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens[0].startswith("x"):
            continue
        plain = [t for t in tokens if "=" not in t]
        if plain[-1] == cell:
            found.append((tokens[0], plain[1:-1]))
    if len(found) != 1:
        raise SoaError(f"the deck holds {len(found)} instances of {cell}, not one")
    return found[0]


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise SoaError(f"there is no {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header or header[0] != "time":
            raise SoaError(f"{path}: first line is no vector names")
        cols = {h: [] for h in header}
        # wr_vecnames repeats the scale before each plot's vectors: the first of each name counts
        first = [header.index(h) == i for i, h in enumerate(header)]
        for n, line in enumerate(f, 2):
            fields = line.split()
            if len(fields) != len(header):
                raise SoaError(f"{path}:{n}: {len(fields)} values for {len(header)} vectors")
            try:
                values = [float(x) for x in fields]
            except ValueError:
                raise SoaError(f"{path}:{n}: not a number")
            if not all(math.isfinite(v) for v in values):
                raise SoaError(f"{path}:{n}: not a finite number")
            for h, v, f1 in zip(header, values, first):
                if f1:
                    cols[h].append(v)
    if len(cols["time"]) < 2:
        raise SoaError(f"{path}: fewer than two time points")
    return cols


def vector_name(node, inst, portmap):
    if node in portmap:
        node = portmap[node]
        if node in GROUNDS:
            return None
        return node
    if node in GROUNDS:
        return None
    return f"{inst}.{node}"


def measure(run_dir, cell="peakdet", t_from=1e-6, limit=3.6, data_file="soa_peakdet.dat"):
    deck = open(os.path.join(run_dir, "run.sp")).read() if os.path.isfile(os.path.join(run_dir, "run.sp")) else None
    cells = os.path.join(run_dir, "cells.spice")
    if deck is None or not os.path.isfile(cells):
        raise SoaError(f"{run_dir}: run.sp or cells.spice missing")
    ports, devices, parasitics = subckt(open(cells).read(), cell)
    if parasitics:
        print(f"left out: {len(parasitics)} wiring parasitics of the extraction (plain R/C/L lines, "
              f"{', '.join(parasitics[:3])}{', ...' if len(parasitics) > 3 else ''}), not devices")
    if not devices:
        raise SoaError(f".subckt {cell} holds no device")
    inst, nodes = instance(deck, cell)
    if len(nodes) != len(ports):
        raise SoaError(f"{inst} has {len(nodes)} nodes for {len(ports)} ports of {cell}")
    portmap = dict(zip(ports, nodes))
    data = read_wrdata(os.path.join(run_dir, data_file))
    time = data["time"]
    keep = [k for k, t in enumerate(time) if t >= t_from]
    if len(keep) < 2:
        raise SoaError(f"fewer than two time points after {t_from} s")
    zero = [0.0] * len(time)

    def wave(node):
        name = vector_name(node, inst, portmap)
        if name is None:
            return zero
        if name not in data:
            raise SoaError(f"node {node} ({name}) of {cell} was not saved")
        return data[name]

    results = []   # (abs max, device, pair, signed value, time index)
    per_time = [0.0] * len(time)
    for name, kind, terms in devices:
        if [t for t, _ in terms] == list(MOS):
            (_, d), (_, g), (_, s), (_, b) = terms
            # an extraction names the two channel ends in either order: the drain is the end at the
            # higher mean voltage over the window for an nmos, the lower for a pmos
            dm, sm = (sum(wave(n)[k] for k in keep) / len(keep) for n in (d, s))
            if (dm < sm) if "nmos" in kind else (dm > sm):
                d, s = s, d
            terms = [("g", g), ("d", d), ("s", s), ("b", b)]   # pairs gd, gs, gb, ds, db, sb
        waves = [(t, wave(n)) for t, n in terms]
        for i in range(len(waves)):
            for j in range(i + 1, len(waves)):
                (ta, wa), (tb, wb) = waves[i], waves[j]
                best = None
                for k in keep:
                    v = wa[k] - wb[k]
                    if abs(v) > per_time[k]:
                        per_time[k] = abs(v)
                    if best is None or abs(v) > abs(best[0]):
                        best = (v, k)
                pair = ta + tb if len(ta) == len(tb) == 1 else f"{ta},{tb}"
                results.append((abs(best[0]), name, pair, best[0], best[1]))
    results.sort(key=lambda r: -r[0])
    return results, data, keep, per_time


def volts(pair):
    return f"V_{pair}" if "," not in pair else f"V({pair})"


def device_label(name):
    # Magic's unnamed devices (x0, x1 ...) keep their x
    return name[1:] if name.startswith("x") and len(name) > 1 and not name[1:].isdigit() else name


def report(results, data, keep, per_time, limit, device="mdet"):
    worst = results[0]
    time = data["time"]
    print(f"worst: {device_label(worst[1]).upper()} {volts(worst[2])} = {worst[3]:.4f} V at {time[worst[4]] * 1e6:.4f} us")
    seen = set()
    for r in results:
        if r[1] in seen:
            continue
        seen.add(r[1])
        print(f"device {device_label(r[1]).upper()}: largest {volts(r[2])} {r[3]:+.4f} V")
    print(f"soa_max_v = {worst[0]:.4f}")
    if not device:
        return
    mine = [r for r in results if device_label(r[1]) == device]
    if not mine:
        raise SoaError(f"no device {device.upper()} in the netlist")
    for pair in ("gs", "gd", "ds"):
        got = [r for r in mine if r[2] == pair]
        if not got:
            raise SoaError(f"{device.upper()} is no MOS")
        print(f"{device}_v{pair}_v = {got[0][0]:.4f}")
    amp = data.get("amp")
    if amp is not None and max(amp[k] for k in keep) - min(amp[k] for k in keep) > 1e-3:
        # pairs across the supply (ISO, CKS) sit at the limit plus microvolts of leakage at fast
        over = [k for k in keep if per_time[k] > limit + SLACK_V]
        if not over:
            raise SoaError(f"the carrier's peak reached {max(amp):.3f} V within {limit} V: sweep further")
        k = over[0]
        print(f"first over {limit} V at {time[k] * 1e6:.3f} us")
        print(f"vpk_max_soa_v = {amp[k]:.4f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--cell", default="peakdet")
    ap.add_argument("--data", default="soa_peakdet.dat")
    ap.add_argument("--device", default="mdet")
    ap.add_argument("--from", dest="t_from", type=float, default=1e-6)
    ap.add_argument("--limit", type=float, default=3.6)
    args = ap.parse_args(argv)
    if not args.run_dir:
        print("soa.py: no run folder (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        results, data, keep, per_time = measure(args.run_dir, args.cell, args.t_from, args.limit, args.data)
        report(results, data, keep, per_time, args.limit, args.device.lower())
    except (SoaError, OSError) as e:
        print(f"soa.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
