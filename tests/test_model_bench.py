import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench as mb  # noqa: E402

OD = (3e-3, 5e-3, 8e-3)
STEP = 20e-9


def integrator(g):
    """Flip time of q' = g * od at constant overdrive, Q = 1."""
    return [1.0 / (g * od) for od in OD]


# ---- g and each edge's t0 from the delays at three overdrives
def edges(g, slow_fall=0.0):
    return {"rise": integrator(g), "fall": [d + slow_fall for d in integrator(g)]}


def test_fit_recovers_g_and_t0():
    g_true = 4.0e8
    measured = {"rise": [d + 0.30e-6 for d in integrator(g_true)],
                "fall": [d + 0.18e-6 for d in integrator(g_true)]}
    g, t0, err = mb.fit_g_t0(edges, measured, STEP)
    assert g == pytest.approx(g_true, rel=0.02)
    assert t0["rise"] == pytest.approx(0.30e-6, abs=STEP)
    assert t0["fall"] == pytest.approx(0.18e-6, abs=STEP)
    assert err < 0.01


def test_fit_catches_factor_two_in_g():
    measured = {e: [d + 0.3e-6 for d in integrator(8.0e8)] for e in ("rise", "fall")}
    g, _, _ = mb.fit_g_t0(edges, measured, STEP)
    assert g == pytest.approx(8.0e8, rel=0.02)


def test_fit_of_swapped_delays_is_poor():
    # 8 mV slowest: an overdrive order swapped
    measured = {e: [d + 0.3e-6 for d in integrator(4.0e8)][::-1] for e in ("rise", "fall")}
    _, _, err = mb.fit_g_t0(edges, measured, STEP)
    assert err > 0.2


def test_fit_rejects_garbled_delays():
    with pytest.raises(mb.BenchError):
        mb.fit_g_t0(edges, {"rise": [1e-6, 0.0, 0.5e-6], "fall": [1e-6, 0.8e-6, 0.5e-6]}, STEP)
    with pytest.raises(mb.BenchError):
        mb.fit_g_t0(edges, {}, STEP)
    with pytest.raises(mb.BenchError):
        mb.fit_g_t0(lambda g: {"rise": [None] * 3, "fall": [None] * 3},
                    {"rise": [1e-6, 0.8e-6, 0.6e-6], "fall": [1e-6, 0.8e-6, 0.6e-6]}, STEP)


# ---- the envelope's delay and time constant, the mean path's lag
def first_order(t_d, tau, t_step=1e-6, y0=0.0, y1=1.0, n=400, dt=10e-9):
    t = [k * dt for k in range(n)]
    y = [y0 if tk < t_step + t_d else y1 + (y0 - y1) * math.exp(-(tk - t_step - t_d) / tau) for tk in t]
    return t, y


def test_delay_and_tau_both_senses():
    t, y = first_order(0.14e-6, 0.29e-6)
    d, tau = mb.delay_and_tau(t, y, 1e-6, 0.0, 1.0)
    assert d == pytest.approx(0.14e-6, abs=0.01e-6)
    assert tau == pytest.approx(0.29e-6, rel=0.02)
    t, y = first_order(0.05e-6, 0.18e-6, y0=1.0, y1=0.0)
    d, tau = mb.delay_and_tau(t, y, 1e-6, 1.0, 0.0)
    assert d == pytest.approx(0.05e-6, abs=0.01e-6)
    assert tau == pytest.approx(0.18e-6, rel=0.02)
    with pytest.raises(mb.BenchError):
        mb.delay_and_tau(t, y, 1e-6, 0.0, 1.0)          # a swapped sense has no such points


def test_mean_lag():
    dt, tau2, lag = 20e-9, 17.5e-6, 0.58e-6
    t = [k * dt for k in range(600)]
    env = [0.0 if tk < 1e-6 else 0.04 for tk in t]
    mean, y = [], 0.0
    for k in range(len(t)):
        y += (env[max(0, k - round(lag / dt))] - y) * (1 - math.exp(-dt / tau2))
        mean.append(y)
    assert mb.fit_t_m(t, env, mean, 0.9e-6, 10e-6, tau2, dt) == pytest.approx(lag, abs=dt)
    assert mb.fit_t_m(t, env, env, 0.9e-6, 10e-6, tau2, dt) == 0.0


# ---- depth bracketing
def test_first_wave_around_the_model():
    assert mb.bracket_wave(5.0) == [4.25, 4.75, 5.25, 5.75]
    assert mb.bracket_wave(0.6) == [0.25, 0.35, 0.85, 1.35]


def test_refinement_halfway_then_done():
    r = {4.25: False, 4.75: False, 5.25: True, 5.75: True}
    assert mb.next_wave(r) == [5.0]
    r[5.0] = True
    assert mb.next_wave(r) == []
    assert mb.min_passing(r) == (5.0, 4.75)
    r[5.0] = False
    assert mb.next_wave(r) == []
    assert mb.min_passing(r) == (5.25, 5.0)


def test_wave_moves_out_when_not_bracketed():
    assert mb.next_wave({4.25: False, 4.75: False, 5.25: False, 5.75: False}) == [6.25, 6.75, 7.25, 7.75]
    assert mb.next_wave({4.25: True, 4.75: True, 5.25: True, 5.75: True}) == [2.25, 2.75, 3.25, 3.75]


def test_min_passing_wants_every_higher_depth_to_pass():
    assert mb.min_passing({4.25: True, 4.75: False, 5.25: True, 5.75: True}) == (5.25, 4.75)
    assert mb.min_passing({4.25: True, 4.75: True, 5.25: True, 5.75: False}) == (None, 5.75)
    assert mb.min_passing({}) == (None, None)


# ---- figures of a model run
def test_read_figures():
    text = "bits = 16\nbit_errors = 0\nchips = 32\nchip_errors = 2\n"
    assert mb.read_figures(text, ["chip_errors", "bits"]) == {"chip_errors": 2.0, "bits": 16.0}


@pytest.mark.parametrize("text", ["bits = 16\n", "bits = 16\nchip_errors = x\n",
                                  "chip_errors = 1\nchip_errors = 0\nbits = 16\n", ""])
def test_read_figures_rejects_missing_or_garbled(text):
    with pytest.raises(mb.BenchError):
        mb.read_figures(text, ["chip_errors", "bits"])


def test_avg_and_crossing():
    t = [k * 1e-8 for k in range(101)]
    y = [1.0 - math.exp(-tk / 0.25e-6) for tk in t]
    tc = mb.first_cross(t, y, 0.632, +1, 0.0)
    assert tc == pytest.approx(0.25e-6, rel=0.01)
    assert mb.first_cross(t, y, 0.632, -1, 0.0) is None
    assert mb.avg(t, [2.0] * len(t), 0.1e-6, 0.5e-6) == pytest.approx(2.0)
    with pytest.raises(mb.BenchError):
        mb.avg(t, y, 2e-6, 3e-6)


def test_link_pattern_matches(tmp_path):
    mb.check_pattern()
    bad = tmp_path / "link.sp"
    bad.write_text('echo "chips HLHLHLHLHLLHLHHLHLLHHLHLLHLHLHHLLHHLHLHL" >> link_pattern.txt\n')
    with pytest.raises(mb.BenchError):
        mb.check_pattern(bad)
    with pytest.raises(mb.BenchError):
        mb.check_pattern(tmp_path / "none.sp")
