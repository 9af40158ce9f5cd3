import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import soa  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "soa")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "soa.py")


@pytest.fixture
def run(tmp_path):
    for f in ("run.sp", "cells.spice", "soa_peakdet.dat"):
        shutil.copy(os.path.join(CASE, f), tmp_path / f)
    return tmp_path


def figures(run_dir):
    out = subprocess.run([sys.executable, SCRIPT, str(run_dir)], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    vals = {}
    for line in out.stdout.splitlines():
        if " = " in line and not line.startswith("worst"):
            k, v = line.split(" = ")
            vals[k] = float(v)
    return vals, out.stdout


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_overstress(run):
    vals, text = figures(run)
    # gate at -0.5 V against a drain on 3.3 V
    assert vals["soa_max_v"] == pytest.approx(3.8)
    assert vals["mdet_vgd_v"] == pytest.approx(3.8)
    assert vals["mdet_vgs_v"] == pytest.approx(1.6)
    assert vals["mdet_vds_v"] == pytest.approx(2.2)
    assert "worst: MDET V_gd = -3.8000 V at 1.0500 us" in text


def test_worst_in_both_orders(run):
    # CC's plates 3.1 V apart at 1.05 us: MDET (3.8 V) stays the worst
    edit(run / "soa_peakdet.dat", "-1.2            1.05e-06", "-3.6            1.05e-06")
    vals, text = figures(run)
    assert vals["soa_max_v"] == pytest.approx(3.8)
    assert "worst: MDET V_gd" in text
    # 4.4 V apart: now CC is the worst
    edit(run / "soa_peakdet.dat", "-3.6            1.05e-06", "-4.9            1.05e-06")
    vals, text = figures(run)
    assert vals["soa_max_v"] == pytest.approx(4.4)
    assert "worst: CC V(top,bot) = 4.4000 V" in text
    assert vals["mdet_vgd_v"] == pytest.approx(3.8)


def move_mdet_last(run):
    cells = (run / "cells.spice").read_text().splitlines()
    i = [k for k, l in enumerate(cells) if l.startswith("XMDET")][0]
    moved = cells[:i] + cells[i + 2:-1] + cells[i:i + 2] + cells[-1:]
    (run / "cells.spice").write_text("\n".join(moved) + "\n")


def swap_mdet_ends(run):
    # an extraction may write MDET's source first: the drain is still the end at the higher voltage
    edit(run / "cells.spice", "XMDET vdd g pk pk", "XMDET pk g vdd pk")


@pytest.mark.parametrize("change", [move_mdet_last, swap_mdet_ends])
def test_netlist_order_does_not_matter(run, change):
    change(run)
    vals, text = figures(run)
    assert vals["soa_max_v"] == pytest.approx(3.8)
    assert vals["mdet_vgd_v"] == pytest.approx(3.8)
    assert vals["mdet_vgs_v"] == pytest.approx(1.6)
    assert "worst: MDET V_gd = -3.8000 V" in text


def test_within_window_only(run):
    # before --from (1 us) a larger value does not count
    edit(run / "soa_peakdet.dat", "0.0e+00        1.2            1.0  ", "0.0e+00        1.2            5.0  ")
    vals, _ = figures(run)
    assert vals["soa_max_v"] == pytest.approx(3.8)


def test_rising_carrier_gives_largest_peak(run):
    lines = (run / "soa_peakdet.dat").read_text().splitlines()
    rows = [lines[0],
            " 1.0e-06 1.2 1.1 0 1.0e-06 0.9 3.3 -0.2",
            " 1.1e-06 1.3 1.1 0 1.1e-06 0.9 3.3 -0.3",
            " 1.2e-06 1.4 1.1 0 1.2e-06 0.9 3.3 -0.4",
            " 1.3e-06 1.5 1.1 0 1.3e-06 0.9 3.3 -0.2"]
    (run / "soa_peakdet.dat").write_text("\n".join(rows) + "\n")
    vals, _ = figures(run)
    # V_gd first passes 3.6 V at 1.2 us (-3.7 V), where the peak is 1.4 V
    assert vals["vpk_max_soa_v"] == pytest.approx(1.4)


def test_unsaved_node_fails(run):
    edit(run / "cells.spice", "XMS pk vbn vss vss", "XMS pk vbn tail vss")
    with pytest.raises(soa.SoaError, match="tail"):
        soa.measure(str(run))


def test_missing_data_fails(run):
    os.remove(run / "soa_peakdet.dat")
    with pytest.raises(soa.SoaError, match="there is no"):
        soa.measure(str(run))
    out = subprocess.run([sys.executable, SCRIPT, str(run)], capture_output=True, text=True)
    assert out.returncode != 0


def test_garbled_data_fails(run):
    edit(run / "soa_peakdet.dat", "1.05e-06       1.2", "1.05e-06       1.x")
    with pytest.raises(soa.SoaError, match="not a number"):
        soa.measure(str(run))


def test_short_row_fails(run):
    text = (run / "soa_peakdet.dat").read_text().rstrip("\n")
    (run / "soa_peakdet.dat").write_text(text.rsplit(" ", 1)[0] + "\n")
    with pytest.raises(soa.SoaError, match="values for"):
        soa.measure(str(run))


def test_no_subckt_fails(run):
    edit(run / "cells.spice", ".subckt peakdet", ".subckt lpf")
    with pytest.raises(soa.SoaError, match="no .subckt peakdet"):
        soa.measure(str(run))


def test_no_mdet_fails(run):
    edit(run / "cells.spice", "XMDET", "XMF")
    out = subprocess.run([sys.executable, SCRIPT, str(run)], capture_output=True, text=True)
    assert out.returncode != 0 and "MDET" in out.stderr


def test_wiring_parasitics_are_not_devices(run):
    # a wiring capacitor from rf_in's wire to vdd sees 3.3 + 1.2 = 4.5 V: a parasitic, not a device
    edit(run / "cells.spice", "XMS pk vbn vss vss", "Cw0 vdd in 0.04f\nR0 pk g 10\nXMS pk vbn vss vss")
    out = subprocess.run([sys.executable, SCRIPT, str(run)], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    assert "left out: 2 wiring parasitics" in out.stdout
    vals, text = figures(run)
    assert vals["soa_max_v"] == pytest.approx(3.8)
    # the same capacitor as a kit MIM device counts
    edit(run / "cells.spice", "Cw0 vdd in 0.04f", "XCW vdd in cap_cmim w=1u l=1u")
    vals, text = figures(run)
    assert vals["soa_max_v"] == pytest.approx(4.5)
    assert "worst: CW V(top,bot) = 4.5000 V" in text


OUTBUF = os.path.join(os.path.dirname(__file__), "cases", "soa_outbuf")
OUTBUF_ARGS = ["--cell", "outbuf", "--data", "outbuf_delay.dat", "--device", "", "--from", "0"]


@pytest.fixture
def outbuf_run(tmp_path):
    for f in ("run.sp", "cells.spice", "outbuf_delay.dat"):
        shutil.copy(os.path.join(OUTBUF, f), tmp_path / f)
    return tmp_path


def outbuf_figures(run_dir, args=OUTBUF_ARGS):
    out = subprocess.run([sys.executable, SCRIPT, str(run_dir)] + args, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    return dict(l.split(" = ") for l in out.stdout.splitlines() if " = " in l and not l.startswith("worst")), out.stdout


def test_outbuf_rails_only(outbuf_run):
    # in at vdd across MN1's gate and source, vdd across MDN's gate and body: the rails, no more
    vals, text = outbuf_figures(outbuf_run)
    assert float(vals["soa_max_v"]) == pytest.approx(3.6)
    assert "left out: 2 wiring parasitics" in text
    assert not [k for k in vals if k.startswith("mdet")]


def test_outbuf_kick_and_dip_in_both_orders(outbuf_run):
    # o1 kicked to 3.65 V as in rises: MN1's drain and MN2's gate 3.65 V above vss
    edit(outbuf_run / "outbuf_delay.dat", "3.05           3.0", "3.65           3.0")
    vals, text = outbuf_figures(outbuf_run)
    assert float(vals["soa_max_v"]) == pytest.approx(3.65)
    # o1 dips to -0.4 V under pl at 3.0 V: 3.4 V across MPL, the kick stays the worst
    edit(outbuf_run / "outbuf_delay.dat", "-0.2           3.0", "-0.4           3.0")
    vals, _ = outbuf_figures(outbuf_run)
    assert float(vals["soa_max_v"]) == pytest.approx(3.65)
    # -0.7 V: 3.7 V from MPL's drain to its source and body, now the worst
    edit(outbuf_run / "outbuf_delay.dat", "-0.4           3.0", "-0.7           3.0")
    vals, text = outbuf_figures(outbuf_run)
    assert float(vals["soa_max_v"]) == pytest.approx(3.7)
    assert "worst: X0 V_d" in text and "-3.7000 V at 2.6000 us" in text


def test_outbuf_data_file_named(outbuf_run):
    # without --data the post looks for the peak detector's file, which this run has not written
    args = [a for a in OUTBUF_ARGS if a not in ("--data", "outbuf_delay.dat")]
    out = subprocess.run([sys.executable, SCRIPT, str(outbuf_run)] + args, capture_output=True, text=True)
    assert out.returncode != 0 and "there is no" in out.stderr
    edit(outbuf_run / "outbuf_delay.dat", "3.05 ", "3.o5 ")
    out = subprocess.run([sys.executable, SCRIPT, str(outbuf_run)] + OUTBUF_ARGS, capture_output=True, text=True)
    assert out.returncode != 0 and "not a number" in out.stderr


def test_outbuf_named_device_must_exist(outbuf_run):
    # Magic's extraction names the devices X0-X5: asking for MN1 by name fails rather than prints nothing
    args = OUTBUF_ARGS[:5] + ["mn1"] + OUTBUF_ARGS[6:]
    out = subprocess.run([sys.executable, SCRIPT, str(outbuf_run)] + args, capture_output=True, text=True)
    assert out.returncode != 0 and "MN1" in out.stderr
