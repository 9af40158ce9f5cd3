"""Known-answer cases for scripts/ramp.py: synthetic ramps through a comparator with a known window."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ramp  # noqa: E402

VDDL = 1.2


def comparator(xs, hi, lo, start_high=False, invert=False):
    """An ideal hysteresis comparator: goes to 1 above hi, to 0 below lo, with finite output edges
    one sample long."""
    out, state = [], start_high
    for x in xs:
        if x > hi:
            state = True
        elif x < lo:
            state = False
        out.append(VDDL * (state != invert))
    return out


def up_down(a, b, n=4001, rate=1.0):
    """x from a to b and back, n samples each way; time in units of 1/rate."""
    up = [a + (b - a) * k / (n - 1) for k in range(n)]
    xs = up + up[-2::-1]
    ts = [k / rate for k in range(len(xs))]
    return ts, xs


def write(path, names, cols):
    rows = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*cols)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("hi,lo", [(7e-3, -3e-3), (-2e-3, -13e-3), (11e-3, 4e-3)])
def test_window_up_then_down(hi, lo):
    ts, xs = up_down(-20e-3, 20e-3)
    w = ramp.window(ts, xs, comparator(xs, hi, lo), VDDL / 2)
    step = 40e-3 / 4000
    assert w.hi == pytest.approx(hi, abs=step)
    assert w.lo == pytest.approx(lo, abs=step)
    assert w.centre == pytest.approx((hi + lo) / 2, abs=step)
    assert w.width == pytest.approx(hi - lo, abs=2 * step)


def test_window_down_then_up_same_answer():
    hi, lo = 6e-3, -5e-3
    ts, xs = up_down(20e-3, -20e-3)
    w = ramp.window(ts, xs, comparator(xs, hi, lo, start_high=True), VDDL / 2)
    assert w.hi == pytest.approx(hi, abs=2e-5)
    assert w.lo == pytest.approx(lo, abs=2e-5)
    assert w.width == pytest.approx(11e-3, abs=4e-5)   # not 5.5 mV (factor 2), not -11 mV (swap)


def test_inverted_output_is_caught():
    ts, xs = up_down(-20e-3, 20e-3)
    with pytest.raises(ramp.RampError, match="swapped"):
        ramp.window(ts, xs, comparator(xs, 7e-3, -3e-3, invert=True), VDDL / 2)


def test_swapped_trips_are_caught():
    # an output that rises at -3 mV on the way up and falls at +7 mV on the way down: hi < lo
    ts, xs = up_down(-20e-3, 20e-3)
    top = xs.index(max(xs))
    ys = [VDDL * ((k <= top and x > -3e-3) or (k > top and x > 7e-3)) for k, x in enumerate(xs)]
    with pytest.raises(ramp.RampError, match="swapped edges"):
        ramp.window(ts, xs, ys, VDDL / 2)
    w = ramp.window(ts, xs, ys, VDDL / 2, allow_negative=True)
    assert w.width == pytest.approx(-10e-3, abs=4e-5)


def test_interpolation_between_samples():
    ts = [0.0, 1.0, 2.0, 3.0]
    xs = [0.0, 1.0, 2.0, 1.0]
    ys = [0.0, 0.3, 0.9, 0.0]       # crosses 0.6 half-way from t 1 to 2: x = 1.5
    rising, falling = ramp.trips(ts, xs, ys, 0.6)
    assert rising[0][1] == pytest.approx(1.5)
    assert falling[0][1] == pytest.approx(2.0 - (0.9 - 0.6) / 0.9)


def test_chatter_is_an_error():
    ts, xs = up_down(-20e-3, 20e-3, n=101)
    ys = comparator(xs, 7e-3, -3e-3)
    k = next(i for i, y in enumerate(ys) if y > 0.6)
    ys[k + 1] = 0.0                 # one extra fall and rise just after the trip
    with pytest.raises(ramp.RampError):
        ramp.window(ts, xs, ys, VDDL / 2)


def test_no_crossing_is_an_error():
    ts, xs = up_down(-20e-3, 20e-3)
    with pytest.raises(ramp.RampError, match="found 0 and 0"):
        ramp.window(ts, xs, [0.0] * len(xs), VDDL / 2)


def test_max_rate_near():
    ts = [k * 1e-6 for k in range(6)]
    xs = [0.0, 1e-3, 1.05e-3, 1.1e-3, 1.15e-3, 3e-3]   # fast far off, 0.05 mV/us near 1.08 mV
    assert ramp.max_rate_near(ts, xs, 1.08e-3, 0.025e-3) == pytest.approx(50.0)   # V/s: 0.05 mV/us
    assert ramp.max_rate_near(ts, xs, 1.08e-3, 0.1e-3) == pytest.approx(1850.0)   # 1.15 -> 3 mV touches the span


def test_read_file_and_cli(tmp_path, capsys):
    ts, xs = up_down(-20e-3, 20e-3)
    ys = comparator(xs, 7e-3, -3e-3)
    f = write(tmp_path / "w.txt", ["time", "v(vd)", "v(dout)"], [ts, xs, ys])
    waves = ramp.read_wrdata(f)
    assert waves["v(vd)"][0] == pytest.approx(-20e-3)
    assert ramp.main([str(f), "--x", "v(vd)", "--y", "v(dout)", "--level", "0.6"]) == 0
    out = capsys.readouterr().out
    assert "trip_hi = 7" in out and "trip_lo = -3" in out and "width = 10" in out


def test_missing_file(tmp_path):
    with pytest.raises(ramp.RampError, match="no such"):
        ramp.read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    (tmp_path / "e.txt").write_text("")
    with pytest.raises(ramp.RampError, match="empty"):
        ramp.read_wrdata(tmp_path / "e.txt")


@pytest.mark.parametrize("text,match", [
    ("time v(a)\n0 1\n1 x2\n", "not a number"),
    ("time v(a)\n0 1\n1\n", "garbled"),
    ("0 1\n1 2\n", "name the vectors"),
    ("time v(a)\n0 1\n", "at least 2"),
    ("time v(a)\n0 1\n1 nan\n", "nan"),
    ("time v(a)\n1 1\n0 2\n", "backwards"),
])
def test_garbled_file(tmp_path, text, match):
    (tmp_path / "g.txt").write_text(text)
    with pytest.raises(ramp.RampError, match=match):
        ramp.read_wrdata(tmp_path / "g.txt")


def test_missing_vector(tmp_path):
    f = write(tmp_path / "w.txt", ["time", "v(a)"], [[0, 1], [0, 1]])
    with pytest.raises(ramp.RampError, match="no vector"):
        ramp.read_wrdata(f)["v(dout)"]


def test_cli_fails_on_bad_file(tmp_path):
    assert ramp.main([str(tmp_path / "absent.txt"), "--x", "a", "--y", "b", "--level", "0.6"]) == 1


def test_max_rate_through_one_pass_only():
    # slow (0.05 mV/us) up through a trip at 1 mV, then a fast (2 mV/us) return through the band
    ts, xs, t = [], [], 0.0
    x = -3e-3
    while x < 3.5e-3:
        ts.append(t); xs.append(x)
        t += 1e-6; x += 0.05e-3
    while x > -3e-3:
        ts.append(t); xs.append(x)
        t += 0.1e-6; x -= 0.2e-3
    when = ts[next(i for i, v in enumerate(xs) if v >= 1e-3)]
    assert ramp.max_rate_through(ts, xs, when, 2e-3) == pytest.approx(50.0, rel=1e-6)
    assert ramp.max_rate_near(ts, xs, 1e-3, 2e-3) == pytest.approx(2000.0, rel=1e-6)


def test_max_rate_through_counts_the_entering_segment():
    ts = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    xs = [-5e-3, -1.5e-3, -1.45e-3, -1.4e-3, 0.0]     # a 3.5 mV jump ends inside the band
    assert ramp.max_rate_through(ts, xs, 2e-6, 2e-3) == pytest.approx(3500.0)


def test_max_rate_through_outside_record():
    with pytest.raises(ramp.RampError, match="outside"):
        ramp.max_rate_through([0.0, 1.0], [0.0, 1.0], 2.0, 0.1)
