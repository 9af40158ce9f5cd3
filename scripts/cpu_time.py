#!/usr/bin/env python3
"""Print the CPU time of the nearest ngspice among this process's ancestors, as a figure line.

Usage, last line of a deck's .control: shell python3 $ROOT/scripts/cpu_time.py
"""
import os
import sys


def read_stat(pid, proc="/proc"):
    """(command name, parent pid, user + system seconds) of one process."""
    with open(f"{proc}/{pid}/stat") as fh:
        text = fh.read()
    # the name sits in parentheses and may itself hold spaces or parentheses
    open_at, close_at = text.find("("), text.rfind(")")
    if open_at < 0 or close_at < open_at:
        raise ValueError(f"{proc}/{pid}/stat: no command name")
    name = text[open_at + 1:close_at]
    rest = text[close_at + 2:].split()
    if len(rest) < 13:
        raise ValueError(f"{proc}/{pid}/stat: {len(rest)} fields after the name")
    tick = os.sysconf("SC_CLK_TCK")
    return name, int(rest[1]), (int(rest[11]) + int(rest[12])) / tick


def simulator_cpu(pid, name="ngspice", proc="/proc"):
    """CPU seconds of the first ancestor of pid (pid itself included) called name."""
    while pid > 1:
        comm, parent, cpu = read_stat(pid, proc)
        if comm == name:
            return cpu
        pid = parent
    raise LookupError(f"no {name} among the ancestors")


def main():
    try:
        cpu = simulator_cpu(os.getppid())
    except (OSError, ValueError, LookupError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    print(f"ngspice_cpu_s = {cpu:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
