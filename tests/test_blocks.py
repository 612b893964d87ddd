import numpy as np
import pytest

from rawcapcount import agree, blocks
from rawcapcount.measure import MeasureError

VDD = 1.8
EDGE = 50e-12


def square(time, rises, falls, high=VDD):
    """A logic waveform with 50 ps ramps at the given rise and fall times, low before the first rise."""
    level = np.zeros_like(time)
    for start in rises:
        level += np.clip((time - start) / EDGE, 0, 1)
    for start in falls:
        level -= np.clip((time - start) / EDGE, 0, 1)
    return high * level


def waves(**signals):
    time = np.arange(0, 1e-6, 10e-12)
    result = {"time": time}
    for name, (rises, falls) in signals.items():
        result[f"v({name})"] = square(time, rises, falls)
    return result


def clock(first, period, count):
    rises = first + period * np.arange(count)
    return list(rises), list(rises + period / 2)


# REFERENCE DELAY

def test_t_r_runs_from_the_opening_ring_edge_to_ref():
    ring = clock(100e-9, 300e-9, 3)
    # PH falls 0.4 ns after the first rise and REF rises 70 ns after that rise.
    signals = waves(clk_ring=ring, **{"xcore.ph": ([0], [100.4e-9]), "xcore.ref": ([170e-9], [])})
    assert blocks.reference_delay(signals, VDD) == pytest.approx(70e-9, abs=0.05e-9)


def test_a_ring_edge_before_ref_is_no_expiry():
    ring = clock(100e-9, 50e-9, 6)
    signals = waves(clk_ring=ring, **{"xcore.ph": ([0], [100.4e-9]), "xcore.ref": ([170e-9], [])})
    with pytest.raises(MeasureError):
        blocks.reference_delay(signals, VDD)


def test_ref_before_the_window_fails():
    ring = clock(100e-9, 300e-9, 3)
    signals = waves(clk_ring=ring, **{"xcore.ph": ([0], [100.4e-9]), "xcore.ref": ([50e-9], [])})
    with pytest.raises(MeasureError):
        blocks.reference_delay(signals, VDD)


def test_a_reference_run_without_ref_fails():
    ring = clock(100e-9, 300e-9, 3)
    signals = waves(clk_ring=ring, **{"xcore.ph": ([0], [100.4e-9])})
    signals["v(xcore.ref)"] = np.zeros_like(signals["time"])
    with pytest.raises(MeasureError):
        blocks.reference_delay(signals, VDD)


# COMPARATOR DECISION

def decision_waves(finish):
    # released at 50 ns; the window opens at the 100 ns rise and closes at 200 ns
    signals = waves(clk_ring=clock(100e-9, 100e-9, 5), tc_rst_n=([50e-9], []))
    signals["v(finish)"] = square(signals["time"], [finish], []) if finish else np.zeros_like(signals["time"])
    return signals


def test_an_expiry_caught_by_the_closing_edge():
    assert blocks.decision_outcome(decision_waves(200.6e-9), VDD) == (pytest.approx(100e-9, abs=0.05e-9), blocks.CAUGHT)


def test_an_expiry_that_finishes_one_edge_late():
    assert blocks.decision_outcome(decision_waves(300.6e-9), VDD)[1] == blocks.LATE


def test_a_window_that_does_not_expire():
    assert blocks.decision_outcome(decision_waves(None), VDD)[1] == blocks.NONE


@pytest.mark.parametrize("finish", [160e-9, 400.6e-9])
def test_finish_before_the_closing_edge_or_two_edges_late_fails(finish):
    with pytest.raises(MeasureError):
        blocks.decision_outcome(decision_waves(finish), VDD)


# TRANSISTOR CODE

def test_code_counts_every_rise_after_the_release():
    signals = waves(clk_ring=clock(100e-9, 10e-9, 37), tc_rst_n=([95e-9], []), finish=([460.6e-9], []))
    signals["v(sense)"] = np.linspace(1.8, 0.7, signals["time"].size)
    code, v_stop = agree.transistor_code(signals, VDD)
    assert code == 37
    assert v_stop == pytest.approx(1.8 - 1.1 * 460.6e-9 / 1e-6, abs=2e-3)


def test_a_rise_after_finish_fails():
    signals = waves(clk_ring=clock(100e-9, 10e-9, 37), tc_rst_n=([95e-9], []), finish=([300.6e-9], []))
    signals["v(sense)"] = np.full(signals["time"].size, 0.8)
    with pytest.raises(MeasureError):
        agree.transistor_code(signals, VDD)


def test_a_conversion_without_finish_fails():
    signals = waves(clk_ring=clock(100e-9, 10e-9, 37), tc_rst_n=([95e-9], []))
    signals["v(finish)"] = np.zeros_like(signals["time"])
    signals["v(sense)"] = np.full(signals["time"].size, 0.8)
    with pytest.raises(MeasureError):
        agree.transistor_code(signals, VDD)


# PRINTED VALUES

def test_a_printed_value_is_read(tmp_path):
    log = tmp_path / "rail.log"
    log.write_text("Circuit: model\nc_rail = 1.234500e-13\n")
    assert blocks.printed(log, "c_rail") == pytest.approx(1.2345e-13)


@pytest.mark.parametrize("text", ["", "c_rail = nan\n", "c_rail = what\n", "other = 1\n"])
def test_a_missing_or_garbled_value_fails(tmp_path, text):
    log = tmp_path / "rail.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        blocks.printed(log, "c_rail")




# PARTS OF THE HELD-RAIL SWEEP

@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_the_parts_cover_every_rail_once_each_after_its_pilot(vdd):
    rails = blocks.rails_below(vdd)
    parts = blocks.ring_parts(rails)
    assert [rail for _, _, part in parts for rail in part] == rails
    assert parts[0][0] is None and parts[0][2][0] == vdd
    for (_, _, before), (pilot, guess, _) in zip(parts, parts[1:]):
        assert pilot == before[-1] and guess > 0


def test_a_pilot_rail_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        blocks.ring_parts([1.8, 1.6, 1.4])
