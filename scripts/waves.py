"""Waveform tables written by ngspice's wrdata"""

import math
import os
import sys

import numpy as np


class WaveError(Exception):
    """A waveform file that is missing, cut short or not understood."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into {name: array}."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        if not header or header[0].lower() != "time":
            raise WaveError(f"{path}: the first line must name the columns, starting with time")
        rows = []
        for number, line in enumerate(stream, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise WaveError(f"{path}:{number}: {len(words)} columns where the header names {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): table[:, column] for column, name in enumerate(header)}


def column(table, name):
    """One column by its ngspice name, such as v(vin) or vin."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise WaveError(f"no column {name}; there are {', '.join(sorted(table))}")


def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def sample(time, wave, at):
    """The wave at the given times, by linear interpolation."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("a sample time lies outside the run")
    return np.interp(at, time, wave)


def figure(name, value):
    """Print one figure in the form that the sign-off reads; a figure that is not finite stops the script."""
    if value is None or not math.isfinite(value):
        raise WaveError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def main(function):
    """Run a script's main, turning any waveform fault into a failing exit."""
    try:
        function(sys.argv[1:])
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
