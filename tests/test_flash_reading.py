"""Flash reading and kick"""

import numpy as np
import pytest

import flash_reading
from synthetic import LSB, PERIOD, square, write_table
from waves import WaveError, read_table


def flash_table(path, levels, readings, kicks, vcm=1.65):
    """VO held at one level a cycle, a strobe in the second half of P1 with a kick of its own, and the reading."""
    cycles = len(levels)
    time = np.arange(0, cycles * PERIOD, 0.25e-9)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    phase = np.mod(time, PERIOD)
    vo = vcm - 0.6 + np.asarray(levels)[cycle] * LSB
    kick = np.asarray(kicks)[cycle] * np.exp(-np.clip(phase - 90e-9, 0, None) / 2e-9) * (phase >= 90e-9) * (phase < 160e-9)
    vo = vo + kick
    ones = np.where(phase >= 110e-9, np.asarray(readings)[cycle], np.asarray(readings)[np.maximum(cycle - 1, 0)])
    columns = {"time": time, "vo": vo, "vrp": np.full_like(time, vcm + 0.6), "vrn": np.full_like(time, vcm - 0.6),
               "stf": square(time, 90e-9, 152e-9), "clkd": square(time, 150e-9, 316e-9, high=1.2),
               "p2": square(time, 160e-9, 310e-9), "ones": ones.astype(float)}
    write_table(path, columns)


def test_exact_readings_and_known_kick(tmp_path):
    levels = np.arange(20) * 1.5 + 0.25
    flash_table(tmp_path / "f.txt", levels, np.floor(levels), np.full(20, 0.004))
    rows = flash_reading.readings(read_table(tmp_path / "f.txt"), 0.0)
    assert len(rows) == 20
    assert all(below == reading for _, below, reading, _ in rows)
    assert max(kick for *_, kick in rows) == pytest.approx(0.004, rel=0.02)


@pytest.mark.parametrize("first, second", [(2, 1), (1, 2)])
def test_worst_miss_in_either_order(tmp_path, capsys, first, second):
    levels = np.full(12, 10.5)
    readings = np.full(12, 10)
    readings[3] += first
    readings[8] -= second
    kicks = np.zeros(12)
    kicks[3], kicks[8] = (0.02, 0.05) if first > second else (0.05, 0.02)
    flash_table(tmp_path / "f.txt", levels, readings, kicks)
    flash_reading.run([str(tmp_path / "f.txt"), "--start", "0"])
    out = capsys.readouterr().out
    assert "flash_miss_units = 2" in out
    assert "flash_cycles_off = 1" in out
    assert "kick_mv = 50" in out


def test_kick_sign_does_not_matter(tmp_path):
    flash_table(tmp_path / "f.txt", np.full(6, 20.5), np.full(6, 20), np.full(6, -0.03))
    rows = flash_reading.readings(read_table(tmp_path / "f.txt"), 0.0)
    assert max(kick for *_, kick in rows) == pytest.approx(0.03, rel=0.02)


def test_missing_column_fails(tmp_path):
    flash_table(tmp_path / "f.txt", np.full(6, 20.5), np.full(6, 20), np.zeros(6))
    table = read_table(tmp_path / "f.txt")
    del table["ones"]
    with pytest.raises(WaveError):
        flash_reading.readings(table, 0.0)


def test_no_strobe_after_start_fails(tmp_path):
    flash_table(tmp_path / "f.txt", np.full(4, 20.5), np.full(4, 20), np.zeros(4))
    with pytest.raises(WaveError):
        flash_reading.readings(read_table(tmp_path / "f.txt"), 10 * PERIOD)
