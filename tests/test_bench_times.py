import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402

CONFIG = """
[[bench]]
name = "link"
deck = "benches/link.sp"
minutes = 30

[[bench]]
name = "peakdet"
deck = "benches/peakdet.sp"

[[bench]]
name = "trim"
command = "python3 scripts/trim_bench.py"
minutes = 10
"""


def make_run(root, bench, run, start, end, cpu=None, name="ngspice_cpu_s", log="run.log"):
    d = root / "spec" / bench / run
    d.mkdir(parents=True)
    (d / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (d / log).write_text("x = 1\n" + (f"{name} = {cpu}\n" if cpu is not None else ""))
    os.utime(d / f"{log}.cmd", (start, start))
    os.utime(d / log, (end, end))
    return d


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "cfg.toml"
    path.write_text(CONFIG)
    return path


def test_longest_run_and_cpu_sum(tmp_path, config):
    root = tmp_path / "run"
    make_run(root, "link", "tt_a", 1000, 1600, 590.0)
    make_run(root, "link", "slow_a", 1000, 2200, 1180.5)
    make_run(root, "peakdet", "tt", 1000, 1030, 29.0, name="cpu_s")
    rows = bench_times.collect(root, config)
    assert rows["link"]["runs"] == 2
    assert rows["link"]["cpu"] == pytest.approx(1770.5)
    assert rows["link"]["wall_max"] == pytest.approx(1200)
    assert rows["link"]["worst"] == "slow_a"
    assert rows["peakdet"]["minutes"] == 30
    text = bench_times.table(rows)
    assert "link slow_a: 1200 s, 67% of 30 min" in text


def test_longest_in_either_order(tmp_path, config):
    root = tmp_path / "run"
    make_run(root, "link", "a", 0, 700, 1.0)
    make_run(root, "link", "b", 0, 300, 1.0)
    assert bench_times.collect(root, config)["link"]["worst"] == "a"
    root2 = tmp_path / "run2"
    make_run(root2, "link", "a", 0, 300, 1.0)
    make_run(root2, "link", "b", 0, 700, 1.0)
    assert bench_times.collect(root2, config)["link"]["worst"] == "b"


def test_under_the_share_is_not_flagged(tmp_path, config):
    root = tmp_path / "run"
    make_run(root, "link", "tt", 0, 1000, 990.0)
    assert "over 60% of the time-out: none" in bench_times.table(bench_times.collect(root, config))


def test_cpu_not_printed_is_said(tmp_path, config):
    root = tmp_path / "run"
    make_run(root, "link", "tt", 0, 100)
    assert "not printed" in bench_times.table(bench_times.collect(root, config))


def test_missing_and_garbled_fail(tmp_path, config):
    with pytest.raises(FileNotFoundError):
        bench_times.collect(tmp_path / "none", config)
    root = tmp_path / "run"
    d = make_run(root, "link", "tt", 0, 100, 5.0)
    (d / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        bench_times.collect(root, config)
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(ValueError):
        bench_times.collect(empty, config)
    bad = tmp_path / "bad.toml"
    bad.write_text("[[bench]\nname=")
    assert bench_times.main([str(root), str(bad)]) == 1


def test_command_bench_runs_are_read(tmp_path, config):
    root = tmp_path / "run"
    make_run(root, "link", "tt", 0, 100, 90)
    make_run(root, "trim", "tt", 0, 420, 400, name="cpu_s", log="command.log")
    make_run(root, "trim", "tt_sample_1", 0, 60, 50, name="cpu_s", log="command.log")
    text = bench_times.table(bench_times.collect(root, config))
    assert "| trim | 2 | 450 | 400 | 420 (tt) | 10 | 70% |" in text
    assert "over 60% of the time-out: trim tt: 420 s, 70% of 10 min" in text
