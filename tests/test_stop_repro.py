"""Stop count of the flip-flop reproducer"""

import os
import subprocess

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "stop_repro.tcl")


def read_log(tmp_path, text):
    """Run the script's read_log on a log of the given text; (exit code, output)."""
    log = tmp_path / "repro.log"
    log.write_text(text)
    return call_read_log(tmp_path, log)


def call_read_log(tmp_path, log):
    """Source the script in tclsh and print read_log's answer; (exit code, output)."""
    driver = tmp_path / "driver.tcl"
    driver.write_text(f"source {{{os.path.abspath(SCRIPT)}}}\nputs [read_log {{{log}}}]\n")
    done = subprocess.run(["tclsh", str(driver)], capture_output=True, text=True)
    return done.returncode, done.stdout.strip() + done.stderr.strip()


def run_text(index, stopped, points=1000):
    """One run of the log as ngspice prints it."""
    body = f"repro_start {index}\nDoing analysis at TEMP = 27.000000\n"
    if stopped:
        body += 'doAnalyses: TRAN:  Timestep too small; time = 2.5e-06, timestep = 6.25e-21: trouble with node "clk"\n'
        body += "tran simulation(s) aborted\n"
    body += f"Transient timepoints = {points}\nrepro_end {index}\n"
    return body


def test_counts_stops_and_mean_points(tmp_path):
    print("three of twelve runs stopped, the rest with 1000 and 2000 points")
    stopped = (2, 5, 11)
    text = "".join(run_text(index, index in stopped, 1000 if index % 2 else 2000) for index in range(12))
    code, output = read_log(tmp_path, text)
    assert code == 0, output
    stops, ended, points = map(int, output.split())
    assert (stops, ended) == (3, 9)
    assert points == sum(1000 if index % 2 else 2000 for index in range(12) if index not in stopped)


def test_all_stopped(tmp_path):
    print("every run stopped")
    code, output = read_log(tmp_path, "".join(run_text(index, True) for index in range(12)))
    assert code == 0, output
    assert output.split()[:2] == ["12", "0"]


@pytest.mark.parametrize("cut", ["missing end", "no points", "missing run"])
def test_garbled_log_fails(tmp_path, cut):
    print(f"a log with a {cut} must fail")
    runs = [run_text(index, False) for index in range(12)]
    if cut == "missing end":
        runs[4] = runs[4].replace("repro_end 4", "")
    elif cut == "no points":
        runs[7] = runs[7].replace("Transient timepoints = 1000\n", "")
    else:
        del runs[11]
    code, output = read_log(tmp_path, "".join(runs))
    assert code != 0 and "run" in output


def test_missing_log_fails(tmp_path):
    print("a missing log must fail")
    code, output = call_read_log(tmp_path, tmp_path / "none.log")
    assert code != 0 and "no such file" in output
