#!/usr/bin/env python3
"""An extracted netlist with its isolbox (design review R24): the peak detector's, or the macro's.

Magic's sg13g2 rules take nBuLay out of the substrate but extract no device for it. This script
takes Magic's flat extraction of a cell (capacitance only), adds the isolbox sized from the drawn
nBuLay (read from a .mag: the cell's own, or the peak detector's for the macro that places it; the
kit's isolbox w and l are the nwell ring's outer sizes, 0.4 um beyond nBuLay on every side), joins
series bars of one resistor into devices (all of a chain, or at most BARS bars each, as the
whole-macro benches join the lpf's) and keeps each node that no device terminal or port touches by
1e12 ohm to ground (scripts/join_bars.py: Magic gives each resistor bar's body a node of its own,
off the device's terminals; a node of capacitors alone leaves the operating point singular).
Devices are named as the schematic does where one device of the schematic has the same model,
sizes and nets (--names schematic, a flat schematic), or keep Magic's names (--names magic, for a
schematic of subcircuit instances, whose ports alone are compared).

Usage: python3 scripts/iso_netlist.py MAGIC_SPICE NBULAY_MAG SCHEMATIC_SPICE OUT --iso ISOSUB,NWELL,BN
       [--cell CELL] [--names schematic|magic] [--bars N]
"""
import argparse
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
RING_OVER_NBL_UM = 0.4
from join_bars import KEEPER_OHM, RES, NetlistError, join, parse, value, write  # noqa: E402,F401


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


def key(e):
    nodes = e[1]
    if e[2] in MOS:
        nodes = [nodes[1], nodes[3]] + sorted([nodes[0], nodes[2]])
    elif e[2] in RES:
        nodes = sorted(nodes[:2]) + nodes[2:]
    sizes = tuple(round(value(e[3][p]) * 1e9) for p in ("w", "l") if p in e[3])
    return (e[2], tuple(nodes), sizes)


def build(magic_text, mag_text, sch_text, iso_nets, cell, names="schematic", bars=None):
    _, mports, elems = parse(magic_text)
    _, sports, sch = parse(sch_text, cell)
    if [p.lower() for p in mports] != [p.lower() for p in sports]:
        raise NetlistError(f"ports {mports} of the extraction against {sports} of the schematic")
    if names not in ("schematic", "magic"):
        raise NetlistError(f"names from {names}: schematic or magic")
    if bars is not None and bars < 1:
        raise NetlistError(f"at most {bars} bars a device")
    isosub, nwell, bn = iso_nets
    if not any(e[2] == "sg13_hv_nmos" and e[1][3] == isosub for e in elems):
        raise NetlistError(f"no NMOS of the extraction has its body on {isosub}")
    devices, caps, floating = join(elems, mports, bars)
    out = devices
    if names == "schematic":
        if not {e[2] for e in sch} & {e[2] for e in devices}:
            raise NetlistError(f"the schematic of {cell} holds no device of the extraction "
                               "(subcircuit instances only?): take --names magic")
        by_key = {}
        for e in sch:
            by_key.setdefault(key(e), []).append(e[0])
        for e in out:
            k = key(e)
            if by_key.get(k):
                e[0] = by_key[k].pop(0)
            else:
                e[0] = "X" + e[0].lstrip("xX") + "_x"
    w, h = nbulay_um(mag_text)
    iso = ["XISO", [isosub, nwell, bn], "isolbox",
           {"l": f"{w + 2 * RING_OVER_NBL_UM:.3f}u", "w": f"{h + 2 * RING_OVER_NBL_UM:.3f}u"}]
    header = [f"* {cell}, Magic's extraction with the isolbox sized from the drawn nBuLay "
              f"({w:.3f} x {h:.3f} um), by scripts/iso_netlist.py",
              f"* nodes that no device or port touches, kept by {KEEPER_OHM} ohm to ground: "
              + (" ".join(sorted(floating)) or "none"),
              f"* device names from the {'schematic' if names == 'schematic' else 'extraction'}; "
              f"series bars joined, {bars or 'any number of'} bars a device at most"]
    return write(cell, sports, out + [iso], caps, floating, header), iso


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("magic_spice")
    ap.add_argument("cell_mag")
    ap.add_argument("schematic")
    ap.add_argument("out")
    ap.add_argument("--iso", required=True, help="isosub,nwell,bn nets of the isolbox")
    ap.add_argument("--cell", default="peakdet")
    ap.add_argument("--names", default="schematic", help="device names: schematic or magic")
    ap.add_argument("--bars", type=int, default=None, help="most bars a joined device (default: all)")
    args = ap.parse_args(argv)
    try:
        nets = args.iso.split(",")
        if len(nets) != 3:
            raise NetlistError("--iso takes three nets")
        text, iso = build(open(args.magic_spice).read(), open(args.cell_mag).read(),
                          open(args.schematic).read(), nets, args.cell, args.names, args.bars)
    except (NetlistError, OSError) as e:
        print(f"iso_netlist.py: {e}", file=sys.stderr)
        return 1
    open(args.out, "w").write(text)
    print(f"wrote {args.out}: isolbox l={iso[3]['l']} w={iso[3]['w']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
