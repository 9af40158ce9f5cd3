#!/usr/bin/env python3
"""The peak detector's extracted netlist with its isolbox (design review R24).

Magic's sg13g2 rules take nBuLay out of the substrate but extract no device for it. This script
takes Magic's flat extraction of a cell (capacitance only), adds the isolbox sized from the drawn
nBuLay (read from the cell's .mag: the kit's isolbox w and l are the nwell ring's outer sizes,
0.4 um beyond nBuLay on every side), joins series bars of one resistor into one device (their
inner nodes' capacitance split between the ends), drops the capacitance of nodes that no device
terminal or port touches (Magic gives each resistor bar's body a node of its own, left off the
device's terminals; the kit's resistor models carry that capacitance to their body terminal
already, and as a node with capacitors alone it leaves the operating point singular), and names
each device as the schematic does where one device of the schematic has the same model, sizes
and nets.

Usage: python3 scripts/iso_netlist.py MAGIC_SPICE CELL_MAG SCHEMATIC_SPICE OUT --iso ISOSUB,NWELL,BN
"""
import argparse
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
RES = ("rhigh", "rppd", "rsil")
RING_OVER_NBL_UM = 0.4
SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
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
    """(name, ports, elements) of the first .subckt (or of CELL); an element is [name, nodes, model, params]."""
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
            params = dict(s.lower().split("=", 1) for s in t[k:])
            elems.append([t[0], t[1:k - 1], t[k - 1].lower(), params])
        elif t[0][0] in "cC":
            elems.append([t[0], t[1:3], "c", {"value": t[3]}])
        else:
            raise NetlistError(f"element {t[0]} not expected in an extraction")
    raise NetlistError(f".subckt {name} has no .ends")


def nbulay_um(mag_text):
    """Width and height of the drawn nBuLay (Magic's dnwell), one rectangle, in um."""
    scale = 0.01
    m = re.search(r"^magscale (\d+) (\d+)", mag_text, re.M)
    if m:
        scale = 0.01 * int(m.group(1)) / int(m.group(2))
    rects, layer = [], None
    for line in mag_text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
        elif layer == "dnwell" and line.startswith("rect "):
            rects.append([int(v) for v in line.split()[1:5]])
    if not rects:
        raise NetlistError("no nBuLay (dnwell) drawn in the cell")
    x1 = min(r[0] for r in rects); y1 = min(r[1] for r in rects)
    x2 = max(r[2] for r in rects); y2 = max(r[3] for r in rects)
    if sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects) != (x2 - x1) * (y2 - y1):
        raise NetlistError("the drawn nBuLay is not one rectangle")
    return (x2 - x1) * scale, (y2 - y1) * scale


def join_series(elems, keep):
    """Join bars of one resistor model in series through nodes that touch nothing else."""
    while True:
        use = {}
        for e in elems:
            for n in e[1]:
                use.setdefault(n, []).append(e)
        done = True
        for node, es in use.items():
            if node in keep:
                continue
            res = [e for e in es if e[2] in RES and node in e[1][:2]]
            other = [e for e in es if e[2] not in RES and e[2] != "c"]
            if len(res) != 2 or other or res[0][2] != res[1][2] or res[0][1][2] != res[1][1][2] \
                    or res[0][3].get("w") != res[1][3].get("w"):
                continue
            a, b = res
            ea = a[1][1] if a[1][0] == node else a[1][0]
            eb = b[1][1] if b[1][0] == node else b[1][0]
            la, lb = value(a[3]["l"]), value(b[3]["l"])
            a[1] = [ea, eb, a[1][2]]
            a[3]["l"] = f"{(la + lb) * 1e6:.4f}u"
            elems.remove(b)
            # the inner node's capacitance, half to each end
            for c in [e for e in es if e[2] == "c"]:
                half = value(c[3]["value"]) / 2
                for end in (ea, eb):
                    other_node = c[1][1] if c[1][0] == node else c[1][0]
                    if other_node != end:
                        elems.append([c[0] + f"_{end}", [end, other_node], "c", {"value": f"{half:.6g}"}])
                elems.remove(c)
            done = False
            break
        if done:
            return elems


def drop_floating(elems, keep):
    """Capacitors off nodes that touch no device terminal and no port."""
    wired = set(keep)
    for e in elems:
        if e[2] != "c":
            wired.update(e[1])
    dropped = set()
    out = []
    for e in elems:
        if e[2] == "c" and not all(n in wired for n in e[1]):
            dropped.update(n for n in e[1] if n not in wired)
            continue
        out.append(e)
    return out, dropped


def key(e):
    nodes = e[1]
    if e[2] in MOS:
        nodes = [nodes[1], nodes[3]] + sorted([nodes[0], nodes[2]])
    elif e[2] in RES:
        nodes = sorted(nodes[:2]) + nodes[2:]
    sizes = tuple(round(value(e[3][p]) * 1e9) for p in ("w", "l") if p in e[3])
    return (e[2], tuple(nodes), sizes)


def build(magic_text, mag_text, sch_text, iso_nets, cell):
    _, mports, elems = parse(magic_text)
    _, sports, sch = parse(sch_text, cell)
    if [p.lower() for p in mports] != [p.lower() for p in sports]:
        raise NetlistError(f"ports {mports} of the extraction against {sports} of the schematic")
    isosub, nwell, bn = iso_nets
    if not any(e[2] == "sg13_hv_nmos" and e[1][3] == isosub for e in elems):
        raise NetlistError(f"no NMOS of the extraction has its body on {isosub}")
    elems = join_series(elems, set(mports))
    elems, dropped = drop_floating(elems, set(mports))
    names = {}
    for e in sch:
        names.setdefault(key(e), []).append(e[0])
    out = []
    for e in elems:
        if e[2] == "c":
            continue
        k = key(e)
        if names.get(k):
            e[0] = names[k].pop(0)
        else:
            e[0] = "X" + e[0].lstrip("xX") + "_x"
        out.append(e)
    w, h = nbulay_um(mag_text)
    iso = ["XISO", [isosub, nwell, bn], "isolbox",
           {"l": f"{w + 2 * RING_OVER_NBL_UM:.3f}u", "w": f"{h + 2 * RING_OVER_NBL_UM:.3f}u"}]
    lines = [f"* {cell}, Magic's extraction with the isolbox sized from the drawn nBuLay "
             f"({w:.3f} x {h:.3f} um), by scripts/iso_netlist.py",
             f"* capacitors dropped on {len(dropped)} nodes that no device or port touches: "
             + (" ".join(sorted(dropped)) or "none"),
             f".subckt {cell} " + " ".join(sports)]
    for e in out + [iso]:
        lines.append(" ".join([e[0]] + e[1] + [e[2]] + [f"{k}={v}" for k, v in e[3].items()]))
    caps = [e for e in elems if e[2] == "c"]
    for n, c in enumerate(caps):
        lines.append(f"Cw{n} {c[1][0]} {c[1][1]} {c[3]['value']}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", iso


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("magic_spice")
    ap.add_argument("cell_mag")
    ap.add_argument("schematic")
    ap.add_argument("out")
    ap.add_argument("--iso", required=True, help="isosub,nwell,bn nets of the isolbox")
    ap.add_argument("--cell", default="peakdet")
    args = ap.parse_args(argv)
    try:
        nets = args.iso.split(",")
        if len(nets) != 3:
            raise NetlistError("--iso takes three nets")
        text, iso = build(open(args.magic_spice).read(), open(args.cell_mag).read(),
                          open(args.schematic).read(), nets, args.cell)
    except (NetlistError, OSError) as e:
        print(f"iso_netlist.py: {e}", file=sys.stderr)
        return 1
    open(args.out, "w").write(text)
    print(f"wrote {args.out}: isolbox l={iso[3]['l']} w={iso[3]['w']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
