"""Known-answer tests of the link scorer (scripts/score_link.py), design review R11."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import score_link as sl  # noqa: E402

CHIPS = "HLHLHLHLHLLHLHHLHLLHHLHLLHLHLHHLLHHLHLLH"   # the link bench's pattern
T0, TCHIP, NPRE, DEPTH, VDDL = 44e-6, 5e-6, 8, 0.1, 1.2
EDGE = 0.25e-6                                      # full linear ramp (0.2 us 10-90%)


def mod_level(tq):
    """The source's envelope factor: ramps centred on each changing boundary."""
    lvl = lambda c: 1.0 if c == "H" else 1.0 - DEPTH
    if tq < T0:
        return 1.0
    k = min(int((tq - T0) / TCHIP), len(CHIPS) - 1)
    v = lvl(CHIPS[k])
    for j in (k, k + 1):          # the ramp around boundary j straddles chips j-1 and j
        if 0 < j < len(CHIPS) and CHIPS[j] != CHIPS[j - 1]:
            tb = T0 + j * TCHIP
            if abs(tq - tb) < EDGE / 2:
                a, b = lvl(CHIPS[j - 1]), lvl(CHIPS[j])
                v = a + (b - a) * (tq - tb + EDGE / 2) / EDGE
    return v


def make_run(folder, rise_delay=0.5e-6, fall_delay=0.5e-6, invert=False, idd_ua=10.0,
             pattern=None, chips_in_file=None, garble=None, drop=None):
    """Writes link.dat and link_pattern.txt: dout follows the chips after given delays."""
    step = 20e-9
    t_end = T0 + len(CHIPS) * TCHIP + 1e-6
    rows = []
    n = int(t_end / step) + 1
    for i in range(n):
        tq = i * step
        # dout: value of the chip whose (delayed) start has passed
        val = 1
        for k, c in enumerate(CHIPS):
            tb = T0 + k * TCHIP
            want = 1 if c == "H" else 0
            prev = 1 if k == 0 else (1 if CHIPS[k - 1] == "H" else 0)
            d = 0.0 if want == prev else (rise_delay if want == 1 else fall_delay)
            if tq >= tb + d:
                val = want
        if invert and tq > T0:
            val = 1 - val
        rows.append([tq, mod_level(tq), VDDL * val, -idd_ua * 1e-6, 0.5, 0.49, 1.2, VDDL])
    with open(os.path.join(folder, "link.dat"), "w") as f:
        f.write(" time v(mod) v(dout) i(vdd) v(xdut.env) v(xdut.mean) v(done) v(vddl)\n")
        for j, r in enumerate(rows):
            line = " ".join(f"{x:.9e}" for x in r)
            if garble is not None and j == garble:
                line = line.replace("e", "x", 1)
            if drop is not None and j == drop:
                line = " ".join(line.split()[:-1])
            f.write(line + "\n")
    with open(os.path.join(folder, "link_pattern.txt"), "w") as f:
        f.write("t0_us 44\ntchip_us 5\npreamble_chips 8\n")
        f.write(f"chips {chips_in_file or CHIPS}\n")


def run(folder):
    cols = sl.read_waveforms(os.path.join(folder, "link.dat"))
    pat = sl.read_pattern(os.path.join(folder, "link_pattern.txt"))
    return sl.score(cols, pat)


def n_scored_edges(sense):
    return sum(1 for k in range(NPRE, len(CHIPS))
               if CHIPS[k] != CHIPS[k - 1] and (CHIPS[k] == "H") == (sense > 0))


def test_shift_1v4_reads_right_1v6_wrong(tmp_path):
    make_run(tmp_path, rise_delay=1.4e-6, fall_delay=1.4e-6)
    r = run(tmp_path)
    assert r["chip_errors"] == 0
    assert r["delay_us"] == pytest.approx(1.4, abs=0.03)
    make_run(tmp_path, rise_delay=1.6e-6, fall_delay=1.6e-6)
    r = run(tmp_path)
    # every scored chip that starts with a level change is late into its window
    assert r["chip_errors"] == n_scored_edges(+1) + n_scored_edges(-1)
    assert r["delay_us"] == pytest.approx(1.6, abs=0.03)


def test_worst_edge_both_orders(tmp_path):
    make_run(tmp_path, rise_delay=0.3e-6, fall_delay=0.7e-6)
    r = run(tmp_path)
    assert r["delay_rise_us"] == pytest.approx(0.3, abs=0.03)
    assert r["delay_fall_us"] == pytest.approx(0.7, abs=0.03)
    assert r["delay_us"] == pytest.approx(0.7, abs=0.03)
    make_run(tmp_path, rise_delay=0.7e-6, fall_delay=0.3e-6)
    r = run(tmp_path)
    assert r["delay_rise_us"] == pytest.approx(0.7, abs=0.03)
    assert r["delay_fall_us"] == pytest.approx(0.3, abs=0.03)
    assert r["delay_us"] == pytest.approx(0.7, abs=0.03)


def test_inverted_output_is_all_wrong(tmp_path):
    make_run(tmp_path, invert=True)
    r = run(tmp_path)
    assert r["chip_errors"] == len(CHIPS) - NPRE
    assert r["delay_us"] == pytest.approx(TCHIP * 1e6)     # no edge followed: one chip time


def test_supply_current_and_depth(tmp_path):
    make_run(tmp_path, idd_ua=10.0)
    r = run(tmp_path)
    assert r["idd_ua"] == pytest.approx(10.0, rel=1e-3)
    assert r["depth_seen"] == pytest.approx(DEPTH, rel=1e-3)


def test_pattern_disagreeing_with_source_fails(tmp_path):
    swapped = CHIPS.replace("H", "x").replace("L", "H").replace("x", "L")
    make_run(tmp_path, chips_in_file=swapped)
    with pytest.raises(sl.ScoreError, match="disagree"):
        run(tmp_path)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(sl.ScoreError, match="missing"):
        run(tmp_path)
    make_run(tmp_path, garble=500)
    with pytest.raises(sl.ScoreError, match="not a number"):
        run(tmp_path)
    make_run(tmp_path, drop=700)
    with pytest.raises(sl.ScoreError, match="columns"):
        run(tmp_path)


def test_command_line_fails_on_empty_folder(tmp_path):
    p = subprocess.run([sys.executable, sl.__file__, str(tmp_path)], capture_output=True, text=True)
    assert p.returncode != 0
    assert "missing" in p.stderr
    make_run(tmp_path)
    p = subprocess.run([sys.executable, sl.__file__, str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0
    assert "chip_errors = 0" in p.stdout


def _rewrite_time(folder, edit):
    path = os.path.join(folder, "link.dat")
    with open(path) as f:
        lines = f.readlines()
    edit(lines)
    with open(path, "w") as f:
        f.writelines(lines)


def test_repeated_time_is_kept_once_backwards_time_fails(tmp_path):
    make_run(tmp_path, rise_delay=0.4e-6, fall_delay=0.6e-6)

    def repeat(lines):                 # a breakpoint printed twice: the same row again
        lines.insert(3001, lines[3000])
    _rewrite_time(tmp_path, repeat)
    r = run(tmp_path)
    assert r["chip_errors"] == 0
    assert r["delay_us"] == pytest.approx(0.6, abs=0.03)

    def backwards(lines):              # two rows swapped: time goes back
        lines[4000], lines[4001] = lines[4001], lines[4000]
    _rewrite_time(tmp_path, backwards)
    with pytest.raises(sl.ScoreError, match="backwards"):
        run(tmp_path)
