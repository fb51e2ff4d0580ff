"""Logic in Icarus"""

import os
import re
import subprocess

from synthetic import thermometer_sources

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/therm_count.sv", "rtl/differentiator.sv", "rtl/trident_cosim.sv"]


def simulate(tmp_path, bench):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), bench, *SOURCES], cwd=ROOT, check=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, check=True)
    print(done.stdout)
    return done.stdout


def test_differentiator_against_ideal_integrator(tmp_path):
    out = simulate(tmp_path, "tests/rtl/tb_differentiator.sv")
    cases = re.findall(r"(?m)^case (\S+): (\d+) misses$", out)
    assert [name for name, _ in cases] == ["dc_plus_0v5645", "dc_minus_0v5625", "sine_0dbfs_2mv"]
    assert all(misses == "0" for _, misses in cases)
    assert int(re.search(r"(?m)^checks = (\d+)$", out)[1]) > 1500
    assert re.search(r"(?m)^negative_full_on_positive_input = 0$", out)
    assert re.search(r"(?m)^failures = 0$", out)


def cosim_deck(tmp_path, codes, edge):
    """A deck that drives the co-simulated logic through its bridges with one thermometer code a cycle."""
    image = tmp_path / "cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT, check=True)
    logic = open(os.path.join(ROOT, "benches", "logic_cosim.inc")).read()
    logic = logic.replace("$ROOT/build/rtl/trident_cosim.vvp", str(image))
    lines = ["* co-simulated logic driven through its bridges", ".param vddd=1.2", "VRST rst 0 pwl(0 0 100n 0 101n 1.2)",
             f"VCLK clkd 0 pulse(0 1.2 250n {edge} {edge} {250e-9 - edge:g} 500n)"]
    lines += thermometer_sources(codes)
    lines.append(logic)
    lines += [".control", f"tran 1n {len(codes) * 500e-9:g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {tmp_path / 'y.txt'} y0 y1 y2 y3 y4 y5 ovr", ".endc", ".end"]
    deck = tmp_path / "cosim.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def test_cosim_clocks_once_per_edge(tmp_path):
    # A slow 3 ns CLKD edge spends long between the bridge thresholds, where a double clock once showed
    codes = [0, 3, 9, 14, 20, 27, 1, 6, 2, 30, 25, 25, 26]
    deck = cosim_deck(tmp_path, codes, 3e-9)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    rows = [line.split() for line in (tmp_path / "y.txt").read_text().splitlines()[1:] if line.strip()]
    time = [float(row[0]) for row in rows]
    misses = 0
    for cycle in range(2, len(codes)):
        step = (codes[cycle] - codes[cycle - 1]) % 32
        expected = step - 32 if step >= 16 else step
        for offset in (260e-9, 400e-9, 700e-9):
            at = cycle * 500e-9 + offset
            if at >= time[-1]:
                continue
            row = rows[min(range(len(time)), key=lambda index: abs(time[index] - at))]
            value = sum((float(row[1 + bit]) > 0.5) << bit for bit in range(6))
            value = value - 64 if value >= 32 else value
            if value != expected:
                print(f"cycle {cycle} at {at * 1e9:.0f} ns: y = {value}, expected {expected}")
                misses += 1
    assert misses == 0
