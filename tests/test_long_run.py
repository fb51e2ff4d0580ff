"""Segments of a long run: raw files, restart instants and merged tables"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

import long_run
from long_run import LongRunError
from synthetic import thermometer_sources

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_raw(path, names, rows, points=None, flags="real"):
    """An ngspice binary raw file of real variables."""
    rows = np.asarray(rows, dtype="<f8")
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0] if points is None else points}", "Variables:"]
    head += [f"\t{number}\t{name}\t{'time' if number == 0 else 'voltage'}" for number, name in enumerate(names)]
    with open(path, "wb") as stream:
        stream.write(("\n".join(head) + "\nBinary:\n").encode())
        stream.write(rows.tobytes())


def test_raw_file_read_by_name(tmp_path):
    path = tmp_path / "state.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], [[0, 1.5, -2], [1e-9, 1.25, 3]])
    names, values = long_run.read_raw(str(path))
    assert names == ["time", "v(a)", "v(b)"]
    assert values[1, names.index("v(b)")] == 3
    assert values[0, names.index("v(a)")] == 1.5


def test_raw_file_cut_short_fails(tmp_path):
    path = tmp_path / "state.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]], points=3)
    with pytest.raises(LongRunError):
        long_run.read_raw(str(path))


def test_raw_file_missing_or_not_real_fails(tmp_path):
    with pytest.raises(LongRunError):
        long_run.read_raw(str(tmp_path / "none.raw"))
    path = tmp_path / "complex.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]], flags="complex")
    with pytest.raises(LongRunError):
        long_run.read_raw(str(path))


def test_quiet_instant_is_the_point_before_the_last_target():
    clock = long_run.CLOCK_PERIOD
    times = np.arange(0, 3e-6, 1e-9)
    latest = long_run.CLOCK_START + 5.9 * clock
    index = long_run.quiet_instant(times, latest)
    target = long_run.CLOCK_START + (5 + long_run.QUIET_PHASE) * clock
    assert times[index] <= target < times[index] + 1e-9
    # just after the next target, that target is taken
    later = long_run.quiet_instant(times, target + clock + 1e-12)
    assert times[later] > target + clock - 1e-9


def test_quiet_instant_before_the_data_fails():
    with pytest.raises(LongRunError):
        long_run.quiet_instant(np.arange(2e-6, 3e-6, 1e-9), 2.05e-6)


def test_merge_takes_each_piece_up_to_the_next_seam():
    first = np.column_stack([np.arange(0, 10.0), np.zeros(10)])
    second = np.column_stack([np.arange(6, 15.0), np.ones(9)])
    merged = long_run.merge([(first, 0, 8), (second, 8, np.inf)])
    assert list(merged[:, 0]) == list(np.arange(0, 15.0))
    assert list(merged[:, 1]) == [0] * 8 + [1] * 7


def test_merge_drops_rows_printed_at_one_time_within_a_segment():
    first = np.column_stack([[0.0, 1.0, 2.0, 2.0, 2.0, 3.0, 4.0], np.zeros(7)])
    second = np.column_stack([np.arange(3, 8.0), np.ones(5)])
    merged = long_run.merge([(first, 0, 4), (second, 4, np.inf)])
    assert list(merged[:, 0]) == [0, 1, 2, 3, 4, 5, 6, 7]


def test_merge_with_a_repeated_time_across_a_seam_fails():
    first = np.column_stack([np.arange(0, 10.0), np.zeros(10)])
    second = np.column_stack([np.arange(6, 15.0), np.ones(9)])
    with pytest.raises(LongRunError):
        long_run.merge([(first, 0, 9), (second, 8, np.inf)])


def test_merge_with_time_running_back_in_a_segment_fails():
    first = np.column_stack([[0.0, 1.0, 3.0, 2.0, 4.0], np.zeros(5)])
    with pytest.raises(LongRunError):
        long_run.merge([(first, 0, np.inf)])


def test_merge_with_overlapping_cuts_fails():
    first = np.column_stack([np.arange(0, 10.0), np.zeros(10)])
    second = np.column_stack([np.arange(6, 15.0), np.ones(9)])
    with pytest.raises(LongRunError):
        long_run.merge([(first, 0, 9), (second, 7, np.inf)])


def test_restart_sets_circuit_nodes_only():
    names = ["time", "v(a)", "v(n.x1.m1.nsg13_hv_nmos#gp)", "i(vdd)", "v(xdut.vo)"]
    assert long_run.circuit_nodes(names) == ["v(a)", "v(xdut.vo)"]
    lines = long_run.ic_lines(["v(a)", "v(xdut.vo)"], [1.5, -0.25])
    assert lines == ".ic v(a)=1.5 v(xdut.vo)=-0.25"


def test_plan_read_from_the_log_and_missing_plan_fails():
    assert long_run.plan("x\nsegment_plan 2.5E-06 6.5E-06\ny") == (2.5e-6, 6.5e-6)
    with pytest.raises(LongRunError):
        long_run.plan("no plan here")
    with pytest.raises(LongRunError):
        long_run.plan("segment_plan 2.5E-06 nan-ish")


def test_quiet_instant_skips_instants_where_clkd_is_high():
    clock = long_run.CLOCK_PERIOD
    times = np.arange(0, 3e-6, 1e-9)
    latest = long_run.CLOCK_START + 5.9 * clock
    last = long_run.quiet_instant(times, latest)
    low = np.ones(times.size, dtype=bool)
    low[last] = False
    index = long_run.quiet_instant(times, latest, low)
    assert abs(times[last] - times[index] - clock) < 1.5e-9


def test_logic_state_read_from_bits():
    names = ["time"] + [f"v(cl{bit})" for bit in range(5)] + [f"v(y{bit})" for bit in range(6)] + ["v(ovr)"]
    # code_last 0b10110 = 22, y 0b111101 = 61 (-3 in six bits), ovr 0
    bits = [0, 1, 1, 0, 1] + [1, 0, 1, 1, 1, 1] + [0]
    row = np.array([1e-6] + [0.98 * bit + 0.01 for bit in bits])
    assert long_run.logic_state(names, row) == {"code_last": 22, "y": 61, "ovr": 0}


def test_logic_state_without_its_nodes_fails():
    with pytest.raises(LongRunError):
        long_run.logic_state(["time", "v(y0)"], np.array([0.0, 1.0]))


def test_log_errors_pass_the_stop_but_not_other_errors():
    stop = ("doAnalyses: TRAN:  Timestep too small; time = 1.97807e-06, timestep = 6.25e-21: cause unrecorded.\n"
            "tran simulation(s) aborted\nError: incomplete or empty netlist\n"
            '       or no ".plot", ".print", or ".fourier" lines in batch mode;\nno simulations run!\n')
    assert long_run.log_errors(stop) == []
    assert long_run.log_errors(stop + "Error: unknown subckt: xdut\n") == ["Error: unknown subckt: xdut"]
    assert long_run.log_errors("Unable to open input file ../logic.vvp\n") == ["Unable to open input file ../logic.vvp"]


def restart_deck(tmp_path, codes):
    """The co-simulated logic fed one thermometer code a cycle, and an RC low-pass on a sine, with every source
    shifted by tshift as the macro benches have them."""
    logic = open(os.path.join(ROOT, "benches", "logic_cosim.inc")).read()
    lines = ["* restart test", ".param tshift=0 lseg=1 restart=0", ".param vddd=1.2",
             "VRST rst 0 pwl({-tshift} 0 {100n-tshift} 0 {101n-tshift} 1.2)",
             "VCLK clkd 0 pulse(0 1.2 {250n-tshift} 1n 1n 249n 500n)",
             "VSIN sine 0 sin(0.6 0.5 200k {-tshift})", "RLP sine rc 10k", "CLP rc 0 10p"]
    lines += thermometer_sources(codes, "tshift")
    lines.append(logic)
    stop = len(codes) * 500e-9
    lines += [f".csparam tstop={stop:g}", f".csparam tseg={{min({stop:g}-tshift, lseg)}}", ".csparam restart={restart}",
              ".control", "echo segment_plan $&tseg $&tstop", "if $&restart", "tran 1n $&tseg", "else",
              "tran 1n $&tseg uic", "end", "set filetype=binary", "write state.raw", "set wr_singlescale",
              "set wr_vecnames", "wrdata waves.txt y0 y1 y2 y3 y4 y5 ovr rc", "rusage tranpoints", ".endc", ".end"]
    deck = tmp_path / "restart.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def start_segments(tmp_path, deck, name, length, image):
    folder = tmp_path / name
    folder.mkdir()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.option method=gear\n")
    netlist.write_text("* no cells\n")
    text = deck.read_text().replace("$ROOT/build/rtl/trident_cosim.vvp", str(image))
    deck.write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "long_run.py"), str(deck), "--length", str(length),
                           "--tables", "waves.txt"], env=environment, capture_output=True, text=True, timeout=300)
    return done, folder


def run_segments(tmp_path, deck, name, length, image):
    done, folder = start_segments(tmp_path, deck, name, length, image)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout, np.loadtxt(folder / "waves.txt", skiprows=1)


def compile_logic(image):
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/therm_count.sv", "rtl/differentiator.sv",
                    "rtl/trident_cosim.sv"], cwd=ROOT, check=True, capture_output=True)


def check_outputs(table, codes):
    """y after each CLKD edge against the steps of the codes."""
    for cycle in range(2, len(codes)):
        at = cycle * 500e-9 + 400e-9
        row = table[np.argmin(np.abs(table[:, 0] - at))]
        value = sum(int(row[1 + bit] > 0.5) << bit for bit in range(6))
        value = value - 64 if value >= 32 else value
        step = (codes[cycle] - codes[cycle - 1]) % 32
        assert value == (step - 32 if step >= 16 else step), f"cycle {cycle}"


def test_restarted_segments_keep_the_logic_and_the_waves(tmp_path):
    codes = [0, 3, 9, 14, 20, 27, 1, 6, 2, 30, 25, 25]
    image = tmp_path / "cosim.vvp"
    compile_logic(image)
    deck = restart_deck(tmp_path, codes)
    log, split = run_segments(tmp_path, deck, "split", 1.3e-6, image)
    assert len(re.findall(r"(?m)^seg\d\d: ", log)) >= 4
    # the run's cost: no stops in this deck, and its points counted over every segment
    assert re.search(r"(?m)^run_stops = 0$", log)
    points = re.search(r"(?m)^points_per_cycle = (\d+)$", log)
    assert points and 550 <= int(points[1]) <= 800, log
    _, whole = run_segments(tmp_path, deck, "whole", 1.0, image)
    # y after each CLKD edge, in both runs, against the steps of the codes
    for table in (split, whole):
        check_outputs(table, codes)
    # the RC node runs on across the restarts
    assert np.max(np.abs(np.interp(whole[:, 0], split[:, 0], split[:, 8]) - whole[:, 8])) < 2e-3


def test_logic_runs_from_a_folder_with_capital_letters(tmp_path):
    codes = [0, 3, 9, 14, 20, 27, 1, 6]
    place = tmp_path / "CheckOut"
    place.mkdir()
    image = place / "Logic.vvp"
    compile_logic(image)
    log, table = run_segments(place, restart_deck(place, codes), "Run", 1.0, image)
    assert "unable to open" not in log.lower()
    check_outputs(table, codes)


def test_missing_logic_stops_the_run(tmp_path):
    done, _ = start_segments(tmp_path, restart_deck(tmp_path, [0, 3, 9, 14]), "run", 1.0, tmp_path / "none.vvp")
    assert done.returncode != 0
    assert "compiled logic is missing" in done.stdout + done.stderr
