"""Conversion error of y against the sampled input"""

import argparse
import os

import numpy as np

from waves import WaveError, column, crossings, figure, main, read_table, sample

BITS = 6


def output_codes(table, times):
    """y at the given times, read as 6-bit two's complement from the bridge outputs."""
    time = column(table, "time")
    code = np.zeros(len(times), dtype=int)
    for bit in range(BITS):
        level = sample(time, column(table, f"y{bit}"), times) > 0.5
        code += level.astype(int) << bit
    return np.where(code >= 1 << (BITS - 1), code - (1 << BITS), code)


def mean_over_time(time, wave, begin, end):
    """Time average of a wave from begin to end; a mean over rows would weigh the dense points of every edge."""
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    values = np.interp(points, time, wave)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (end - begin))


def conversion_error(table, start):
    """(error in LSB for each output, the output times) for outputs clocked after start.

    The flash reading clocked on a CLKD edge was strobed in the P1 that ends at that edge, and it holds every input
    that C1 had sampled before that P1 began. The logic's output is its difference from the reading before, so it
    holds the input of the last P1E fall at least half a cycle before the edge. That pairing holds whichever side
    of the edge the concurrent P1E fall lies.

    x is read at the source (vin_src), ahead of the source resistance, because the P1E edge kicks the pin itself
    through C1 for about 100 ps.
    """
    time = column(table, "time")
    clkd, p1e = column(table, "clkd"), column(table, "p1e")
    edges = crossings(time, clkd, 0.5 * clkd.max(), rising=True)
    samples = crossings(time, p1e, 0.5 * p1e.max(), rising=False)
    edges = edges[(edges > start) & (edges < time[-1])]
    if len(edges) < 3:
        raise WaveError("fewer than three CLKD edges after the start")
    period = float(np.median(np.diff(edges)))
    held = 0.5 * (edges[:-1] + edges[1:])
    edges = edges[:-1]
    slot = np.searchsorted(samples, edges - 0.5 * period, side="right") - 1
    if np.any(slot < 0):
        raise WaveError("a CLKD edge has no P1E fall half a cycle before it")
    lsb = mean_over_time(time, column(table, "vrp") - column(table, "vrn"), samples[slot[0]], held[-1]) / 32.0
    x = (sample(time, column(table, "vin_src"), samples[slot]) - sample(time, column(table, "vcm"), samples[slot])) / lsb
    y = output_codes(table, held)
    return y - x, held


def run(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: waves.txt in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, required=True, help="first CLKD edge to judge, in seconds")
    args = parser.parse_args(arguments)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    error, times = conversion_error(read_table(path), args.start)
    worst = int(np.argmax(np.abs(error)))
    print(f"judged {len(error)} outputs from {times[0] * 1e6:.3f} us to {times[-1] * 1e6:.3f} us")
    figure("err_lsb", float(abs(error[worst])))
    figure("err_at_us", float(times[worst] * 1e6))
    figure("err_rms_lsb", float(np.sqrt(np.mean(error ** 2))))
    figure("outputs", float(len(error)))


if __name__ == "__main__":
    main(run)
