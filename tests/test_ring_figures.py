import numpy as np
import pytest

from rawcapcount import figures
from rawcapcount.measure import MeasureError


# CHARGE A CYCLE

def test_charge_of_a_pulsed_current_over_whole_periods():
    period, pulse = 10e-9, 2e-9
    time = np.linspace(0, 100e-9, 20001)
    current = np.where((time % period) < pulse, 50e-6, 0.0)
    rises = np.arange(0, 100e-9, period) + 5e-9
    assert figures.charge_per_cycle(time, current, rises) == pytest.approx(50e-6 * pulse, rel=1e-3)


def test_charge_keeps_its_sign_and_skips_the_first_rises():
    time = np.linspace(0, 60e-9, 6001)
    current = np.where(time < 20e-9, -1e-3, -2e-6)
    rises = np.array([0, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9])
    assert figures.charge_per_cycle(time, current, rises) == pytest.approx(-2e-6 * 10e-9, rel=1e-6)
    assert figures.charge_per_cycle(time, current, rises, skip=0) == pytest.approx(-4.012e-12, rel=1e-3)


def test_charge_needs_a_whole_period_inside_the_waveform():
    time = np.linspace(0, 10e-9, 101)
    current = np.ones_like(time)
    with pytest.raises(MeasureError):
        figures.charge_per_cycle(time, current, [1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasureError):
        figures.charge_per_cycle(time, current, [0, 1e-9, 5e-9, 12e-9])


# HELD-RAIL FIGURES

def held_rail_waves(period=20e-9, count=8, rail=1.0, vdd=1.8, charge=50e-15):
    """A clock and a rail current that draws charge * rail in a 1 ns pulse each period."""
    time = np.linspace(0, period * count, 40001)
    phase = (time - 1e-9) % period
    clock = np.where((time > 1e-9) & (phase < period / 2), vdd, 0.0)
    pulse = charge * rail / 1e-9
    current = np.where(phase < 1e-9, -pulse, 0.0)
    return {"time": time, "v(clk_ring)": clock, "i(vvring)": current, "i(vvdd)": current / 10}


def test_cp_and_period_of_a_known_rail():
    result = figures.ring_rail(held_rail_waves(rail=0.8), 1.8, 0.8)
    assert result["period"] == pytest.approx(20e-9, rel=1e-3)
    assert result["cp"] == pytest.approx(50e-15, rel=2e-2)
    assert result["full"]


def test_a_rail_without_four_rises_gives_no_figures():
    waves = held_rail_waves(count=3)
    assert figures.ring_rail(waves, 1.8, 1.0) is None


def test_a_half_swing_clock_is_not_full_swing():
    waves = held_rail_waves()
    waves["v(clk_ring)"] = 0.45 + waves["v(clk_ring)"] / 2
    result = figures.ring_rail(waves, 1.8, 1.0)
    assert result is not None and not result["full"]


def test_missing_rail_current_fails():
    waves = held_rail_waves()
    del waves["i(vvring)"]
    with pytest.raises(MeasureError):
        figures.ring_rail(waves, 1.8, 1.0)


def test_a_conversion_that_never_ends_shows_as_not_ready(tmp_path, capsys):
    time = np.linspace(0, 24e-6, 2401)
    release = np.where(time > 1e-6, 1.8, 0.0)
    columns = {"time": time, "v(tc_rst_n)": release, "v(finish)": 0 * time, "v(ready)": 0 * time}
    lines = ["  ".join(columns)] + ["  ".join(f"{column[index]:.6e}" for column in columns.values()) for index in range(time.size)]
    (tmp_path / "convert").write_text("\n".join(lines) + "\n")
    figures.convert(tmp_path, 1.8)
    printed = capsys.readouterr().out
    assert "ready = 0" in printed and "finish_edges = 0" in printed
    assert "code_rise" not in printed.split("*")[0]


# RING THAT NEVER STARTS

def write_wrdata(path, columns):
    lines = ["  ".join(columns)] + ["  ".join(f"{column[index]:.6e}" for column in columns.values())
                                    for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")


def test_a_ring_that_never_rises_prints_started_0(tmp_path, capsys):
    time = np.linspace(0, 60e-9, 6001)
    write_wrdata(tmp_path / "ring_0", {"time": time, "v(clk_ring)": 0.02 * np.sin(time / 1e-9), "v(vring)": 1.8 + 0 * time})
    assert figures.main(["ring", str(tmp_path), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "started = 0" in printed
    assert "fmax_mhz =" not in printed


def test_a_running_ring_prints_its_frequency_and_started_1(tmp_path, capsys):
    waves = held_rail_waves(period=4e-9, count=15)
    write_wrdata(tmp_path / "ring_0", {"time": waves["time"], "v(clk_ring)": waves["v(clk_ring)"]})
    assert figures.main(["ring", str(tmp_path), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "started = 1" in printed
    assert "fmax_mhz = 250" in printed


def test_a_garbled_ring_run_fails(tmp_path, capsys):
    (tmp_path / "ring_0").write_text("time v(clk_ring)\n0 0\n1e-9 oops\n")
    assert figures.main(["ring", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "Error:" in capsys.readouterr().out
