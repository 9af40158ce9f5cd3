"""Known-answer tests of the datasheet writer (scripts/datasheet.py)."""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet as ds  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
ROOT = os.path.join(os.path.dirname(__file__), "..")


def case(name):
    return os.path.join(CASES, name)


def write_lines(path, lines):
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def reordered(tmp_path, reverse):
    lines = open(case("values.csv")).read().splitlines()
    body = lines[1:][::-1] if reverse else lines[1:]
    path = tmp_path / f"values_{int(reverse)}.csv"
    write_lines(path, [lines[0]] + body)
    return str(path)


# ---- values.csv: min, typical, max in both orders
@pytest.mark.parametrize("reverse", [False, True])
def test_min_typ_max_in_both_orders(tmp_path, reverse):
    s = ds.summarise(ds.read_values(reordered(tmp_path, reverse)))
    d = s["delay"]
    assert (d["min"], d["max"]) == (0.73, 1.09)
    assert d["typ"] == pytest.approx((1.02 + 0.74) / 2)     # median of the tt values only
    assert d["count"] == 6 and d["corners"] == ["tt", "slow", "fast"]
    c = s["window_centre"]
    assert (c["min"], c["max"]) == (-1.5, 0.4)              # a sign slip would swap these
    assert c["typ"] == pytest.approx(-0.55)
    f = s["env_fall_slew"]
    assert (f["min"], f["typ"], f["max"]) == (0.212, 0.226, 0.243)


def test_two_values_either_order(tmp_path):
    for body in (["r,tt,1,V,schematic", "r,slow,2,V,schematic"],
                 ["r,slow,2,V,schematic", "r,tt,1,V,schematic"]):
        path = tmp_path / "v.csv"
        write_lines(path, ["row,where,value,unit,netlist"] + body)
        r = ds.summarise(ds.read_values(str(path)))["r"]
        assert (r["min"], r["typ"], r["max"]) == (1, 1, 2)


def test_where_is_parsed():
    assert ds.parse_where("tt") == ("tt", None, {})
    assert ds.parse_where("fast sample 12") == ("fast", 12, {})
    assert ds.parse_where("slow depth=0.1 vpk=0.4") == ("slow", None, {"depth": 0.1, "vpk": 0.4})
    assert ds.parse_where("tt vpk=1.2 sample 3") == ("tt", 3, {"vpk": 1.2})
    with pytest.raises(ds.SheetError):
        ds.parse_where("slow vpk")
    with pytest.raises(ds.SheetError):
        ds.parse_where("slow vpk=low")
    with pytest.raises(ds.SheetError):
        ds.parse_where("tt sample x")


# ---- missing or garbled inputs fail
def test_missing_values_fail(tmp_path):
    with pytest.raises(ds.SheetError, match="missing"):
        ds.read_values(str(tmp_path / "values.csv"))


@pytest.mark.parametrize("lines", [
    [],
    ["row,where,value,unit"],
    ["row,where,value,unit,netlist"],
    ["row,where,value,unit,netlist", "delay,tt,fast,us,schematic"],
    ["row,where,value,unit,netlist", "delay,tt,nan,us,schematic"],
    ["row,where,value,unit,netlist", "delay,tt,1.0,us"],
    ["row,where,value,unit,netlist", ",tt,1.0,us,schematic"],
])
def test_garbled_values_fail(tmp_path, lines):
    path = tmp_path / "values.csv"
    write_lines(path, lines)
    with pytest.raises(ds.SheetError):
        ds.read_values(str(path))


def test_two_units_in_one_row_fail(tmp_path):
    path = tmp_path / "values.csv"
    write_lines(path, ["row,where,value,unit,netlist", "r,tt,1,mV,schematic", "r,slow,1,V,schematic"])
    with pytest.raises(ds.SheetError, match="units"):
        ds.summarise(ds.read_values(str(path)))


def test_table_is_read_with_escaped_bars(tmp_path):
    t = ds.read_table(case("table.md"))
    assert t["fall slew | at 1.2 V peak"]["limit"] == "at least 0.2"
    assert t["delay, worst edge"]["status"] == "met on the schematic"
    path = tmp_path / "table.md"
    write_lines(path, open(case("table.md")).read().splitlines()[:2] + ["| only | three | cells |"])
    with pytest.raises(ds.SheetError, match="garbled"):
        ds.read_table(str(path))
    with pytest.raises(ds.SheetError, match="missing"):
        ds.read_table(str(tmp_path / "none.md"))


# ---- the model's bit-error records
def test_ber_read_and_absent(tmp_path):
    recs = ds.read_ber(case("ber.csv"))
    assert len(recs) == 5 and recs[1]["errors"] == 4 and recs[1]["ber"] == 0.004
    assert ds.read_ber(str(tmp_path / "ber.csv")) is None


@pytest.mark.parametrize("row", ["tt,0.4,5,1000,4,0.04", "tt,0.4,5,1000,2000,2",
                                 "tt,0.4,5,0,0,0", "tt,0.4,five,1000,4,0.004", "tt,0.4,5,1000,4"])
def test_garbled_ber_fails(tmp_path, row):
    path = tmp_path / "ber.csv"
    write_lines(path, ["corner,vpk_v,depth_pct,bits,errors,ber", row])
    with pytest.raises(ds.SheetError):
        ds.read_ber(str(path))


# ---- a whole sheet from a hand-made run folder
def link_files(folder, n=400):
    """A short link record (dout follows the carrier factor) and its pattern file."""
    os.makedirs(folder)
    rows = ["time v(mod) v(dout) i(vdd) v(xdut.env) v(xdut.mean) v(done) v(vddl)"]
    for i in range(n):
        t = i * 0.25e-6
        mod = 1.0 if int(t / 5e-6) % 2 == 0 or t < 30e-6 else 0.9
        rows.append(f"{t:.6e} {mod} {1.2 if mod == 1 else 0} -9e-6 {0.4 * mod:.4f} 0.38 1.2 1.2")
    write_lines(os.path.join(folder, "link.dat"), rows)
    write_lines(os.path.join(folder, "link_pattern.txt"),
                ["t0_us 30", "tchip_us 5", "preamble_chips 4", "chips HLHLHLHLHLHLHL"])


def make_run(tmp_path):
    run = tmp_path / "run"
    os.makedirs(run / "spec")
    shutil.copy(case("values.csv"), run / "spec" / "values.csv")
    shutil.copy(case("table.md"), run / "spec" / "table.md")
    shutil.copy(case("run.txt"), run / "run.txt")
    link_files(str(run / "spec" / "link" / "slow_depth_0.1_vpk_0.4"))
    link_files(str(run / "spec" / "link" / "slow_depth_0.1_vpk_1.2"))
    link_files(str(run / "spec" / "link" / "slow_depth_0.1_vpk_0.4_sample_3"))
    write_lines(run / "spec" / "link" / "slow_depth_0.1_vpk_0.4" / "cells.spice",
                ["* The cells of bench link", "* comparator, extracted by Magic", ".subckt comparator a b",
                 ".ends", "* sg13g2_buf_1", "* peakdet", "* trimdac, extracted by Magic", "* lpf"])
    write_lines(run / "spec" / "link" / "slow_depth_0.1_vpk_1.2" / "cells.spice",
                ["* The cells of bench link", "* lpf, extracted by the project", "* lpf"])
    figs = tmp_path / "doc"
    os.makedirs(figs)
    for cell in ds.DRAWN:
        shutil.copy(os.path.join(ROOT, "doc", f"{cell}_layout.png"), figs)
    # any PNG stands for the macro's picture here
    shutil.copy(os.path.join(ROOT, "doc", "outbuf_layout.png"), figs / "auburn_demod_layout.png")
    return run, figs


def sheet_args(run, figs, ber):
    return [str(run), "--config", case("config.toml"), "--macro",
            os.path.join(ROOT, "spice", "auburn_demod.spice"), "--ber", ber,
            "--out", str(figs / "datasheet.md"), "--figures", str(figs), "--layouts", str(figs),
            "--soa", str(figs / "soa-sweep.log"), "--blocks", str(figs / "blocks"),
            "--lef", str(figs / "none.lef"), "--macro-run", str(figs / "no_macro_run")]


def test_sheet_from_a_run(tmp_path):
    run, figs = make_run(tmp_path)
    assert ds.find_link(str(run)).endswith("slow_depth_0.1_vpk_0.4")
    assert ds.main(sheet_args(run, figs, case("ber.csv"))) == 0
    text = (figs / "datasheet.md").read_text()
    assert "commit 0123abc" in text and "SIGNOFF OPEN" in text
    assert "| delay | 0.73 | 0.88 | 1.09 | us | at most 1.5 | 6 at tt, slow, fast |" in text
    assert "| env_fall_slew | 0.212 | 0.226 | 0.243 | V/us | at least 0.2 |" in text
    # lpf extracted in one run (a project's netlist), peakdet in none
    assert "| extracted comparator, lpf, trimdac; schematic peakdet | met |" in text
    assert "(2 at tt, 2 at slow)" in text
    assert "model_depth_gap: model against transistors" in text      # a row with no value
    for png in ("datasheet_link.png", "datasheet_ber.png", "datasheet_mismatch.png"):
        assert (figs / png).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sheet_says_when_the_model_csv_is_absent(tmp_path):
    run, figs = make_run(tmp_path)
    assert ds.main(sheet_args(run, figs, str(tmp_path / "none.csv"))) == 0
    text = (figs / "datasheet.md").read_text()
    assert "was absent when the sheet was made" in text
    assert not (figs / "datasheet_ber.png").exists()


@pytest.mark.parametrize("damage", ["stamp", "values", "link", "stamp_field", "unknown_row"])
def test_sheet_fails_on_a_damaged_run(tmp_path, damage):
    run, figs = make_run(tmp_path)
    if damage == "stamp":
        os.remove(run / "run.txt")
    elif damage == "values":
        os.remove(run / "spec" / "values.csv")
    elif damage == "link":
        shutil.rmtree(run / "spec" / "link" / "slow_depth_0.1_vpk_0.4")
    elif damage == "stamp_field":
        write_lines(run / "run.txt", ["command: signoff run x", "date: today", "verdict: PASS"])
    else:
        with open(run / "spec" / "values.csv", "a") as f:
            f.write("no_such_row,tt,1,V,schematic\n")
    assert ds.main(sheet_args(run, figs, case("ber.csv"))) == 1
    assert not (figs / "datasheet.md").exists()


SWEEP = ["soa_peakdet tt ramp=0.1: ngspice_cpu_s=50.1, soa_max_v=3.61, vpk_max_soa_v=1.9031, mdet_vgs_v=1.7",
         "soa_peakdet slow ramp=0.1: ngspice_cpu_s=60.2, soa_max_v=3.61, vpk_max_soa_v=2.4712",
         "soa_peakdet fast ramp=0.1: ngspice_cpu_s=48.0, soa_max_v=3.61, vpk_max_soa_v=1.9102"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_input_peak_is_the_least_corner(tmp_path, order):
    run, figs = make_run(tmp_path)
    write_lines(figs / "soa-sweep.log", ["make ..."] + SWEEP[::order])
    assert ds.main(sheet_args(run, figs, case("ber.csv"))) == 0
    text = (figs / "datasheet.md").read_text()
    assert "than 3.6 V across any two terminals: 1.90 V (at tt; 1.90 V at tt, 2.47 V at slow, 1.91 V at fast)" in text


def test_sheet_says_when_the_sweep_is_absent_and_fails_when_garbled(tmp_path):
    run, figs = make_run(tmp_path)
    assert ds.main(sheet_args(run, figs, case("ber.csv"))) == 0
    assert "was absent when the sheet was made" in (figs / "datasheet.md").read_text()
    write_lines(figs / "soa-sweep.log", ["soa_peakdet tt ramp=0.1: soa_max_v=3.61"])
    assert ds.main(sheet_args(run, figs, case("ber.csv"))) == 1
    write_lines(figs / "soa-sweep.log", ["soa_peakdet tt ramp=0.1: vpk_max_soa_v=1.9x"])
    assert ds.main(sheet_args(run, figs, case("ber.csv"))) == 1


def test_block_areas_from_their_reports(tmp_path):
    run, figs = make_run(tmp_path)
    os.makedirs(figs / "blocks" / "lpf")
    (figs / "blocks" / "lpf" / "report.json").write_text(
        '{"verdict": "SIGNOFF PASS lpf", "figures": {"lpf.area_um2": 11603.6}}')
    assert ds.main(sheet_args(run, figs, case("ber.csv"))) == 0
    text = (figs / "datasheet.md").read_text()
    assert "| lpf | 11604 | SIGNOFF PASS lpf |" in text
    assert "none for peakdet, comparator, trimdac, outbuf" in text
    (figs / "blocks" / "lpf" / "report.json").write_text('{"verdict": "x", "figures": {}}')
    assert ds.main(sheet_args(run, figs, case("ber.csv"))) == 1


# ---- the macro: its LEF's port positions and its own sign-off run
def test_lef_ports_from_the_lower_left_corner(tmp_path):
    w, h, pins = ds.read_lef(case("macro.lef"))
    assert (w, h) == (400.0, 200.0)
    by = {p[0]: p for p in pins}
    # ORIGIN 10 5 shifts every shape; the point where the shape nearest the boundary meets it
    assert by["rf_in"][2:] == ("Metal5", 0.0, 101.0, "west")
    assert by["dout"][1:] == ("output", "Metal3", 400.0, 50.5, "east")
    assert by["ibias"][3:] == (160.5, 0.0, "south")
    # dout's metal4 shape lies 10 um from the west and 5 um from the south edge, its metal3 one on
    # the east edge: the nearer one counts, whichever comes first
    text = open(case("macro.lef")).read()
    m3 = "      LAYER Metal3 ;\n        RECT 388.000 45.000 390.000 46.000 ;\n"
    m4 = "      LAYER Metal4 ;\n        RECT 0.000 0.000 1.000 1.000 ;\n"
    assert m3 + m4 in text
    path = tmp_path / "m.lef"
    path.write_text(text.replace(m3 + m4, m4 + m3))
    dout = {p[0]: p for p in ds.read_lef(str(path))[2]}["dout"]
    assert dout[2:] == ("Metal3", 400.0, 50.5, "east")
    assert ds.read_lef(str(tmp_path / "none.lef")) is None


@pytest.mark.parametrize("cut", ["SIZE", "RECT -10.000 95.000"])
def test_garbled_lef_fails(tmp_path, cut):
    text = "\n".join(l for l in open(case("macro.lef")).read().splitlines() if cut not in l)
    path = tmp_path / "m.lef"
    path.write_text(text)
    with pytest.raises(ds.SheetError):
        ds.read_lef(str(path))


def test_macro_run_read_and_damaged(tmp_path):
    m = ds.read_macro_run(case("macro_run"))
    assert m["area"] == 81234.5 and m["delay"] == {"tt": 0.81, "slow": 1.02}
    assert m["kick"] == {"tt": 0.45, "slow": 1.5}
    assert ds.read_macro_run(str(tmp_path / "none")) is None
    run = tmp_path / "run"
    shutil.copytree(case("macro_run"), run)
    os.remove(run / "spec" / "macro_step" / "slow_depth_0.1_vpk_0.4" / "run.log")
    with pytest.raises(ds.SheetError, match="kick_mv"):
        ds.read_macro_run(str(run))
    shutil.copytree(case("macro_run"), tmp_path / "run2")
    (tmp_path / "run2" / "report.json").write_text('{"figures": {}}')
    with pytest.raises(ds.SheetError, match="area"):
        ds.read_macro_run(str(tmp_path / "run2"))


def test_sheet_gives_the_macro(tmp_path):
    run, figs = make_run(tmp_path)
    args = sheet_args(run, figs, case("ber.csv"))
    args[args.index("--lef") + 1] = case("macro.lef")
    args[args.index("--macro-run") + 1] = case("macro_run")
    assert ds.main(args) == 0
    text = (figs / "datasheet.md").read_text()
    assert "area 81234 um2" in text and "commit 0456def" in text
    assert "| slow | 1.020 | 1.500 |" in text and "| tt | 0.810 | 0.450 |" in text
    assert "`SIGNOFF OPEN auburn_demod_macro (not signed off)`" in text
    assert "| rf_in | input | Metal5 | 0.00 | 101.00 | west |" in text
    assert "the macro is 400.00 x 200.00 um" in text
