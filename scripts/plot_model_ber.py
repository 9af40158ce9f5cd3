#!/usr/bin/env python3
"""Plot of build/model/ber.csv: bit-error rate against depth, one curve a corner and peak."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["corner", "vpk_v", "depth_pct", "bits", "errors", "ber"]
STYLE = {"tt": "C0", "slow": "C1", "fast": "C3"}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_model_ber: {path} missing (make model writes it)")
    with open(path, newline="") as f:
        r = csv.DictReader(f)
        if r.fieldnames != COLUMNS:
            raise SystemExit(f"plot_model_ber: {path} has columns {r.fieldnames}, expected {COLUMNS}")
        rows = []
        for n, row in enumerate(r, start=2):
            try:
                rows.append({"corner": row["corner"], "vpk": float(row["vpk_v"]),
                             "depth": float(row["depth_pct"]), "bits": int(row["bits"]),
                             "errors": int(row["errors"])})
            except (TypeError, ValueError):
                raise SystemExit(f"plot_model_ber: {path}:{n}: garbled row {row}")
    if not rows:
        raise SystemExit(f"plot_model_ber: {path} holds no record")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", nargs="?", default="build/model/ber.csv")
    parser.add_argument("--out", default="doc/model_ber.png")
    parser.add_argument("--run", default="", help="the run that made the CSV, printed under the plot")
    args = parser.parse_args(argv)
    rows = read(args.csv)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for (corner, vpk) in sorted({(r["corner"], r["vpk"]) for r in rows}):
        pts = sorted((r for r in rows if r["corner"] == corner and r["vpk"] == vpk), key=lambda r: r["depth"])
        seen = [r for r in pts if r["errors"] > 0]
        clean = [r for r in pts if r["errors"] == 0]
        ls = "-" if vpk < 1.0 else "--"
        ax.plot([r["depth"] for r in seen], [r["errors"] / r["bits"] for r in seen], ls, marker="o",
                ms=3, color=STYLE.get(corner, "k"), label=f"{corner}, {vpk:g} V peak")
        # no error: the 95% upper bound 3 / bits
        ax.plot([r["depth"] for r in clean], [3.0 / r["bits"] for r in clean], "v", ms=4,
                color=STYLE.get(corner, "k"), mfc="none")
    ax.set_yscale("log")
    ax.set_xlabel("modulation depth (%)")
    ax.set_ylabel("bit-error rate")
    ax.set_title("auburn-demod model: BER against depth, 2 mV rms on env", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.text(0.01, 0.01, f"scripts/plot_model_ber.py {args.csv}; {args.run}\n"
             "open markers: no error, 95% bound 3/bits", fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
