#!/usr/bin/env python3
"""Model bench of auburn-demod: block runs at one corner, the model's parameters, model against transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramp  # noqa: E402
import score_link  # noqa: E402
import trim_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# the wiring between the blocks (spice/auburn_demod_wires.spice, from the macro's extraction)
WIRES = ("xwires rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl 0 "
         "xdut.pk xdut.vbn xdut.env xdut.mean xdut.out xdut.dp xdut.dn auburn_demod_wires")
MODEL_SRC = [ROOT / "model/auburn_demod_model.sv", ROOT / "model/model_tb.sv"]

# ---- model records
DT = 20e-9                 # s: model step (10 ns moved no minimum depth, see doc/notes.md)
NOISE_STEP = 0.25e-6       # s: a noise sample is held about one tau1, the envelope's own bandwidth
Q_FLIP = 1.0               # q is normalised to its flip level: g and Q enter only as g / Q
VPK_GAP = 0.4              # V: the depth-gap row's peak
DEPTH_RES = 0.1            # pp: the model's depth search
BER_DEPTH, BER_VPK, BER_NOISE = 0.05, 1.2, 2e-3
BER_BITS = 30000           # zero errors in 30000 bits bound the rate below 1e-4 at 95% (3 / 30000)

# ---- block decks
VPKS = (0.4, 1.2)          # peakdet runs: the gap row's peak and the BER row's
PD_STEP = 0.1              # carrier down by 10% and back, for gain, tau1 and t_d
OD = (3e-3, 5e-3, 8e-3)    # V beyond the trip: the comparator steps
STEP_BACK = 5e-3           # V beyond the opposite trip before each step
R_CTRL, T_EDGE = 1e3, 5e-9

# ---- transistor depth search: short link records from a calibrated start
T_S = 97e-6                # s: the record starts in chip 6 (H), 3 us after its boundary
T_LINK0 = 64e-6            # s: the link's first chip boundary
T_CHIP = 5e-6
LINK_CHIPS = "HLHLHLHL" + "HLLHLHHL" + "HLLHHLHL" + "LHLHLHHL" + "LHHLHLLH"
N_PRE_LINK = 8
WAVE_OFFSETS = (-0.75, -0.25, 0.25, 0.75)   # pp around the model's answer, then one refinement
TR_RES = 0.25              # pp


class BenchError(Exception):
    """A simulation that failed or a figure that can't be read: the bench exits non-zero."""


# ------------------------------------------------------------------ reading
def read_figures(text, names):
    """`name = number` lines of a model run; every name in `names` must be there once."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise BenchError(f"{m.group(1)} printed twice")
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError(f"{m.group(1)} = {m.group(2)!r} is not a number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"figures missing from the model's output: {', '.join(missing)}")
    return found


def waves(path, names):
    """A wrdata file with `names` after time."""
    try:
        w = ramp.read_wrdata(path)
        cols = [w[w.names[0]]] + [w[n] for n in names]
    except ramp.RampError as error:
        raise BenchError(str(error)) from None
    return cols


def avg(t, y, t1, t2):
    """Time average of y over t1..t2 (trapezoids on the samples inside)."""
    pts = [(a, b) for a, b in zip(t, y) if t1 <= a <= t2]
    if len(pts) < 3:
        raise BenchError(f"fewer than 3 samples between {t1 * 1e6:.2f} and {t2 * 1e6:.2f} us")
    area = sum((p[0] - q[0]) * (p[1] + q[1]) / 2 for q, p in zip(pts, pts[1:]))
    return area / (pts[-1][0] - pts[0][0])


def first_cross(t, y, level, sense, after):
    """First crossing of `level` by y after `after` in `sense` (+1 up, -1 down), interpolated."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = y[k - 1] - level, y[k] - level
        if (sense > 0 and a < 0 <= b) or (sense < 0 and a > 0 >= b):
            return t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)
    return None


# ------------------------------------------------------------------ fits
def best_shift(base, measured, step):
    """t0 >= 0, a whole number of steps, that brings base + t0 nearest `measured` (least largest
    relative error); returns (t0, error) or None when a base delay is missing."""
    if len(base) != len(measured) or any(b is None or b < 0 for b in base):
        return None
    top = max(0, int(math.ceil(max(m - b for m, b in zip(measured, base)) / step)) + 1)
    best = None
    for n in range(top + 1):
        err = max(abs(b + n * step - m) / m for b, m in zip(base, measured))
        if best is None or err < best[1]:
            best = (n * step, err)
    return best


def fit_g_t0(model_delays, measured, t0_step, g_lo=1e6, g_hi=1e11, grid=41):
    """g of q' = g (overdrive) (flip at Q = 1) and the output delays t0 of each edge that bring
    the model's delays nearest the measured ones (least largest relative error over all steps).
    measured: {edge: [delay at each overdrive]}; model_delays(g): the same with t0 = 0. Each t0
    is a whole number of model steps t0_step. Returns (g, {edge: t0}, largest relative error)."""
    if not measured or any(not v or any(not (d > 0) for d in v) for v in measured.values()):
        raise BenchError(f"measured delays must be positive: {measured}")

    def score(lg):
        base = model_delays(math.exp(lg))
        shifts = {}
        for edge, m in measured.items():
            r = best_shift(base.get(edge, []), m, t0_step)
            if r is None:
                return None
            shifts[edge] = r
        return max(r[1] for r in shifts.values()), {e: r[0] for e, r in shifts.items()}

    logs = [math.log(g_lo) + (math.log(g_hi) - math.log(g_lo)) * k / (grid - 1) for k in range(grid)]
    scored = [(r[0], lg, r[1]) for lg in logs for r in [score(lg)] if r is not None]
    if not scored:
        raise BenchError("no g in the search range gives the model a flip at every step")
    err, lg, t0 = min(scored, key=lambda x: x[0])
    # golden-section refinement of log g around the best grid point
    a, b = lg - (logs[1] - logs[0]), lg + (logs[1] - logs[0])
    phi = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        c, d = b - phi * (b - a), a + phi * (b - a)
        rc, rd = score(c), score(d)
        if (rc[0] if rc else math.inf) < (rd[0] if rd else math.inf):
            b = d
        else:
            a = c
    r = score((a + b) / 2)
    if r is not None and r[0] < err:
        return math.exp((a + b) / 2), r[1], r[0]
    return math.exp(lg), t0, err


def fit_t_m(t, env, mean, t_from, span, tau2, dt, t_max=2e-6):
    """The mean path's lag t_m: a first-order filter of tau2 fed by env t_m late, started at
    the measured mean at t_from, that follows the measured mean best (least rms over span)."""
    n = int(round(span / dt))
    grid = [t_from + k * dt for k in range(n + 1)]
    e = [trim_bench.value_at(t, env, max(t[0], tk)) for tk in grid]
    m = [trim_bench.value_at(t, mean, tk) for tk in grid]
    a = 1 - math.exp(-dt / tau2)
    best = None
    for lag in range(int(round(t_max / dt)) + 1):
        y, err = m[0], 0.0
        for k in range(1, n + 1):
            y += (e[max(0, k - lag)] - y) * a
            err += (y - m[k]) ** 2
        if best is None or err < best[1]:
            best = (lag * dt, err)
    return best[0]


def delay_and_tau(t, y, t_step, y0, y1):
    """t_d and tau of a first-order response delayed by t_d, y0 -> y1 from a step at t_step,
    matched at the 50% and 90% points (the part of an edge that decides a flip)."""
    sense = 1 if y1 > y0 else -1
    t50 = first_cross(t, y, y0 + 0.5 * (y1 - y0), sense, t_step)
    t90 = first_cross(t, y, y0 + 0.9 * (y1 - y0), sense, t_step)
    if t50 is None or t90 is None or t90 <= t50:
        raise BenchError(f"no 50% and 90% points after the step at {t_step * 1e6:.2f} us")
    tau = (t90 - t50) / math.log(5)
    return max(0.0, t50 - t_step - tau * math.log(2)), tau


def min_passing(results):
    """Smallest depth above which every tried depth decodes: results {depth: passed}. None
    when the highest depth fails. Also returns the largest failing depth below it (or None)."""
    depths = sorted(results)
    if not depths or not results[depths[-1]]:
        return None, (depths[-1] if depths else None)
    k = len(depths) - 1
    while k > 0 and results[depths[k - 1]]:
        k -= 1
    return depths[k], (depths[k - 1] if k > 0 else None)


def bracket_wave(model_pct, offsets=WAVE_OFFSETS, floor=0.25):
    """The first wave of transistor depths around the model's answer, in pp."""
    return sorted({round(max(floor, model_pct + o), 3) for o in offsets})


def next_wave(results, res=TR_RES, floor=0.25, width=4):
    """After a wave: the refinement (one depth halfway in a bracket wider than res), or, when
    every depth passed or failed, a wave further out. Empty when the answer is found."""
    lo_pass, hi_fail = min_passing(results)
    depths = sorted(results)
    if lo_pass is None:                          # all failed: go up
        top = depths[-1]
        return [round(top + 0.5 * (k + 1), 3) for k in range(width)]
    if hi_fail is None:                          # all passed: go down
        bottom = depths[0]
        if bottom <= floor:
            return []
        return sorted({round(max(floor, bottom - 0.5 * (k + 1)), 3) for k in range(width)})
    if lo_pass - hi_fail > res + 1e-9:
        return [round((lo_pass + hi_fail) / 2, 3)]
    return []


# ------------------------------------------------------------------ runs
class Runner:
    """ngspice and the model in the run folder; at most `jobs` at once."""

    def __init__(self, run_dir, header, netlist, vdd, vddl, jobs):
        self.dir = Path(run_dir)
        self.header, self.netlist = header, netlist
        self.vdd, self.vddl = vdd, vddl
        self.jobs = jobs
        self.cpu = {}
        self.vvp = None

    def ngspice(self, name, body, tstop, maxstep, saves, step=2e-9, options=".option method=gear reltol=1e-4"):
        """Write NAME.sp (header, cells, body), run ngspice in the folder, return the wrdata
        columns of `saves`. A non-zero exit or a failure in the log is a BenchError."""
        out = self.dir / f"{name}.txt"
        if out.exists():
            out.unlink()
        text = "\n".join([
            f"model bench: {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            body,
            options,
            ".control",
            "set num_threads=1",
            "save " + " ".join(saves),
            f"tran {step:.4g} {tstop:.9g} 0 {maxstep:.4g}",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            f"wrdata {out.name} " + " ".join(saves),
            "quit",
            ".endc",
            ".end",
        ]) + "\n"
        t0 = time.time()
        try:
            trim_bench.run_ngspice(self.dir, name, text)
        except trim_bench.BenchError as error:
            raise BenchError(str(error)) from None
        self.cpu[name] = time.time() - t0
        return waves(out, saves)

    def parallel(self, calls):
        """Run (function, args) pairs, at most `jobs` at once; the first error is raised."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(f, *a) for f, a in calls]
            return [fu.result() for fu in futures]

    def model(self, params, **record):
        """One model run (model/model_tb.sv in Icarus) with the corner's parameters and a
        record's plusargs; returns its printed figures."""
        if self.vvp is None:
            self.vvp = (self.dir / "model_tb.vvp").resolve()
            proc = subprocess.run(["iverilog", "-g2012", "-o", str(self.vvp)] + [str(p) for p in MODEL_SRC],
                                  capture_output=True, text=True)
            if proc.returncode != 0:
                raise BenchError(f"iverilog failed: {proc.stderr.strip()}")
        args = {**params, **record}
        cmd = ["vvp", "-n", str(self.vvp)] + [f"+{k}={v}" for k, v in args.items()]
        proc = subprocess.run(cmd, capture_output=True, text=True, cwd=self.dir)
        if proc.returncode != 0 or "model_tb:" in proc.stdout:
            raise BenchError(f"model run failed ({' '.join(cmd[3:])}): {proc.stdout.strip()} {proc.stderr.strip()}")
        return proc.stdout


def supplies(vdd, vddl, ramp_up):
    """Supplies and the 1 uA bias into a copy of the comparator's master diode (vbn for the
    blocks that have no comparator)."""
    if ramp_up:
        return "\n".join([f"vsup vdd 0 pwl(0 0 1u {vdd})", f"vsupl vddl 0 pwl(0 0 1u {vddl})",
                          f"vsupb vbs 0 pwl(0 0 1u {vdd})", "ib vbs vbn pwl(0 0 1u 1u)",
                          "xmb vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1"])
    return "\n".join([f"vsup vdd 0 {vdd}", f"vsupl vddl 0 {vddl}", f"vsupb vbs 0 {vdd}"])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


# ---- peakdet with the lpf: gain and loss at vpk, tau1 through the detector, fall slew
def peakdet_run(run, vpk):
    t1, t2, t3 = 24e-6, 29e-6, 34e-6
    r = 0.125e-6
    mod = [(0, 1), (t1 - r, 1), (t1 + r, 1 - PD_STEP), (t2 - r, 1 - PD_STEP), (t2 + r, 1),
           (t3 - r, 1), (t3 + r, 0.3)]
    body = "\n".join([
        supplies(run.vdd, run.vddl, True),
        f"vtie tie_s 0 pwl(0 0 1u {run.vddl} 8u {run.vddl} 8.005u 0)",
        f"rtie tie_s tie {R_CTRL:g}",
        f"vmod mod 0 {pwl(mod)}",
        f"bcar car 0 v = {vpk} * v(mod) * sin(2*pi*10e6*time)",
        "rs car rf_in 1k",
        "cpad rf_in 0 0.5p",
        "xpd rf_in pk vbn vdd 0 peakdet",
        "xlpf pk env mean tie vdd vddl 0 lpf",
        "* the comparator's input gates and the wire to it",
        "cle env 0 58f",
        "clm mean 0 58f",
    ])
    name = f"peakdet_{str(vpk).replace('.', 'v')}"
    t, env, m = run.ngspice(name, body, 37e-6, 2e-9, ["v(env)", "v(mod)"])
    e_h = avg(t, env, 22.8e-6, 23.8e-6)
    e_l = avg(t, env, 27.8e-6, 28.8e-6)
    e_h2 = avg(t, env, 32.8e-6, 33.8e-6)
    k_pd = (e_h - e_l) / (PD_STEP * vpk)
    try:
        df, tf = delay_and_tau(t, env, t1, e_h, e_l)
        dr, tr = delay_and_tau(t, env, t2, e_l, e_h2)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    fig = {"k_pd": k_pd, "v_loss": k_pd * vpk - e_h, "env_cm": e_h, "tau1_fall": tf, "tau1_rise": tr,
           "tau1": (tf + tr) / 2, "t_d": (df + dr) / 2}
    # fall slew at 1.2 V: env's drop from 0.5 to 1.5 us after the fall to 30%, over that 1 us
    # (as the peakdet bench reads it: a weak sink still gives a figure, reading low)
    if vpk >= 1.0:
        fa = avg(t, env, t3 + 0.45e-6, t3 + 0.55e-6)
        fb = avg(t, env, t3 + 1.45e-6, t3 + 1.55e-6)
        if fa - fb <= 0:
            raise BenchError(f"{name}: env does not fall after the carrier drops")
        fig["s_fall"] = (fa - fb) / 1e-6
    return fig


# ---- lpf from a stiff source: tau1 and tau2
def lpf_run(run, cm):
    """tau1 and tau2 of the lpf from a stiff source at pk; v_tie, the mean's step as the tie
    switch opens (its channel charge on C2), read 0.4 us after the release at a still pk."""
    t_rel, ts = 20e-6, 24e-6
    pk = [(0, 0), (1e-6, cm), (ts - 5e-9, cm), (ts + 5e-9, cm + 0.04)]
    body = "\n".join([
        supplies(run.vdd, run.vddl, True),
        f"vtie tie_s 0 pwl(0 0 1u {run.vddl} {t_rel} {run.vddl} {t_rel + T_EDGE:.9g} 0)",
        f"rtie tie_s tie {R_CTRL:g}",
        f"vpk pk 0 {pwl(pk)}",
        "xlpf pk env mean tie vdd vddl 0 lpf",
        "cle env 0 58f",
        "clm mean 0 58f",
    ])
    t, env, mean = run.ngspice("lpf", body, ts + 32e-6, 20e-9, ["v(env)", "v(mean)"], step=10e-9)
    v_tie = avg(t, mean, t_rel - 0.3e-6, t_rel - 0.1e-6) - avg(t, mean, t_rel + 0.35e-6, t_rel + 0.45e-6)
    e1 = avg(t, env, ts - 0.4e-6, ts - 0.1e-6)
    e2 = avg(t, env, ts + 1.4e-6, ts + 1.6e-6)
    t_d, tau1 = delay_and_tau(t, env, ts, e1, e2)
    d30 = trim_bench.value_at(t, env, ts + 10e-6) - trim_bench.value_at(t, mean, ts + 10e-6)
    d50 = trim_bench.value_at(t, env, ts + 30e-6) - trim_bench.value_at(t, mean, ts + 30e-6)
    if not (d30 > d50 > 0):
        raise BenchError("lpf: env - mean does not decay after the step")
    tau2 = 20e-6 / math.log(d30 / d50)
    t_m = fit_t_m(t, env, mean, ts - 0.1e-6, 10e-6, tau2, DT)
    return {"tau1_lpf": tau1, "t_d_lpf": t_d, "tau2": tau2, "v_tie": v_tie, "t_m": t_m}


# ---- the comparator stepped through the lpf's own outputs at the trimmed code
def ctrl_lines(vddl, code, hyst_en=1, tie=None):
    lines = [f"vhe he_s 0 {vddl if hyst_en else 0}", f"rhe he_s hyst_en {R_CTRL:g}"]
    for b in range(6):
        lines += [f"vtr{b} tr{b}_s 0 {vddl if (code >> b) & 1 else 0}", f"rtr{b} tr{b}_s trim{b} {R_CTRL:g}"]
    if tie is not None:
        lines += [f"vtie tie_s 0 {tie}", f"rtie tie_s tie {R_CTRL:g}"]
    return lines


def step_sequence(cm, lo, hi, vddl):
    """pk and tie of the step deck; the model's step mode (model_tb.sv) drives the same."""
    pk, tie, t_step = [(0, cm)], [(0, vddl)], []
    for k in range(6):
        tk = 2e-6 + 11.5e-6 * k
        od = OD[k // 2]
        pre, tgt = (lo - STEP_BACK, hi + od) if k % 2 == 0 else (hi + STEP_BACK, lo - od)
        pk += [(tk, pk[-1][1]), (tk + 10e-9, cm), (tk + 4.5e-6, cm), (tk + 4.51e-6, cm + pre),
               (tk + 5.5e-6, cm + pre), (tk + 5.51e-6, cm + tgt)]
        tie += [(tk, tie[-1][1]), (tk + T_EDGE, vddl), (tk + 4e-6, vddl), (tk + 4e-6 + T_EDGE, 0)]
        t_step.append(tk + 5.5e-6 + 5e-9)
    return pk, tie, t_step


def comparator_steps(run, cm, code, lo, hi):
    pk, tie, t_step = step_sequence(cm, lo, hi, run.vddl)
    body = "\n".join([
        supplies(run.vdd, run.vddl, False),
        "ib vbs ibias 1u",
        f"vpk pk 0 {pwl(pk)}",
        f"vtie tie_s 0 {pwl(tie)}",
        f"rtie tie_s tie {R_CTRL:g}",
        *ctrl_lines(run.vddl, code),
        "xlpf pk env mean tie vdd vddl 0 lpf",
        "xcmp env mean out dp dn hyst_en ibias vbn vdd vddl 0 comparator",
        "xdac dp dn trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vddl 0 trimdac",
        "xob out dout vdd vddl 0 outbuf",
        "xld dout_b dout vddl 0 sg13g2_buf_1",
        "cld dout 0 10f",
        "* the level above's estimated wire loads",
        "cw_env env 0 8f",
        "cw_mean mean 0 8f",
        "cw_out out 0 5f",
        "cw_vbn vbn 0 10f",
        ".nodeset v(ibias)=0.85 v(vbn)=0.85",
        ".nodeset v(xcmp.tn)=0.8 v(xcmp.tp)=0.1 v(xcmp.hyst_hv)={} v(xcmp.hyst_hvb)=0".format(run.vdd),
        f".nodeset v(out)=0 v(dout)=0 v(xlpf.tie_hv)={run.vdd}",
    ])
    t, dout, env, mean = run.ngspice("cmp_steps", body, 71e-6, 20e-9, ["v(dout)", "v(env)", "v(mean)"],
                                     step=5e-9)
    delays = {}
    for k, ts in enumerate(t_step):
        sense = 1 if k % 2 == 0 else -1
        tc = first_cross(t, dout, run.vddl / 2, sense, ts)
        if tc is None or tc > ts + 6e-6:
            raise BenchError(f"cmp_steps: dout does not {'rise' if sense > 0 else 'fall'} after step {k}")
        delays[(round(OD[k // 2] * 1e3), "rise" if sense > 0 else "fall")] = tc - ts
    return delays


# ---- short link records from a calibrated start
def link_short(run, name, vpk, depth_pct, code, env0, mean0, tstop_extra=0.3e-6):
    """The link's record from T_S on: trim code forced, hyst_en = 1, tie = 0, env, n1, pk and
    mean by .ic (the model's values at T_S), dout loaded as in the link. Returns chip errors."""
    dep = depth_pct / 100
    chips = LINK_CHIPS
    lv = [1.0 if c == "H" else 1 - dep for c in chips]
    k0 = int((T_S - T_LINK0) // T_CHIP)                  # chip of the record's start
    mod = [(0, lv[k0])]
    for k in range(k0 + 1, len(chips)):
        if lv[k] != lv[k - 1]:
            tb = T_LINK0 + k * T_CHIP - T_S
            mod += [(tb - 0.125e-6, lv[k - 1]), (tb + 0.125e-6, lv[k])]
    t_end = T_LINK0 + len(chips) * T_CHIP - T_S
    high = chips[k0] == "H"
    body = "\n".join([
        f"vsup vdd 0 {run.vdd}",
        f"vsupl vddl 0 {run.vddl}",
        "* the 1 uA bias drawn from vdd, as in the link",
        "ibias vdd ibias 1u",
        f".include {ROOT / 'spice/auburn_demod.spice'}",
        f".include {ROOT / 'spice/auburn_demod_wires.spice'}",
        f"vmod mod 0 {pwl(mod)}",
        f"bcar car 0 v = {vpk} * v(mod) * sin(2*pi*10e6*time)",
        "rs car rf_in 1k",
        "cpad rf_in 0 0.5p",
        *ctrl_lines(run.vddl, code, 1, 0),
        "xdut rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl 0 auburn_demod",
        WIRES,
        "xld dout_b dout vddl 0 sg13g2_buf_1",
        "cld dout 0 10f",
        f".ic v(xdut.pk)={env0:.6f} v(xdut.xlpf.n1)={env0:.6f} v(xdut.env)={env0:.6f} v(xdut.mean)={mean0:.6f}",
        ".nodeset v(xdut.xcmp.tn)={} v(xdut.xcmp.tp)={}".format(*((0.1, 0.8) if high else (0.8, 0.1))),
        f".nodeset v(xdut.xcmp.hyst_hv)={run.vdd} v(xdut.xcmp.hyst_hvb)=0 v(xdut.xlpf.tie_hv)=0",
    ])
    t, mod_w, dout, idd, env, mean, vddl = run.ngspice(
        name, body, t_end + tstop_extra, 4e-9,
        ["v(mod)", "v(dout)", "i(vsup)", "v(xdut.env)", "v(xdut.mean)", "v(vddl)"],
        options=".option reltol=3e-4")
    # the link's scorer on the record: chips from the first boundary after T_S
    k1 = k0 + 1
    pat = {"t0": T_LINK0 + k1 * T_CHIP - T_S, "tchip": T_CHIP, "preamble": N_PRE_LINK - k1,
           "chips": chips[k1:]}
    cols = {"time": t, "mod": mod_w, "dout": dout, "idd": idd, "env": env, "mean": mean,
            "done": vddl, "vddl": vddl}
    try:
        r = score_link.score(cols, pat)
    except score_link.ScoreError as error:
        raise BenchError(f"{name}: {error}") from None
    if (dout[0] > run.vddl / 2) != high:
        raise BenchError(f"{name}: dout starts at {dout[0]:.3f} V, not at the chip's level")
    return r["chip_errors"], r["delay_us"]


# ------------------------------------------------------------------ the bench
def model_params(p, vpk):
    """Plusargs of the model at one peak."""
    tag = str(vpk).replace(".", "v")
    return {"dt": DT, "k_pd": p[f"k_pd_{tag}"], "v_loss": p[f"v_loss_{tag}_v"],
            "tau1": p[f"tau1_{tag}_us"] * 1e-6, "t_d": p[f"t_d_{tag}_us"] * 1e-6, "s_fall": p["s_fall_v_per_us"] * 1e6,
            "tau2": p["tau2_us"] * 1e-6, "t_m": p["t_m_us"] * 1e-6, "v_tie": p["v_tie_mv"] * 1e-3, "c_off": p["c_off_mv"] * 1e-3,
            "h": p["h_mv"] * 1e-3, "g": p["g_per_v_us"] * 1e6, "q_flip": Q_FLIP,
            "t0_rise": p["t0_rise_us"] * 1e-6, "t0_fall": p["t0_fall_us"] * 1e-6,
            "noise_step": NOISE_STEP}


def model_min_depth(run, params, vpk):
    """The model's least decodable depth (pp) on the link's record, to DEPTH_RES: bisection
    between a failing and a passing depth."""
    def passes(tenths):
        out = run.model(params, mode="link", vpk=vpk, depth=tenths * DEPTH_RES / 100, bits=16)
        return read_figures(out, ["chip_errors"])["chip_errors"] == 0

    lo, hi = 1, 200                                  # 0.1% and 20%
    if passes(lo):
        raise BenchError("the model decodes 0.1% depth: no minimum to find")
    if not passes(hi):
        raise BenchError("the model fails at 20% depth")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return round(hi * DEPTH_RES, 1)


def check_pattern(path=ROOT / "benches/link.sp"):
    """The link's chips as benches/link.sp writes them for its scorer must be LINK_CHIPS (the
    model's testbench holds the same 16 scored bits)."""
    m = re.search(r'echo "chips ([HL]+)"', Path(path).read_text()) if Path(path).is_file() else None
    if not m:
        raise BenchError(f"{path}: no chip pattern found")
    if m.group(1) != LINK_CHIPS:
        raise BenchError(f"{path}: chips {m.group(1)} differ from the model bench's {LINK_CHIPS}")


def measure(env, jobs, ber_bits=BER_BITS, params_only=False):
    check_pattern()
    run = Runner(env["DIR"], env["HEADER"], env["NETLIST"], float(env["VDD"]), float(env["VDDL"]), jobs)
    p = {}

    # ---- blocks: peakdet at both peaks and the lpf at once
    pd = {}
    lpf = {}

    def do_pd(v):
        pd[v] = peakdet_run(run, v)

    def do_lpf():
        lpf.update(lpf_run(run, 0.45))

    run.parallel([(do_pd, (v,)) for v in VPKS] + [(do_lpf, ())])
    for v in VPKS:
        tag = str(v).replace(".", "v")
        p[f"k_pd_{tag}"] = pd[v]["k_pd"]
        p[f"v_loss_{tag}_v"] = pd[v]["v_loss"]
        p[f"env_cm_{tag}_v"] = pd[v]["env_cm"]
        p[f"tau1_{tag}_us"] = pd[v]["tau1"] * 1e6
        p[f"t_d_{tag}_us"] = pd[v]["t_d"] * 1e6
        p[f"tau1_rise_{tag}_us"] = pd[v]["tau1_rise"] * 1e6
        p[f"tau1_fall_{tag}_us"] = pd[v]["tau1_fall"] * 1e6
    p["s_fall_v_per_us"] = pd[1.2]["s_fall"] / 1e6
    p["tau1_lpf_us"] = lpf["tau1_lpf"] * 1e6
    p["t_d_lpf_us"] = lpf["t_d_lpf"] * 1e6
    p["tau2_us"] = lpf["tau2"] * 1e6
    p["v_tie_mv"] = lpf["v_tie"] * 1e3
    p["t_m_us"] = lpf["t_m"] * 1e6

    # ---- trim at the nominal seed, at the envelope's common mode at 0.4 V peak
    cm = pd[VPK_GAP]["env_cm"]
    trim_dir = Path(env["DIR"]) / "trim"
    trim_dir.mkdir(exist_ok=True)
    trim_bench.VCM = cm
    try:
        tf = dict(trim_bench.measure({"HEADER": env["HEADER"], "NETLIST": env["NETLIST"],
                                      "DIR": str(trim_dir), "VDDL": env["VDDL"]}))
    except trim_bench.BenchError as error:
        raise BenchError(f"trim: {error}") from None
    code = int(tf["code"])
    p["code"] = code
    p["c_off_mv"] = tf["centre_mv"]
    p["h_mv"] = tf["hyst_mv"]
    lo, hi = tf["trip_lo_mv"] * 1e-3, tf["trip_hi_mv"] * 1e-3

    # ---- comparator steps through the lpf, then g and the t0 of each edge
    tr = comparator_steps(run, cm, code, lo, hi)
    edges = ("rise", "fall")
    measured = {e: [tr[(round(od * 1e3), e)] for od in OD] for e in edges}
    step_params = {"dt": DT, "k_pd": 1.0, "v_loss": 0.0, "tau1": lpf["tau1_lpf"], "t_d": lpf["t_d_lpf"], "s_fall": 1e12,
                   "tau2": lpf["tau2"], "t_m": lpf["t_m"], "v_tie": lpf["v_tie"], "c_off": (lo + hi) / 2, "h": hi - lo,
                   "q_flip": Q_FLIP, "noise_step": NOISE_STEP}

    def step_delays(g, t0=None):
        t0 = t0 or {e: 0.0 for e in edges}
        names = [f"delay_{round(od * 1e3)}mv_{e}_us" for od in OD for e in edges]
        f = read_figures(run.model({**step_params, "g": g, "t0_rise": t0["rise"], "t0_fall": t0["fall"]},
                                   mode="step", cm=cm), names)
        return {e: [None if f[f"delay_{round(od * 1e3)}mv_{e}_us"] < 0
                    else f[f"delay_{round(od * 1e3)}mv_{e}_us"] * 1e-6 for od in OD] for e in edges}

    g, t0, _ = fit_g_t0(step_delays, measured, DT)
    model_d = step_delays(g, t0)
    if any(d is None for e in edges for d in model_d[e]):
        raise BenchError("the fitted model misses a step")
    p["g_per_v_us"] = g / 1e6
    p["q_flip"] = Q_FLIP
    p["t0_rise_us"] = t0["rise"] * 1e6
    p["t0_fall_us"] = t0["fall"] * 1e6
    errs = []
    for k, od in enumerate(OD):
        mv = round(od * 1e3)
        for e in edges:
            p[f"model_delay_{mv}mv_{e}_us"] = model_d[e][k] * 1e6
            p[f"tr_delay_{mv}mv_{e}_us"] = measured[e][k] * 1e6
            errs.append(abs(model_d[e][k] - measured[e][k]) / measured[e][k])
        # the worse edge, as the kick bench prints it
        p[f"model_delay_{mv}mv_us"] = max(model_d[e][k] for e in edges) * 1e6
        p[f"tr_delay_{mv}mv_us"] = max(measured[e][k] for e in edges) * 1e6
    p["model_delay_err_pct"] = 100 * max(errs)

    write_params(p, Path(env["DIR"]) / "model_params.txt")
    if params_only:
        return p

    # ---- the model's minimum depth at 0.4 V, then the transistors' around it
    mp = model_params(p, VPK_GAP)
    m_pct = model_min_depth(run, mp, VPK_GAP)
    p["model_min_depth_pct"] = m_pct

    # the bit-error record (5%, 1.2 V, 2 mV rms) runs on the model beside the transistor waves
    bp = model_params(p, BER_VPK)
    ber_pool = ThreadPoolExecutor(max_workers=1)
    ber_job = ber_pool.submit(lambda: read_figures(
        run.model(bp, mode="ber", vpk=BER_VPK, depth=BER_DEPTH, bits=ber_bits, noise=BER_NOISE,
                  seed=1, noise_seed=1), ["bits", "bit_errors"]))

    results = {}
    waves_run = 0

    def trial(depth_pct):
        probe = read_figures(run.model(mp, mode="link", vpk=VPK_GAP, depth=depth_pct / 100, bits=16,
                                       probe=T_S), ["probe_env_v", "probe_mean_v"])
        errors, _ = link_short(run, f"link_{depth_pct:.3f}".replace(".", "p"), VPK_GAP, depth_pct, code,
                               probe["probe_env_v"], probe["probe_mean_v"])
        results[depth_pct] = errors == 0

    wave = bracket_wave(m_pct)
    while wave:
        waves_run += 1
        if waves_run > 3:
            raise BenchError(f"transistor depth not bracketed after 3 waves: {sorted(results.items())}")
        run.parallel([(trial, (d,)) for d in wave])
        wave = next_wave(results)
    tr_pct, below = min_passing(results)
    if tr_pct is None or below is None:
        raise BenchError(f"transistor depth not bracketed: {sorted(results.items())}")
    p["tr_min_depth_pct"] = tr_pct
    p["tr_fail_depth_pct"] = below
    p["tr_waves"] = waves_run
    # printed at the searches' resolution (the transistors' refinements land on 0.001 pp)
    p["depth_gap_pp"] = round(abs(m_pct - tr_pct), 3)

    f = ber_job.result()
    ber_pool.shutdown()
    p["ber_5pct_bits"] = int(f["bits"])
    p["ber_5pct_errors"] = int(f["bit_errors"])
    p["ber_5pct"] = f["bit_errors"] / f["bits"]
    p["ngspice_run_s"] = round(sum(run.cpu.values()), 1)
    return p


def write_params(p, path):
    """The model's parameters at each peak, `vpk name value` a line (scripts/model_ber.py)."""
    with open(path, "w") as fh:
        for v in VPKS:
            for k, val in model_params(p, v).items():
                fh.write(f"{v} {k} {val:.9g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_BENCH_JOBS", "4")),
                        help="ngspice runs at once (default 4, or $MODEL_BENCH_JOBS)")
    parser.add_argument("--ber-bits", type=int, default=BER_BITS)
    parser.add_argument("--params-only", action="store_true",
                        help="block runs and fits only: model_params.txt for make model")
    args = parser.parse_args(argv)
    try:
        env = {k: os.environ[f"SIGNOFF_{k}"] for k in ("HEADER", "NETLIST", "DIR", "VDD", "VDDL")}
    except KeyError as missing:
        print(f"model_bench: $SIGNOFF_{missing.args[0]} not set (run it through signoff)", file=sys.stderr)
        return 2
    start = time.time()
    try:
        p = measure(env, args.jobs, args.ber_bits, args.params_only)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    p["wall_s"] = round(time.time() - start, 1)
    for name, value in p.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
