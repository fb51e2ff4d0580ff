"""Conversion error and supply current"""

import numpy as np
import pytest

import conversion
import supply
from synthetic import LSB, PERIOD, converter_table
from waves import WaveError, read_table


def ramp(cycles):
    return np.linspace(-0.55, 0.55, cycles)


def test_exact_outputs_stay_within_half_lsb(tmp_path):
    converter_table(tmp_path / "w.txt", ramp(64))
    error, _ = conversion.conversion_error(read_table(tmp_path / "w.txt"), 2 * PERIOD)
    assert np.max(np.abs(error)) <= 0.5 + 1e-6
    assert len(error) > 55


def test_planted_error_is_found_at_its_cycle(tmp_path):
    errors = np.zeros(64)
    errors[40] = 1.4
    converter_table(tmp_path / "w.txt", np.full(64, 0.3 * LSB), errors)
    error, times = conversion.conversion_error(read_table(tmp_path / "w.txt"), 2 * PERIOD)
    worst = np.argmax(np.abs(error))
    assert abs(error[worst] - (2 - 0.3)) < 1e-6
    assert abs(times[worst] - (40 * PERIOD + 417.5e-9)) < 5e-9


def test_wrong_lag_is_seen(tmp_path):
    converter_table(tmp_path / "w.txt", ramp(64) * np.sign(np.sin(np.arange(64))), lag=2)
    error, _ = conversion.conversion_error(read_table(tmp_path / "w.txt"), 3 * PERIOD)
    assert np.max(np.abs(error)) > 3


def test_negative_codes_and_sign(tmp_path):
    converter_table(tmp_path / "w.txt", np.full(32, -0.45))
    table = read_table(tmp_path / "w.txt")
    error, times = conversion.conversion_error(table, 2 * PERIOD)
    assert np.all(conversion.output_codes(table, times) == -12)
    assert np.max(np.abs(error)) < 1e-6


def test_script_prints_figures(tmp_path, capsys):
    converter_table(tmp_path / "w.txt", ramp(40))
    conversion.run([str(tmp_path / "w.txt"), "--start", str(2 * PERIOD)])
    printed = capsys.readouterr().out
    assert "err_lsb = " in printed and "outputs = " in printed


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError):
        conversion.run([str(tmp_path / "none.txt"), "--start", "0"])


def test_garbled_table_fails(tmp_path):
    converter_table(tmp_path / "w.txt", ramp(16))
    lines = (tmp_path / "w.txt").read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "w.txt").write_text("\n".join(lines))
    with pytest.raises(WaveError):
        read_table(tmp_path / "w.txt")


def test_cut_row_fails(tmp_path):
    converter_table(tmp_path / "w.txt", ramp(16))
    lines = (tmp_path / "w.txt").read_text().split("\n")
    lines[50] = " ".join(lines[50].split()[:-1])
    (tmp_path / "w.txt").write_text("\n".join(lines))
    with pytest.raises(WaveError):
        read_table(tmp_path / "w.txt")


def test_supply_current_over_whole_cycles(tmp_path):
    converter_table(tmp_path / "w.txt", ramp(20))
    current, cycles = supply.mean_current(read_table(tmp_path / "w.txt"), "idda", "clkd", 0)
    assert abs(current - 0.8e-3) < 1e-3 * 0.002
    assert cycles >= 18


def test_supply_current_needs_edges(tmp_path):
    converter_table(tmp_path / "w.txt", ramp(4))
    with pytest.raises(WaveError):
        supply.mean_current(read_table(tmp_path / "w.txt"), "idda", "clkd", 1.0)


@pytest.mark.parametrize("first, second", [(1.6, 0.9), (0.9, 1.6)])
def test_worst_error_in_either_order(tmp_path, first, second):
    errors = np.zeros(48)
    errors[20], errors[30] = first, second
    converter_table(tmp_path / "w.txt", np.full(48, 0.1 * LSB), errors)
    error, times = conversion.conversion_error(read_table(tmp_path / "w.txt"), 2 * PERIOD)
    worst = np.argmax(np.abs(error))
    assert abs(error[worst] - (2 - 0.1)) < 1e-6
    assert abs(times[worst] - ((20 if first > second else 30) * PERIOD + 417.5e-9)) < 5e-9


@pytest.mark.parametrize("clkd_rise", [149.5e-9, 150.5e-9])
def test_pairing_with_clkd_beside_the_p1e_fall(tmp_path, clkd_rise):
    # P1E falls through mid-rail at 150.5 ns; CLKD crosses 0.5 ns before it, then 0.5 ns after it
    inputs = ramp(64) * np.sign(np.sin(np.arange(64)))
    converter_table(tmp_path / "w.txt", inputs, clkd_rise=clkd_rise)
    error, _ = conversion.conversion_error(read_table(tmp_path / "w.txt"), 2 * PERIOD)
    assert np.max(np.abs(error)) <= 0.5 + 1e-6
    assert len(error) > 55


@pytest.mark.parametrize("clkd_rise", [149.5e-9, 150.5e-9])
def test_pairing_one_cycle_early_is_seen(tmp_path, clkd_rise):
    inputs = ramp(64) * np.sign(np.sin(np.arange(64)))
    converter_table(tmp_path / "w.txt", inputs, lag=2, clkd_rise=clkd_rise)
    error, _ = conversion.conversion_error(read_table(tmp_path / "w.txt"), 3 * PERIOD)
    assert np.max(np.abs(error)) > 3


def test_kick_on_the_pin_leaves_x_unchanged(tmp_path):
    inputs = ramp(64)
    converter_table(tmp_path / "clean.txt", inputs)
    converter_table(tmp_path / "kicked.txt", inputs, dip=15e-3)
    kicked = read_table(tmp_path / "kicked.txt")
    clean, _ = conversion.conversion_error(read_table(tmp_path / "clean.txt"), 2 * PERIOD)
    error, _ = conversion.conversion_error(kicked, 2 * PERIOD)
    assert np.array_equal(error, clean)

    # check that the pin itself carries the 15 mV dip at the P1E fall
    time, pin, source = kicked["time"], kicked["vin"], kicked["vin_src"]
    at_fall = np.abs(np.mod(time, PERIOD) - 150.5e-9) < 1e-12
    assert np.allclose(source[at_fall] - pin[at_fall], 15e-3)


def test_lsb_is_a_mean_over_time(tmp_path):
    inputs = ramp(64)
    converter_table(tmp_path / "clean.txt", inputs)
    converter_table(tmp_path / "kicked.txt", inputs, reference_kick=0.5)
    clean, _ = conversion.conversion_error(read_table(tmp_path / "clean.txt"), 2 * PERIOD)
    error, _ = conversion.conversion_error(read_table(tmp_path / "kicked.txt"), 2 * PERIOD)
    assert np.max(np.abs(error - clean)) < 2e-3
