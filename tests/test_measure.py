import numpy as np
import pytest

from rawcapcount import measure
from rawcapcount.measure import MeasureError


def ring_wave(period, count, vdd=1.8, step=None, duty=0.5, delay=1e-9):
    """A trapezoidal ring output with the given number of rising edges, first one at delay."""
    step = step or period / 200
    time = np.arange(0, delay + period * (count - 0.5), step)
    phase = ((time - delay) / period) % 1.0
    value = np.where(phase < duty, vdd, 0.0)
    value[time < delay] = 0.0
    return time, value


# SYNTHETIC RING WAVEFORMS

def test_period_and_count_of_a_known_ring():
    time, value = ring_wave(4e-9, 150)
    rises = measure.crossings(time, value, 0.9)
    assert len(rises) == 150
    assert measure.mean_period(rises) == pytest.approx(4e-9, rel=1e-3)
    assert measure.count_edges(rises, 0, time[-1]) == 150
    assert measure.count_edges(rises, 0.5e-9 + 50 * 4e-9, time[-1]) == 100


def test_fastest_frequency_picks_the_short_period_in_either_order():
    slow_then_fast = np.array([0, 10e-9, 20e-9, 22.5e-9])
    fast_then_slow = np.array([0, 2.5e-9, 12.5e-9, 22.5e-9])
    assert measure.fastest_frequency(slow_then_fast) == pytest.approx(400e6)
    assert measure.fastest_frequency(fast_then_slow) == pytest.approx(400e6)


def test_swapped_edges_are_told_apart():
    time, value = ring_wave(4e-9, 20, duty=0.25)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=0.05e-9)
    assert falls[0] == pytest.approx(2e-9, abs=0.05e-9)
    assert np.all(falls - rises > 0.9e-9)


def test_hysteresis_counts_a_ringing_edge_once():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 0, 1, 0.8, 1, 0.85, 1, 0, 0, 1, 1.0])
    assert len(measure.crossings(time, value, 0.9)) == 4
    assert len(measure.crossings(time, value, 0.9, hysteresis=0.3)) == 2


def test_value_and_first_edge_after_a_time():
    time = np.array([0, 1, 2, 3.0])
    value = np.array([1.8, 1.6, 1.2, 1.0])
    assert measure.value_at(time, value, 1.5) == pytest.approx(1.4)
    assert measure.first_after([1, 2, 3], 1.5) == 2
    with pytest.raises(MeasureError):
        measure.first_after([1, 2, 3], 3)
    with pytest.raises(MeasureError):
        measure.value_at(time, value, 4)


def test_code_from_bits_least_significant_first():
    assert measure.bits_to_code([1.8, 0, 1.8, 0, 0, 0, 0, 1.8], 0.9) == 133
    assert measure.bits_to_code([0, 1.8], 0.9) == 2
    with pytest.raises(MeasureError):
        measure.bits_to_code([1.8, float("nan")], 0.9)


def test_level_crossing_on_rising_and_falling_curves():
    volts = np.array([0.6, 0.8, 1.0, 1.2])
    period = np.array([80e-9, 30e-9, 15e-9, 9e-9])
    assert measure.level_crossing(volts, period, 30e-9) == pytest.approx(0.8)
    assert measure.level_crossing(volts[::-1], period[::-1], 22.5e-9) == pytest.approx(0.9)
    assert measure.level_crossing(volts, -period, -22.5e-9) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        measure.level_crossing(volts, period, 100e-9)
    with pytest.raises(MeasureError):
        measure.level_crossing(volts, np.array([1, 2, 1, 3.0]), 1.5)


# BAD INPUT

def test_window_and_period_errors():
    with pytest.raises(MeasureError):
        measure.count_edges([1, 2], 3, 1)
    with pytest.raises(MeasureError):
        measure.periods([1e-9])
    with pytest.raises(MeasureError):
        measure.periods([2e-9, 1e-9])
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(clk) v(sense)\n 0 0 1.8\n 1e-9 1.8 1.79\n 2e-9 0 1.78\n")
    waves = measure.read_wrdata(path)
    assert list(waves) == ["time", "v(clk)", "v(sense)"]
    assert measure.column(waves, "V(SENSE)")[-1] == pytest.approx(1.78)
    with pytest.raises(MeasureError):
        measure.column(waves, "v(ready)")


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
    " time v(a)\n 0 nan\n 1e-9 2\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
