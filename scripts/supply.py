"""Mean supply current over whole clock cycles"""

import argparse
import os

import numpy as np

from waves import WaveError, column, crossings, figure, main, read_table


def mean_current(table, current, clock, start):
    """Mean of the current column between the first and last rising clock edges after start."""
    time = column(table, "time")
    wave = column(table, clock)
    edges = crossings(time, wave, 0.5 * wave.max(), rising=True)
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise WaveError(f"fewer than two rising edges of {clock} after {start:g} s")
    first, last = edges[0], edges[-1]
    inside = (time >= first) & (time <= last)
    grid = np.concatenate(([first], time[inside], [last]))
    values = np.interp(grid, time, column(table, current))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return charge / (last - first), len(edges) - 1


def run(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: waves.txt in $SIGNOFF_DIR)")
    parser.add_argument("--current", default="idda", help="column of the supply current, positive into the macro")
    parser.add_argument("--clock", default="clkd", help="column of the clock whose cycles are averaged")
    parser.add_argument("--start", type=float, required=True, help="earliest edge, in seconds")
    parser.add_argument("--name", default="idda_ma", help="figure to print, in mA")
    args = parser.parse_args(arguments)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    current, cycles = mean_current(read_table(path), args.current, args.clock, args.start)
    print(f"averaged {args.current} over {cycles} cycles of {args.clock}")
    figure(args.name, current * 1e3)


if __name__ == "__main__":
    main(run)
