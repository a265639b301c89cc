"""Tests of capravo/measure.py on synthetic waveforms with known answers."""

import math
from pathlib import Path

import pytest

from capravo import measure
from capravo.measure import MeasureError
from waves import VDD, trapezoid

CASES = Path(__file__).parent / "cases"


def clock(period, duty_share, cycles, low=0.0, high=VDD):
    """A trapezoid clock of `cycles` equal periods, rising first at t = 0."""
    return waveform_from_periods([period] * cycles, duty_share, low=low, high=high)


def waveform_from_periods(spans, duty_share=0.5, edge=10e-12, step=2e-12, low=0.0, high=VDD):
    """A trapezoid clock whose successive periods are the given spans, rising first at t = 0, with
    half a period more at the end."""
    return trapezoid([(span, duty_share) for span in spans], edge, step, tail=0.5, low=low, high=high)


# reading

def test_read_a_record_against_frequency():
    data = measure.read_wrdata(CASES / "noise_good.txt", ["vbn_density", "vctb_density"], "frequency")
    assert data["frequency"] == [1e5, 1e6, 1e7]
    assert data["vctb_density"][1] == 2e-8


def test_read_refuses_a_record_of_another_scale():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "noise_good.txt", ["vbn_density"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wave_good.txt", ["v(out)"], "frequency")


def test_read_good_file():
    data = measure.read_wrdata(CASES / "wave_good.txt", ["v(out)", "v(div8)"])
    assert data["time"] == [0.0, 1e-10, 2e-10, 3e-10]
    assert data["v(out)"] == [0.0, 1.2, 0.0, 1.2]
    assert data["v(div8)"] == [1.2, 1.2, 0.0, 0.0]


def test_read_names_are_case_blind():
    data = measure.read_wrdata(CASES / "wave_good.txt", ["V(OUT)"])
    assert data["V(OUT)"][1] == 1.2


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "wave_no_header.txt", "wave_time_backwards.txt"])
def test_read_broken_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["v(out)"])


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_read_missing_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        measure.read_wrdata(CASES / "wave_good.txt", ["v(dck)"])


def test_read_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(out)"])


# crossings, frequency, duty

def test_crossing_times_and_edges():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.2, 1.2, 0.0, 0.0]
    assert measure.crossings(time, value, 0.6, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.6, "fall") == pytest.approx([2.5])
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.6, "both")


def test_frequency_of_a_1ghz_clock():
    time, value = clock(1e-9, 0.5, 12)
    assert measure.frequency(time, value, VDD / 2, 8) == pytest.approx(1e9, rel=1e-3)


def test_frequency_tells_500mhz_from_1ghz():
    time, value = clock(2e-9, 0.5, 12)
    assert measure.frequency(time, value, VDD / 2, 8) == pytest.approx(5e8, rel=1e-3)


def test_frequency_needs_enough_edges():
    time, value = clock(1e-9, 0.5, 3)
    with pytest.raises(MeasureError, match="fewer"):
        measure.frequency(time, value, VDD / 2, 8)


def test_duty_of_a_30_percent_clock_is_not_70():
    time, value = clock(2e-9, 0.30, 10)
    assert measure.duty(time, value, VDD / 2, 6) == pytest.approx(30.0, abs=0.2)


def test_duty_of_a_70_percent_clock():
    time, value = clock(2e-9, 0.70, 10)
    assert measure.duty(time, value, VDD / 2, 6) == pytest.approx(70.0, abs=0.2)


def test_duty_of_a_stuck_output_fails():
    time = [index * 1e-11 for index in range(1000)]
    value = [VDD] * 1000
    with pytest.raises(MeasureError):
        measure.duty(time, value, VDD / 2, 4)


def test_swing_check_refuses_a_partial_swing():
    time, value = clock(2e-9, 0.5, 4, low=0.4, high=0.9)
    with pytest.raises(MeasureError, match="rail to rail"):
        measure.check_swing(value, 0.1 * VDD, 0.9 * VDD)
    time, value = clock(2e-9, 0.5, 4)
    measure.check_swing(value, 0.1 * VDD, 0.9 * VDD)


# missed periods: a clock that must follow a ring one period for one period

RING = [0.25e-9 + index * 1e-9 for index in range(13)]   # twelve ring periods of 1 ns


def test_a_clock_that_follows_the_ring_misses_nothing():
    time, value = clock(1e-9, 0.25, 14)
    assert measure.missed_periods(time, value, RING, 0.9 * VDD, VDD / 2) == 0


def test_a_clock_at_half_the_ring_s_frequency_misses_half_its_periods():
    time, value = clock(2e-9, 0.5, 7)
    assert measure.missed_periods(time, value, RING, 0.9 * VDD, VDD / 2) == 6


def test_a_clock_at_twice_the_ring_s_frequency_is_not_a_match():
    time, value = clock(0.5e-9, 0.5, 28)
    assert measure.missed_periods(time, value, RING, 0.9 * VDD, VDD / 2) == 12


def test_a_runt_in_one_period_of_four_is_counted():
    # every fourth high phase only reaches 0.7 V: it crosses VDD/2, but swings little more than half the rail
    spans = [(1e-9, 0.3)] * 14
    time, value = trapezoid(spans, tail=0.5)
    runts = [(3 + 4 * k) * 1e-9 for k in range(4)]
    value = [min(level, 0.7) if any(start <= moment < start + 1e-9 for start in runts) else level
             for moment, level in zip(time, value)]
    assert measure.missed_periods(time, value, RING, 0.9 * VDD, VDD / 2) == 3


def test_a_clock_that_swings_too_little_misses_every_period():
    # across mid-rail but over half the rail only; and high of mid-rail, never crossing it
    for low, high in ((0.3, 0.9), (0.75, 1.33)):
        time, value = clock(1e-9, 0.5, 14, low=low, high=high)
        assert measure.missed_periods(time, value, RING, 0.9 * VDD, VDD / 2) == 12
    time, value = clock(1e-9, 0.5, 14, low=0.05, high=1.15)
    assert measure.missed_periods(time, value, RING, 0.9 * VDD, VDD / 2) == 0


def test_a_stuck_clock_misses_every_period():
    time = [index * 1e-11 for index in range(1500)]
    for level in (0.0, VDD):
        assert measure.missed_periods(time, [level] * 1500, RING, 0.9 * VDD, VDD / 2) == 12


@pytest.mark.parametrize("ring", [[1e-9], [], [2e-9, 1e-9, 3e-9], [0.0, 20e-9]])
def test_missed_periods_refuses_a_ring_it_can_t_read(ring):
    time, value = clock(1e-9, 0.5, 14)
    with pytest.raises(MeasureError):
        measure.missed_periods(time, value, ring, 0.9 * VDD, VDD / 2)


def test_missed_periods_refuses_a_garbled_record():
    time, value = clock(1e-9, 0.5, 14)
    with pytest.raises(MeasureError):
        measure.missed_periods(time, value[:-3], RING, 0.9 * VDD, VDD / 2)


# settling

def test_settling_of_a_period_that_decays_to_final():
    # Periods 1 ns * (1 + 0.2 * 0.5**k): within 1 % from k = 5 on (0.2 * 0.5**5 = 0.00625).
    spans = [1e-9 * (1 + 0.2 * 0.5 ** k) for k in range(20)]
    time, value = waveform_from_periods(spans)
    got = measure.settling_time(time, value, VDD / 2, 0.0, 0.01)
    # The first settled period is k = 5; it ends at the sum of spans[0..5].
    assert got == pytest.approx(sum(spans[:6]), rel=2e-3)


def test_settling_counts_from_the_start_given():
    spans = [1e-9 * (1 + 0.2 * 0.5 ** k) for k in range(20)]
    time, value = waveform_from_periods(spans)
    late = measure.settling_time(time, value, VDD / 2, 0.0, 0.01)
    shifted = measure.settling_time(time, value, VDD / 2, -3e-9, 0.01)
    assert shifted - late == pytest.approx(3e-9, rel=1e-6)


def test_settling_fails_when_not_settled():
    spans = [1e-9 * (1 + 0.5 * k) for k in range(10)]  # still growing at the end
    time, value = waveform_from_periods(spans)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(time, value, VDD / 2, 0.0, 0.01)


def test_settling_fails_on_too_few_periods():
    time, value = waveform_from_periods([1e-9] * 3)
    with pytest.raises(MeasureError, match="fewer"):
        measure.settling_time(time, value, VDD / 2, 0.0, 0.01)


# averages and worst picks

def test_average_of_a_ramp_and_a_constant():
    time = [0.0, 1.0, 2.0]
    assert measure.average(time, [0.0, 1.0, 2.0], 0.0, 2.0) == pytest.approx(1.0)
    assert measure.average(time, [0.0, 1.0, 2.0], 0.5, 1.5) == pytest.approx(1.0)
    assert measure.average(time, [3.0, 3.0, 3.0], 0.25, 1.75) == pytest.approx(3.0)


def test_average_window_outside_the_record_fails():
    with pytest.raises(MeasureError):
        measure.average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


@pytest.mark.parametrize("figures", [[("a", 31.0), ("b", 52.0)], [("b", 52.0), ("a", 31.0)]])
def test_lowest_and_highest_in_both_orders(figures):
    assert measure.lowest(figures) == ("a", 31.0)
    assert measure.highest(figures) == ("b", 52.0)


def test_pick_refuses_nan_and_nothing():
    with pytest.raises(MeasureError):
        measure.lowest([("a", math.nan), ("b", 1.0)])
    with pytest.raises(MeasureError):
        measure.highest([])


# phase noise from the noise of the lines that tune the clock

def test_phase_noise_of_one_known_term():
    # 1 GHz/V on 10 nV/sqrt(Hz): S_f = 100 Hz^2/Hz; at 1 MHz, L = 10 log10(100 / 2e12) = -103.0 dBc/Hz
    assert measure.phase_noise_dbc([(1e9, 1e-8)], 1e6) == pytest.approx(-103.01, abs=0.01)


def test_phase_noise_doubles_with_the_sensitivity_and_falls_with_the_offset():
    base = measure.phase_noise_dbc([(1e9, 1e-8)], 1e6)
    assert measure.phase_noise_dbc([(2e9, 1e-8)], 1e6) == pytest.approx(base + 6.02, abs=0.01)
    assert measure.phase_noise_dbc([(-1e9, 1e-8)], 1e6) == pytest.approx(base, abs=1e-9)
    assert measure.phase_noise_dbc([(1e9, 1e-8)], 1e7) == pytest.approx(base - 20, abs=0.01)


def test_phase_noise_adds_terms_in_power():
    one = measure.phase_noise_dbc([(1e9, 1e-8)], 1e6)
    assert measure.phase_noise_dbc([(1e9, 1e-8), (1e9, 1e-8)], 1e6) == pytest.approx(one + 3.01, abs=0.01)


@pytest.mark.parametrize("terms, offset", [([], 1e6), ([(1e9, 1e-8)], 0.0), ([(1e9, float("nan"))], 1e6),
                                           ([(1e9, -1e-8)], 1e6), ([(0.0, 1e-8)], 1e6)])
def test_phase_noise_refuses_bad_terms(terms, offset):
    with pytest.raises(MeasureError):
        measure.phase_noise_dbc(terms, offset)
