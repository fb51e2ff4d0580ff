"""Start-up from a supply ramp and phase gaps"""

import argparse
import math
import os

import numpy as np

from waves import WaveError, column, crossings, figure, main, read_table, sample

CYCLE = 500e-9


def edges(table, name, rising):
    wave, time = column(table, name), column(table, "time")
    return crossings(time, wave, 0.5 * column(table, "vdda").max(), rising)


def first_valid_cycle(table):
    """Index of the first P1 rise from which every cycle runs P1, P2, P3 without overlap and VO starts inside the reference."""
    time = column(table, "time")
    rises = [edges(table, f"p{k}", True) for k in (1, 2, 3)]
    falls = [edges(table, f"p{k}", False) for k in (1, 2, 3)]
    starts = rises[0]
    if len(starts) < 3:
        raise WaveError("fewer than three P1 pulses")
    inside = (sample(time, column(table, "vo"), starts) <= sample(time, column(table, "vrp"), starts)) & \
             (sample(time, column(table, "vo"), starts) >= sample(time, column(table, "vrn"), starts))
    good = []
    for index in range(len(starts) - 1):
        begin, end = starts[index], starts[index + 1]
        within = [[t for t in group if begin <= t < end] for group in (*rises, *falls)]
        if any(len(group) != 1 for group in within[1:3]) or len(within[3]) != 1 or any(len(group) != 1 for group in within[4:]):
            good.append(False)
            continue
        p1_fall, p2_rise, p2_fall, p3_rise, p3_fall = within[3][0], within[1][0], within[4][0], within[2][0], within[5][0]
        # a cycle counts only at the clock's own length, so a P1 that rises with the supply before the clock runs
        # does not make a good cycle
        regular = abs((end - begin) - CYCLE) <= 0.05 * CYCLE
        good.append(bool(p1_fall < p2_rise < p2_fall < p3_rise < p3_fall < end) and bool(inside[index]) and regular)
    for index in range(len(good)):
        if all(good[index:]) and len(good) - index >= 2:
            return index, starts
    raise WaveError("the phases never settled into P1, P2, P3 with the output inside the reference")


def gaps_and_phases(table, after):
    """Shortest gap between one phase's fall and the next one's rise, and shortest phase, after the given time."""
    rises = [edges(table, f"p{k}", True) for k in (1, 2, 3)]
    falls = [edges(table, f"p{k}", False) for k in (1, 2, 3)]
    gaps, widths = [], []
    for k in range(3):
        for fall in falls[k][falls[k] > after]:
            following = rises[(k + 1) % 3][rises[(k + 1) % 3] > fall]
            if len(following):
                gaps.append(following[0] - fall)
        for rise in rises[k][rises[k] > after]:
            ending = falls[k][falls[k] > rise]
            if len(ending):
                widths.append(ending[0] - rise)
    if not gaps or not widths:
        raise WaveError("no whole phases after start-up")
    return min(gaps), min(widths)


def run(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: waves.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(arguments)
    table = read_table(args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt"))
    time, vdda = column(table, "time"), column(table, "vdda")
    ramped = time[np.argmax(vdda >= 0.9 * vdda.max())]
    index, starts = first_valid_cycle(table)
    settled = starts[index]
    gap, phase = gaps_and_phases(table, settled)
    print(f"supply at 90 % at {ramped * 1e6:.3f} us, first good cycle at {settled * 1e6:.3f} us")
    figure("cycles", float(max(0, math.ceil((settled - ramped) / CYCLE - 1e-9))))
    figure("gap_min_ns", gap * 1e9)
    figure("phase_min_ns", phase * 1e9)


if __name__ == "__main__":
    main(run)
