"""Trim search"""

import pytest

import trim_search
from trim_search import TrimError, measured, search


def curve(zero, step=0.45, offset=0.0):
    """An offset in mV that crosses zero at a fractional code."""
    return lambda code: (code - zero) * step + offset


def test_finds_known_code():
    code, seen, note = search(curve(40.2))
    assert code == 40 and not note
    assert len(seen) <= 9


def test_finds_known_code_with_negative_polarity():
    code, _, _ = search(curve(17.7, step=-0.45), polarity=-1)
    assert code == 18


def test_reversed_polarity_is_caught():
    with pytest.raises(TrimError, match="reversed polarity"):
        search(curve(30.0, step=-0.45))


def test_better_neighbour_is_taken_over_bisection_end():
    # Zero at 21.8: bisection's last low code is 21 (0.36 mV off), its neighbour 22 is 0.09 mV off
    code, seen, _ = search(curve(21.8))
    assert 21 in seen and 22 in seen
    assert code == 22


def test_lower_neighbour_is_taken_when_nearer():
    code, _, _ = search(curve(21.2))
    assert code == 21


def test_out_of_range_is_told():
    code, _, note = search(curve(80.0))
    assert code == 63 and "range" in note


def test_held_code_drifts_with_slope_over_temperature():
    # The slope at 125 C is 25 % less than at 27 C; the search runs at 27 C alone
    calls = []

    def offset(code, temp):
        calls.append(temp)
        step = 0.45 * (1 - 0.25 * (temp - 27) / 98)
        return (code - 36.4) * step

    code, _, _ = search(lambda value: offset(value, trim_search.SEARCH_TEMP))
    assert set(calls) == {27.0}
    assert code == 36
    assert abs(offset(code, 125.0)) < abs(offset(32, 125.0))
    assert abs(abs(offset(code, 125.0)) - 0.4 * 0.45 * 0.75) < 1e-9


def test_measured_reads_a_value():
    assert measured("ngspice 4 -> meas\nvo_a                =  1.650123e+00\n", "vo_a") == pytest.approx(1.650123)


def test_garbled_value_fails():
    with pytest.raises(TrimError):
        measured("vo_a = 1.65e+0x0\n", "vo_a")


def test_failed_measure_fails():
    with pytest.raises(TrimError):
        measured("vo_a = failed\n", "vo_a")


def test_missing_value_fails():
    with pytest.raises(TrimError):
        measured("Error: no such vector v(vo)\n", "vo_a")


def test_missing_environment_fails(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(TrimError):
        trim_search.run([])


def test_worst_point_in_either_order():
    points = {(3.0, -40.0): 0.4, (3.6, 125.0): -1.3, (3.3, 27.0): 0.9}
    assert trim_search.worst_point(points) == ((3.6, 125.0), -1.3)
    assert trim_search.worst_point(dict(reversed(list(points.items())))) == ((3.6, 125.0), -1.3)


def test_no_held_point_fails():
    with pytest.raises(TrimError):
        trim_search.worst_point({})
