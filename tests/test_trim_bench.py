"""Known-answer cases for the measurement parts of scripts/trim_bench.py (no simulation here)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ramp  # noqa: E402
import trim_bench as tb  # noqa: E402

VDDL = 1.2


def write(path, names, cols):
    rows = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*cols)]
    path.write_text("\n".join(rows) + "\n")
    return path


def hysteresis_comparator(xs, hi, lo, start_high=False):
    """An ideal comparator with a window [lo, hi]: 1 above hi, 0 below lo; dout = 1 when vd is
    above the trip (the bench's polarity)."""
    out, state = [], start_high
    for x in xs:
        if x > hi:
            state = True
        elif x < lo:
            state = False
        out.append(VDDL if state else 0.0)
    return out


def pwl_samples(p, dt):
    """Sample a tb.Pwl every dt: (times, values)."""
    ts, xs = [], []
    k, t = 0, 0.0
    pts = p.points
    while t <= pts[-1][0]:
        while k < len(pts) - 2 and pts[k + 1][0] < t:
            k += 1
        (t0, v0), (t1, v1) = pts[k], pts[k + 1]
        xs.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
        ts.append(t)
        t += dt
    return ts, xs


# ---------------------------------------------------------------- centre and width from two trips
@pytest.mark.parametrize("a,b", [(7e-3, -3e-3), (-3e-3, 7e-3)])
def test_hysteresis_either_order(a, b):
    centre, width, hi, lo = tb.hysteresis(a, b)
    assert centre == pytest.approx(2e-3)       # not 5 mV (a half-width), not -2 mV (sign)
    assert width == pytest.approx(10e-3)       # not 5 mV (factor 2), not -10 mV (swap)
    assert (hi, lo) == (pytest.approx(7e-3), pytest.approx(-3e-3))


def test_hysteresis_unequal_window_off_centre():
    centre, width, _, _ = tb.hysteresis(-2e-3, -13e-3)
    assert centre == pytest.approx(-7.5e-3)
    assert width == pytest.approx(11e-3)


# ---------------------------------------------------------------- reading the window from a file
def test_window_of_known_ramp(tmp_path):
    # hold 0 V for 10 us (the comparator may chatter there: excluded by t_from), then -20 -> +20 -> -20 mV
    ts = [k * 1e-7 for k in range(100)]
    xs = [0.0] * 100
    ys = [VDDL * (k % 2) for k in range(100)]       # chatter while the input stands still
    up = [-20e-3 + 40e-3 * k / 400 for k in range(401)]
    ramp_x = up + up[-2::-1]
    ts += [10e-6 + k * 1e-7 for k in range(len(ramp_x))]
    xs += ramp_x
    ys += hysteresis_comparator(ramp_x, 6e-3, -4e-3)
    f = write(tmp_path / "c.txt", ["time", "vd", "v(dout)"], [ts, xs, ys])
    w, (t, x) = tb.window_of(tb.read_waves(f), 10e-6, None, VDDL)
    assert w.hi == pytest.approx(6e-3, abs=1e-4)
    assert w.lo == pytest.approx(-4e-3, abs=1e-4)
    centre, width, _, _ = tb.hysteresis(w.hi, w.lo)
    assert centre == pytest.approx(1e-3, abs=1e-4)
    assert width == pytest.approx(10e-3, abs=2e-4)
    assert t[0] >= 10e-6
    with pytest.raises(tb.BenchError):             # the chattering hold is no window
        tb.window_of(tb.read_waves(f), 0.0, 10e-6, VDDL)


def test_window_of_inverted_output_fails(tmp_path):
    up = [-20e-3 + 40e-3 * k / 400 for k in range(401)]
    xs = up + up[-2::-1]
    ts = [k * 1e-7 for k in range(len(xs))]
    ys = [VDDL - y for y in hysteresis_comparator(xs, 6e-3, -4e-3)]
    f = write(tmp_path / "c.txt", ["time", "vd", "v(dout)"], [ts, xs, ys])
    with pytest.raises(tb.BenchError, match="swapped"):
        tb.window_of(tb.read_waves(f), 0.0, None, VDDL)


def test_window_of_no_trip_in_range(tmp_path):
    up = [-2e-3 + 4e-3 * k / 40 for k in range(41)]
    xs = up + up[-2::-1]
    ts = [k * 1e-7 for k in range(len(xs))]
    f = write(tmp_path / "c.txt", ["time", "vd", "v(dout)"], [ts, xs, [0.0] * len(xs)])
    with pytest.raises(tb.BenchError, match="found 0 and 0"):
        tb.window_of(tb.read_waves(f), 0.0, None, VDDL)


def test_linear_window_may_read_a_hair_below_zero(tmp_path):
    up = [-5e-3 + 10e-3 * k / 1000 for k in range(1001)]
    xs = up + up[-2::-1]
    ts = [k * 1e-7 for k in range(len(xs))]
    ys = [VDDL * (x > 1e-3) for x in xs]           # no window: both trips at +1 mV
    f = write(tmp_path / "c.txt", ["time", "vd", "v(dout)"], [ts, xs, ys])
    w, _ = tb.window_of(tb.read_waves(f), 0.0, None, VDDL, linear=True)
    assert w.centre == pytest.approx(1e-3, abs=2e-5)
    assert abs(w.width) < 2e-5


# ---------------------------------------------------------------- the FSM run: done and code
def fsm_record(code, t_done=37.5e-6, mid_bit=None):
    ts = [k * 0.5e-6 for k in range(93)]              # 0 .. 46 us
    cols = {"v(done)": [VDDL * (t > t_done) for t in ts]}
    for bit in range(6):
        level = VDDL * ((code >> bit) & 1)
        cols[f"v(trim{bit})"] = [VDDL / 2 if bit == mid_bit else level for _ in ts]
    names = ["time"] + list(cols)
    return ramp.Waves(names, {"time": ts, **cols})


@pytest.mark.parametrize("code", [0, 1, 32, 34, 45, 63])
def test_read_code(code):
    assert tb.read_code(fsm_record(code), 39e-6, VDDL) == code


def test_read_code_bit_order():
    # trim5 is the MSB: only trim0 high is 1, not 32
    assert tb.read_code(fsm_record(1), 39e-6, VDDL) == 1
    assert tb.read_code(fsm_record(32), 39e-6, VDDL) == 32


def test_read_code_mid_level_fails():
    with pytest.raises(tb.BenchError, match="trim3"):
        tb.read_code(fsm_record(32, mid_bit=3), 39e-6, VDDL)


def test_first_rise_and_value_at():
    w = fsm_record(32, t_done=37.2e-6)
    t = w["time"]
    assert tb.first_rise(t, w["v(done)"], VDDL / 2, after=2e-6) == pytest.approx(37.25e-6)
    assert tb.first_rise(t, [0.0] * len(t), VDDL / 2) is None
    assert tb.value_at([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)
    with pytest.raises(tb.BenchError, match="outside"):
        tb.value_at(t, w["v(done)"], 50e-6)


# ---------------------------------------------------------------- fine ramps: rate near each trip
def test_fine_leg_is_slow_over_the_true_trip():
    # coarse trip at 6 mV, true trip 2 mV earlier along the ramp: the whole band 4 +- 2 mV is slow
    p = tb.Pwl(-10e-3)
    tb.fine_leg(p, 6e-3, +1, 50.0, 3e-3)
    p.ramp_to(-10e-3, tb.FAST_RATE)                 # fast return through the band
    ts, xs = pwl_samples(p, 20e-9)
    ys = hysteresis_comparator(xs, 4e-3, -8e-3)
    w = ramp.window(ts, xs, ys, VDDL / 2)
    assert w.hi == pytest.approx(4e-3, abs=2e-6)
    assert ramp.max_rate_through(ts, xs, w.t_hi, tb.SPAN) == pytest.approx(50.0, rel=0.02)
    # the same band seen on every pass includes the fast return: 2 mV/us
    assert ramp.max_rate_near(ts, xs, w.hi, tb.SPAN) == pytest.approx(tb.FAST_RATE, rel=0.02)


def test_fine_leg_falling():
    p = tb.Pwl(10e-3)
    tb.fine_leg(p, -5e-3, -1, 50.0, 3e-3)
    assert p.points[1][1] == pytest.approx(-5e-3 + tb.SPAN + 3e-3)       # fast down to here
    assert p.points[2][1] == pytest.approx(-5e-3 - tb.SPAN - tb.TURN_MARGIN)
    rate = (p.points[1][1] - p.points[2][1]) / (p.points[2][0] - p.points[1][0])
    assert rate == pytest.approx(50.0)


def test_rate_through_catches_a_fast_approach():
    # a trip that lies outside the slow pass (coarse estimate 3 mV off): approached at 2 mV/us
    p = tb.Pwl(-10e-3)
    tb.fine_leg(p, 9e-3, +1, 50.0, 0.5e-3)          # slow only from 6.5 mV
    ts, xs = pwl_samples(p, 20e-9)
    ys = hysteresis_comparator(xs, 5e-3, -8e-3)
    w = ramp.window(ts + [ts[-1] + 1e-6], xs + [-10e-3], ys + [0.0], VDDL / 2)
    assert ramp.max_rate_through(ts, xs, w.t_hi, tb.SPAN) == pytest.approx(tb.FAST_RATE, rel=0.02)


def test_controls_code_bits():
    c = tb.Controls(VDDL, False, 34)
    levels = {pin: c.pwl[pin].v for pin in tb.CTRL}
    assert levels == {"hyst_en": 0.0, "trim0": 0.0, "trim1": VDDL, "trim2": 0.0, "trim3": 0.0,
                      "trim4": 0.0, "trim5": VDDL}
    c.set(10e-6, True, 32)
    assert c.pwl["hyst_en"].v == VDDL and c.pwl["trim1"].v == 0.0 and c.pwl["trim5"].v == VDDL
    assert c.pwl["trim1"].points[-2] == (10e-6, VDDL)                 # held until the change
    assert c.pwl["trim1"].points[-1][0] == pytest.approx(10e-6 + tb.T_EDGE)


# ---------------------------------------------------------------- failures are failures
def test_missing_waveform_file(tmp_path):
    with pytest.raises(tb.BenchError, match="no such waveform file"):
        tb.read_waves(tmp_path / "absent.txt")


@pytest.mark.parametrize("text,match", [
    ("time vd v(dout)\n0 0 0\n1e-6 1e-3\n", "garbled"),
    ("time vd v(dout)\n0 0 0\n1e-6 x 0\n", "not a number"),
    ("", "empty"),
])
def test_garbled_waveform_file(tmp_path, text, match):
    (tmp_path / "g.txt").write_text(text)
    with pytest.raises(tb.BenchError, match=match):
        tb.read_waves(tmp_path / "g.txt")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.733e-05, timestep = 3.125e-19: cause unrecorded.",
    "Error: no such vector v(dout)",
    "ERROR: (internal)  Simulation interrupted due to error!",
    "tran simulation(s) aborted",
    "/tmp/ci.einx/main/build/cosim/cal_fsm.vvp: Unable to open input file.",
    "Instance: a.xfsm.a_fsm   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
])
def test_log_failure_found(line):
    assert tb.log_failure("Circuit: trim bench\n" + line + "\nNo. of Data Rows : 10\n") == line.strip()


def test_log_failure_clean_log():
    text = ("Warning: Model issue on line 254\nNote: Simulation executed from .control section\n"
            "No. of Data Rows : 1870\n")
    assert tb.log_failure(text) is None


def test_main_without_signoff_environment(monkeypatch, capsys):
    for k in ("HEADER", "NETLIST", "DIR", "VDDL"):
        monkeypatch.delenv(f"SIGNOFF_{k}", raising=False)
    assert tb.main([]) == 2
    assert "not set" in capsys.readouterr().err


def test_main_exits_non_zero_on_bench_error(monkeypatch, tmp_path, capsys):
    for k, v in {"HEADER": "h", "NETLIST": "n", "DIR": str(tmp_path), "VDDL": "1.2"}.items():
        monkeypatch.setenv(f"SIGNOFF_{k}", v)

    def broken(env, fine, static):
        raise tb.BenchError("ngspice failed on x.sp (exit 1): Error: boom")
    monkeypatch.setattr(tb, "measure", broken)
    assert tb.main([]) == 1
    captured = capsys.readouterr()
    assert "boom" in captured.err and "=" not in captured.out


# ---- run D: DC sweeps (cal_window_mv)
def test_dc_trip_up_and_down_sweeps_of_a_window():
    xs = [i * 1e-4 for i in range(-100, 101)]                       # -10 .. +10 mV
    up = hysteresis_comparator(xs, 3e-3, -5e-3)                      # trips at +3 mV rising
    dn = hysteresis_comparator(xs[::-1], 3e-3, -5e-3, start_high=True)   # and -5 mV falling
    t_up = tb.dc_trip(xs, up, VDDL / 2)
    t_dn = tb.dc_trip(xs[::-1], dn, VDDL / 2)
    assert t_up == pytest.approx(3e-3, abs=1.1e-4)
    assert t_dn == pytest.approx(-5e-3, abs=1.1e-4)
    assert abs(t_up - t_dn) == pytest.approx(8e-3, abs=2.2e-4)     # window width, either order


def test_dc_trip_no_window_reads_zero_width():
    xs = [i * 1e-5 for i in range(-100, 101)]
    y = [VDDL / (1 + pow(2.718281828, -(x - 2e-4) / 2e-5)) for x in xs]   # single-valued, trip +0.2 mV
    t_up = tb.dc_trip(xs, y, VDDL / 2)
    t_dn = tb.dc_trip(xs[::-1], y[::-1], VDDL / 2)
    assert t_up == pytest.approx(2e-4, abs=2e-6)
    assert abs(t_up - t_dn) < 1e-9


def test_dc_trip_no_crossing_is_its_own_error():
    # a sweep whose span missed the trip: the bench widens it once (NoCrossing), never reads 0
    with pytest.raises(tb.NoCrossing, match="no crossing"):
        tb.dc_trip([0, 1, 2, 3, 4], [0.0] * 5, VDDL / 2)


def test_dc_trip_more_than_one_crossing_is_not_widened():
    with pytest.raises(tb.BenchError, match="3 crossings") as info:
        tb.dc_trip([0, 1, 2, 3, 4], [0.0, 1.2, 0.0, 1.2, 1.2], VDDL / 2)
    assert not isinstance(info.value, tb.NoCrossing)


def test_dc_offset_is_the_centre_of_the_two_sweeps():
    # linear mode with a trip at -1.3 mV read from both senses: offset -1.3 mV, window 0
    xs = [i * 1e-5 for i in range(-300, 101)]
    y = [VDDL if x > -1.3e-3 else 0.0 for x in xs]
    trips = [tb.dc_trip(xs, y, VDDL / 2), tb.dc_trip(xs[::-1], y[::-1], VDDL / 2)]
    assert sum(trips) / 2 == pytest.approx(-1.3e-3, abs=1e-5)     # not +1.3 (sign), not -0.65


def test_read_dc_missing_and_garbled(tmp_path):
    with pytest.raises(tb.BenchError, match="missing"):
        tb.read_dc(tmp_path / "none.txt", ["vd", "v(dout)"])
    bad = write(tmp_path / "t.txt", ["time", "vd", "v(dout)"], [[0, 1], [0, 1], [0, 1]])
    with pytest.raises(tb.BenchError, match="header"):
        tb.read_dc(bad, ["vd", "v(dout)"])
    good = write(tmp_path / "g.txt", ["v-sweep", "vd", "v(dout)"], [[0, 1e-3], [0, 1e-3], [0, 1.2]])
    cols = tb.read_dc(good, ["vd", "v(dout)"])
    assert cols["v(dout)"] == [0.0, 1.2]
    good.write_text(good.read_text().replace("1.200000000e+00", "1.2x"))
    with pytest.raises(tb.BenchError, match="not a number"):
        tb.read_dc(good, ["vd", "v(dout)"])
