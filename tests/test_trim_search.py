"""Trim search"""

import math

import pytest

import trim_search
from trim_search import TrimError, measured, search


def curve(zero, step=0.45, offset=0.0):
    """An offset in mV that crosses zero at a fractional code."""
    return lambda code: (code - zero) * step + offset


def test_finds_known_code():
    code, seen, note = search(curve(40.2))
    assert code == 40 and not note
    # the mid code, the end that its sign points to, the predicted code and its neighbour
    assert sorted(seen) == [32, 40, 41, 63]


def test_straight_curves_take_at_most_five_runs():
    for zero in (0.3, 5.4, 17.7, 31.6, 32.4, 47.9, 62.4):
        code, seen, _ = search(curve(zero))
        assert code == round(zero) and len(seen) <= 5


def test_straight_curves_mostly_take_four_runs():
    fours = [zero for zero in (5.4, 10.2, 17.7, 24.6, 40.2, 47.9, 55.3) if len(search(curve(zero))[1]) == 4]
    assert len(fours) >= 5, fours


def test_zero_below_the_mid_code_runs_the_lowest_code_alone():
    _, seen, _ = search(curve(17.7))
    assert 0 in seen and 63 not in seen


def test_bent_curve_still_gives_the_best_code():
    # A step of three codes at the major carry and a ripple, as a trim DAC's mismatch could give
    def bent(zero):
        return lambda code: (code - zero) * 0.45 + (1.2 if code >= 32 else 0.0) + 0.1 * math.sin(code)

    for zero in (10.3, 29.0, 31.0, 33.0, 36.5, 55.1):
        offset = bent(zero)
        code, seen, _ = search(offset)
        assert code == min(range(64), key=lambda value: abs(offset(value)))
        assert len(seen) <= 9


def test_held_point_at_the_search_conditions_is_not_run_again(monkeypatch, tmp_path, capsys):
    runs = []

    class Straight:
        def __init__(self, *arguments):
            self.points, self.seconds, self.retries = 0, 0.0, []

        def offset(self, code, vdd, temp):
            runs.append((code, vdd, temp))
            return (code - 40.2) * 0.45 + (vdd - 3.3) + (temp - 27.0) * 0.001

        def close(self):
            pass

    monkeypatch.setattr(trim_search, "Session", Straight)
    monkeypatch.setattr(trim_search, "write_deck", lambda *arguments: "offset.sp")
    for name, value in (("DIR", tmp_path), ("HEADER", "header.sp"), ("NETLIST", "netlist.sp")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    trim_search.run([])
    printed = capsys.readouterr().out
    assert runs.count((40, 3.3, 27.0)) == 1
    assert len(runs) == 4 + 8
    assert "code = 40" in printed and "trimmed_mv = 0.457" in printed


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


STOPPED = """No. of Data Rows : 1067
doAnalyses: TRAN:  Timestep too small; time = 5.03715e-07, timestep = 1.25e-20: trouble with node "vcm"


tran simulation(s) aborted
"""


class FakeSession(trim_search.Session):
    """Canned ngspice output: the transient stops unless one of 'cures' was set since the last reset."""

    def __init__(self, cures, drift_mv=0.7, vo_b=None, cost="Transient timepoints = 2050\n\nTransient analysis time = 15.6\n"):
        self.options = ""
        self.points, self.seconds, self.retries = 0, 0.0, []
        self.cures, self.drift_mv, self.vo_b, self.cost = cures, drift_mv, vo_b, cost
        self.sent, self.settings = [], []

    def send(self, line):
        self.sent.append(line)
        if line == "reset":
            self.settings = []
        elif line.startswith("option ") and not line.startswith("option temp"):
            self.settings.append(line.split()[1])
        elif line.startswith("option temp"):
            self.temp = float(line.split("=")[1])
        elif line.startswith("tran"):
            if line.split()[1] != trim_search.STEP:
                self.settings.append(f"tstep={line.split()[1]}")
            if any(setting in self.cures for setting in self.settings):
                return f"Doing analysis at TEMP = {self.temp:f} and TNOM = 27.000000\n\nNo. of Data Rows : 2050\n"
            return f"Doing analysis at TEMP = {self.temp:f} and TNOM = 27.000000\n\n" + STOPPED
        elif line.startswith("rusage"):
            return self.cost
        elif line.startswith("meas tran vo_a"):
            return "vo_a                =  1.650000e+00\n"
        elif line.startswith("meas tran vo_b"):
            return self.vo_b or f"vo_b                =  {1.65 + self.drift_mv * 1e-3:.6e}\n"
        return ""


def test_stop_is_told_apart_from_an_error():
    with pytest.raises(trim_search.Stop, match="stopped at 503.715 ns at node vcm"):
        trim_search.check("tran 10n 650n", STOPPED)
    with pytest.raises(TrimError) as caught:
        trim_search.check("tran 10n 650n", "Error: no such vector v(vo)\n")
    assert not isinstance(caught.value, trim_search.Stop)


def test_stopped_point_is_rerun_with_the_first_retry(capsys):
    session = FakeSession(cures={"chgtol=1e-15"})
    assert session.offset(37, 3.6, 125.0) == pytest.approx(0.7)
    assert session.retries == [("code 37 at 3.6 V and 125 C", "chgtol=1e-15")]
    printed = capsys.readouterr().out
    assert "code 37 at 3.6 V and 125 C: stopped at 503.715 ns at node vcm" in printed

    # The sign-off voids a run that prints ngspice's own message
    assert "Timestep too small" not in printed

    # The retry starts from a reset, at the same code, supply and temperature
    second = session.sent.index("reset", session.sent.index("reset") + 1)
    assert session.sent[second - 2:second + 3] == ["alterparam code=37", "alterparam vdd=3.6", "reset",
                                                   "option temp=125.0", "option chgtol=1e-15"]
    assert session.points == 4100


def test_retries_run_in_their_fixed_order():
    session = FakeSession(cures={"maxord=1"})
    assert session.offset(20, 3.0, -40.0) == pytest.approx(0.7)
    tried = [line for line in session.sent if line.startswith(("option chgtol", "option maxord", "tran"))]
    assert tried == ["tran 10n 6.5e-07", "option chgtol=1e-15", "tran 10n 6.5e-07", "tran 1n 6.5e-07 0 10n",
                     "option chgtol=1e-16", "tran 10n 6.5e-07", "option maxord=1", "tran 10n 6.5e-07"]
    assert session.retries[0][1] == "maxord=1"


def test_setting_for_every_transient_needs_no_retry():
    session = FakeSession(cures={"chgtol=1e-15"})
    session.options = "chgtol=1e-15"
    assert session.offset(32, 3.3, 27.0) == pytest.approx(0.7)
    assert session.retries == [] and session.sent.count("reset") == 1


def test_point_that_stops_at_every_retry_fails():
    session = FakeSession(cures=set())
    with pytest.raises(TrimError, match="at the deck's settings and with chgtol=1e-15, tstep=1n, chgtol=1e-16, maxord=1") as caught:
        session.offset(32, 3.3, 27.0)
    assert not isinstance(caught.value, trim_search.Stop)
    assert session.sent.count("reset") == 1 + len(trim_search.RETRIES)


def test_garbled_value_after_a_retry_fails():
    session = FakeSession(cures={"chgtol=1e-15"}, vo_b="vo_b = 1.65e+0x0\n")
    with pytest.raises(TrimError, match="no number"):
        session.offset(32, 3.3, 27.0)

    # A garbled value is no stop, so no further retry is run
    assert session.sent.count("reset") == 2


def test_stop_at_the_first_steps_is_rerun_with_a_shorter_first_step():
    session = FakeSession(cures={"tstep=1n"})
    assert session.offset(31, 3.3, 27.0) == pytest.approx(0.7)
    assert session.retries == [("code 31 at 3.3 V and 27 C", "tstep=1n")]
    assert session.sent[-4:-2] == ["tran 1n 6.5e-07 0 10n", "rusage tranpoints trantime"]


def test_garbled_cost_fails():
    session = FakeSession(cures={"chgtol=1e-15"}, cost="Transient timepoints = many\n")
    with pytest.raises(TrimError):
        session.offset(32, 3.3, 27.0)


def test_error_other_than_a_stop_is_not_retried():
    calls = []

    def attempt(setting):
        calls.append(setting)
        raise TrimError("ngspice failed on 'tran 10n 650n'")

    with pytest.raises(TrimError):
        trim_search.retried(attempt, "code 32 at 3.3 V and 27 C")
    assert calls == [None]
