"""Start-up and gaps"""

import numpy as np
import pytest

import startup
from synthetic import square, write_table
from waves import WaveError, read_table

VDD = 3.3


def macro_table(path, gaps=(8e-9, 12e-9, 10e-9), begin=3e-6, vo_inside_from=3.5e-6, stop=8e-6):
    """Phases that start at begin, with the given gaps after P1, P2 and P3."""
    time = np.arange(0, stop, 0.2e-9)
    vdda = np.clip(time / 1e-6, 0, 1) * VDD
    slot = 500e-9 / 3
    on = time >= begin
    p1 = square(time, gaps[2], slot - gaps[0] / 2, 500e-9) * on
    p2 = square(time, slot + gaps[0] / 2, 2 * slot - gaps[1] / 2, 500e-9) * on
    p3 = square(time, 2 * slot + gaps[1] / 2, 3 * slot - gaps[2] + 0.0, 500e-9) * on
    vo = np.where(time >= vo_inside_from, 1.65, 2.6)
    columns = {"time": time, "vdda": vdda, "p1": p1, "p2": p2, "p3": p3, "vo": vo,
               "vrp": np.full_like(time, 2.25), "vrn": np.full_like(time, 1.05)}
    write_table(path, columns)


def test_known_start_and_gaps(tmp_path, capsys):
    macro_table(tmp_path / "w.txt")
    startup.run([str(tmp_path / "w.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert sorted(printed) == ["cycles", "gap_min_ns", "phase_min_ns"]
    assert float(printed["cycles"]) == 6
    assert float(printed["gap_min_ns"]) == pytest.approx(8, abs=0.3)


def test_shortest_gap_in_either_order(tmp_path):
    macro_table(tmp_path / "a.txt", gaps=(14e-9, 6e-9, 10e-9))
    macro_table(tmp_path / "b.txt", gaps=(6e-9, 14e-9, 10e-9))
    for name in ("a.txt", "b.txt"):
        table = read_table(tmp_path / name)
        index, starts = startup.first_valid_cycle(table)
        gap, phase = startup.gaps_and_phases(table, starts[index])
        assert gap == pytest.approx(6e-9, abs=0.3e-9)
        assert phase < 500e-9 / 3 - 6e-9


def test_output_outside_reference_delays_start(tmp_path):
    macro_table(tmp_path / "w.txt", vo_inside_from=5.2e-6)
    table = read_table(tmp_path / "w.txt")
    index, starts = startup.first_valid_cycle(table)
    assert starts[index] > 5.2e-6


def test_no_phases_fails(tmp_path):
    macro_table(tmp_path / "w.txt", begin=20e-6)
    with pytest.raises(WaveError):
        startup.first_valid_cycle(read_table(tmp_path / "w.txt"))


def test_missing_column_fails(tmp_path):
    macro_table(tmp_path / "w.txt")
    lines = (tmp_path / "w.txt").read_text().splitlines()
    lines = [" ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "w.txt").write_text("\n".join(lines))
    with pytest.raises(WaveError):
        startup.run([str(tmp_path / "w.txt")])


def test_long_first_cycle_does_not_count(tmp_path):
    # P1 rises with the supply at 0.5 us and one P2 and one P3 follow just before the clock's first cycle at 3 us:
    # that 2.5 us cycle has the right order but not the clock's length, so the first good cycle starts at 3 us
    macro_table(tmp_path / "w.txt", vo_inside_from=0)
    table = read_table(tmp_path / "w.txt")
    time = table["time"]
    table["p1"] = np.maximum(table["p1"], VDD * ((time >= 0.5e-6) & (time < 2.90e-6)))
    table["p2"] = np.maximum(table["p2"], VDD * ((time >= 2.92e-6) & (time < 2.94e-6)))
    table["p3"] = np.maximum(table["p3"], VDD * ((time >= 2.96e-6) & (time < 2.98e-6)))
    index, starts = startup.first_valid_cycle(table)
    assert starts[index] > 2.99e-6
