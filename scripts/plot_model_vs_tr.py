#!/usr/bin/env python3
"""Plot of the model against the transistors on one short link record of a model bench run."""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as mb  # noqa: E402
import model_ber  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder (model_params.txt, link_*.txt)")
    parser.add_argument("--depth", type=float, required=True, help="depth in %% of a transistor record")
    parser.add_argument("--out", default="doc/model_vs_transistors.png")
    parser.add_argument("--label", default="", help="the run, printed under the plot")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        params = model_ber.read_params(run / "model_params.txt")[mb.VPK_GAP]
        record = run / (f"link_{args.depth:.3f}".replace(".", "p") + ".txt")
        t, dout, env, mean, vddl = mb.waves(record, ["v(dout)", "v(xdut.env)", "v(xdut.mean)", "v(vddl)"])
    except (model_ber.BerError, mb.BenchError) as error:
        raise SystemExit(f"plot_model_vs_tr: {error}")
    out = Path(args.out)
    build = Path("build/model")
    build.mkdir(parents=True, exist_ok=True)
    vvp = build / "model_tb.vvp"
    if subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(p) for p in mb.MODEL_SRC]).returncode:
        raise SystemExit("plot_model_vs_tr: iverilog failed")
    trace = build / "model_vs_tr_trace.txt"
    rec = {**params, "mode": "link", "vpk": mb.VPK_GAP, "depth": args.depth / 100, "bits": 16,
           "trace": trace}
    proc = subprocess.run(["vvp", "-n", str(vvp)] + [f"+{k}={v}" for k, v in rec.items()],
                          capture_output=True, text=True)
    if proc.returncode or "model_tb:" in proc.stdout or not trace.is_file():
        raise SystemExit(f"plot_model_vs_tr: model run failed: {proc.stdout} {proc.stderr}")
    rows = [line.split() for line in trace.read_text().splitlines() if line.strip()]
    tm = [float(r[0]) * 1e6 for r in rows]
    dm = [(float(r[2]) - float(r[3])) * 1e3 for r in rows]
    om = [float(r[4]) for r in rows]
    tt = [x * 1e6 + mb.T_S * 1e6 for x in t]
    dt = [(e - m) * 1e3 for e, m in zip(env, mean)]
    ot = [d / v for d, v in zip(dout, vddl)]
    lo = params["c_off"] - params["h"] / 2
    hi = params["c_off"] + params["h"] / 2

    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, gridspec_kw={"height_ratios": [1, 1]})
    for ax, (t1, t2) in zip(axes, [(mb.T_S * 1e6, tt[-1]), (192.0, 202.0)]):
        ax.plot(tt, dt, color="C0", lw=0.8, label="env - mean, transistors")
        ax.plot(tm, dm, color="C1", lw=0.8, ls="--", label="env - mean, model")
        ax.plot(tt, [12 * o - 14 for o in ot], color="C0", lw=0.8)
        ax.plot(tm, [12 * o - 14 for o in om], color="C1", lw=0.8, ls="--")
        for trip in (lo, hi):
            ax.axhline(trip * 1e3, color="k", lw=0.4)
        ax.set_xlim(t1, t2)
        ax.set_ylim(-16, 16)
        ax.set_ylabel("mV (dout: -14 / -2)")
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("time in the link record (us)")
    axes[0].set_title(f"model against transistors, 0.4 V peak, {args.depth:g}% depth, tt", fontsize=10)
    fig.text(0.01, 0.01, f"scripts/plot_model_vs_tr.py {args.run} --depth {args.depth:g}\n{args.label}",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
