import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wire_caps  # noqa: E402
from join_bars import NetlistError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "wires")


def read(name):
    return open(os.path.join(CASES, name)).read()


def run(macro=None, top=None, blocks=None):
    blocks = blocks or {"xa": read("blka.spice"), "xb": read("blkb.spice")}
    return wire_caps.residual(macro or read("macro.spice"), top or read("top.spice"), blocks, cell="mac")


def test_known_answer():
    ports, inner, wires, dropped = run()
    assert ports == ["in", "out", "vdd", "vss"] and inner == ["mid"]
    f = {k: round(c * 1e15, 3) for k, c in wires.items()}
    # stripe 4 fF plus 0.5 fF over block a's inner node, to vss; supplies left out
    assert f == {("mid", "vss"): 4.5, ("in", "mid"): 0.2, ("mid", "out"): 0.3}
    assert dropped == pytest.approx(0.4e-15)


def test_block_ports_in_their_order():
    # block b's ports swapped on its line: mid would lose 1 fF instead of 2 fF
    top = read("top.spice").replace("xb mid out", "xb out mid")
    _, _, wires, _ = run(top=top)
    assert round(wires[("mid", "vss")] * 1e15, 3) == 5.5


def test_include_names_its_generator():
    ports, inner, wires, dropped = run()
    text = wire_caps.write(ports, inner, wires, dropped, "tests/cases/wires/macro.spice")
    assert text.splitlines()[0].startswith("* auburn_demod's wiring") and "wire_caps.py" in text
    assert ".subckt auburn_demod_wires in out vdd vss mid" in text
    assert "cw0 in mid 0.20f" in text and "cw2 mid vss 4.50f" in text


def test_missing_block_fails():
    with pytest.raises(NetlistError):
        run(blocks={"xa": read("blka.spice")})


def test_level_above_with_a_capacitor_fails():
    top = read("top.spice").replace(".ends mac", "cw mid vss 5f\n.ends mac")
    with pytest.raises(NetlistError):
        run(top=top)


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        run(macro=read("macro.spice").replace("9f", "nine"))


def test_command_line_fails_on_missing_file(tmp_path):
    out = tmp_path / "w.spice"
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "scripts", "wire_caps.py"),
                        str(tmp_path / "none.spice"), os.path.join(CASES, "top.spice"), str(out),
                        "--block", "xa=" + os.path.join(CASES, "blka.spice")], capture_output=True, text=True)
    assert r.returncode != 0 and not out.exists()


def test_benches_connect_the_include_to_xdut():
    root = os.path.join(os.path.dirname(__file__), "..")
    ports, inner, _ = wire_caps.top_level(open(os.path.join(root, "spice", "auburn_demod.spice")).read(),
                                          "auburn_demod")
    head = [l for l in open(os.path.join(root, "spice", "auburn_demod_wires.spice"))
            if l.startswith(".subckt")]
    assert head and head[0].split()[2:] == ports + inner
    want = ["0" if p == "vss" else p for p in ports] + ["xdut." + n for n in inner] + ["auburn_demod_wires"]
    lines = []
    for deck in ("link.sp", "calib.sp"):
        lines += [l.split() for l in open(os.path.join(root, "benches", deck)) if l.startswith("xwires ")]
    sys.path.insert(0, os.path.join(root, "scripts"))
    import model_bench
    lines.append(model_bench.WIRES.split())
    assert len(lines) == 3
    for t in lines:
        assert t[1:] == want
