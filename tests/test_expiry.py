import numpy as np
import pytest

from rawcapcount import expiry
from rawcapcount.measure import MeasureError

VDD = 1.8


def pulse_wave(pulses, stop=100e-9, step=0.1e-9):
    """Trapezoids of (start, width, peak) on a time grid, with 0.5 ns edges."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for start, width, peak in pulses:
        rise = np.clip((time - start) / 0.5e-9, 0, 1)
        fall = np.clip((time - start - width) / 0.5e-9, 0, 1)
        value += peak * (rise - fall)
    return time, value


def clock_wave(first, period, count, stop):
    time, value = pulse_wave([(first + k * period, period / 2, VDD) for k in range(count)], stop)
    return time, value


# PULSE PEAKS

def test_peaks_of_a_full_pulse_and_a_runt():
    time, value = pulse_wave([(10e-9, 5e-9, 1.8), (40e-9, 3e-9, 1.0)])
    assert expiry.pulse_peaks(time, value, VDD) == pytest.approx([1.8, 1.0])


def test_a_pulse_below_the_start_level_is_not_counted():
    time, value = pulse_wave([(10e-9, 5e-9, 0.15), (40e-9, 3e-9, 1.8)])
    assert expiry.pulse_peaks(time, value, VDD) == pytest.approx([1.8])


def test_a_pulse_still_high_at_the_end_counts():
    time, value = pulse_wave([(80e-9, 50e-9, 1.7)])
    assert expiry.pulse_peaks(time, value, VDD) == pytest.approx([1.7])


def test_a_level_held_from_before_the_window_is_not_a_pulse():
    time, value = pulse_wave([(5e-9, 20e-9, 1.8), (60e-9, 5e-9, 0.9)])
    assert expiry.pulse_peaks(time, value, VDD, begin=10e-9) == pytest.approx([0.9])


def test_peaks_need_matching_samples():
    with pytest.raises(MeasureError):
        expiry.pulse_peaks([0, 1, 2], [0, 1], VDD)


# FINISH INDEX

def test_finish_index_counts_rises_after_release_up_to_finish():
    time, clock = clock_wave(10e-9, 10e-9, 8, 100e-9)
    _, release = pulse_wave([(15e-9, 200e-9, VDD)])
    _, finish = pulse_wave([(60.2e-9, 200e-9, VDD)])
    index, released = expiry.finish_index(time, clock, release, finish, VDD)
    assert index == 5
    assert released == pytest.approx(15.25e-9, abs=0.1e-9)


def test_finish_before_release_is_an_error():
    time, clock = clock_wave(10e-9, 10e-9, 8, 100e-9)
    _, release = pulse_wave([(50e-9, 200e-9, VDD)])
    _, finish = pulse_wave([(20.2e-9, 200e-9, VDD)])
    with pytest.raises(MeasureError):
        expiry.finish_index(time, clock, release, finish, VDD)


def test_no_finish_is_an_error():
    time, clock = clock_wave(10e-9, 10e-9, 8, 100e-9)
    _, release = pulse_wave([(5e-9, 200e-9, VDD)])
    with pytest.raises(MeasureError):
        expiry.finish_index(time, clock, release, np.zeros_like(time), VDD)


# MONOTONICITY

def test_monotonic_in_either_order_of_the_runs():
    rising = [(0.90, 4), (0.91, 5), (0.92, 6), (0.93, 6)]
    assert expiry.monotonic(rising) == 1
    assert expiry.monotonic(rising[::-1]) == 1


def test_a_lost_expiry_breaks_monotonicity_in_either_order():
    lost = [(0.90, 4), (0.91, 6), (0.92, 5), (0.93, 6)]
    assert expiry.monotonic(lost) == 0
    assert expiry.monotonic(lost[::-1]) == 0


def test_monotonicity_needs_two_runs():
    with pytest.raises(MeasureError):
        expiry.monotonic([(0.9, 4)])


# FILES

def write_run(path, start, runt_peak=None):
    time, clock = clock_wave(10e-9, 10e-9, 8, 100e-9)
    _, release = pulse_wave([(5e-9, 200e-9, VDD)])
    _, finish = pulse_wave([(60.2e-9, 200e-9, VDD)])
    ref_pulses = [(45e-9, 100e-9, VDD)]
    if runt_peak:
        ref_pulses.append((25e-9, 1e-9, runt_peak))
    _, ref = pulse_wave(ref_pulses)
    _, shadow = pulse_wave([(45.3e-9, 100e-9, VDD)])
    columns = [time, clock, finish, release, ref, shadow, np.full_like(time, start)]
    names = ["time", "v(clk_ring)", "v(finish)", "v(tc_rst_n)", "v(xcore.ref)", "v(xcore.xtc.shadow)", "start_v"]
    lines = [" ".join(names)] + [" ".join(f"{x:.6e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_figures_of_a_folder_report_the_smallest_swing(tmp_path, capsys):
    write_run(tmp_path / "expiry_0", 0.90)
    write_run(tmp_path / "expiry_1", 0.91, runt_peak=1.2)
    assert expiry.main([str(tmp_path), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "ref_min_swing_ratio = 0.6667" in printed
    assert "shadow_min_swing_ratio = 1.0000" in printed
    assert "monotonic = 1" in printed
    assert "finish_index_900p0000mv = 6" in printed


def test_a_garbled_waveform_fails(tmp_path, capsys):
    write_run(tmp_path / "expiry_0", 0.90)
    (tmp_path / "expiry_1").write_text("time v(clk_ring)\n0 0\n1e-9 x\n")
    assert expiry.main([str(tmp_path), "--vdd", "1.8"]) == 1
    assert "Error" in capsys.readouterr().out


def test_an_empty_folder_fails(tmp_path, capsys):
    assert expiry.main([str(tmp_path), "--vdd", "1.8"]) == 1
