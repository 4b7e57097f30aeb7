import math

import pytest

from kawcap import waveform
from kawcap.waveform import WaveformError, halves, interpolate, mean_between, rising_crossings


# CROSSINGS

def test_crossings_are_interpolated_between_samples():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [-1.0, 3.0, -2.0, -2.0, 2.0]
    assert rising_crossings(times, values) == pytest.approx([0.25, 3.5])


def test_falling_crossings_are_not_counted():
    assert rising_crossings([0.0, 1.0, 2.0], [1.0, -1.0, -0.5]) == []


@pytest.mark.parametrize("dip, counted", [(-0.09, 2), (-0.11, 3)])
def test_a_dip_must_pass_a_tenth_of_the_peak_to_arm_the_next_crossing(dip, counted):
    times = [float(index) for index in range(7)]
    values = [-1.0, 1.0, dip, 0.5, -1.0, 1.0, 0.2]
    assert len(rising_crossings(times, values)) == counted


def test_a_flat_waveform_has_no_crossing():
    assert rising_crossings([0.0, 1.0, 2.0], [0.0, 0.0, 0.0]) == []


def test_crossings_of_a_sine_against_its_period():
    frequency = 37.3e6
    times = [index * 0.05e-9 for index in range(20000)]
    values = [math.sin(2 * math.pi * frequency * time - 0.5) for time in times]
    crossings = rising_crossings(times, values)
    assert len(crossings) == 38
    assert crossings[0] == pytest.approx(0.5 / (2 * math.pi * frequency), rel=1e-4)
    assert (crossings[-1] - crossings[0]) / 37 == pytest.approx(1 / frequency, rel=1e-6)


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "3 times and 2 values"),
    ([0.0], [1.0], "at least two"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], "NaN"),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 1.0], "NaN or infinite"),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0], "backwards at sample 2"),
])
def test_a_garbled_waveform_fails(times, values, message):
    with pytest.raises(WaveformError, match=message):
        rising_crossings(times, values)
    with pytest.raises(WaveformError, match=message):
        mean_between(times, values, 0.0, 0.5)


# MEANS

def test_mean_of_a_triangle_against_the_hand_figure():
    times, values = [0.0, 1.0, 2.0], [0.0, 2.0, 0.0]
    assert mean_between(times, values, 0.0, 2.0) == pytest.approx(1.0)
    # Between 0.5 and 1.5 the waveform runs 1, 2, 1
    assert mean_between(times, values, 0.5, 1.5) == pytest.approx(1.5)


def test_mean_of_a_ramp_depends_on_which_end_is_taken():
    times, values = [0.0, 1.0], [0.0, 1.0]
    assert mean_between(times, values, 0.5, 1.0) == pytest.approx(0.75)
    assert mean_between(times, values, 0.0, 0.5) == pytest.approx(0.25)


def test_mean_of_a_sine_over_whole_periods_is_its_offset():
    times = [index * 1e-3 for index in range(3001)]
    values = [0.4 + math.sin(2 * math.pi * time) for time in times]
    assert mean_between(times, values, 0.25, 2.25) == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("start, end, message", [
    (0.5, 0.5, "empty"), (0.6, 0.5, "empty"), (-1e-9, 0.5, "outside"), (0.5, 1.0 + 1e-9, "outside"),
])
def test_a_window_off_the_waveform_fails(start, end, message):
    with pytest.raises(WaveformError, match=message):
        mean_between([0.0, 1.0], [0.0, 1.0], start, end)


def test_a_step_at_a_repeated_time_reads_its_first_value_there():
    assert interpolate([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 3.0, 3.0], 1.0) == 1.0
    assert interpolate([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 3.0, 3.0], 1.5) == 3.0


def test_halves_by_hand():
    # four cycles: two of 1 s, then two of 2 s
    assert halves([0.0, 1.0, 2.0, 4.0, 6.0]) == (1.0, 0.5)
    # three cycles: the first half holds one, the second two
    assert halves([0.0, 2.0, 3.0, 4.0]) == (0.5, 1.0)


def test_sample_interpolates_and_refuses_a_time_outside():
    assert waveform.sample([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 1.5) == pytest.approx(2.0)
    for at in (0.0, 2.5):
        with pytest.raises(waveform.WaveformError, match="no sample around"):
            waveform.sample([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], at)
