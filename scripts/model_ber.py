#!/usr/bin/env python3
"""Bit-error rate against depth on the real-number model, with each corner's parameters from its model bench run."""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

CORNERS = ("tt", "slow", "fast")
VPKS = (0.4, 1.2)
NOISE = 2e-3               # V rms on env, as the model_ber_5pct row
DEPTH_STEP = 0.5           # pp
DEPTH_MAX = 15.0           # pp
BITS = 10000               # an error-free record bounds the rate below 3e-4 (95%)
MAX_ERRORS = 100           # a record stops at this many bit errors
CLEAN_RECORDS = 2          # a curve ends after this many error-free records in a row
COLUMNS = ["corner", "vpk_v", "depth_pct", "bits", "errors", "ber"]


class BerError(Exception):
    """A missing or garbled parameter file, or a model run that failed."""


def read_params(path):
    """model_params.txt of a model bench run: lines `vpk name value` -> {vpk: {name: value}}."""
    path = Path(path)
    if not path.is_file():
        raise BerError(f"{path} missing: run the model bench at that corner first")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3:
            raise BerError(f"{path}:{n}: expected `vpk name value`, got {line!r}")
        try:
            vpk, value = float(parts[0]), float(parts[2])
        except ValueError:
            raise BerError(f"{path}:{n}: not a number in {line!r}") from None
        out.setdefault(vpk, {})[parts[1]] = value
    need = {"dt", "k_pd", "v_loss", "tau1", "t_d", "s_fall", "tau2", "t_m", "v_tie", "c_off", "h", "g", "q_flip",
            "t0_rise", "t0_fall", "noise_step"}
    for vpk in VPKS:
        missing = need - set(out.get(vpk, {}))
        if missing:
            raise BerError(f"{path}: no {', '.join(sorted(missing))} at {vpk} V peak")
    return out


def record(vvp, params, vpk, depth_pct, seed):
    """One bit-error record; returns (bits, errors)."""
    args = {**params, "mode": "ber", "vpk": vpk, "depth": depth_pct / 100, "bits": BITS,
            "noise": NOISE, "seed": seed, "noise_seed": seed, "max_errors": MAX_ERRORS}
    proc = subprocess.run(["vvp", "-n", str(vvp)] + [f"+{k}={v}" for k, v in args.items()],
                          capture_output=True, text=True)
    if proc.returncode != 0 or "model_tb:" in proc.stdout:
        raise BerError(f"model run failed at {vpk} V, {depth_pct}%: {proc.stdout.strip()} {proc.stderr.strip()}")
    try:
        f = model_bench.read_figures(proc.stdout, ["bits", "bit_errors"])
    except model_bench.BenchError as error:
        raise BerError(str(error)) from None
    if f["bits"] <= 0:
        raise BerError(f"no bit scored at {vpk} V, {depth_pct}%")
    return int(f["bits"]), int(f["bit_errors"])


def curve(vvp, corner, params, vpk):
    """Depths from DEPTH_STEP up, until CLEAN_RECORDS error-free records in a row."""
    rows, clean, k = [], 0, 1
    while clean < CLEAN_RECORDS and k * DEPTH_STEP <= DEPTH_MAX:
        depth = round(k * DEPTH_STEP, 3)
        bits, errors = record(vvp, params, vpk, depth, seed=k)
        rows.append({"corner": corner, "vpk_v": vpk, "depth_pct": depth, "bits": bits,
                     "errors": errors, "ber": errors / bits})
        clean = clean + 1 if errors == 0 else 0
        k += 1
    if clean < CLEAN_RECORDS:
        raise BerError(f"{corner}, {vpk} V: errors up to {DEPTH_MAX}% depth")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the model_params runs (its spec/model_params/CORNER/model_params.txt)")
    parser.add_argument("--out", default="build/model/ber.csv")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    vvp = out.parent / "model_tb.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(p) for p in model_bench.MODEL_SRC],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        print(f"model_ber: iverilog failed: {proc.stderr.strip()}", file=sys.stderr)
        return 1
    try:
        params = {c: read_params(Path(args.runs) / "spec/model_params" / c / "model_params.txt") for c in CORNERS}
        jobs = [(c, v) for c in CORNERS for v in VPKS]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            curves = list(pool.map(lambda cv: curve(vvp, cv[0], params[cv[0]][cv[1]], cv[1]), jobs))
    except BerError as error:
        print(f"model_ber: {error}", file=sys.stderr)
        return 1
    with open(out, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLUMNS)
        w.writeheader()
        for rows in curves:
            for r in rows:
                w.writerow({**r, "ber": f"{r['ber']:.6g}"})
    print(f"wrote {out}: {sum(len(r) for r in curves)} records")
    return 0


if __name__ == "__main__":
    sys.exit(main())
