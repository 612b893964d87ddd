import math

import numpy as np
import pytest

from rawcapcount import model
from rawcapcount.measure import MeasureError

RAILS = np.array([1.8, 1.4, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5])
T_R = 60e-9


def periods(rails):
    """A ring period that grows e-fold every 0.1 V below 1.8 V, from 5 ns."""
    return 5e-9 * np.exp((1.8 - np.asarray(rails)) / 0.1)


def blocks(cp=50e-15, **fields):
    values = dict(rails=RAILS, periods=periods(RAILS), cp=np.full(RAILS.size, cp), t_r=T_R,
                  electrodes=np.array([11.3e-12, 100e-12]), v_high=np.array([1.8, 1.8]))
    values.update(fields)
    return model.Blocks(**values)


def stop():
    return 1.8 - 0.1 * math.log(T_R / 5e-9)


# CLOSED FORM

def test_stop_voltage_where_the_period_meets_t_r():
    assert model.stop_voltage(blocks()) == pytest.approx(stop(), abs=1e-6)


def test_discharge_follows_the_closed_form_with_constant_cp():
    parameters = blocks()
    rails = model.discharge(parameters, 11.3e-12, 150)
    k = 50e-15 / (11.3e-12 + 50e-15)
    assert rails == pytest.approx(1.8 * (1 - k) ** np.arange(151), rel=1e-12)


def test_closed_form_on_a_fitted_k_matches_a_rail_dependent_cp():
    # C_p falls 10% from 1.8 V to 0.5 V, as the transistors' does; one fitted k holds the rail to 1%.
    parameters = blocks(cp=50e-15 * (0.9 + 0.1 * (RAILS - 0.5) / 1.3))
    rails = model.discharge(parameters, 11.3e-12, 200)
    slope = np.polyfit(np.arange(rails.size), np.log(rails / rails[0]), 1)[0]
    fitted_k = 1 - math.exp(slope)
    closed = rails[0] * (1 - fitted_k) ** np.arange(rails.size)
    assert 50e-15 * 0.9 / 11.35e-12 < fitted_k < 50e-15 / 11.35e-12
    assert np.max(np.abs(closed / rails - 1)) < 1e-2


def test_cycles_match_the_closed_form_with_constant_cp():
    parameters = blocks()
    k = 50e-15 / (22e-12 + 50e-15)
    expected = math.log(1.8 / stop()) / -math.log(1 - k)
    assert model.cycles(parameters, 22e-12) == pytest.approx(expected, rel=1e-6)


def test_rail_capacitance_adds_to_the_electrode():
    with_rail = model.cycles(blocks(c_rail=1e-12), 11.3e-12)
    assert with_rail == pytest.approx(model.cycles(blocks(), 12.3e-12), rel=1e-9)


# CONVERSION

def test_code_is_the_edge_after_the_first_long_measured_window():
    parameters = blocks()
    code, run_time = model.conversion(parameters, 11.3e-12)
    n = model.cycles(parameters, 11.3e-12)
    assert code % 2 == 0
    assert n < code < n + 4
    assert run_time > 100 * 5e-9


def test_a_late_expiry_finishes_one_edge_later():
    caught = model.conversion(blocks(), 11.3e-12)[0]
    late = model.conversion(blocks(decision=1e-6), 11.3e-12)[0]
    assert late == caught + 1


def test_gain_and_inl_of_a_linear_converter():
    gain, offset = model.line(blocks())
    k_per_farad = -math.log(1 - 50e-15 / 11.35e-12) / 11.35e-12
    assert gain == pytest.approx(math.log(1.8 / stop()) / (50e-15), rel=2e-3)
    assert offset == pytest.approx(math.log(1.8 / stop()) * 0.5, rel=0.05)
    assert k_per_farad > 0
    assert model.inl(blocks())[0] < 0.01


def test_inl_finds_a_droop_at_either_end():
    # V_high falling with C bends the curve; the worst point must be found whichever way it bends.
    electrodes = np.array([11.3e-12, 50e-12, 100e-12])
    sagging = model.inl(blocks(electrodes=electrodes, v_high=np.array([1.8, 1.7, 1.8])))
    rising = model.inl(blocks(electrodes=electrodes, v_high=np.array([1.8, 1.9, 1.8])))
    assert sagging[0] > 1 and rising[0] > 1
    assert 40e-12 < sagging[1] < 60e-12 and 40e-12 < rising[1] < 60e-12


def test_conversion_time_counts_the_sequencer_at_the_clock():
    parameters = blocks()
    run_time = model.conversion(parameters, 100e-12)[1]
    assert model.conversion_time(parameters, 100e-12, 8e6) == pytest.approx(run_time + 11 / 8e6)


# NOISE

def test_quantisation_of_even_codes_is_a_two_code_step():
    assert model.quantisation(blocks(), 11.3e-12) == pytest.approx(2 / math.sqrt(12))


def test_quantisation_of_equal_halves_is_a_one_code_step():
    parameters = blocks()
    growth = model.window_growth(parameters, 11.3e-12)
    half = model.quantisation(blocks(decision=growth / 2), 11.3e-12)
    assert half == pytest.approx(1 / math.sqrt(12))


def test_quantisation_is_the_same_for_either_share_first():
    parameters = blocks()
    growth = model.window_growth(parameters, 11.3e-12)
    one = model.quantisation(blocks(decision=0.3 * growth), 11.3e-12)
    other = model.quantisation(blocks(decision=0.7 * growth), 11.3e-12)
    assert one == pytest.approx(other)


def test_noise_is_quantisation_over_gain_without_jitter():
    parameters = blocks()
    total, jitter = model.noise(parameters, 11.3e-12)
    gain = model.line(parameters)[0]
    assert jitter == 0
    assert total == pytest.approx(2 / math.sqrt(12) / gain, rel=0.01)


def test_jitter_adds_in_quadrature():
    parameters = blocks(sigma_period=0.3e-9, sigma_t_r=0.4e-9)
    per_cycle = model.window_growth(parameters, 11.3e-12) / 2
    gain = model.line(parameters)[0]
    total, jitter = model.noise(parameters, 11.3e-12)
    assert jitter == pytest.approx(0.5e-9 / per_cycle / gain, rel=0.01)
    assert total == pytest.approx(math.hypot(2 / math.sqrt(12) / gain, jitter), rel=0.01)


# BAD INPUT

def test_a_period_that_does_not_grow_as_the_rail_falls_fails():
    with pytest.raises(MeasureError):
        blocks(periods=periods(RAILS)[::-1])


def test_t_r_outside_the_periods_fails():
    with pytest.raises(MeasureError):
        model.stop_voltage(blocks(t_r=1.0))


def test_v_high_below_the_stop_fails():
    with pytest.raises(MeasureError):
        model.cycles(blocks(v_high=np.array([0.6, 0.6])), 11.3e-12)


def test_a_missing_rail_fails():
    with pytest.raises(MeasureError):
        blocks(rails=RAILS[:1], periods=periods(RAILS[:1]), cp=np.full(1, 50e-15))


def test_a_late_margin_lets_a_shorter_window_expire():
    caught = model.conversion(blocks(), 11.3e-12)[0]
    earlier = model.conversion(blocks(late_margin=0.2 * T_R), 11.3e-12)[0]
    assert earlier < caught
    assert earlier % 2 == 1


def test_parameters_saved_and_loaded(tmp_path):
    from rawcapcount import model_bench
    parameters = blocks(c_rail=0.15e-12, decision=2e-9, late_margin=3e-9, sigma_t_r=1e-11)
    model_bench.save(tmp_path, parameters)
    loaded = model_bench.load(tmp_path)
    assert model.cycles(loaded, 47e-12) == pytest.approx(model.cycles(parameters, 47e-12))
    assert loaded.late_margin == 3e-9


@pytest.mark.parametrize("text", [None, "{", '{"rails": [1.0]}'])
def test_missing_or_garbled_parameters_fail(tmp_path, text):
    from rawcapcount import model_bench
    if text is not None:
        (tmp_path / "model_blocks.json").write_text(text)
    with pytest.raises(MeasureError):
        model_bench.load(tmp_path)


# RAIL AT THE FINISH EDGE

def finish_blocks(**fields):
    """k of exactly 1% at 11.3 pF, and a period that meets t_R = 100 ns at a 1.0 V rail."""
    c_sense, k = 11.3e-12, 0.01
    values = dict(rails=np.array([0.5, 2.0]), periods=np.array([1000e-9, 1e-9]), cp=np.full(2, c_sense * k / (1 - k)),
                  t_r=100e-9, electrodes=np.array([c_sense]), v_high=np.array([1.8]))
    values.update(fields)
    return model.Blocks(**values)


def test_finish_rail_of_a_window_caught_on_its_closing_edge():
    # Rise 59 opens the first measured window whose mid-cycle rail, 1.8 x 0.99^58 x 0.995, is under 1.0 V,
    # so FINISH comes on rise 60 at 1.8 x 0.99^59.
    parameters = finish_blocks()
    assert model.stop_voltage(parameters) == pytest.approx(1.0, abs=1e-9)
    assert model.conversion(parameters, 11.3e-12)[0] == 60
    assert model.finish_rail(parameters, 11.3e-12) == pytest.approx(0.994830, abs=1e-6)


def test_finish_rail_one_edge_later_inside_the_decision_time():
    parameters = finish_blocks(decision=1e-6)
    assert model.conversion(parameters, 11.3e-12)[0] == 61
    assert model.finish_rail(parameters, 11.3e-12) == pytest.approx(0.984882, abs=1e-6)


def test_a_larger_electrode_finishes_closer_to_the_crossing():
    parameters = blocks()
    small, large = model.finish_rail(parameters, 11.3e-12), model.finish_rail(parameters, 100e-12)
    assert small < stop() and large < stop()
    assert stop() - small > stop() - large
