import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import force_window as fw

NETLIST = """.subckt comparator inp inn out tp tn vss
XM10_h0 h10 tn vss vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XM10_h1 h10 tn vss vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XM20_h0 h20 tp vss vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XM10_0 tp tn vss vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1
.ends
""".splitlines(keepends=True)


def test_only_the_named_fingers_move():
    new = fw.force(NETLIST, [("h10", "tn", 0.012)])
    text = "".join(new)
    assert "XM10_h0 h10 tn_forced0 vss" in text
    assert "XM10_h1 h10 tn_forced0 vss" in text
    assert "XM10_0 tp tn vss" in text
    assert "XM20_h0 h20 tp vss" in text
    # one source, gate = tn + 12 mV, inside the subcircuit
    assert text.count("vforce0 tn_forced0 tn dc 0.012") == 1
    assert text.index("vforce0") < text.index(".ends")


def test_two_shifts_of_opposite_sign_stay_apart():
    new = "".join(fw.force(NETLIST, [("h10", "tn", -0.02), ("h20", "tp", 0.005)]))
    assert "vforce0 tn_forced0 tn dc -0.02" in new
    assert "vforce1 tp_forced1 tp dc 0.005" in new
    assert "XM20_h0 h20 tp_forced1" in new


def test_a_shift_that_finds_nothing_fails():
    with pytest.raises(fw.ForceError):
        fw.force(NETLIST, [("h30", "tn", 0.01)])


def test_garbled_shift_fails():
    with pytest.raises(SystemExit):
        fw.main(["a", "b", "--shift", "h10:tn"])
