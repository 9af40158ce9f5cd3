import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_ber as mber  # noqa: E402

NAMES = ["dt", "k_pd", "v_loss", "tau1", "t_d", "s_fall", "tau2", "t_m", "v_tie", "c_off", "h", "g",
         "q_flip", "t0_rise", "t0_fall", "noise_step"]


def write(tmp_path, lines):
    p = tmp_path / "model_params.txt"
    p.write_text("\n".join(lines) + "\n")
    return p


def full():
    return [f"{v} {n} {k + 1}.5e-3" for v in (0.4, 1.2) for k, n in enumerate(NAMES)]


def test_reads_both_peaks(tmp_path):
    p = mber.read_params(write(tmp_path, full()))
    assert p[0.4]["k_pd"] == pytest.approx(2.5e-3)
    assert p[1.2]["noise_step"] == pytest.approx(16.5e-3)


@pytest.mark.parametrize("bad", [
    lambda l: l[:-1],                                   # a parameter missing at 1.2 V
    lambda l: l + ["0.4 g"],                            # a short line
    lambda l: l + ["0.4 g x"],                          # not a number
    lambda l: [x for x in l if not x.startswith("0.4 ")],   # no 0.4 V peak
])
def test_rejects_missing_or_garbled(tmp_path, bad):
    with pytest.raises(mber.BerError):
        mber.read_params(write(tmp_path, bad(full())))


def test_missing_file(tmp_path):
    with pytest.raises(mber.BerError):
        mber.read_params(tmp_path / "none.txt")
