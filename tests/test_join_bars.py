import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import join_bars as jb  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "join", "extracted.spice")


def joined(text=None, bars=None):
    _, ports, elems = jb.parse(text or open(CASE).read(), "cell")
    devices, caps, floating = jb.join(elems, ports, bars)
    res = sorted((sorted(e[1][:2]), jb.value(e[3]["l"]) * 1e6) for e in devices if e[2] in jb.RES)
    return res, {tuple(c[1]): jb.value(c[3]["value"]) * 1e15 for c in caps}, floating


def test_whole_chain_with_capacitance_by_place():
    res, caps, floating = joined()
    assert res == [(["mean", "pk"], pytest.approx(800))]
    # a sits 1/8 along from pk, b 1/2, c 5/8; the floating body bb keeps its 7 fF
    assert caps == pytest.approx({("pk", "vss"): 7 + 3, ("mean", "vss"): 1 + 5, ("env", "pk"): 1, ("env", "mean"): 1,
                                  ("bb", "vss"): 7})
    assert floating == {"bb"}


def test_two_bars_a_device_keep_the_middle_node():
    res, caps, _ = joined(bars=2)
    assert res == [(["b", "mean"], pytest.approx(400)), (["b", "pk"], pytest.approx(400))]
    # a at 100 of pk..b (400): 3/4 to pk; c at 100 of b..mean: 3/4 to b
    assert caps == pytest.approx({("pk", "vss"): 6, ("b", "vss"): 2 + 6, ("mean", "vss"): 2, ("b", "env"): 2,
                                  ("bb", "vss"): 7})


def test_bar_order_in_the_file_does_not_matter():
    lines = open(CASE).read().splitlines()
    bars = [l for l in lines if l.startswith("X") and "rppd" in l]
    rest = [l for l in lines if l not in bars]
    text = "\n".join(rest[:2] + bars[::-1] + rest[2:]) + "\n"
    assert joined(text) == joined()
    assert joined(text, 2) == joined(bars=2)


def test_different_bodies_are_not_joined():
    res, _, _ = joined(open(CASE).read().replace("X3 b c vss rppd", "X3 b c env rppd"))
    assert len(res) == 3


@pytest.mark.parametrize("damage, match", [
    (("l=300u", "l=3x0u"), "not a size"),
    ((".ends cell", ""), "no .ends"),
    (("C0 a vss 8f", "L0 a vss 1n"), "not expected"),
    (("C0 a vss 8f", "C0 a vss 8,f"), "not a size"),
])
def test_garbled_extraction_fails(damage, match):
    with pytest.raises(jb.NetlistError, match=match):
        joined(open(CASE).read().replace(*damage))


def test_ring_of_bars_fails():
    text = open(CASE).read().replace("X1 pk a vss", "X1 mean a vss").replace("X4 c mean vss", "X4 c a2 vss")
    text = text.replace("X1 mean a", "X1 a2 a")
    with pytest.raises(jb.NetlistError, match="ring"):
        joined(text)


def test_written_netlist_keeps_the_floating_node(tmp_path):
    out = tmp_path / "out.spice"
    assert jb.main([CASE, str(out), "--cell", "cell", "--bars", "2"]) == 0
    text = out.read_text()
    assert "Rfloat0 bb 0 1e12" in text and "4 resistor bars joined into 2 devices" in text
    assert jb.main([str(tmp_path / "none.spice"), str(out), "--cell", "cell"]) == 1
