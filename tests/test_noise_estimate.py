"""Noise estimate"""

import math

import pytest

import noise_estimate
from waves import WaveError


def test_ktc_alone_at_room_temperature():
    parts, total = noise_estimate.estimate(0.0, 0.0, 27.0)
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12 / 32) * 1e6
    assert total == pytest.approx(expected, rel=1e-9)
    assert parts["ktc_c1_uv"] == pytest.approx(expected / math.sqrt(2), rel=1e-9)


def test_phase_noise_adds_in_power():
    _, quiet = noise_estimate.estimate(0.0, 0.0, 125.0)
    _, noisy = noise_estimate.estimate(100.0, 50.0, 125.0)
    assert noisy ** 2 == pytest.approx(quiet ** 2 + (100.0 ** 2 + 50.0 ** 2) / 32, rel=1e-9)


def test_temperature_is_in_kelvin():
    _, cold = noise_estimate.estimate(0.0, 0.0, -40.0)
    _, hot = noise_estimate.estimate(0.0, 0.0, 125.0)
    assert (hot / cold) ** 2 == pytest.approx(398.15 / 233.15, rel=1e-9)


def test_small_capacitor_corner_is_noisier():
    _, small = noise_estimate.estimate(0.0, 0.0, 27.0, "bcs")
    _, large = noise_estimate.estimate(0.0, 0.0, 27.0, "wcs")
    assert small > large


def test_run_reads_the_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("vn_p2_uv = 80.0\nvn_p3_uv = 60.0\nktc_check_uv = 72.5\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    noise_estimate.run([str(tmp_path)])
    assert "est_uvrms = " in capsys.readouterr().out


def test_missing_phase_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("vn_p2_uv = 80.0\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    with pytest.raises(WaveError):
        noise_estimate.run([str(tmp_path)])


def test_garbled_value_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("vn_p2_uv = 8x.0\nvn_p3_uv = 60.0\nktc_check_uv = 72.5\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    with pytest.raises(WaveError):
        noise_estimate.run([str(tmp_path)])


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    with pytest.raises(WaveError):
        noise_estimate.run([str(tmp_path)])


def test_ktc_check_passes_near_kt_over_c():
    assert noise_estimate.check_ktc(64.37, 27.0) == pytest.approx(1.0, abs=0.001)


@pytest.mark.parametrize("factor", [0.5, 2.0, 0.94, 1.06])
def test_ktc_check_fails_off_kt_over_c(factor):
    with pytest.raises(WaveError):
        noise_estimate.check_ktc(64.37 * factor, 27.0)


def test_missing_ktc_check_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("vn_p2_uv = 80.0\nvn_p3_uv = 60.0\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    with pytest.raises(WaveError):
        noise_estimate.run([str(tmp_path)])
