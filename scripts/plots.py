"""Datasheet plots from the waveforms of a signoff run: the typical conversion and the held-rail ring periods."""

import argparse
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rawcapcount import figures, measure  # noqa: E402

TRACES = (("v(pad)", "SENSE"), ("v(xdut.vring)", "VRING"), ("v(clk_ring)", "clk_ring"), ("v(xdut.xcore.ph)", "ph"),
          ("v(xdut.xcore.ref)", "ref"), ("v(finish)", "finish"), ("v(ready)", "ready"))


def conversion(folder, vdd, out):
    waves = measure.read_wrdata(folder / "convert")
    time = measure.column(waves, "time")
    releases = measure.crossings(time, measure.column(waves, "v(tc_rst_n)"), vdd / 2, "rise", 0.2 * vdd)
    readies = measure.crossings(time, measure.column(waves, "v(ready)"), vdd / 2, "rise", 0.2 * vdd)
    start, stop = releases[0] - 0.6e-6, readies[0] + 0.3e-6
    inside = (time >= start) & (time <= stop)
    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(7, 8))
    for axis, (name, label) in zip(axes, TRACES):
        axis.plot(time[inside] * 1e6, measure.column(waves, name)[inside], linewidth=0.6)
        axis.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        axis.set_ylim(-0.1, vdd + 0.1)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("11.3 pF conversion at tt, schematic (convert bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def ring_periods(folders, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for folder in folders:
        corner = folder.name
        rails, periods = [], []
        vdd = {"tt": 1.8, "slow": 1.62, "slow_low_rc": 1.62, "fast": 1.98, "fast_high_rc": 1.62}[corner.split("_temp")[0]]
        for rail in figures.RAILS:
            path = folder / f"ring_{rail}"
            if float(rail) > vdd or not path.exists():
                continue
            period = figures.held_rail_period(measure.read_wrdata(path), vdd)
            if not math.isnan(period):
                rails.append(float(rail))
                periods.append(period * 1e9)
        axis.semilogy(rails, periods, marker="o", markersize=3, label=corner.replace("_temp_", ", ") + " C")
    axis.set_xlabel("held rail VRING (V)")
    axis.set_ylabel("ring period (ns)")
    axis.set_title("Held-rail ring period, schematic (ring bench)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--convert", type=Path, required=True, help="run folder of the convert bench at tt")
    parser.add_argument("--ring", type=Path, nargs="+", required=True, help="run folders of the ring bench")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    conversion(args.convert, 1.8, args.out / "conversion_tt.png")
    ring_periods(args.ring, args.out / "ring_periods.png")


if __name__ == "__main__":
    main()
