import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import iso_netlist as iso  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "iso")


def read(name):
    return open(os.path.join(CASE, name)).read()


def built(magic=None, mag=None, nets=("pk", "vdd", "vss")):
    text, _ = iso.build(magic or read("magic.spice"), mag or read("cell.mag"), read("schematic.spice"),
                        list(nets), "cell")
    return text


def device(text, name):
    return [l for l in text.splitlines() if l.split()[0] == name][0].split()


def test_isolbox_from_the_drawn_nbulay():
    # dnwell 3860 x 3196 units of 0.005 um: 19.3 x 15.98 um, ring 0.4 um beyond on each side
    d = device(built(), "XISO")
    assert d[1:5] == ["pk", "vdd", "vss", "isolbox"]
    assert "l=20.100u" in d and "w=16.780u" in d


def test_devices_named_as_the_schematic():
    text = built()
    assert device(text, "XMDET")[1:5] == ["pk", "g", "vdd", "pk"]
    assert device(text, "XMK")[2] == "ks"
    assert device(text, "XCC")[1:3] == ["g", "in"]
    assert device(text, "XCH0") and device(text, "XCH1")


def test_series_bars_joined_with_their_capacitance():
    text = built()
    r = device(text, "XRKS")
    assert sorted(r[1:3]) == ["ks", "vss"] and "l=400.0000u" in r
    assert "R0.R1" not in text
    caps = [l.split() for l in text.splitlines() if l.startswith("Cw")]
    # the inner node's 2 fF to vss sits 100 um from ks on a 400 um chain: 3/4 of it goes to ks
    # (ks to vss 1.5 fF; the quarter on the vss end lands on vss itself), and g's 3.5 fF is kept
    assert {(c[1], c[2]): iso.value(c[3]) * 1e15 for c in caps} == pytest.approx({("ks", "vss"): 1.5, ("g", "vss"): 3.5})


def test_unmatched_device_keeps_a_marked_name():
    magic = read("magic.spice").replace("X6 vss ks g vss sg13_hv_nmos w=0.5u l=20u",
                                        "X6 vss ks g vss sg13_hv_nmos w=0.5u l=10u")
    text = built(magic=magic)
    assert "X6_x" in text and "XMK " not in text


def test_no_nbulay_fails():
    with pytest.raises(iso.NetlistError, match="no nBuLay"):
        built(mag=read("cell.mag").replace("<< dnwell >>", "<< nwell >>"))


def test_two_nbulay_pieces_fail():
    mag = read("cell.mag").replace("rect 100 200 3960 3396", "rect 100 200 1000 3396\nrect 2000 200 3960 3396")
    with pytest.raises(iso.NetlistError, match="not one rectangle"):
        built(mag=mag)


def test_wrong_well_net_fails():
    with pytest.raises(iso.NetlistError, match="body on vdd"):
        built(nets=("vdd", "pk", "vss"))


def test_garbled_size_fails():
    with pytest.raises(iso.NetlistError, match="not a size"):
        built(magic=read("magic.spice").replace("l=0.1m w=0.5u", "l=0.1x w=0.5u"))


def test_port_mismatch_fails():
    with pytest.raises(iso.NetlistError, match="ports"):
        built(magic=read("magic.spice").replace(".subckt cell_flat in pk vdd vss", ".subckt cell_flat pk in vdd vss"))


def test_resistor_body_node_kept_to_ground():
    # a bar's body node with capacitors alone (to vss and to ks) keeps them, held by 1e12 ohm
    magic = read("magic.spice").replace("C1 g vss 3.5f", "C1 g vss 3.5f\nC2 a_200_8658# vss 22f\nC3 ks a_200_8658# 0.1f")
    text = built(magic=magic)
    assert "a_200_8658#" in text.splitlines()[1] and "Rfloat0 a_200_8658# 0 1e12" in text
    caps = [l.split() for l in text.splitlines() if l.startswith("Cw")]
    assert sum(iso.value(c[3]) for c in caps) * 1e15 == pytest.approx(1.5 + 3.5 + 22 + 0.1)
    assert "kept by 1e12 ohm to ground: none" in built()


def macro(names="magic", bars=None):
    text, _ = iso.build(read("macro_magic.spice"), read("cell.mag"), read("macro.spice"),
                        ["pk", "vdd", "vss"], "macro", names, bars)
    return text


def lengths(text, model="rppd"):
    return sorted(iso.value(t.split("=")[1]) * 1e6 for d in text.splitlines() if f" {model} " in d
                  for t in d.split() if t.startswith("l="))


def caps_ff(text):
    return {tuple(l.split()[1:3]): iso.value(l.split()[3]) * 1e15 for l in text.splitlines() if l.startswith("Cw")}


def test_magic_names_kept():
    text, _ = iso.build(read("magic.spice"), read("cell.mag"), read("schematic.spice"), ["pk", "vdd", "vss"], "cell", "magic")
    assert device(text, "X0")[1:5] == ["pk", "g", "vdd", "pk"]
    assert device(text, "X6")[1:5] == ["vss", "ks", "g", "vss"]
    assert "XMDET" not in text and "_x " not in text


def test_hierarchical_schematic_compares_ports_only():
    text = macro()
    assert text.splitlines()[3] == ".subckt macro in pk vdd vss"
    assert device(text, "XISO")[1:4] == ["pk", "vdd", "vss"]


def test_hierarchical_schematic_gives_no_names():
    with pytest.raises(iso.NetlistError, match="no device of the extraction"):
        macro(names="schematic")


def test_bars_at_most_per_device():
    # five bars of 100, 100, 100, 100 and 50 um from pk to m: two, two and one; a2 stays a node
    text = macro(bars=2)
    assert lengths(text) == pytest.approx([50, 200, 200])
    assert caps_ff(text) == pytest.approx({("a2", "vss"): 4.0})


def test_bars_unlimited_joins_the_chain():
    # one 450 um device; a2's 4 fF at 200 um from pk: 250/450 of it to pk, 200/450 to m
    text = macro()
    assert lengths(text) == pytest.approx([450])
    assert caps_ff(text) == pytest.approx({("pk", "vss"): 4.0 * 250 / 450, ("m", "vss"): 4.0 * 200 / 450}, rel=1e-4)


def test_bad_bars_and_names_fail():
    with pytest.raises(iso.NetlistError, match="at most 0 bars"):
        macro(bars=0)
    with pytest.raises(iso.NetlistError, match="schematic or magic"):
        macro(names="layout")
