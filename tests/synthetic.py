"""Synthetic waveform tables with known answers"""

import numpy as np

PERIOD = 500e-9
LSB = 1.2 / 32


def square(time, rise, fall, period=PERIOD, high=3.3, edge=1e-9):
    """A clock that is high from rise to fall of every period, with linear edges."""
    phase = np.mod(time, period)
    up = np.clip((phase - rise) / edge, 0, 1)
    down = np.clip((phase - fall) / edge, 0, 1)
    return high * (up - down)


def converter_table(path, inputs, errors=None, lag=1, vcm=1.65, clkd_rise=167e-9, dip=0.0, reference_kick=0.0):
    """A run of the macro whose output after each CLKD edge is the input sampled lag cycles before, plus errors.

    Input n steps onto the source late in cycle n - 1, so that C1 samples it at the P1E fall of cycle n. The pin
    VIN follows the source, less a dip of the given depth for 100 ps around the middle of each P1E fall, where
    the edge kicks the pin through C1. VRP rises by reference_kick over the same 100 ps.
    """
    cycles = len(inputs)
    errors = np.zeros(cycles) if errors is None else np.asarray(errors, dtype=float)
    coarse = np.arange(0, cycles * PERIOD, 1e-9)
    fine = (np.arange(cycles)[:, None] * PERIOD + np.arange(150e-9, 151e-9, 10e-12)[None, :]).ravel()
    time = np.unique(np.round(np.concatenate([coarse, fine]), 15))
    p1e = square(time, 5e-9, 150e-9)
    clkd = square(time, clkd_rise, clkd_rise + 166e-9, high=1.2)
    index = np.clip(np.floor((time - 400e-9) / PERIOD).astype(int) + 1, 0, cycles - 1)
    source = vcm + np.asarray(inputs)[index]
    kicked = np.abs(np.mod(time, PERIOD) - 150.5e-9) <= 50e-12 + 1e-15
    vin = source - dip * kicked
    output = np.zeros(cycles, dtype=int)
    for n in range(cycles):
        if n - lag >= 0:
            output[n] = int(np.round(inputs[n - lag] / LSB + errors[n]))
    cycle = np.floor((time - clkd_rise - 0.5e-9) / PERIOD).astype(int)
    codes = np.where(cycle >= 0, output[np.clip(cycle, 0, cycles - 1)], 0)
    columns = {"time": time, "vin": vin, "vin_src": source, "vcm": np.full_like(time, vcm), "vrp": vcm + 0.6 + reference_kick * kicked,
               "vrn": np.full_like(time, vcm - 0.6), "p1e": p1e, "clkd": clkd}
    for bit in range(6):
        columns[f"y{bit}"] = ((codes & 63) >> bit & 1).astype(float)
    columns["idda"] = 0.8e-3 + 0.4e-3 * np.sin(2 * np.pi * time / PERIOD)
    write_table(path, columns)
    return columns


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def thermometer_sources(codes, shift=""):
    """pwl sources t0..t30 at 1.2 V holding one thermometer code a 500 ns cycle from 20 ns into it; shift names a
    parameter that moves every time (tshift in the segmented runs)."""
    lines = []
    for bit in range(31):
        points = []
        for cycle, code in enumerate(codes):
            level = 1.2 if bit < code else 0.0
            for at in (cycle * 500e-9 + 20e-9, cycle * 500e-9 + 21e-9):
                points.append(f"{{{at:g}-{shift}}} {level}" if shift else f"{at:g} {level}")
        start = "{-" + shift + "}" if shift else "0"
        lines.append(f"VT{bit} t{bit} 0 pwl({start} 0 {' '.join(points)})")
    return lines
