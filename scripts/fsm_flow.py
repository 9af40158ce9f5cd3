#!/usr/bin/env python3
"""cal_fsm through the stock ORFS flow on ihp-sg13g2: violations and worst slack."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STA = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")
THREADS = 2


class FlowError(Exception):
    pass


def lyrdb_markers(path):
    """Markers in a KLayout report database (each item counts its multiplicity)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no DRC report {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise FlowError(f"DRC report {path} unreadable: {e}") from e
    cats = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or cats is None or items is None:
        raise FlowError(f"DRC report {path} has no categories or items")
    if len(cats) == 0:
        raise FlowError(f"DRC report {path} lists no rules: the deck did not run")
    n = 0
    for item in items.findall("item"):
        mult = item.findtext("multiplicity")
        n += int(mult) if mult and mult.strip().isdigit() else 1
    return n


def metric(path, key):
    """One integer metric from an ORFS step's json."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise FlowError(f"metrics {path} unreadable: {e}") from e
    if key not in data:
        raise FlowError(f"metrics {path} lack {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value):
        raise FlowError(f"metrics {path}: {key} is not a count: {value!r}")
    return int(value)


def metric_float(path, key):
    """One number from an ORFS step's json."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics {path}")
    try:
        value = json.loads(path.read_text()).get(key)
    except json.JSONDecodeError as e:
        raise FlowError(f"metrics {path} unreadable: {e}") from e
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metrics {path}: no number under {key}")
    return float(value)


SLACK_RE = re.compile(r"^slack (\S+) setup (\S+) hold (\S+)$")


def parse_slack(text):
    """{corner: (setup_ns, hold_ns)} from the lines of flow/sta.tcl; every corner once."""
    found = {}
    for line in text.splitlines():
        m = SLACK_RE.match(line.strip())
        if not m:
            continue
        corner = m.group(1)
        try:
            setup, hold = float(m.group(2)), float(m.group(3))
        except ValueError as e:
            raise FlowError(f"unparsed slack line: {line.strip()}") from e
        if setup != setup or hold != hold or abs(setup) > 1e6 or abs(hold) > 1e6:
            raise FlowError(f"slack not a finite number: {line.strip()}")
        if corner in found:
            raise FlowError(f"corner {corner} reported twice")
        found[corner] = (setup, hold)
    missing = [c for c in CORNERS if c not in found]
    if missing:
        raise FlowError(f"no slack for corner(s) {', '.join(missing)}")
    return found


def worst(slacks):
    """Worst setup and worst hold over the corners."""
    return (min(s for s, _ in slacks.values()), min(h for _, h in slacks.values()))


def check_derate(sdc):
    """The final SDC keeps the 5% derate, early and late."""
    text = Path(sdc).read_text() if Path(sdc).is_file() else ""
    if not re.search(r"set_timing_derate\s+-early\s+0\.95", text) or \
       not re.search(r"set_timing_derate\s+-late\s+1\.05", text):
        raise FlowError(f"{sdc} lacks the 5% derate")


def run(cmd, log, env):
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"{cmd[0]} failed ({rc}), log {log}:\n" + "\n".join(tail))
    return Path(log).read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    drc_py = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not drc_py.is_file():
        raise FlowError(f"no kit DRC at {drc_py}")

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "fsm_flow").resolve() / "orfs"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    sub = "ihp-sg13g2/cal_fsm/base"
    results, logs = out / "results" / sub, out / "logs" / sub

    # synthesis to filled, routed GDS
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}",
         f"NUM_CORES={THREADS}", "finish"], out / "flow.log", env)
    gds = results / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"the flow wrote no {gds}")

    # kit DRC, main and extra rules; density left to the chip
    drc_dir = out / "drc"
    run(["python3", str(drc_py), f"--path={gds}", "--topcell=cal_fsm", f"--run_dir={drc_dir}",
         "--mp=1", "--no_density"], out / "drc.log", env)
    reports = sorted(drc_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"expected one DRC report in {drc_dir}, found {len(reports)}")
    drc = lyrdb_markers(reports[0])

    route = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    area = metric_float(logs / "6_report.json", "finish__design__instance__area__stdcell")
    drv = sum(metric(logs / "6_report.json", f"finish__timing__drv__{k}")
              for k in ("max_slew", "max_cap", "max_fanout"))

    # slack at both corners, 5% derate
    check_derate(results / "6_final.sdc")
    sta_env = dict(env, FSM_RESULTS=str(results))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(STA)],
               out / "sta.log", sta_env)
    slacks = parse_slack(text)
    setup, hold = worst(slacks)

    print(f"route_drc_markers = {route}")
    print(f"drc_markers = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {route + drc + antenna}")
    print(f"drv_violations = {drv}")
    for c in CORNERS:
        print(f"setup_slack_{c}_ns = {slacks[c][0]:.4f}")
        print(f"hold_slack_{c}_ns = {slacks[c][1]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cell_area_um2 = {area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"fsm_flow: {e}", file=sys.stderr)
        sys.exit(1)
