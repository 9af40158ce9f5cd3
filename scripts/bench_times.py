#!/usr/bin/env python3
"""Each bench's CPU and wall time in a sign-off run folder, against its time-out.

Usage: python3 scripts/bench_times.py build/signoff/NAME signoff/NAME.toml
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

DEFAULT_MINUTES = 30        # the sign-off's time-out for a bench that names none
LIMIT_SHARE = 0.6           # no job above 60% of its time-out
CPU_NAMES = ("ngspice_cpu_s", "cpu_s", "ngspice_run_s")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


LOGS = ("run.log", "command.log")   # a deck's run, a command bench's run


def run_time(folder):
    """(wall seconds, CPU seconds or None) of one run folder: from its command file's time to
    the last file written, and the CPU figure that the bench printed in its log (run.log of a
    deck, command.log of a command bench)."""
    folder = Path(folder)
    kind = next((k for k in LOGS if (folder / f"{k}.cmd").is_file()), LOGS[0])
    start = folder / f"{kind}.cmd"
    log = folder / kind
    if not start.is_file() or not log.is_file():
        raise FileNotFoundError(f"{folder}: no {kind}.cmd or {kind}")
    t0 = start.stat().st_mtime
    t1 = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    cpu = None
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in CPU_NAMES:
            cpu = float(m.group(2))
    return t1 - t0, cpu


def timeouts(config):
    """{bench: minutes} from a configuration (its includes are the locked limits, which name no bench)."""
    data = tomllib.loads(Path(config).read_text())
    return {b["name"]: float(b.get("minutes", DEFAULT_MINUTES)) for b in data.get("bench", [])}


def bench_of(folder, root):
    """The bench a run folder belongs to: the folder above it, under spec/ or a fault's folder."""
    return folder.relative_to(root).parts[-2]


def collect(root, config):
    root = Path(root)
    if not root.is_dir():
        raise FileNotFoundError(f"{root}: no run folder")
    limits = timeouts(config)
    rows = {}
    for cmd in sorted(p for k in LOGS for p in root.rglob(f"{k}.cmd")):
        folder = cmd.parent
        bench = bench_of(folder, root)
        if bench not in limits:
            continue
        wall, cpu = run_time(folder)
        r = rows.setdefault(bench, {"runs": 0, "cpu": 0.0, "cpu_runs": 0, "cpu_max": 0.0,
                                    "wall_max": 0.0, "worst": "", "minutes": limits[bench]})
        r["runs"] += 1
        if cpu is not None:
            r["cpu"] += cpu
            r["cpu_runs"] += 1
            r["cpu_max"] = max(r["cpu_max"], cpu)
        if wall >= r["wall_max"]:
            r["wall_max"], r["worst"] = wall, folder.name
    if not rows:
        raise ValueError(f"{root}: no run folder of a bench of {config}")
    return rows


def table(rows):
    out = ["| bench | runs | CPU s (sum) | CPU s (longest run) | wall s (longest run) | time-out min | longest / time-out |",
           "|---|---|---|---|---|---|---|"]
    over = []
    for bench in sorted(rows, key=lambda b: -rows[b]["cpu"]):
        r = rows[bench]
        share = r["wall_max"] / (60 * r["minutes"])
        cpu = f"{r['cpu']:.0f}" if r["cpu_runs"] == r["runs"] else \
            (f"{r['cpu']:.0f} ({r['cpu_runs']} of {r['runs']} runs)" if r["cpu_runs"] else "not printed")
        cmax = f"{r['cpu_max']:.0f}" if r["cpu_runs"] else "-"
        out.append(f"| {bench} | {r['runs']} | {cpu} | {cmax} | {r['wall_max']:.0f} ({r['worst']}) "
                   f"| {r['minutes']:g} | {100 * share:.0f}% |")
        if share > LIMIT_SHARE:
            over.append(f"{bench} {r['worst']}: {r['wall_max']:.0f} s, {100 * share:.0f}% of {r['minutes']:g} min")
    total = sum(r["cpu"] for r in rows.values())
    out.append(f"\nCPU printed by the benches: {total:.0f} s in all")
    out.append("over 60% of the time-out: " + ("; ".join(over) if over else "none"))
    return "\n".join(out)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("run")
    p.add_argument("config")
    args = p.parse_args(argv)
    try:
        print(table(collect(args.run, args.config)))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
