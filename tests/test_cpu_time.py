import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_time  # noqa: E402

TICK = os.sysconf("SC_CLK_TCK")


def stat_line(pid, name, ppid, utime, stime):
    fields = ["S", str(ppid)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 30
    return f"{pid} ({name}) " + " ".join(fields) + "\n"


def fake_proc(tmp_path, procs):
    for pid, (name, ppid, ut, st) in procs.items():
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "stat").write_text(stat_line(pid, name, ppid, ut, st))
    return str(tmp_path)


def test_walks_up_to_the_simulator(tmp_path):
    proc = fake_proc(tmp_path, {30: ("python3", 20, 1, 1), 20: ("sh", 10, 0, 0),
                                10: ("ngspice", 5, 300 * TICK, 20 * TICK), 5: ("ngspice", 1, 1, 1)})
    assert cpu_time.simulator_cpu(30, proc=proc) == pytest.approx(320.0)


def test_name_with_spaces_and_parentheses(tmp_path):
    proc = fake_proc(tmp_path, {7: ("a (b) c", 1, 4 * TICK, 1 * TICK)})
    name, ppid, cpu = cpu_time.read_stat(7, proc)
    assert (name, ppid, cpu) == ("a (b) c", 1, pytest.approx(5.0))


def test_no_simulator_and_garbled_fail(tmp_path):
    proc = fake_proc(tmp_path, {30: ("python3", 1, 1, 1)})
    with pytest.raises(LookupError):
        cpu_time.simulator_cpu(30, proc=proc)
    (tmp_path / "40").mkdir()
    (tmp_path / "40" / "stat").write_text("40 python3 S 1\n")
    with pytest.raises(ValueError):
        cpu_time.read_stat(40, proc)
    with pytest.raises(OSError):
        cpu_time.read_stat(99, proc)
