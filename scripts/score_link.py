#!/usr/bin/env python3
"""Chip errors, delay and supply current of one link run (run folder: $SIGNOFF_DIR or argv[1])."""
import math
import os
import sys

WINDOW_US = 1.5          # a chip is judged from 1.5 us after its boundary to the next
COLUMNS = ["time", "mod", "dout", "idd", "env", "mean", "done", "vddl"]


class ScoreError(Exception):
    """An input that can't be scored: never read as a pass."""


def read_pattern(path):
    if not os.path.isfile(path):
        raise ScoreError(f"pattern file missing: {path}")
    fields = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2:
                raise ScoreError(f"garbled pattern line in {path}: {line.strip()!r}")
            fields[parts[0]] = parts[1]
    try:
        pat = {
            "t0": float(fields["t0_us"]) * 1e-6,
            "tchip": float(fields["tchip_us"]) * 1e-6,
            "preamble": int(fields["preamble_chips"]),
            "chips": fields["chips"],
        }
    except (KeyError, ValueError) as e:
        raise ScoreError(f"pattern file {path} lacks or garbles a field: {e}")
    if set(pat["chips"]) - set("HL") or not pat["chips"]:
        raise ScoreError(f"chip string must be H and L only: {pat['chips']!r}")
    if not 0 <= pat["preamble"] < len(pat["chips"]):
        raise ScoreError("preamble_chips leaves no scored chip")
    if pat["tchip"] <= 0:
        raise ScoreError("tchip_us must be positive")
    return pat


def read_waveforms(path):
    if not os.path.isfile(path):
        raise ScoreError(f"waveform file missing: {path}")
    rows = []
    with open(path) as f:
        header = f.readline().split()
        if len(header) != len(COLUMNS):
            raise ScoreError(f"{path}: expected {len(COLUMNS)} columns "
                             f"({' '.join(COLUMNS)}), header has {len(header)}")
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(COLUMNS):
                raise ScoreError(f"{path}:{n}: {len(parts)} columns, expected {len(COLUMNS)}")
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                raise ScoreError(f"{path}:{n}: not a number: {line.strip()!r}")
            if not all(math.isfinite(v) for v in vals):
                raise ScoreError(f"{path}:{n}: non-finite value")
            rows.append(vals)
    if len(rows) < 100:
        raise ScoreError(f"{path}: only {len(rows)} rows")
    # a time that goes back is garbled; a repeated time (a breakpoint printed twice, or two
    # points closer than the printed digits) keeps its first row only
    if any(b[0] < a[0] for a, b in zip(rows, rows[1:])):
        raise ScoreError(f"{path}: time goes backwards")
    rows = [r for i, r in enumerate(rows) if i == 0 or r[0] > rows[i - 1][0]]
    cols = {name: [r[i] for r in rows] for i, name in enumerate(COLUMNS)}
    return cols


def crossings(t, y, level):
    """All crossings of y through level: list of (time, +1 rising / -1 falling), interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - level, y[i] - level
        if a < 0 <= b or a >= 0 > b:
            if b == a:
                tc = t[i]
            else:
                tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            out.append((tc, 1 if b > a else -1))
    return out


def interp(t, y, tq):
    """Linear interpolation of y at tq (t increasing; tq inside the record)."""
    lo, hi = 0, len(t) - 1
    if not t[0] <= tq <= t[-1]:
        raise ScoreError(f"time {tq:.4g} s lies outside the record")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tq:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (tq - t[lo]) / (t[hi] - t[lo])


def score(cols, pat):
    t, mod, dout, vddl = cols["time"], cols["mod"], cols["dout"], cols["vddl"]
    chips, tchip, t0, npre = pat["chips"], pat["tchip"], pat["t0"], pat["preamble"]
    n = len(chips)
    t_end = t0 + n * tchip
    if t[-1] < t_end - 1e-12:
        raise ScoreError(f"record ends at {t[-1]*1e6:.3f} us, before the last chip ends at "
                         f"{t_end*1e6:.3f} us")
    # depth from the source itself: the low chips' level in the scored stretch
    centres = [t0 + (k + 0.5) * tchip for k in range(n)]
    lv = [interp(t, mod, tc) for tc in centres]
    high = max(lv)
    low = min(lv)
    if high <= low:
        raise ScoreError("the modulation never changes level: no chips to score")
    mid_level = 0.5 * (high + low)
    for k, (c, v) in enumerate(zip(chips, lv)):
        if (v > mid_level) != (c == "H"):
            raise ScoreError(f"chip {k} of the pattern is {c}, but the source's level there is "
                             f"{v:.4g}: deck and pattern disagree")
    # boundaries: measured 50% points where the level changes, nominal elsewhere
    mc = crossings(t, mod, mid_level)
    bounds = []
    for k in range(n + 1):
        nominal = t0 + k * tchip
        if 0 < k < n and chips[k] != chips[k - 1]:
            sense = 1 if chips[k] == "H" else -1
            near = [tc for tc, s in mc if s == sense and abs(tc - nominal) < 0.5 * tchip]
            if len(near) != 1:
                raise ScoreError(f"boundary {k}: {len(near)} source edges near {nominal*1e6:.3f} us")
            if abs(near[0] - nominal) > 0.05e-6:
                raise ScoreError(f"boundary {k}: source edge at {near[0]*1e6:.4f} us, "
                                 f"nominal {nominal*1e6:.4f} us")
            bounds.append(near[0])
        else:
            bounds.append(nominal)
    # chip errors
    errors = 0
    wrong = []
    for k in range(npre, n):
        w0, w1 = bounds[k] + WINDOW_US * 1e-6, bounds[k + 1]
        want_high = chips[k] == "H"
        samples = [(tq, interp(t, dout, tq) - 0.5 * interp(t, vddl, tq)) for tq in (w0, w1)]
        samples += [(t[i], dout[i] - 0.5 * vddl[i]) for i in range(len(t)) if w0 < t[i] < w1]
        if any((v > 0) != want_high for _, v in samples):
            errors += 1
            wrong.append(k - npre)
    # delays
    dc = [(tc, s) for tc, s in crossings(t, [d - 0.5 * l for d, l in zip(dout, vddl)], 0.0)]
    rise, fall = [], []
    for k in range(npre, n):
        if k == 0 or chips[k] == chips[k - 1]:
            continue
        sense = 1 if chips[k] == "H" else -1
        hits = [tc for tc, s in dc if s == sense and bounds[k] <= tc < bounds[k + 1]]
        d = (hits[0] - bounds[k]) if hits else tchip
        (rise if sense == 1 else fall).append(d)
    if not rise or not fall:
        raise ScoreError("the scored chips hold no rising or no falling edge")
    # supply current over the scored chips (trapezoid mean of the current drawn from vdd)
    a, b = bounds[npre], bounds[n]
    q = 0.0
    idd = cols["idd"]
    for i in range(1, len(t)):
        lo, hi = max(t[i - 1], a), min(t[i], b)
        if hi <= lo:
            continue
        ya = interp(t, idd, lo)
        yb = interp(t, idd, hi)
        q += 0.5 * (ya + yb) * (hi - lo)
    idd_avg = -q / (b - a)      # ngspice gives a supplying source's current as negative
    return {
        "chip_errors": errors,
        "wrong_chips": wrong,
        "delay_us": max(rise + fall) * 1e6,
        "delay_rise_us": max(rise) * 1e6,
        "delay_fall_us": max(fall) * 1e6,
        "idd_ua": idd_avg * 1e6,
        "depth_seen": 1.0 - low / high,
        "first_high": first_high_overdrive(cols, pat, bounds),
    }


def first_high_overdrive(cols, pat, bounds):
    """env - mean near the end of the first scored H chip, and as a share of the half swing
    (design review R3: >= 0.85 expected). The half swing is half the env difference between the
    ends of the last scored H and L chips (0.5 us averages, which cancel the carrier ripple)."""
    t, env, mean = cols["time"], cols["env"], cols["mean"]
    chips, npre = pat["chips"], pat["preamble"]
    n = len(chips)

    def avg(y, t1):
        pts = [interp(t, y, t1 - 0.5e-6 + j * 0.05e-6) for j in range(11)]
        return sum(pts) / len(pts)

    k_h = next(k for k in range(npre, n) if chips[k] == "H")
    od = avg(env, bounds[k_h + 1] - 0.1e-6) - avg(mean, bounds[k_h + 1] - 0.1e-6)
    last_h = max(k for k in range(npre, n) if chips[k] == "H")
    last_l = max(k for k in range(npre, n) if chips[k] == "L")
    half = 0.5 * (avg(env, bounds[last_h + 1] - 0.1e-6) - avg(env, bounds[last_l + 1] - 0.1e-6))
    return od, (od / half if half > 0 else float("nan"))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        pat = read_pattern(os.path.join(folder, "link_pattern.txt"))
        cols = read_waveforms(os.path.join(folder, "link.dat"))
        r = score(cols, pat)
    except ScoreError as e:
        print(f"score_link: {e}", file=sys.stderr)
        return 2
    od, frac = r["first_high"]
    print(f"chip_errors = {r['chip_errors']}")
    print(f"delay_us = {r['delay_us']:.4f}")
    print(f"delay_rise_us = {r['delay_rise_us']:.4f}")
    print(f"delay_fall_us = {r['delay_fall_us']:.4f}")
    print(f"idd_ua = {r['idd_ua']:.4f}")
    print(f"depth_seen = {r['depth_seen']:.4f}")
    print(f"first_high_od_mv = {od * 1e3:.3f}")
    print(f"first_high_frac = {frac:.3f}")
    if r["wrong_chips"]:
        print("wrong scored chips (0-based): " + " ".join(str(k) for k in r["wrong_chips"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
