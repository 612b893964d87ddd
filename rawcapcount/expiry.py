"""Figures of the expiry sweep: the finish edge against the rail's start voltage, and the swings of REF and the shadow."""

import argparse
import sys
from pathlib import Path

import numpy as np

from rawcapcount import measure
from rawcapcount.measure import MeasureError

START_LEVEL = 0.1  # a pulse counts once it passes this share of VDD


def pulse_peaks(time, value, vdd, begin=0.0):
    """Peak of each pulse after begin that rises past START_LEVEL x VDD, including one still high at the end."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, two samples at least")
    keep = time >= begin
    time, value = time[keep], value[keep]
    if time.size < 2:
        raise MeasureError(f"fewer than two samples after {begin:g} s")
    level = START_LEVEL * vdd
    above = value > level
    peaks = []
    index = 0
    while index < above.size:
        if not above[index]:
            index += 1
            continue
        end = index
        while end < above.size and above[end]:
            end += 1
        # A waveform that starts above the level carries a state from before begin, not a pulse.
        if index > 0:
            peaks.append(float(np.max(value[index:end])))
        index = end
    return peaks


def finish_index(time, clock, release, finish, vdd):
    """CLK_RING rises after the comparator's release, up to and including the one that raised FINISH."""
    level, band = vdd / 2, 0.2 * vdd
    releases = measure.crossings(time, release, level, "rise", band)
    finishes = measure.crossings(time, finish, level, "rise", band)
    if len(releases) == 0:
        raise MeasureError("the comparator is never released")
    if len(finishes) == 0:
        raise MeasureError("FINISH never rises")
    if finishes[0] <= releases[0]:
        raise MeasureError("FINISH rises before the comparator's release")
    rises = measure.crossings(time, clock, level, "rise", band)
    return measure.count_edges(rises, releases[0], finishes[0]), float(releases[0])


def monotonic(points):
    """1 if the finish index never falls as the start voltage rises, else 0."""
    if len(points) < 2:
        raise MeasureError("monotonicity needs two runs at least")
    ordered = sorted(points)
    indices = [index for _, index in ordered]
    return int(all(later >= earlier for earlier, later in zip(indices, indices[1:])))


def run_figures(path, vdd):
    waves = measure.read_wrdata(path)
    time = measure.column(waves, "time")
    start = float(measure.column(waves, "start_v")[0])
    index, release = finish_index(time, measure.column(waves, "v(clk_ring)"), measure.column(waves, "v(tc_rst_n)"),
                                  measure.column(waves, "v(finish)"), vdd)
    ref = pulse_peaks(time, measure.column(waves, "v(xcore.ref)"), vdd, release)
    # The extracted core names the inner net xtc_shadow, the schematic xtc.shadow
    name = "v(xcore.xtc_shadow)" if "v(xcore.xtc_shadow)" in waves else "v(xcore.xtc.shadow)"
    shadow = pulse_peaks(time, measure.column(waves, name), vdd, release)
    if not ref or not shadow:
        raise MeasureError(f"{path}: a finish with no pulse on REF or the shadow")
    return start, index, min(ref), min(shadow)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    paths = sorted(args.folder.glob("expiry_*"), key=lambda path: path.name)
    try:
        if not paths:
            raise MeasureError(f"no expiry_* waveforms in {args.folder}")
        runs = sorted(run_figures(path, args.vdd) for path in paths)
        points = [(start, index) for start, index, _, _ in runs]
        flag = monotonic(points)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for start, index, _, _ in runs:
        print(f"finish_index_{start * 1e3:.4f}mv".replace(".", "p") + f" = {index}")
    ref_ratio = min(ref for _, _, ref, _ in runs) / args.vdd
    shadow_ratio = min(shadow for _, _, _, shadow in runs) / args.vdd
    print(f"runs = {len(runs)}")
    print(f"odd_finishes = {sum(index % 2 for _, index in points)}")
    print(f"ref_min_swing_ratio = {ref_ratio:.4f}")
    print(f"shadow_min_swing_ratio = {shadow_ratio:.4f}")
    print(f"min_swing_ratio = {min(ref_ratio, shadow_ratio):.4f}")
    print(f"monotonic = {flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
