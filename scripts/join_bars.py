#!/usr/bin/env python3
"""A drawn resistor's series bars joined into devices of the sheet's size, in an extracted netlist.

An extraction gives each bar of a long resistor its own device: the lpf's R2 alone is 100 rppd
bars, each an instance of the kit's r3_cmc model, and they double the link's run time. Series
bars of one model, width and body, joined through nodes that touch nothing but those two bars
and capacitors, become one device of their summed length, at most BARS bars each (the sheet's
segments: R2 is ten segments of ten 100 um bars). The capacitance of each inner node goes to the
new device's two ends in proportion to its place along the chain (x / L to the far end), a cap
between two inner nodes to the four pairs of their ends; caps that land on one node vanish.
Nodes that no device terminal or port touches (Magic gives each bar's body a node of its own,
off the device's terminals) keep their capacitors, and each gets a keeper of KEEPER_OHM to
ground, so that the operating point is not singular. The sign-off's own extraction writes 1e15
ohm; with that ngspice's matrix is so ill-conditioned that the first 40 us of the link took 430 s
against 139 s at 1e12 ohm (127 s with the nodes dropped). 1e12 ohm with the nodes' femtofarads
is a time constant of milliseconds: the nodes still float over any bench.

Usage: python3 scripts/join_bars.py EXTRACTED OUT --cell lpf [--bars 10]
"""
import argparse
import re
import sys

RES = ("rhigh", "rppd", "rsil")
SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
KEEPER_OHM = "1e12"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    m = SIZE.match(text.strip().lower())
    if not m or m.group(2)[:1] not in SCALE:
        raise NetlistError(f"not a size: {text}")
    return float(m.group(1)) * SCALE[m.group(2)[:1]]


def lines_of(text):
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse(text, cell=None):
    """(name, ports, elements) of the first .subckt (or of CELL); an element is [name, nodes, model, params].

    The extraction's keepers of floating nodes (R lines of 1e12 ohm and more to 0) are left out.
    """
    lines = lines_of(text)
    heads = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")
             and (cell is None or l.split()[1].lower() == cell)]
    if not heads:
        raise NetlistError("no .subckt" + (f" {cell}" if cell else ""))
    i = heads[0]
    name = lines[i].split()[1]
    ports = lines[i].split()[2:]
    elems = []
    for line in lines[i + 1:]:
        low = line.lower()
        if low.startswith(".ends"):
            return name, ports, elems
        t = line.split()
        if t[0][0] in "xX":
            k = next((j for j, s in enumerate(t) if "=" in s), len(t))
            if k < 3:
                raise NetlistError(f"garbled device line: {line}")
            params = dict(s.lower().split("=", 1) for s in t[k:])
            elems.append([t[0], t[1:k - 1], t[k - 1].lower(), params])
        elif t[0][0] in "cC" and len(t) >= 4:
            value(t[3])
            elems.append([t[0], t[1:3], "c", {"value": t[3]}])
        elif t[0][0] in "rR" and len(t) >= 4 and t[2] == "0" and value(t[3]) >= 1e12:
            continue
        else:
            raise NetlistError(f"element {t[0]} not expected in an extraction")
    raise NetlistError(f".subckt {name} has no .ends")


def chains(elems, keep):
    """Runs of series bars: lists of (bar, node before it) with the chain's two end nodes."""
    use = {}
    for e in elems:
        for n in e[1]:
            use.setdefault(n, []).append(e)

    def inner(node):
        if node in keep:
            return None
        es = use[node]
        res = [e for e in es if e[2] in RES and node in e[1][:2]]
        if len(res) != 2 or any(e[2] not in RES and e[2] != "c" for e in es) or len(es) != len(set(map(id, es))):
            return None
        a, b = res
        if a[2] != b[2] or a[1][2] != b[1][2] or a[3].get("w") != b[3].get("w") or node in a[1][2:]:
            return None
        return a, b

    links = {}
    for e in elems:
        if e[2] in RES:
            for n in e[1][:2]:
                pair = inner(n)
                if pair:
                    links.setdefault(id(e), []).append((n, pair[1] if pair[0] is e else pair[0]))
    seen = set()
    out = []
    for e in elems:
        if e[2] not in RES or id(e) in seen or len(links.get(id(e), [])) > 1:
            continue
        # walk from a chain's end bar (one inner node at most)
        run = []
        start = e[1][0] if not any(n == e[1][0] for n, _ in links.get(id(e), [])) else e[1][1]
        bar, node = e, start
        while bar is not None and id(bar) not in seen:
            seen.add(id(bar))
            run.append((bar, node))
            far = bar[1][1] if bar[1][0] == node else bar[1][0]
            nxt = [b for n, b in links.get(id(bar), []) if n == far]
            bar, node = (nxt[0], far) if nxt else (None, far)
        out.append((run, start, node))
    for e in elems:
        if e[2] in RES and id(e) not in seen:
            raise NetlistError(f"{e[0]}: a closed ring of bars")
    return out


def join(elems, keep, bars=None):
    """The elements with each chain of series bars joined into devices of at most BARS bars."""
    keep = set(keep)
    runs = chains(elems, keep)
    weights = {}   # eliminated node -> [(end node, weight)]
    joined = []
    for run, start, end in runs:
        size = len(run) if not bars else bars
        for g in range(0, len(run), size):
            group = run[g:g + size]
            a = group[0][1]
            lens = [value(bar[3]["l"]) for bar, _ in group]
            total = sum(lens)
            last, node = group[-1]
            b = last[1][1] if last[1][0] == node else last[1][0]
            x = 0.0
            for (bar, n), l in zip(group[1:], lens[:-1]):
                x += l
                weights[n] = [(a, 1 - x / total), (b, x / total)]
            first = group[0][0]
            params = dict(first[3])
            params["l"] = f"{total * 1e6:.4f}u"
            joined.append([first[0], [a, b, first[1][2]], first[2], params])
    wired = set(keep)
    for e in joined + [e for e in elems if e[2] not in RES and e[2] != "c"]:
        wired.update(e[1])
    caps = {}
    floating = set()
    for e in elems:
        if e[2] != "c":
            continue
        floating.update(n for n in e[1] if n not in wired and n not in weights)
        c = value(e[3]["value"])
        p = weights.get(e[1][0], [(e[1][0], 1.0)])
        q = weights.get(e[1][1], [(e[1][1], 1.0)])
        for m1, w1 in p:
            for m2, w2 in q:
                if m1 != m2 and w1 * w2 > 0:
                    k = tuple(sorted((m1, m2)))
                    caps[k] = caps.get(k, 0.0) + c * w1 * w2
    others = [e for e in elems if e[2] not in RES and e[2] != "c"]
    capel = [[f"Cw{i}", list(k), "c", {"value": f"{v:.6g}"}] for i, (k, v) in enumerate(sorted(caps.items()))]
    return others + joined, capel, floating


def write(name, ports, devices, caps, floating, header):
    lines = header + [f".subckt {name} " + " ".join(ports)]
    for e in devices:
        lines.append(" ".join([e[0]] + e[1] + [e[2]] + [f"{k}={v}" for k, v in e[3].items()]))
    for e in caps:
        lines.append(f"{e[0]} {e[1][0]} {e[1][1]} {e[3]['value']}")
    for i, n in enumerate(sorted(floating)):
        lines.append(f"Rfloat{i} {n} 0 {KEEPER_OHM}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("extracted")
    ap.add_argument("out")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--bars", type=int, default=None, help="most bars a joined device (default: all)")
    args = ap.parse_args(argv)
    try:
        name, ports, elems = parse(open(args.extracted).read(), args.cell)
        nbars = sum(e[2] in RES for e in elems)
        devices, caps, floating = join(elems, ports, args.bars)
    except (NetlistError, OSError) as e:
        print(f"join_bars.py: {e}", file=sys.stderr)
        return 1
    njoined = sum(e[2] in RES for e in devices)
    header = [f"* {name}: {args.extracted} with {nbars} resistor bars joined into {njoined} devices"
              f" ({args.bars or 'any number of'} bars at most), by scripts/join_bars.py",
              f"* {len(floating)} nodes that no device or port touches, each kept by {KEEPER_OHM} ohm to ground"]
    open(args.out, "w").write(write(name, ports, devices, caps, floating, header))
    print(f"wrote {args.out}: {nbars} bars -> {njoined} devices, {len(caps)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
