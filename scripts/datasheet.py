#!/usr/bin/env python3
"""Datasheet of auburn_demod from one signoff run.

    python3 scripts/datasheet.py RUN [--config signoff/auburn_demod.toml] [--ber build/model/ber.csv]
                                 [--out doc/datasheet.md] [--figures doc]

RUN is the run's folder (build/signoff/auburn_demod for `signoff run signoff/auburn_demod.toml`):
spec/values.csv, spec/table.md, the link run at slow, 0.4 V peak, and run.txt (command, commit,
date, verdict; written by `make signoff-run`). Exits non-zero, with a message, on a missing or
garbled input; only the model's bit-error CSV may be absent, and the sheet then says so.
"""
import argparse
import json
import csv
import glob
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from score_link import ScoreError, read_pattern, read_waveforms  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BER_HEADER = ["corner", "vpk_v", "depth_pct", "bits", "errors", "ber"]
STAMP_KEYS = ["command", "commit", "date", "verdict"]
CORNER_ORDER = ["tt", "slow", "fast"]
LINK_CORNER, LINK_VPK = "slow", 0.4
DRAWN = ["peakdet", "lpf", "comparator", "trimdac", "outbuf"]
SOA_LINE = re.compile(r"^soa_peakdet (\w+)(?: \S+=\S+)*: .*\bvpk_max_soa_v=([^,\s]+)")
PNG_META = {"Software": "scripts/datasheet.py"}

# macro ports, in the order of the .subckt line of spice/auburn_demod.spice
MACRO_PORTS = [
    ("rf_in", "in", "vdd", "carrier input, 10 MHz; AC-coupled inside the peak detector, driven "
     "through the source impedance (1 kohm and 0.5 pF of pad in the benches)"),
    ("dout", "out", "vddl", "Manchester chips; 1 when the envelope is above its mean (full carrier); "
     "drives one sg13g2 standard-cell input"),
    ("tie", "in", "vddl", "1: the mean is tied to the envelope (calibration)"),
    ("hyst_en", "in", "vddl", "1: hysteresis on (data mode); 0: linear mode for the trim search"),
    ("trim0 .. trim5", "in", "vddl", "trim DAC code, trim5 the MSB; a higher code moves the trip "
     "towards a more positive env - mean"),
    ("ibias", "in", "-", "1 uA bias current into the master diode inside the comparator"),
    ("vdd", "supply", "-", "rectified supply, 2.7 to 3.6 V"),
    ("vddl", "supply", "-", "1.2 V logic supply (+-10%)"),
    ("vss", "supply", "-", "ground"),
]
FSM_PORTS = [
    ("clk", "in", "calibration clock, 1 MHz"),
    ("rst_n", "in", "asynchronous reset, active low: IDLE (tie = 1, hyst_en = 1, trim = 100000, "
     "done = 0)"),
    ("en", "in", "1 starts the calibration; 0 at any time returns to IDLE"),
    ("cmp", "in", "the comparator's decision: the macro's dout"),
    ("tie, hyst_en, trim[5:0]", "out", "to the macro's ports of the same names, through "
     "sg13g2_buf_1 cells on vddl"),
    ("done", "out", "1 once the trim code is found and held (35 clocks after en)"),
]


class SheetError(Exception):
    """An input the datasheet can't be made from: never written as a result."""


def fnum(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SheetError(f"{what}: not a number: {text!r}")
    if not math.isfinite(value):
        raise SheetError(f"{what}: not finite: {text!r}")
    return value


def parse_where(where):
    """'slow', 'tt vpk=0.4 sample 3', 'fast depth=0.1 vpk=0.4' -> (corner, sample or None, {name: value})."""
    words = where.split()
    if not words:
        raise SheetError("empty 'where' in values.csv")
    corner, sample, at = words[0], None, {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample":
            if not rest or not rest[0].isdigit():
                raise SheetError(f"garbled sample in values.csv: {where!r}")
            sample = int(rest.pop(0))
            continue
        name, sep, value = word.partition("=")
        if not sep or not name:
            raise SheetError(f"garbled 'where' in values.csv: {where!r}")
        at[name] = fnum(value, f"'where' {where!r}")
    return corner, sample, at


def csv_lines(path, header):
    """(line number, fields) of each non-empty line of a CSV file under `header`; a wrong
    header or a line with another number of columns is a SheetError."""
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != header:
        raise SheetError(f"{path}: header must be {','.join(header)}")
    for n, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(header):
            raise SheetError(f"{path}:{n}: {len(line)} columns, expected {len(header)}")
        yield n, line


def read_values(path):
    """values.csv -> list of dicts (row, where, corner, sample, at, value, unit, netlist)."""
    if not os.path.isfile(path):
        raise SheetError(f"values missing: {path}")
    out = []
    for n, line in csv_lines(path, VALUES_HEADER):
        row, where, value, unit, netlist = line
        if not row or not netlist:
            raise SheetError(f"{path}:{n}: empty row name or netlist")
        corner, sample, at = parse_where(where)
        out.append({"row": row, "where": where, "corner": corner, "sample": sample, "at": at,
                    "value": fnum(value, f"{path}:{n}"), "unit": unit, "netlist": netlist})
    if not out:
        raise SheetError(f"{path}: no values")
    return out


def summarise(values):
    """{row: {min, typ, max, unit, netlist, count}}; typ is the median of the row's tt values."""
    rows = {}
    for v in values:
        rows.setdefault(v["row"], []).append(v)
    out = {}
    for name, vs in rows.items():
        units = {v["unit"] for v in vs}
        if len(units) != 1:
            raise SheetError(f"row {name} has several units: {sorted(units)}")
        numbers = [v["value"] for v in vs]
        typical = [v["value"] for v in vs if v["corner"] == "tt"]
        out[name] = {
            "min": min(numbers),
            "max": max(numbers),
            "typ": statistics.median(typical) if typical else None,
            "unit": units.pop(),
            "netlist": sorted({v["netlist"] for v in vs}),
            "count": len(vs),
            "corners": sorted({v["corner"] for v in vs}, key=corner_key),
        }
    return out


def corner_key(name):
    return (CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER), name)


def read_table(path):
    """table.md -> {about: {limit, worst, unit, where, status}}."""
    if not os.path.isfile(path):
        raise SheetError(f"table missing: {path}")
    with open(path) as f:
        lines = [line.rstrip("\n") for line in f if line.strip()]
    head = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if len(lines) < 2 or lines[0] != head or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise SheetError(f"{path}: not signoff's row table")
    out = {}
    for n, line in enumerate(lines[2:], start=3):
        cells = [c.strip().replace(r"\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if not line.startswith("|") or len(cells) != 8:
            raise SheetError(f"{path}:{n}: garbled table line")
        about, limit, worst, unit, where, _, _, status = cells
        out[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    return out


def read_config(path):
    """The configuration and the files it includes -> (spec rows in order, corners)."""
    rows, corners, seen = [], [], set()

    def load(p):
        if p in seen:
            return
        seen.add(p)
        if not os.path.isfile(p):
            raise SheetError(f"configuration missing: {p}")
        with open(p, "rb") as f:
            try:
                data = tomllib.load(f)
            except tomllib.TOMLDecodeError as e:
                raise SheetError(f"{p}: {e}")
        inc = data.get("include", [])
        for one in [inc] if isinstance(inc, str) else inc:
            load(one)
        rows.extend(data.get("spec", []))
        corners.extend(data.get("corner", []))

    load(path)
    if not rows or not corners:
        raise SheetError(f"{path}: no [[spec]] rows or no [[corner]] entries")
    return rows, corners


def read_stamp(path):
    if not os.path.isfile(path):
        raise SheetError(f"run stamp missing: {path} (make the run with `make signoff-run`)")
    fields = {}
    with open(path) as f:
        for line in f:
            if not line.strip():
                continue
            key, sep, value = line.partition(":")
            if not sep or not value.strip():
                raise SheetError(f"{path}: garbled line {line.strip()!r}")
            fields[key.strip()] = value.strip()
    missing = [k for k in STAMP_KEYS if k not in fields]
    if missing:
        raise SheetError(f"{path}: lacks {', '.join(missing)}")
    return fields


def read_ber(path):
    """build/model/ber.csv -> list of dicts, or None when the file is absent."""
    if not os.path.exists(path):
        return None
    out = []
    for n, line in csv_lines(path, BER_HEADER):
        corner = line[0]
        vpk, depth, bits, errors, ber = (fnum(x, f"{path}:{n}") for x in line[1:])
        if bits < 1 or bits != int(bits) or errors != int(errors) or not 0 <= errors <= bits:
            raise SheetError(f"{path}:{n}: bits and errors must be counts, errors <= bits")
        if abs(ber - errors / bits) > 1e-4 * max(ber, 1 / bits):  # the CSV keeps 6 significant digits
            raise SheetError(f"{path}:{n}: ber {ber} is not errors / bits")
        out.append({"corner": corner, "vpk_v": vpk, "depth_pct": depth, "bits": int(bits),
                    "errors": int(errors), "ber": ber})
    if not out:
        raise SheetError(f"{path}: no records")
    return out


def find_link(run, corner=LINK_CORNER, vpk=LINK_VPK):
    """The link run's folder at that corner and peak, nominal seed."""
    found = []
    for folder in sorted(glob.glob(os.path.join(run, "spec", "link", f"{corner}*"))):
        words = os.path.basename(folder).split("_")
        if words[0] != corner or len(words) % 2 != 1:
            continue
        at = dict(zip(words[1::2], words[2::2]))
        if "sample" not in at and "vpk" in at and abs(float(at["vpk"]) - vpk) < 1e-9:
            found.append(folder)
    if len(found) != 1:
        raise SheetError(f"{run}: expected one link run at {corner}, {vpk} V peak, "
                         f"nominal seed; found {len(found)}")
    return found[0]


def run_label(stamp):
    return f"`{stamp['command']}`, commit {stamp['commit']}, {stamp['date']}"


def plain_label(stamp):
    return run_label(stamp).replace("`", "")


def bench_cells(run, bench):
    """Cells of a bench's runs as simulated: ({extracted}, {schematic}), or None with no record."""
    found = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice")))
    if not found:
        return None
    extracted, schematic = set(), set()
    for path in found:
        with open(path) as f:
            for line in f:
                m = re.match(r"\* (\w+)(, extracted by (?:Magic|the project))?\s*$", line)
                if m and not m.group(1).startswith("sg13g2_"):
                    (extracted if m.group(2) else schematic).add(m.group(1))
    return extracted, schematic - extracted


def source_of(spec, summary, run):
    """Model, logic, schematic or extracted layout, as the run's cell files show it."""
    bench = spec.get("figure", "").split(".")[0]
    if bench == "model":
        return "model (real-number SV) against transistors"
    if bench.startswith("fsm_"):
        return "logic (RTL, flow)"
    if summary is None:
        return ""
    cells = bench_cells(run, bench)
    if cells is None:
        return ", ".join(summary["netlist"])
    extracted, schematic = cells
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(sorted(extracted)))
    if schematic:
        parts.append("schematic " + ", ".join(sorted(schematic)))
    return "; ".join(parts) or ", ".join(summary["netlist"])


def fmt(x):
    return "" if x is None else f"{x:.4g}"


def plot_link(folder, png, stamp):
    try:
        pattern = read_pattern(os.path.join(folder, "link_pattern.txt"))
        wave = read_waveforms(os.path.join(folder, "link.dat"))
    except ScoreError as e:
        raise SheetError(str(e))
    t = [x * 1e6 for x in wave["time"]]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                   gridspec_kw={"height_ratios": [2, 1]})
    ax1.plot(t, wave["env"], lw=0.8, label="env")
    ax1.plot(t, wave["mean"], lw=0.8, label="mean")
    t0 = pattern["t0"] * 1e6
    tscored = t0 + pattern["preamble"] * pattern["tchip"] * 1e6
    tend = t0 + len(pattern["chips"]) * pattern["tchip"] * 1e6
    lo = [e for tt, e in zip(t, wave["env"]) if tt > 20]
    ax1.set_ylim(min(lo) - 0.02, max(lo) + 0.02)
    ax1.set_ylabel("V")
    ax1.legend(loc="lower left", fontsize=8)
    ax2.plot(t, wave["dout"], lw=0.8, color="k", label="dout", zorder=2)
    ax2.plot(t, [m * max(wave["vddl"]) for m in wave["mod"]], lw=1.5, color="tab:orange",
             alpha=0.6, label="carrier factor x vddl", zorder=1)
    ax2.set_ylabel("V")
    ax2.set_xlabel("time (us)")
    ax2.legend(loc="lower left", fontsize=8)
    for ax in (ax1, ax2):
        ax.axvspan(tscored, tend, color="0.93", zorder=0)
        ax.grid(lw=0.3)
    ax1.set_title("link at slow (ss, 2.7 V, -40 C), 0.4 V peak, 10% depth; scored bits shaded",
                  fontsize=9)
    fig.text(0.01, 0.005, plain_label(stamp), fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(png, dpi=90, metadata=PNG_META)
    plt.close(fig)


def plot_ber(records, png, label):
    fig, ax = plt.subplots(figsize=(6, 3.8))
    series = {}
    for r in records:
        series.setdefault((r["corner"], r["vpk_v"]), []).append(r)
    for (corner, vpk), rs in sorted(series.items(), key=lambda kv: (corner_key(kv[0][0]), kv[0][1])):
        rs.sort(key=lambda r: r["depth_pct"])
        line, = ax.plot([r["depth_pct"] for r in rs if r["errors"]],
                        [r["ber"] for r in rs if r["errors"]], marker="o", ms=4, lw=1,
                        label=f"{corner}, {vpk:g} V peak")
        zero = [r for r in rs if not r["errors"]]
        ax.plot([r["depth_pct"] for r in zero], [1 / r["bits"] for r in zero], ls="none",
                marker="v", ms=5, mfc="none", color=line.get_color())
    ax.set_yscale("log")
    ax.set_xlabel("modulation depth (%)")
    ax.set_ylabel("bit-error rate")
    ax.grid(lw=0.3, which="both")
    ax.legend(fontsize=7)
    ax.set_title("model: bit-error rate against depth (open: no error, drawn at 1 / bits)",
                 fontsize=9)
    fig.text(0.01, 0.005, label, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(png, dpi=90, metadata=PNG_META)
    plt.close(fig)


def plot_seeds(values, specs, png, stamp):
    """Hysteresis and centre over the mismatch seeds at each corner; None if the run has none."""
    panels = []
    for name in ("hysteresis_mismatch", "window_centre"):
        vs = [v for v in values if v["row"] == name and v["sample"] is not None]
        if vs:
            panels.append((name, vs))
    if not panels:
        return None
    fig, axes = plt.subplots(1, len(panels), figsize=(3.4 * len(panels) + 0.4, 3.6))
    axes = [axes] if len(panels) == 1 else list(axes)
    counts = {}
    for ax, (name, vs) in zip(axes, panels):
        corners = sorted({v["corner"] for v in vs}, key=corner_key)
        for i, corner in enumerate(corners):
            ys = sorted(v["value"] for v in vs if v["corner"] == corner)
            counts[(name, corner)] = len(ys)
            xs = [i + 0.25 * ((k / max(len(ys) - 1, 1)) - 0.5) for k in range(len(ys))]
            ax.plot(xs, ys, ls="none", marker="o", ms=3)
        spec = specs.get(name, {})
        for key in ("min", "max"):
            if key in spec:
                ax.axhline(spec[key], color="r", lw=0.8, ls="--")
        ax.set_xticks(range(len(corners)), corners)
        ax.set_xlim(-0.6, len(corners) - 0.4)
        ax.set_ylabel(f"{name} ({vs[0]['unit']})")
        ax.grid(lw=0.3, axis="y")
    fig.suptitle("after trim, one point a mismatch seed; dashed: the row's limits", fontsize=9)
    fig.text(0.01, 0.005, plain_label(stamp), fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(png, dpi=90, metadata=PNG_META)
    plt.close(fig)
    return counts


def check_macro_ports(path):
    with open(path) as f:
        for line in f:
            if line.lower().startswith(".subckt auburn_demod "):
                ports = line.split()[2:]
                break
        else:
            raise SheetError(f"{path}: no .subckt auburn_demod line")
    listed = []
    for name, *_ in MACRO_PORTS:
        m = re.fullmatch(r"(\w+?)(\d+) \.\. \w+?(\d+)", name)
        listed += [f"{m.group(1)}{k}" for k in range(int(m.group(2)), int(m.group(3)) + 1)] if m else [name]
    if listed != ports:
        raise SheetError(f"the sheet's ports {listed} differ from {path}: {ports}")


def read_soa_sweep(path):
    """{corner: largest input peak within 3.6 V} from `make soa-sweep`'s log, or None if absent."""
    if not os.path.isfile(path):
        return None
    peaks = {}
    for line in open(path):
        m = SOA_LINE.match(line.strip())
        if m:
            peaks[m.group(1)] = fnum(m.group(2), f"{path}: vpk_max_soa_v")
    if not peaks:
        raise SheetError(f"{path}: no vpk_max_soa_v of the soa_peakdet sweep")
    return peaks


def read_area(path, cell):
    """(area in um2, verdict) of CELL from a sign-off report."""
    try:
        report = json.load(open(path))
        return float(report["figures"][f"{cell}.area_um2"]), report.get("verdict", "")
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise SheetError(f"{path}: no figure {cell}.area_um2 ({e})")


def read_areas(folder, cells):
    """{cell: area in um2} from each drawn block's own sign-off report; cells without one left out."""
    areas = {}
    for cell in cells:
        path = os.path.join(folder, cell, "report.json")
        if os.path.isfile(path):
            areas[cell] = read_area(path, cell)
    return areas


def read_lef(path):
    """(width, height, pins) of the macro's LEF abstract; a pin is (name, direction, layer, x, y,
    edge): where its shape nearest the macro's boundary meets that edge, in um from the macro's
    lower left corner (the middle of the shape's side on it). None when the file is absent; a LEF
    without SIZE, or a pin without a shape, is a SheetError."""
    if not os.path.isfile(path):
        return None
    size, pins, pin, origin = None, [], None, (0.0, 0.0)
    for n, raw in enumerate(open(path), start=1):
        t = raw.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "ORIGIN" and pin is None:
            origin = (fnum(t[1], f"{path}:{n}"), fnum(t[2], f"{path}:{n}"))
        elif t[0] == "SIZE" and pin is None:
            if len(t) < 4 or t[2] != "BY":
                raise SheetError(f"{path}:{n}: garbled SIZE")
            size = (fnum(t[1], f"{path}:{n}"), fnum(t[3], f"{path}:{n}"))
        elif t[0] == "PIN" and len(t) > 1:
            pin = {"name": t[1], "dir": "", "layer": None, "rects": []}
        elif pin is not None and t[0] == "DIRECTION":
            pin["dir"] = t[1].lower()
        elif pin is not None and t[0] == "LAYER":
            pin["layer"] = t[1]
        elif pin is not None and t[0] == "RECT":
            if len(t) < 5 or pin["layer"] is None:
                raise SheetError(f"{path}:{n}: garbled RECT")
            pin["rects"].append((pin["layer"], [fnum(v, f"{path}:{n}") for v in t[1:5]]))
        elif pin is not None and t[0] == "END" and len(t) > 1 and t[1] == pin["name"]:
            if not pin["rects"]:
                raise SheetError(f"{path}: pin {pin['name']} has no shape")
            pins.append(pin)
            pin = None
    if size is None:
        raise SheetError(f"{path}: no SIZE")
    if not pins:
        raise SheetError(f"{path}: no PIN")
    w, h = size
    out = []
    for p in pins:
        best = None
        for layer, (x1, y1, x2, y2) in p["rects"]:
            x1, x2 = x1 + origin[0], x2 + origin[0]
            y1, y2 = y1 + origin[1], y2 + origin[1]
            xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
            for gap, x, y, edge in ((x1, 0.0, ym, "west"), (w - x2, w, ym, "east"),
                                    (y1, xm, 0.0, "south"), (h - y2, xm, h, "north")):
                if best is None or gap < best[0]:
                    best = (gap, layer, x, y, edge)
        out.append((p["name"], p["dir"]) + best[1:])
    return w, h, out


def read_macro_run(folder, cell="auburn_demod", row="macro_delay", bench="macro_step"):
    """The macro's own sign-off run: stamp, verdict, area, the row's value and the bench's kick
    figure at each corner. None when the run's folder is absent."""
    if not os.path.isdir(folder):
        return None
    stamp = read_stamp(os.path.join(folder, "run.txt"))
    area = read_area(os.path.join(folder, "report.json"), cell)[0]
    delay = {v["corner"]: v["value"] for v in read_values(os.path.join(folder, "spec", "values.csv"))
             if v["row"] == row}
    if not delay:
        raise SheetError(f"{folder}: no value of {row}")
    kick = {}
    for log in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "run.log"))):
        corner = os.path.basename(os.path.dirname(log)).split("_")[0]
        found = re.findall(r"^kick_mv\s*=\s*(\S+)", open(log).read(), re.M)
        if len(found) != 1:
            raise SheetError(f"{log}: {len(found)} kick_mv lines")
        kick[corner] = fnum(found[0], log)
    if set(kick) != set(delay):
        raise SheetError(f"{folder}: kick_mv at {sorted(kick)}, {row} at {sorted(delay)}")
    return {"stamp": stamp, "area": area, "delay": delay, "kick": kick}


def git_last(path):
    """Commit and date of the last commit that changed a file, or None."""
    try:
        out = subprocess.run(["git", "log", "-1", "--format=%h %ad", "--date=format:%Y-%m-%d",
                              "--", path], capture_output=True, text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        return None
    return out if len(out) == 2 else None


def write_sheet(args):
    run = args.run
    stamp = read_stamp(os.path.join(run, "run.txt"))
    values = read_values(os.path.join(run, "spec", "values.csv"))
    table = read_table(os.path.join(run, "spec", "table.md"))
    specs, corners = read_config(args.config)
    check_macro_ports(args.macro)
    link = find_link(run)
    ber = read_ber(args.ber)
    soa = read_soa_sweep(args.soa)
    areas = read_areas(args.blocks, DRAWN)
    lef = read_lef(args.lef)
    macro = read_macro_run(args.macro_run)
    summary = summarise(values)
    by_name = {s["name"]: s for s in specs}
    unknown = sorted(set(summary) - set(by_name))
    if unknown:
        raise SheetError(f"values.csv rows not in {args.config}: {', '.join(unknown)}")

    os.makedirs(args.figures, exist_ok=True)
    link_png = os.path.join(args.figures, "datasheet_link.png")
    seeds_png = os.path.join(args.figures, "datasheet_mismatch.png")
    ber_png = os.path.join(args.figures, "datasheet_ber.png")
    plot_link(link, link_png, stamp)
    counts = plot_seeds(values, by_name, seeds_png, stamp)
    if counts is None and os.path.exists(seeds_png):
        os.remove(seeds_png)
    if ber is not None:
        written = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(args.ber)))
        stamp_ber = f"`make model` ({args.ber}, {len(ber)} records, written {written})"
        plot_ber(ber, ber_png, stamp_ber.replace("`", ""))
    elif os.path.exists(ber_png):
        os.remove(ber_png)

    rel = lambda p: os.path.relpath(p, os.path.dirname(args.out) or ".")  # noqa: E731
    w = []
    w.append("# auburn-demod datasheet\n")
    w.append(f"The rows and curves below come from one sign-off run, {run_label(stamp)}, "
             f"except where a curve names another; its verdict was `{stamp['verdict']}`. The "
             f"sheet was written from that run's "
             f"`{run}/spec/values.csv` and `table.md` by `make datasheet` "
             "(scripts/datasheet.py).\n")

    w.append("## Description\n")
    w.append("auburn-demod is a self-calibrating ASK demodulator macro for a passive RFID sensor "
             "transponder on IHP SG13G2. It turns the coil's 10 MHz carrier into Manchester chips "
             "(100 kbit/s, 5 us chips) at the 1.2 V logic level, error-free at 10% modulation "
             "depth over a 2.7 to 3.6 V rectified supply and -40 to 125 C. An NMOS peak detector "
             "gives the envelope; two RC low-pass sections give env, and a second, slower one "
             "(tau2 near 17.5 us) gives its mean, which is the decision threshold, so no "
             "supply-derived reference is needed. A comparator with cross-coupled loads "
             "(mirror ratio A = 8/7) decides with hysteresis. At start-up the calibration FSM "
             "ties the mean to the envelope, switches part of the cross fingers off (A = 6/7) "
             "and searches the 6-bit trim DAC for the comparator's trip by successive "
             "approximation; it then releases the mean and restores the hysteresis. An output "
             "buffer shifts the decision to vddl.\n")
    w.append("The analog blocks (peakdet, lpf, comparator, trimdac, outbuf) use sg13_hv MOS, rppd "
             "and rhigh resistors and cap_cmim capacitors. Each is drawn by its own Magic script, "
             "and every transistor row runs on their extracted netlists (capacitance only). The "
             "macro places the five and joins them (layout/auburn_demod.tcl); the whole-macro "
             "benches add the wiring between the blocks as capacitors read from the macro's "
             "extraction (spice/auburn_demod_wires.spice), and the macro's own row runs on its "
             "whole extracted netlist.\n")

    w.append("## Operation\n")
    w.append("After power-up, with rst_n released and the carrier unmodulated, en starts the "
             "calibration on clk. The FSM holds tie and hyst_en for 10 clocks while env and mean "
             "settle on the tied node, then turns the hysteresis off and decides the six trim "
             "bits from the MSB, four clocks a bit (set the trial bit, two clocks for the "
             "comparator, a two-flop synchroniser on cmp, keep or clear). It then releases the "
             "mean, restores the hysteresis one clock later and raises done, 35 clocks after en; "
             "the code is held until en falls. The carrier may stay unmodulated for any time "
             "after that. Once the chips start, the mean settles to the middle of the envelope "
             "with tau2 alone, over the four preamble bits (40 us). dout is 1 while the carrier is full and 0 while it "
             "is reduced by the modulation depth.\n")

    w.append("## Ports\n")
    w.append("Macro `auburn_demod` (hand-written SPICE above the five leaf cells):\n")
    w.append("| port | direction | level | function |\n|---|---|---|---|")
    w += [f"| {n} | {d} | {lv} | {txt} |" for n, d, lv, txt in MACRO_PORTS]
    w.append("\nCalibration FSM `cal_fsm` (SystemVerilog on the sg13g2 standard cells, vddl):\n")
    w.append("| port | direction | function |\n|---|---|---|")
    w += [f"| {n} | {d} | {txt} |" for n, d, txt in FSM_PORTS]
    w.append("")

    w.append("## Operating conditions\n")
    w.append("| quantity | condition |\n|---|---|")
    w += [
        "| vdd | 2.7 to 3.6 V (rectified supply) |",
        "| vddl | 1.2 V +-10% |",
        "| temperature | -40 to 125 C |",
        "| carrier | 10 MHz sine, 0.25 to 1.2 V peak, 0 V DC, through 1 kohm and 0.5 pF of pad "
        "in the benches |",
        "| modulation | ASK, 10% depth, 0.2 us (10-90%) edges; Manchester, 100 kbit/s; four "
        "preamble bits after calibration |",
        "| bias | 1 uA into ibias |",
        "| calibration clock | 1 MHz on clk, 5 ns edges |",
        "| load on dout | one sg13g2_buf_1 input and 10 fF |",
    ]
    w.append("\nThe rows are judged at three corners:\n")
    w.append("| corner | MOS | vdd (V) | temperature (C) | resistors, capacitors | vddl (V) |")
    w.append("|---|---|---|---|---|---|")
    for c in corners:
        passives = f"{c.get('res', 'typ')}, {c.get('cap', 'typ')}"
        w.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {passives} | "
                 f"{c.get('params', {}).get('vddl', '')} |")
    w.append("")

    w.append("## Input limit\n")
    if soa is None:
        w.append(f"Not in this sheet: the sweep's log `{args.soa}` (written by `make soa-sweep`) "
                 "was absent when the sheet was made.\n")
    else:
        worst = min(soa, key=lambda c: (soa[c], c))
        written = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(args.soa)))
        w.append(f"Largest carrier peak at rf_in at which no device of the peak detector sees more "
                 f"than 3.6 V across any two terminals: {soa[worst]:.2f} V (at {worst}; "
                 + ", ".join(f"{soa[c]:.2f} V at {c}" for c in sorted(soa, key=corner_key))
                 + f"). From `make soa-sweep` ({args.soa}, written {written}): the soa_peakdet "
                 "bench with the peak rising 0.1 V/us from 1.2 V.\n")

    w.append("## Electrical characteristics\n")
    w.append("Minimum and maximum are taken over every corner, carrier peak and mismatch seed "
             "that the row names; typical is the median of the row's values at tt (blank where "
             "the run has none). Source says "
             "what was simulated: extracted blocks from their drawn layouts (capacitance only), "
             "schematic blocks as drawn on their sheets.\n")
    w.append("| row | min | typ | max | unit | limit | values | source | status |")
    w.append("|---|---|---|---|---|---|---|---|---|")
    absent = []
    for s in specs:
        name = s["name"]
        got = summary.get(name)
        about = s.get("about", name)
        t = table.get(about)
        if got is None:
            absent.append(s)
            continue
        if t is None:
            raise SheetError(f"row {name} has values but no line in table.md")
        status = t["status"].split(" on the ")[0].replace(" (stretch)", "")
        status += " (stretch)" if s.get("stretch") else ""
        w.append(f"| {name} | {fmt(got['min'])} | {fmt(got['typ'])} | {fmt(got['max'])} | "
                 f"{got['unit']} | {t['limit']} | {got['count']} at {', '.join(got['corners'])} "
                 f"| {source_of(s, got, run)} | {status} |")
    w.append("\nWhat each row measures:\n")
    w += [f"- {s['name']}: {s.get('about', '')}." for s in specs if s["name"] in summary]
    if absent:
        w.append("\nRows with no value in this run (not built yet, or left out of the run):\n")
        w += [f"- {s['name']}: {s.get('about', '')}." for s in absent]
    w.append("")

    w.append("## Curves\n")
    w.append("### Link waveform\n")
    w.append(f"![link at slow, 0.4 V peak]({rel(link_png)})\n")
    w.append(f"The whole demodulator at the slow corner with a 0.4 V carrier peak and 10% depth: "
             f"power-up, calibration with the FSM, the unmodulated idle, four preamble bits and "
             f"the 16 scored bits (shaded). Run {run_label(stamp)}; file "
             f"`{os.path.relpath(link, run)}/link.dat`.\n")
    w.append("### Bit-error rate against depth (model)\n")
    if ber is None:
        w.append(f"Not in this sheet: the model's record file `{args.ber}` (written by `make "
                 "model`) was absent when the sheet was made.\n")
    else:
        w.append(f"![bit-error rate against depth]({rel(ber_png)})\n")
        w.append(f"The real-number model's bit-error rate against modulation depth, from "
                 f"{stamp_ber}. Points with no error are drawn at one over the bits run.\n")
    w.append("### Hysteresis and centre over mismatch\n")
    if counts is None:
        w.append("Not in this sheet: the run has no mismatch samples of the rows "
                 "hysteresis_mismatch and window_centre.\n")
    else:
        per_corner = {}
        for (_, corner), k in counts.items():
            per_corner[corner] = max(k, per_corner.get(corner, 0))
        seeds = ", ".join(f"{k} at {c}" for c, k in sorted(per_corner.items(),
                                                         key=lambda kv: corner_key(kv[0])))
        w.append(f"![hysteresis and centre over seeds]({rel(seeds_png)})\n")
        w.append(f"The window's width and centre after trim on each mismatch seed ({seeds}). "
                 f"Run {run_label(stamp)}.\n")

    w.append("## Layout\n")
    if areas:
        w.append("| block | area (um2) | its own sign-off |\n|---|---|---|")
        w += [f"| {c} | {areas[c][0]:.0f} | {areas[c][1]} |" for c in DRAWN if c in areas]
        w.append(f"\nAreas from each block's `signoff run signoff/BLOCK.toml` ({args.blocks}/BLOCK/"
                 "report.json)" + (", none for " + ", ".join(c for c in DRAWN if c not in areas)
                                  if len(areas) < len(DRAWN) else "") + ".\n")
    else:
        w.append(f"No block's own sign-off report was in {args.blocks} when the sheet was made, "
                 "so no area is given.\n")
    w.append("### The macro\n")
    if macro is None:
        w.append(f"No run of the macro's own sign-off ({args.macro_run}) was there when the sheet "
                 "was made, so its area and row are not given.\n")
    else:
        corners_m = sorted(macro["delay"], key=corner_key)
        w.append(f"From {run_label(macro['stamp'])}, `{macro['stamp']['verdict']}`: area "
                 f"{macro['area']:.0f} um2 (the sign-off's auburn_demod.area_um2).\n")
        w.append("| corner | delay, 10% step at 0.4 V peak, worse edge (us) | env - mean step "
                 "when out and dout switch (mV) |\n|---|---|---|")
        w += [f"| {c} | {macro['delay'][c]:.3f} | {macro['kick'][c]:.3f} |" for c in corners_m]
        w.append("\nRow macro_delay (at most 1.5 us, the specification's delay limit) on the whole "
                 "extracted macro, bench macro_step (calibrated start: trim code 100000, hyst_en "
                 "on); the step of env - mean is read against a replica macro that does not "
                 "flip, as the comparator's kick bench reads it.\n")
    if lef is None:
        w.append(f"No LEF abstract ({args.lef}) was there when the sheet was made, so no port "
                 "positions are given.\n")
    else:
        lw, lh, pins = lef
        w.append(f"Port positions from the LEF abstract ({args.lef}, written by `make layout` with "
                 f"Magic's lef write): the macro is {lw:.2f} x {lh:.2f} um, origin at its lower left "
                 "corner; each port is given where its shape meets the macro's edge.\n")
        w.append("| port | direction | layer | x (um) | y (um) | edge |\n|---|---|---|---|---|---|")
        w += [f"| {n} | {d} | {ly} | {x:.2f} | {y:.2f} | {e} |" for n, d, ly, x, y, e in pins]
        w.append("")
    for cell in ["auburn_demod"] + DRAWN:
        png = os.path.join(args.layouts, f"{cell}_layout.png")
        if not os.path.isfile(png):
            raise SheetError(f"layout picture missing: {png} (make layout-png)")
        last = git_last(png)
        made = (f"rendered by `make layout-png` (scripts/layout_png.py) from `make layout`; "
                f"committed in {last[0]} on {last[1]}" if last else
                "rendered by `make layout-png` (scripts/layout_png.py); not committed yet")
        w.append(f"![{cell} layout]({rel(png)})\n")
        what = "The macro" if cell == "auburn_demod" else f"The {cell}"
        w.append(f"{what} as drawn by layout/{cell}.tcl, {made}.\n")

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as f:
        f.write("\n".join(w).rstrip("\n") + "\n")


def main(argv=None):
    p = argparse.ArgumentParser(description="auburn_demod datasheet from one signoff run")
    p.add_argument("run", help="the run's folder, e.g. build/signoff/auburn_demod")
    p.add_argument("--config", default="signoff/auburn_demod.toml")
    p.add_argument("--macro", default="spice/auburn_demod.spice")
    p.add_argument("--ber", default="build/model/ber.csv")
    p.add_argument("--out", default="doc/datasheet.md")
    p.add_argument("--figures", default="doc", help="where the sheet's own PNGs go")
    p.add_argument("--layouts", default="doc", help="where the layout PNGs are")
    p.add_argument("--soa", default="build/soa-sweep.log", help="make soa-sweep's log")
    p.add_argument("--blocks", default="build/signoff", help="where each block's sign-off run is")
    p.add_argument("--lef", default="build/lef/auburn_demod.lef", help="the macro's LEF abstract")
    p.add_argument("--macro-run", default="build/signoff/auburn_demod_macro",
                   help="the macro's own sign-off run")
    args = p.parse_args(argv)
    try:
        write_sheet(args)
    except SheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
