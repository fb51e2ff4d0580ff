"""Flash reading against the taps below VO, and the strobe's kick on VO"""

import argparse
import os

import numpy as np

from waves import WaveError, column, crossings, figure, main, read_table, sample

UNITS = 31
BEFORE = 1e-9


def readings(table, start):
    """For each strobe after start: (time, taps below VO just before it, flash reading, kick on VO in V).

    The reading is the ones count that the logic clocks on the next CLKD edge. The kick is the largest move of VO
    from its value before the strobe until P2 next rises, which spans the decision and the reset.
    """
    time = column(table, "time")
    stf, clkd, p2 = column(table, "stf"), column(table, "clkd"), column(table, "p2")
    vo, ones = column(table, "vo"), column(table, "ones")
    strobes = crossings(time, stf, 0.5 * stf.max(), rising=True)
    strobes = strobes[(strobes - BEFORE > start) & (strobes < time[-1])]
    edges = crossings(time, clkd, 0.5 * clkd.max(), rising=True)
    transfers = crossings(time, p2, 0.5 * p2.max(), rising=True)
    rows = []
    for strobe in strobes:
        edge = edges[edges > strobe]
        transfer = transfers[transfers > strobe]
        if not len(edge) or not len(transfer):
            break
        lsb = (sample(time, column(table, "vrp"), [strobe - BEFORE])[0] - sample(time, column(table, "vrn"), [strobe - BEFORE])[0]) / 32.0
        held = sample(time, vo, [strobe - BEFORE])[0]
        below = int(np.clip(np.floor((held - sample(time, column(table, "vrn"), [strobe - BEFORE])[0]) / lsb), 0, UNITS))
        reading = int(round(sample(time, ones, [edge[0]])[0]))
        window = (time >= strobe - BEFORE) & (time <= transfer[0])
        kick = float(np.max(np.abs(vo[window] - held))) if np.any(window) else 0.0
        rows.append((strobe, below, reading, kick))
    if not rows:
        raise WaveError("no strobe with a following CLKD edge after the start")
    return rows


def run(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: flash.txt in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, required=True, help="first strobe to judge, in seconds")
    args = parser.parse_args(arguments)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "flash.txt")
    rows = readings(read_table(path), args.start)
    for strobe, below, reading, kick in rows:
        print(f"strobe at {strobe * 1e6:.4f} us: {below} taps below VO, reading {reading}, kick {kick * 1e3:.2f} mV")
    misses = [abs(reading - below) for _, below, reading, _ in rows]
    figure("flash_miss_units", float(max(misses)))
    figure("flash_cycles_off", float(sum(miss > 1 for miss in misses)))
    figure("kick_mv", float(max(kick for *_, kick in rows) * 1e3))


if __name__ == "__main__":
    main(run)
