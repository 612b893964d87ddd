"""Figures that the benches print, from the waveforms their decks write."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from rawcapcount import measure
from rawcapcount.measure import MeasureError

# As the ring deck spells them in its file names
RAILS = ("1.6", "1.4", "1.2", "1.0", "0.9", "0.8", "0.7", "0.6", "0.5")

# The VDD energy a ring cycle is printed at this held rail only
ENERGY_RAIL = "1.0"


def show(name, value):
    print(f"{name} = {value:.6g}")


def rail_label(rail):
    return f"{float(rail):.2f}".replace(".", "p")


# RING

def clock_rises(waves, vdd):
    time, clock = measure.column(waves, "time"), measure.column(waves, "v(clk_ring)")
    return measure.crossings(time, clock, vdd / 2, "rise", hysteresis=0.2 * vdd)


def full_swing(waves, vdd, rises):
    """CLK_RING reaches both rails (within 10% of VDD) from its second rise on."""
    time, clock = measure.column(waves, "time"), measure.column(waves, "v(clk_ring)")
    low, high = measure.swing(clock, int(np.searchsorted(time, rises[1])))
    return low < 0.1 * vdd and high > 0.9 * vdd


def ring_at_vdd(waves, vdd):
    """(fmax_mhz, started) of the run with the rail at VDD."""
    rises = clock_rises(waves, vdd)
    if len(rises) < 5:
        return math.nan, 0
    return measure.fastest_frequency(rises, skip=2) / 1e6, int(full_swing(waves, vdd, rises))


def held_rail_period(waves, vdd):
    """Mean period at a held rail, skipping the first two rises; nan where fewer than four rises came."""
    rises = clock_rises(waves, vdd)
    if len(rises) < 4:
        return math.nan
    return measure.mean_period(rises, skip=2)


def charge_per_cycle(time, current, rises, skip=2):
    """Charge that a current carries in one period, averaged over the whole periods after skip rises."""
    rises = np.asarray(rises, float)[skip:]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rises after skipping {skip}: a whole period needs two")
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= rises[0] < rises[-1] <= time[-1]:
        raise MeasureError("the periods lie outside the waveform")
    inside = (time > rises[0]) & (time < rises[-1])
    edges = np.concatenate(([rises[0]], time[inside], [rises[-1]]))
    samples = np.interp(edges, time, current)
    return float(np.sum(np.diff(edges) * (samples[1:] + samples[:-1]) / 2) / (rises.size - 1))


def ring_rail(waves, vdd, rail, current="i(vvring)"):
    """Period, C_p and full swing at one held rail; None where CLK_RING gave fewer than four rises."""
    rises = clock_rises(waves, vdd)
    if len(rises) < 4:
        return None
    time = measure.column(waves, "time")
    # The source delivers the ring's charge as a negative branch current.
    charge = -charge_per_cycle(time, measure.column(waves, current), rises)
    return {"period": measure.mean_period(rises, skip=2), "cp": charge / rail, "full": full_swing(waves, vdd, rises)}


def vdd_energy(waves, vdd):
    """VDD energy a ring period: level shifter, CLK_RING and its load, comparator in reset, reference idle."""
    time, rises = measure.column(waves, "time"), clock_rises(waves, vdd)
    return -charge_per_cycle(time, measure.column(waves, "i(vvdd)"), rises) * vdd


def ring(folder, vdd):
    fmax, started = ring_at_vdd(measure.read_wrdata(folder / "ring_0"), vdd)
    show("started", started)
    if math.isnan(fmax):
        print("* fmax_mhz not printed: CLK_RING rose fewer than five times with the rail at VDD")
    else:
        show("fmax_mhz", fmax)
    lowest = math.nan
    for rail in RAILS:
        if float(rail) > vdd:
            continue
        path = folder / f"ring_{rail}"
        if not path.is_file():
            print(f"* no runs from a held rail of {rail} V down: the ring stopped at the rail above")
            break
        waves = measure.read_wrdata(path)
        result = ring_rail(waves, vdd, float(rail))
        label = rail_label(rail)
        if result is None:
            print(f"* no clk_ring period at a held rail of {rail} V: fewer than four rises in the window")
            continue
        show(f"period_ns_{label}", result["period"] * 1e9)
        show(f"cp_ff_{label}", result["cp"] * 1e15)
        if result["full"]:
            lowest = float(rail)
        else:
            print(f"* clk_ring does not swing to both rails at a held rail of {rail} V")
        if rail == ENERGY_RAIL:
            show(f"vdd_fj_{label}", vdd_energy(waves, vdd) * 1e15)
    if math.isnan(lowest):
        print("* clk_ring swings fully at no held rail")
    else:
        show("lowest_rail_v", lowest)


# CONVERT

def conversion(waves, vdd, begin, end):
    """Figures of the conversion whose comparator reset is released at begin; end bounds its window."""
    time = measure.column(waves, "time")
    level, band = vdd / 2, 0.2 * vdd

    def edges(name, edge="rise"):
        found = measure.crossings(time, measure.column(waves, name), level, edge, band)
        return found[(found > begin) & (found <= end)]

    finishes, readies = edges("v(finish)"), edges("v(ready)")
    result = {"finish_edges": len(finishes)}
    if len(finishes) == 0 or len(readies) == 0:
        return result | {"ready": 0}
    latched = readies[0] + 20e-9
    bits = [measure.value_at(time, measure.column(waves, f"v(code{bit})"), latched) for bit in range(16)]
    code = measure.bits_to_code(bits, level)
    counted = measure.count_edges(edges("v(clk_ring)"), begin, readies[0])
    error = measure.value_at(time, measure.column(waves, "v(error)"), latched) > level
    result |= {
        "code": code,
        "counted_rises": counted,
        "code_parity": code % 2,
        "vstop": measure.value_at(time, measure.column(waves, "v(pad)"), finishes[0]),
        "vring_stop": measure.value_at(time, measure.column(waves, "v(xdut.vring)"), finishes[0]),
        "error": int(error),
        "ready": int(readies[0] > finishes[0] and code == counted and not error),
    }
    ring_on = edges("v(ring_en)")
    if len(ring_on):
        result["run_us"] = (finishes[0] - ring_on[0]) * 1e6
    return result


def convert(folder, vdd):
    """Both conversions; a first one that never ends takes the bench's second start with it, and shows as not ready."""
    waves = measure.read_wrdata(folder / "convert")
    releases = measure.crossings(measure.column(waves, "time"), measure.column(waves, "v(tc_rst_n)"), vdd / 2, "rise", 0.2 * vdd)
    end = measure.column(waves, "time")[-1]
    if len(releases) not in (1, 2):
        raise MeasureError(f"expected two comparator releases (one a conversion), found {len(releases)}")
    first = conversion(waves, vdd, releases[0], releases[1] if len(releases) == 2 else end)
    for name, value in first.items():
        show(name, value)
    if len(releases) == 1:
        if first["ready"]:
            raise MeasureError("the first conversion ended with ready, but the second start was not taken")
        print("* the first conversion never ended, so the 22 pF conversion did not start")
        return
    second = conversion(waves, vdd, releases[1], end)
    for name, value in second.items():
        show(f"{name}_22p", value)
    if first["ready"] and second["ready"]:
        show("code_rise", second["code"] - first["code"])
    else:
        print("* code_rise not printed: a conversion did not end with ready")


def conv100(folder, vdd):
    waves = measure.read_wrdata(folder / "conv100")
    time = measure.column(waves, "time")

    def edges(name, edge="rise"):
        return measure.crossings(time, measure.column(waves, name), vdd / 2, edge, 0.2 * vdd)

    releases, starts = edges("v(tc_rst_n)"), edges("v(start)")
    # pre_n also rises once as the logic leaves reset, ahead of any start
    precharge_ends = edges("v(pre_n)")
    precharge_ends = precharge_ends[precharge_ends > starts[0]] if len(starts) else precharge_ends
    if len(releases) != 1 or len(starts) != 1 or len(precharge_ends) != 1:
        raise MeasureError(f"expected one start, one precharge and one comparator release, found "
                           f"{len(starts)}, {len(precharge_ends)} and {len(releases)}")
    result = conversion(waves, vdd, releases[0], time[-1])
    for name, value in result.items():
        show(name, value)
    show("v_precharge", measure.value_at(time, measure.column(waves, "v(pad)"), precharge_ends[0] - 5e-9))
    readies = edges("v(ready)")
    if len(readies) == 0:
        print("* no ready edge: start-to-ready time not printed")
        return
    show("t_ready_us", (readies[0] - starts[0]) * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ring", "convert", "conv100"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        {"ring": ring, "convert": convert, "conv100": conv100}[args.bench](args.folder, args.vdd)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
