"""Trip points of a comparator from a ramp in an ngspice wrdata file.

Usage: python3 scripts/ramp.py FILE --x 'v(vd)' --y 'v(dout)' --level 0.6 [--scale 1e3]
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path


class RampError(Exception):
    """The file or the waveform does not give a trip: a clear reason, never a silent number."""


@dataclass
class Waves:
    names: list
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise RampError(f"no vector {name!r} in the file; it has {', '.join(self.names)}") from None


def read_wrdata(path):
    """Read a wrdata file (names line, then numbers). Missing, empty or garbled files raise RampError."""
    path = Path(path)
    if not path.is_file():
        raise RampError(f"{path}: no such waveform file (did the simulation run and write it?)")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RampError(f"{path}: empty waveform file")
    names = lines[0]
    if not names or names[0].lower() != "time":
        raise RampError(f"{path}: the first line must name the vectors, time first "
                        "(set wr_singlescale and wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise RampError(f"{path}: a vector name appears twice in {names}")
    rows = lines[1:]
    if len(rows) < 2:
        raise RampError(f"{path}: {len(rows)} data rows; a ramp needs at least 2")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise RampError(f"{path}:{number}: {len(row)} values for {len(names)} vectors (garbled or cut short)")
        for name, word in zip(names, row):
            try:
                value = float(word)
            except ValueError:
                raise RampError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise RampError(f"{path}:{number}: {name} is {word}")
            columns[name].append(value)
    time = columns[names[0]]
    if any(b < a for a, b in zip(time, time[1:])):
        raise RampError(f"{path}: time runs backwards (two runs in one file?)")
    return Waves(names, columns)


def _cross(t, y, level):
    """Every crossing of level by y: (time, sample before, sample after, fraction, +1 rising or -1 falling).
    A sample exactly on the level belongs to the side it leaves toward."""
    found = []
    side = None
    for i, value in enumerate(y):
        now = value > level if value != level else side
        if side is not None and now is not None and now != side:
            j = i - 1
            while y[j] == level and j > 0:
                j -= 1
            y0, y1 = y[j], y[i]
            frac = (level - y0) / (y1 - y0)
            found.append((t[j] + frac * (t[i] - t[j]), j, i, frac, +1 if now else -1))
        if now is not None:
            side = now
    return found


def trips(t, x, y, level):
    """The input levels of every rising and falling crossing of y through level, in time order.
    Raises RampError when the output moves against the input (a swapped sign or edge)."""
    if not (len(t) == len(x) == len(y)):
        raise RampError("time, input and output have different lengths")
    rising, falling = [], []
    for when, j, i, frac, sense in _cross(t, y, level):
        at = x[j] + frac * (x[i] - x[j])
        slope = x[i] - x[j]
        if slope == 0:
            slope = x[min(len(x) - 1, i + 1)] - x[max(0, j - 1)]
        if slope == 0:
            raise RampError(f"the output crossed {level:g} at t = {when:.6g} s while the input stood still")
        if (slope > 0) != (sense > 0):
            raise RampError(f"the output {'rose' if sense > 0 else 'fell'} at t = {when:.6g} s while the input "
                            f"{'fell' if slope < 0 else 'rose'}: swapped sign or edge")
        (rising if sense > 0 else falling).append((when, at))
    return rising, falling


@dataclass
class Window:
    hi: float
    lo: float
    t_hi: float = None   # when the rising trip happened (s)
    t_lo: float = None   # when the falling trip happened (s)

    @property
    def centre(self):
        return (self.hi + self.lo) / 2

    @property
    def width(self):
        return self.hi - self.lo


def window(t, x, y, level, allow_negative=False):
    """One up-and-down ramp: exactly one rising and one falling trip. trip_hi from the rising one.
    A negative width means the output switched before the input reached the other trip: an error
    unless allow_negative (a window of 0 in linear mode may read a hair below 0)."""
    rising, falling = trips(t, x, y, level)
    if len(rising) != 1 or len(falling) != 1:
        raise RampError(f"expected one rising and one falling trip, found {len(rising)} and {len(falling)} "
                        "(no crossing, or chatter at the threshold)")
    w = Window(rising[0][1], falling[0][1], rising[0][0], falling[0][0])
    if w.width < 0 and not allow_negative:
        raise RampError(f"trip_hi {w.hi:g} below trip_lo {w.lo:g}: swapped edges")
    return w


def max_rate_near(t, x, trip, span):
    """The largest |dx/dt| over the samples whose x lies within span of trip (0 if none do)."""
    rate = 0.0
    for k in range(1, len(t)):
        if min(abs(x[k] - trip), abs(x[k - 1] - trip)) <= span and t[k] > t[k - 1]:
            rate = max(rate, abs(x[k] - x[k - 1]) / (t[k] - t[k - 1]))
    return rate


def max_rate_through(t, x, when, span):
    """The largest |dx/dt| over the one pass of x through the band trip +- span that holds the
    trip at time `when` (trip = x(when)): the samples contiguous in time around `when` whose x
    stays inside the band, with the two segments that enter and leave it. Other passes through
    the band (a fast return after the output has switched) are not this trip's approach."""
    if not (len(t) == len(x)) or len(t) < 2:
        raise RampError("time and input have different lengths or fewer than 2 samples")
    if not t[0] <= when <= t[-1]:
        raise RampError(f"trip time {when:.6g} s lies outside the record")
    k = next(i for i in range(1, len(t)) if t[i] >= when)
    trip = x[k - 1] + (x[k] - x[k - 1]) * ((when - t[k - 1]) / (t[k] - t[k - 1]) if t[k] > t[k - 1] else 1.0)
    first, last = k - 1, k
    while first > 0 and abs(x[first] - trip) <= span:
        first -= 1
    while last < len(t) - 1 and abs(x[last] - trip) <= span:
        last += 1
    rate = 0.0
    for i in range(first, last):
        if t[i + 1] > t[i]:
            rate = max(rate, abs(x[i + 1] - x[i]) / (t[i + 1] - t[i]))
    return rate


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trip points of a ramp from an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--x", required=True, help="input vector, e.g. 'v(vd)'")
    parser.add_argument("--y", required=True, help="output vector, e.g. 'v(dout)'")
    parser.add_argument("--level", type=float, required=True, help="output threshold in volts")
    parser.add_argument("--scale", type=float, default=1e3, help="factor on printed input levels (1e3: mV)")
    args = parser.parse_args(argv)
    try:
        waves = read_wrdata(args.file)
        w = window(waves[waves.names[0]], waves[args.x], waves[args.y], args.level)
    except RampError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print(f"trip_hi = {w.hi * args.scale:.6g}")
    print(f"trip_lo = {w.lo * args.scale:.6g}")
    print(f"centre = {w.centre * args.scale:.6g}")
    print(f"width = {w.width * args.scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
