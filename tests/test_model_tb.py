import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SRC = [ROOT / "model/auburn_demod_model.sv", ROOT / "model/model_tb.sv"]
# a comparator that flips as soon as env - mean passes a trip, so dout's delay is t0 alone
FAST = {"dt": 20e-9, "k_pd": 0.85, "v_loss": -0.1, "tau1": 20e-9, "t_d": 0.0, "s_fall": 1e12,
        "tau2": 17.5e-6, "t_m": 0.0, "v_tie": 0.0, "c_off": 0.0, "h": 2e-3, "g": 1e12, "q_flip": 1.0}

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    out = tmp_path_factory.mktemp("tb") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(p) for p in SRC], check=True)
    return out


def run(vvp, **args):
    p = subprocess.run(["vvp", "-n", str(vvp)] + [f"+{k}={v}" for k, v in args.items()],
                       capture_output=True, text=True)
    figures = dict((m.group(1), float(m.group(2)))
                   for m in re.finditer(r"^(\w+) = (\S+)$", p.stdout, re.M))
    return p, figures


def link(vvp, t0_rise, t0_fall):
    _, f = run(vvp, **FAST, t0_rise=t0_rise, t0_fall=t0_fall, mode="link", vpk=0.4, depth=0.1)
    return f


# the window opens 1.5 us after each boundary (design review R11)
def test_late_rise_is_wrong_and_early_rise_right(vvp):
    assert link(vvp, 1.35e-6, 0.3e-6)["chip_errors"] == 0
    f = link(vvp, 1.70e-6, 0.3e-6)
    assert f["chip_errors"] > 0
    assert f["delay_rise_us"] > 1.5 > f["delay_fall_us"]


def test_late_fall_is_wrong(vvp):
    f = link(vvp, 0.3e-6, 1.70e-6)
    assert f["chip_errors"] > 0
    assert f["delay_fall_us"] > 1.5 > f["delay_rise_us"]


def test_steps_follow_t0(vvp):
    _, f = run(vvp, **FAST, t0_rise=0.5e-6, t0_fall=0.2e-6, mode="step", cm=0.45)
    assert f["delay_8mv_rise_us"] == pytest.approx(0.5 + 0.02, abs=0.05)
    assert f["delay_8mv_fall_us"] == pytest.approx(0.2 + 0.02, abs=0.05)


def test_missing_parameter_fails(vvp):
    args = {k: v for k, v in FAST.items() if k != "tau2"}
    p, f = run(vvp, **args, t0_rise=0.3e-6, t0_fall=0.3e-6, mode="link", vpk=0.4, depth=0.1)
    assert p.returncode != 0 or "model_tb:" in p.stdout
    assert "chip_errors" not in f
