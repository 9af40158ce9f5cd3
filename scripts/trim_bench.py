#!/usr/bin/env python3
"""Trim bench of auburn-demod: the calibration loop the chip runs, then the trimmed window
(runs and figures: reference manual, "trim")."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramp  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---- the bench around the cells
VCM = 0.6          # V: env/mean common mode during calibration (budget 0.2 V .. vdd - 1.4 V)
# The lpf's output resistances and capacitors as the comparator sees them in calibration (tie on;
# xschem/lpf.sch): env through R1B (468 kohm) from the first filter node n1, which R1A (92 kohm)
# feeds; mean through the tie switch (about 10 kohm) from n1. From one source: env 560 kohm with
# C1B (0.12 pF) at env, mean 102 kohm with C2 (3 pF) at mean.
R_ENV = 560e3      # ohm
R_MEAN = 102e3     # ohm
C_ENV = 0.12e-12   # F: C1B
C_MEAN = 3.0e-12   # F: C2
C_WIRE = 8e-15     # F: estimated wire load on inp and inn, as at the level above
R_CTRL = 1e3       # ohm: clock and control edges from the bench
T_EDGE = 5e-9      # s: their edges
R_ON, R_OFF = 1.0, 1e9   # ohm: the control-pin paths, joined and open
T_CLK = 1e-6       # s: 1 MHz calibration clock
T_CLK0 = 1.5e-6    # s: first rising edge of the clock; rst_n released there
T_EN = 2e-6        # s: en rises
CAL_STOP = 41e-6   # s: end of the FSM run (done 35 clocks after en, near 37.5 us; row limit 40 us)
CODE_AFTER_DONE = 1e-6   # s: the code is read this long after done rises
TRIM_MID = 32      # 100000

# ---- ramps (rates in V/s: 1 mV/us = 1000 V/s)
COARSE_RATE = 2e3          # coarse runs, 2 mV/us
FAST_RATE = 2e3            # fine runs away from the trips
# Fine runs within SPAN of each trip: 0.05 mV/us, half the 0.1 mV/us ceiling (R5). The
# comparator's lag along a ramp grows about as rate^0.7 (tt: hyst_mv 10.47, 10.16, 9.96, 9.84
# at 0.2, 0.1, 0.05, 0.025 mV/us), so at 0.1 mV/us halving the rate moved hyst_mv by 0.196 mV,
# at the 0.2 mV bound; at 0.05 mV/us it moves it by 0.12 mV.
FINE_RATE = 50.0
SPAN = 2e-3                # V
LAG_MAX = 3e-3             # V: largest lag of a coarse trip along its ramp that the fine pass allows
LAG_RETRY = 0.5e-3         # V: the same for a second fine pass placed on the first one's trips
TURN_MARGIN = 0.5e-3       # V: a slow pass ends this far beyond SPAN past the estimate
W_HYST = 20e-3             # V: coarse hysteresis ramp from -W to +W and back
W_LIN = 30e-3              # V: coarse linear-mode ramp at mid code (offset before trim 3 sigma <= 12 mV)
T_HOLD = 2e-6              # s: hold before a ramp
STATIC_HOLD = 8e-6         # s: settling at vd = 0 in a static decision
STATIC_W = 3e-3            # V: static trip ramps from -W to +W and back at STATIC_RATE
STATIC_RATE = 250.0        # V/s: 0.25 mV/us
MAXSTEP = 250e-9           # s: largest time step of every run but the fine ramps
MAXSTEP_RAMP = 1e-6        # s: on the fine ramps (vd is piecewise linear, so its value at dout's
                           # crossing is exact; against 250 ns the trips moved by < 1.1 uV)
RELTOL = 1e-4              # the fine, DC and static runs
RELTOL_FSM = 3e-4          # the FSM run, as in the link: the same codes as 1e-4 on 6 of 6 seeds
                           # at tt, with 19% fewer time points
RELTOL_COARSE = 1e-3       # coarse runs only place runs C and D: trips within 0.04 mV of 1e-4's;
                           # with a 1 us step too, one seed stopped on 'Timestep too small'

DC_SPAN = 1e-3             # V: DC sweeps span this far either side of the coarse linear-mode
                           # centre (or beyond the coarse trips, if that span misses the trip)
DC_STEP = 5e-6             # V: DC sweep step (the window's resolution)
CAL_LATCH = 0.05e-3        # V: a calibration-mode window above this is a latch (comparator budget)

CTRL = ["hyst_en", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]



def run_ngspice(folder, name, deck_text):
    """Write NAME.sp in folder, run ngspice on it there (log NAME.log); returns its CPU time.
    A non-zero exit or a failure line in the log is a BenchError."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    t0 = os.times()
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=f,
                              stderr=subprocess.STDOUT)
    t1 = os.times()
    bad = log_failure(log.read_text(errors="replace"))
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck} (exit {proc.returncode}): {bad or 'see ' + str(log)}")
    return (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)


class BenchError(Exception):
    """A simulation that failed or a figure that can't be read: the bench exits non-zero."""


class NoCrossing(BenchError):
    """A DC sweep whose output never crosses the level: its span missed the trip."""


# ------------------------------------------------------------------ waveform reading
def log_failure(text):
    """The first line of an ngspice log that says the run failed, or None."""
    for line in text.splitlines():
        if (re.match(r"\s*error", line, re.I) or "Timestep too small" in line
                or "simulation(s) aborted" in line or "Simulation interrupted" in line
                or "Unable to open input file" in line
                or "mismatched XSPICE/co-simulator" in line):
            return line.strip()
    return None


def read_waves(path):
    """A wrdata file (ramp.read_wrdata); a missing or garbled one is a BenchError."""
    try:
        return ramp.read_wrdata(path)
    except ramp.RampError as error:
        raise BenchError(str(error)) from None


def value_at(t, y, when):
    """y at time `when`, linearly interpolated; outside the record is an error."""
    if not t or when < t[0] or when > t[-1]:
        raise BenchError(f"time {when:.6g} s lies outside the record ({t[0] if t else '-'} .. "
                         f"{t[-1] if t else '-'} s)")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def first_rise(t, y, level, after=0.0):
    """Time of the first upward crossing of level by y after `after`; None if there is none."""
    for k in range(1, len(t)):
        if t[k] > after and y[k - 1] <= level < y[k]:
            return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    return None


def read_code(waves, when, vddl):
    """The trim code held at `when`: trim5..trim0 as a binary number. A pin within 20% of
    vddl of its midpoint is neither 0 nor 1, and is an error."""
    t = waves[waves.names[0]]
    code = 0
    for bit in range(6):
        v = value_at(t, waves[f"v(trim{bit})"], when)
        if abs(v - vddl / 2) < 0.3 * vddl:
            raise BenchError(f"trim{bit} = {v:.3f} V at {when * 1e6:.2f} us: not a logic level")
        code |= (v > vddl / 2) << bit
    return code


def slice_from(waves, names, t_from, t_to=None):
    """Columns of `names` over t_from <= time <= t_to (the record's first vector is time)."""
    t = waves[waves.names[0]]
    keep = [k for k, tk in enumerate(t) if tk >= t_from and (t_to is None or tk <= t_to)]
    if len(keep) < 2:
        raise BenchError(f"no record between {t_from * 1e6:.2f} and "
                         f"{'end' if t_to is None else f'{t_to * 1e6:.2f} us'}")
    return [[waves[n][k] for k in keep] for n in [waves.names[0]] + list(names)]


def window_of(waves, t_from, t_to, vddl, linear=False):
    """Rising and falling trips of dout against vd between t_from and t_to (ramp.window)."""
    t, x, y = slice_from(waves, ["vd", "v(dout)"], t_from, t_to)
    try:
        return ramp.window(t, x, y, vddl / 2, allow_negative=linear), (t, x)
    except ramp.RampError as error:
        raise BenchError(f"{error} (between {t_from * 1e6:.2f} and "
                         f"{'end' if t_to is None else f'{t_to * 1e6:.2f} us'})") from None


def read_dc(path, names):
    """A wrdata file of a DC sweep: its header names the sweep ('v-sweep') and then `names`;
    returns {name: column}. A missing, short or garbled file is a BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} missing")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or lines[0] != ["v-sweep"] + list(names):
        raise BenchError(f"{path}: header {lines[0] if lines else '(empty)'} is not v-sweep {' '.join(names)}")
    cols = {n: [] for n in lines[0]}
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(lines[0]):
            raise BenchError(f"{path}:{k}: {len(row)} columns, expected {len(lines[0])}")
        try:
            for n, v in zip(lines[0], row):
                cols[n].append(float(v))
        except ValueError:
            raise BenchError(f"{path}:{k}: not a number") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two points")
    return cols


def dc_trip(x, y, level):
    """The one input value where a DC sweep's output y crosses level (x in sweep order, up or
    down), linearly interpolated (ramp's crossing finder, on x in place of time). No crossing,
    or more than one, is an error."""
    if len(x) != len(y) or len(x) < 2:
        raise BenchError("DC sweep: fewer than two points, or columns of unequal length")
    hits = [c[0] for c in ramp._cross(x, y, level)]
    if not hits:
        raise NoCrossing(f"DC sweep: no crossing of {level:.3g} V")
    if len(hits) != 1:
        raise BenchError(f"DC sweep: {len(hits)} crossings of {level:.3g} V, expected one")
    return hits[0]


def hysteresis(trip_a, trip_b):
    """Window from two trips given in either order: (centre, width, hi, lo), width >= 0."""
    hi, lo = max(trip_a, trip_b), min(trip_a, trip_b)
    return (hi + lo) / 2, hi - lo, hi, lo


# ------------------------------------------------------------------ sources
class Pwl:
    """A piecewise-linear source built segment by segment from (0, v0)."""

    def __init__(self, v0):
        self.points = [(0.0, v0)]

    @property
    def t(self):
        return self.points[-1][0]

    @property
    def v(self):
        return self.points[-1][1]

    def hold(self, dt):
        self.points.append((self.t + dt, self.v))
        return self

    def ramp_to(self, v, rate):
        if v != self.v:
            self.points.append((self.t + abs(v - self.v) / rate, v))
        return self

    def step_to(self, v, edge=T_EDGE):
        if v != self.v:
            self.points.append((self.t + edge, v))
        return self

    def spice(self, scale=1.0):
        body = " ".join(f"{t:.9g} {v * scale:.9g}" for t, v in self.points)
        return f"pwl({body})"


class Controls:
    """Forced levels of hyst_en and trim0..5 over time: a PWL per pin, 5 ns edges."""

    def __init__(self, vddl, hyst_en, code):
        self.vddl = vddl
        self.pwl = {p: Pwl(self._level(p, hyst_en, code)) for p in CTRL}

    def _level(self, pin, hyst_en, code):
        if pin == "hyst_en":
            return self.vddl if hyst_en else 0.0
        return self.vddl if (code >> int(pin[4:])) & 1 else 0.0

    def set(self, at, hyst_en, code):
        for pin, p in self.pwl.items():
            p.hold(at - p.t).step_to(self._level(pin, hyst_en, code))


# ------------------------------------------------------------------ decks
class Bench:
    """The run folder, the corner's header and cells, and the ngspice runs of one sample."""

    def __init__(self, run_dir, header, netlist, vddl):
        self.dir = Path(run_dir)
        self.header = header
        self.netlist = netlist
        self.vddl = vddl
        self.cpu = 0.0
        self.retries = 0
        vvp = ROOT / "build/cosim/cal_fsm.vvp"
        if not vvp.is_file():
            raise BenchError(f"{vvp} missing: run `make cosim` first")
        # d_cosim's file name is read from the netlist, which ngspice lowercases: a project path
        # with capitals could not be opened (and ngspice then hung). The run folder gets a link
        # with a lowercase name, named relative to it (ngspice runs in the run folder).
        link = self.dir / "cal_fsm.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(vvp)
        io = (ROOT / "spice/cal_fsm_io.spice").read_text()
        if "$ROOT/build/cosim/cal_fsm.vvp" not in io:
            raise BenchError("spice/cal_fsm_io.spice no longer names $ROOT/build/cosim/cal_fsm.vvp")
        io = io.replace("$ROOT/build/cosim/cal_fsm.vvp", "./cal_fsm.vvp")
        (self.dir / "cal_fsm_io.spice").write_text(io)

    def deck(self, title, vd, fsm, controls=None, reltol=RELTOL):
        """The one circuit of every run; `fsm` True joins the control pins to the FSM and
        clocks it, False holds it in reset and joins them to `controls`."""
        vl = self.vddl
        if fsm:
            clk = f"pulse(0 {vl} {T_CLK0} {T_EDGE} {T_EDGE} {T_CLK / 2 - T_EDGE} {T_CLK})"
            rst = f"pwl(0 0 {T_CLK0} 0 {T_CLK0 + T_EDGE} {vl})"
            en = f"pwl(0 0 {T_EN} 0 {T_EN + T_EDGE} {vl})"
            controls = Controls(vl, True, TRIM_MID)
            r_fsm, r_frc = R_ON, R_OFF
        else:
            clk = rst = en = "0"
            r_fsm, r_frc = R_OFF, R_CTRL
        lines = [
            f"trim bench: {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            ".include cal_fsm_io.spice",
            f".option method=gear reltol={reltol:g}",
            "* a start for the operating point near the master diode's voltage: without it, 2 of",
            "* 120 mismatch samples once diverged there (ibias at -33 kV, then 'Timestep too small')",
            ".nodeset v(ibias)=0.85 v(vbn)=0.85",
            "* supplies; the 1 uA bias from its own copy of vdd",
            "vsup vdd 0 {vdd}",
            "vsupl vddl 0 {vddl}",
            "vsupb vbs 0 {vdd}",
            "ib vbs ibias 1u",
            "* one common-mode source for both inputs through the lpf's output resistances;",
            "* the differential input vd = v(sp) - v(sn), half on each side",
            f"vcm cm 0 {VCM}",
            f"vdp sp cm {vd.spice(0.5)}",
            f"vdn sn cm {vd.spice(-0.5)}",
            f"renv sp inp {R_ENV:g}",
            f"rmean sn inn {R_MEAN:g}",
            f"cw_inp inp 0 {C_WIRE:g}",
            f"cw_inn inn 0 {C_WIRE:g}",
            f"c1b inp 0 {C_ENV:g}",
            f"c2 inn 0 {C_MEAN:g}",
            "* the cells; dout loads one sg13g2_buf_1 input and 10 fF",
            "xcmp inp inn out tp tn hyst_en ibias vbn vdd vddl 0 comparator",
            "xdac tp tn trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vddl 0 trimdac",
            "xob out dout vdd vddl 0 outbuf",
            "xld dout_b dout vddl 0 sg13g2_buf_1",
            "cld dout 0 10f",
            "cw_out out 0 5f",
            "cw_vbn vbn 0 10f",
            "* the calibration FSM, its cmp on dout",
            f"vclk clk_s 0 {clk}",
            f"rclk clk_s clk {R_CTRL:g}",
            f"vrst rst_s 0 {rst}",
            f"rrst rst_s rst_n {R_CTRL:g}",
            f"ven en_s 0 {en}",
            f"ren en_s en {R_CTRL:g}",
            "* cmp follows dout in the FSM run; in forced runs it is held at 0, so no event of the",
            "* FSM's input bridge lands on the comparator's flips",
            f"rcf dout cmp_f {r_fsm:g}",
            f"rcx cmp_f 0 {R_ON if r_fsm == R_OFF else R_OFF:g}",
            "xfsm clk rst_n en cmp_f f_tie f_hyst_en f_trim0 f_trim1 f_trim2 f_trim3 f_trim4 f_trim5"
            " done vddl 0 cal_fsm_io",
            "* control pins: from the FSM's buffers or from the forcing sources",
        ]
        for pin in CTRL:
            lines += [f"rf_{pin} f_{pin} {pin} {r_fsm:g}",
                      f"vx_{pin} x_{pin} 0 {controls.pwl[pin].spice()}",
                      f"rx_{pin} x_{pin} {pin} {r_frc:g}"]
        return "\n".join(lines) + "\n"

    def run(self, name, text, tstop, saves, maxstep=MAXSTEP):
        """Run one deck: transient to tstop, wrdata of vd and `saves` into NAME.txt. A run that
        stops on 'Timestep too small' is run once more with a quarter of the largest step."""
        try:
            return self._run(name, text, tstop, saves, maxstep)
        except BenchError as error:
            if "Timestep too small" not in str(error):
                raise
            self.retries += 1
            return self._run(name + "_r", text, tstop, saves, maxstep / 4)

    def _run(self, name, text, tstop, saves, maxstep):
        out = self.dir / f"{name}.txt"
        if out.exists():
            out.unlink()
        control = "\n".join([
            ".control",
            "set num_threads=1",
            "save " + " ".join(["v(sp)", "v(sn)"] + saves),
            f"tran 10n {tstop:.9g} 0 {maxstep:.9g}",
            "set wr_singlescale",
            "set wr_vecnames",
            "let vd = v(sp) - v(sn)",
            f"wrdata {out.name} vd " + " ".join(saves),
            "quit",
            ".endc",
            ".end",
        ])
        self._ngspice(name, text + control + "\n")
        return read_waves(out)


    def _ngspice(self, name, deck_text):
        self.cpu += run_ngspice(self.dir, name, deck_text)

    def run_dc(self, name, text, v_from, v_to, step, saves):
        """Forward and backward DC sweeps of the differential source vdp (vdn held at 0, so
        vd = vdp) from v_from to v_to and back; each point starts from the last one's solution,
        so a bistable circuit trips at different inputs in the two senses. Each sweep is its
        own ngspice run of the same circuit (the same seed, so the same mismatch): d_cosim's
        Icarus run can't be reused by a second analysis in one process (it hung there).
        Returns the two records (up, down)."""
        records = []
        for sense, (a, b, st) in (("up", (v_from, v_to, step)), ("dn", (v_to, v_from, -step))):
            out = self.dir / f"{name}_{sense}.txt"
            if out.exists():
                out.unlink()
            control = "\n".join([
                ".control",
                "set num_threads=1",
                "set wr_singlescale",
                "set wr_vecnames",
                f"dc vdp {a:.9g} {b:.9g} {st:.9g}",
                "let vd = v(sp) - v(sn)",
                f"wrdata {out.name} vd " + " ".join(saves),
                "quit",
                ".endc",
                ".end",
            ])
            self._ngspice(f"{name}_{sense}", text + control + "\n")
            records.append(read_dc(out, ["vd"] + saves))
        return records


# ------------------------------------------------------------------ the runs
def ramp_updown(p, w, rate, hold=T_HOLD):
    """Append to p: step to -w, hold, up to +w, hold, down to -w, hold. Returns the times the
    up ramp and the down ramp start."""
    p.step_to(-w, 100e-9).hold(hold)
    t_up = p.t
    p.ramp_to(w, rate).hold(hold)
    t_down = p.t
    p.ramp_to(-w, rate).hold(hold / 2)
    return t_up, t_down


def fine_leg(p, trip, sense, rate, lag):
    """Append to p a fast approach and a slow pass over one trip. sense +1: a rising trip,
    approached from below; -1: a falling one, from above. The trip estimate may lie up to `lag`
    past the true trip along the ramp, so the slow pass starts SPAN + lag before the estimate
    and ends SPAN + TURN_MARGIN past it (the fast return then starts outside the band)."""
    p.ramp_to(trip - sense * (SPAN + lag), FAST_RATE)
    p.ramp_to(trip + sense * (SPAN + TURN_MARGIN), rate)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--half-rate", action="store_true",
                        help="fine ramps at half of FINE_RATE (R5: hyst_mv must move by < 0.2 mV)")
    parser.add_argument("--rate", type=float, default=FINE_RATE / 1e3, metavar="MV_PER_US",
                        help="fine ramp rate near the trips (default %(default)g mV/us; recorded runs)")
    parser.add_argument("--static", action="store_true",
                        help="run the static search in mismatch samples too (it always runs at the nominal seed)")
    args = parser.parse_args(argv)
    try:
        env = {k: os.environ[f"SIGNOFF_{k}"] for k in ("HEADER", "NETLIST", "DIR", "VDDL")}
    except KeyError as missing:
        print(f"trim_bench: $SIGNOFF_{missing.args[0]} not set (run it through signoff)", file=sys.stderr)
        return 2
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    try:
        fine = args.rate * 1e3 / (2 if args.half_rate else 1)
        figures = measure(env, fine=fine, static=args.static or not seed)
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def measure(env, fine=FINE_RATE, static=False):
    """Runs A, B, C, D (and S); returns the figures as (name, value) pairs."""
    vddl = float(env["VDDL"])
    bench = Bench(env["DIR"], env["HEADER"], env["NETLIST"], vddl)
    trims = [f"v(trim{b})" for b in range(6)]

    # ---- A: the FSM calibrates at vd = 0
    vd = Pwl(0.0).hold(CAL_STOP)
    a = bench.run("a_fsm", bench.deck("FSM calibration at vd = 0", vd, True, reltol=RELTOL_FSM), vd.t,
                  ["v(dout)", "v(done)", "v(hyst_en)"] + trims)
    ta = a[a.names[0]]
    t_done = first_rise(ta, a["v(done)"], vddl / 2, after=T_EN)
    if t_done is None or t_done + CODE_AFTER_DONE > ta[-1]:
        raise BenchError(f"done did not rise by {(ta[-1] - CODE_AFTER_DONE) * 1e6:.1f} us in run A")
    code = read_code(a, t_done + CODE_AFTER_DONE, vddl)
    if value_at(ta, a["v(hyst_en)"], t_done + CODE_AFTER_DONE) < 0.8 * vddl:
        raise BenchError("hyst_en not high after done in run A")

    # ---- B: coarse windows: the FSM's code with hysteresis, then mid code in linear mode
    ctl = Controls(vddl, True, code)
    vd = Pwl(-W_HYST)
    t_b1, _ = ramp_updown(vd, W_HYST, COARSE_RATE)
    t_b2 = vd.t
    vd.step_to(-W_LIN, 100e-9)
    ctl.set(vd.t, False, TRIM_MID)
    t_b3, _ = ramp_updown(vd, W_LIN, COARSE_RATE)
    b = bench.run("b_coarse", bench.deck("coarse windows", vd, False, ctl, RELTOL_COARSE), vd.t,
                  ["v(dout)"])
    coarse_hyst, _ = window_of(b, t_b1, t_b2, vddl)
    coarse_lin, _ = window_of(b, t_b3, None, vddl, linear=True)

    # ---- C: fine ramps over the two trips of the FSM's code; a second pass if a trip lay
    # outside its slow pass
    est, lag = [coarse_hyst.hi, coarse_hyst.lo], LAG_MAX
    for attempt in (1, 2):
        ctl = Controls(vddl, True, code)
        vd = Pwl(est[1] - SPAN - lag - 3e-3).hold(T_HOLD)
        fine_leg(vd, est[0], +1, fine, lag)
        fine_leg(vd, est[1], -1, fine, lag)
        c = bench.run(f"c_fine{attempt}", bench.deck("fine window", vd, False, ctl), vd.t,
                      ["v(dout)"], MAXSTEP_RAMP)
        w_hyst, (th, xh) = window_of(c, 0.0, None, vddl)
        rate = max(ramp.max_rate_through(th, xh, w_hyst.t_hi, SPAN),
                   ramp.max_rate_through(th, xh, w_hyst.t_lo, SPAN))
        if rate <= fine * 1.02:
            break
        if attempt == 2:
            raise BenchError(f"input rate {rate / 1e3:.3g} mV/us within {SPAN * 1e3:g} mV of a trip "
                             f"(allowed {fine / 1e3:.3g}) after two passes")
        est, lag = [w_hyst.hi, w_hyst.lo], LAG_RETRY

    # ---- D: forward and backward DC sweeps at mid code in linear mode: the offset before trim
    # (their centre) and R1's calibration-mode window (0 when A_cal < 1; a ramp cannot show it,
    # since the comparator's lag along any ramp opens a window of its own). They span DC_SPAN
    # about the coarse centre, or, if a sweep finds no trip there, the coarse trips and DC_SPAN
    # beyond. Hysteresis mode is not read this way: there Newton can leave a branch before its
    # true trip (seen at slow), so its window comes from the ramps.
    ctl_lin = Controls(vddl, False, TRIM_MID)
    lin_deck = bench.deck("DC sweeps, linear mode", Pwl(0.0).hold(1e-6), False, ctl_lin)
    spans = [(coarse_lin.centre - DC_SPAN, coarse_lin.centre + DC_SPAN),
             (coarse_lin.lo - DC_SPAN, coarse_lin.hi + DC_SPAN)]
    for dc_pass, (v_from, v_to) in enumerate(spans, start=1):
        lin_up, lin_dn = bench.run_dc(f"d_dc{dc_pass}", lin_deck, v_from, v_to, DC_STEP, ["v(dout)"])
        try:
            trips = [dc_trip(r["vd"], r["v(dout)"], vddl / 2) for r in (lin_up, lin_dn)]
            break
        except NoCrossing:
            if dc_pass == len(spans):
                raise BenchError(f"no linear-mode trip between {v_from * 1e3:.2f} and "
                                 f"{v_to * 1e3:.2f} mV in the DC sweeps") from None
    offset, cal_window = sum(trips) / 2, abs(trips[0] - trips[1])

    centre, width, hi, lo = hysteresis(w_hyst.hi, w_hyst.lo)
    figures = [("offset_mv", offset * 1e3), ("code", code), ("centre_mv", centre * 1e3),
               ("hyst_mv", width * 1e3), ("cal_window_mv", cal_window * 1e3),
               ("trip_hi_mv", hi * 1e3), ("trip_lo_mv", lo * 1e3), ("done_us", (t_done - T_EN) * 1e6),
               ("fine_rate_mv_us", rate / 1e3), ("fine_passes", attempt), ("dc_passes", dc_pass),
               ("coarse_lag_hyst_mv", (coarse_hyst.width - width) / 2 * 1e3),
               ("coarse_lag_lin_mv", (coarse_lin.width - cal_window) / 2 * 1e3)]

    # ---- S: static search
    if static:
        # a linear mode with a window of its own (a latch left, cal_window over the 0.05 mV
        # budget) is read across the coarse window, which bounds its trips from outside
        lin_width = coarse_lin.width if cal_window > CAL_LATCH else 0.0
        figures.append(("static_code", static_search(bench, vddl, lin_width)))
    figures += [("sim_retries", bench.retries), ("cpu_s", round(bench.cpu, 1))]
    return figures


def static_search(bench, vddl, lin_width=0.0):
    """Bisection on dout at vd = 0 after STATIC_HOLD (linear mode), then the closer of two trips.
    The trip ramps span +-(STATIC_W + lin_width): a linear mode with a window of its own (A_cal
    above 1) still gives both trips."""
    def decide(c):
        ctl = Controls(vddl, False, c)
        vd = Pwl(0.0).hold(STATIC_HOLD)
        s = bench.run(f"s_code{c:02d}", bench.deck(f"static decision at code {c}", vd, False, ctl),
                      vd.t, ["v(dout)"])
        return s["v(dout)"][-1] > vddl / 2

    code = 0
    for bit in range(5, -1, -1):
        if decide(code | (1 << bit)):
            code |= 1 << bit
    # code: the highest code with dout = 1 at vd = 0 (its trip below 0), or 0. The trips of code
    # and code + 1 (above 0 unless code is 63) decide which lies closer to 0.
    best, best_trip = None, None
    for c in sorted({code, min(code + 1, 63)}):
        ctl = Controls(vddl, False, c)
        vd = Pwl(-STATIC_W - lin_width)
        t_up, _ = ramp_updown(vd, STATIC_W + lin_width, STATIC_RATE)
        s = bench.run(f"s_trip{c:02d}", bench.deck(f"static trip at code {c}", vd, False, ctl),
                      vd.t, ["v(dout)"])
        w, _ = window_of(s, t_up, None, vddl, linear=True)
        if best is None or abs(w.centre) < abs(best_trip):
            best, best_trip = c, w.centre
    return best


if __name__ == "__main__":
    sys.exit(main())
