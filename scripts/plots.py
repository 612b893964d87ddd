"""Datasheet plots from the run folders of the model, agree and energy benches, each drawn when its folder is given."""

import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow", "fast", "slow_low_rc", "fast_high_rc")
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def table(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; run the bench first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def printed(path):
    """Figures a bench printed as 'name = number'."""
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; run the bench first")
    return {match[1]: float(match[2]) for match in map(FIGURE.match, path.read_text().splitlines()) if match}


def save(figure, out, title):
    figure.axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


# MODEL CURVES

def code_curves(model, sweep, out, revision):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        rows = table(model / corner / "model_curve.csv")
        axis.plot([float(row["c_sense_pf"]) for row in rows], [int(row["code"]) for row in rows], label=f"model, {corner}")
    if sweep:
        points = []
        for folder in sorted(sweep.glob("*")):
            values = printed(folder / "command.log")
            match = re.search(r"electrode_pf_([0-9.p]+)", folder.name)
            if match and "transistor_code" in values:
                points.append((float(match[1].replace("p", ".")), values["transistor_code"]))
        if points:
            axis.plot(*zip(*sorted(points)), "ko", markersize=4, label="extracted transistors, tt")
    axis.set_xlabel("C_sense (pF)")
    axis.set_ylabel("code")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out, f"Code against C_sense, model on the extracted core ({revision})")


def inl_curves(model, out, revision):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        rows = table(model / corner / "model_curve.csv")
        axis.plot([float(row["c_sense_pf"]) for row in rows], [float(row["inl_pct"]) for row in rows], label=corner)
    axis.set_xlabel("C_sense (pF)")
    axis.set_ylabel("INL after an endpoint fit (% FS)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out, f"INL, model on the extracted core ({revision})")


def ring_periods(model, out, revision):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        rows = table(model / corner / "model_ring.csv")
        line, = axis.semilogy([float(row["rail_v"]) for row in rows], [float(row["period_ns"]) for row in rows],
                              marker="o", markersize=3, label=corner)
        t_r = printed(model / corner / "command.log")["t_r_ns"]
        axis.axhline(t_r, color=line.get_color(), linewidth=0.6, linestyle="--")
    axis.set_xlabel("held rail VRING (V)")
    axis.set_ylabel("ring period (ns); dashed: t_R")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out, f"Held-rail ring period and t_R, extracted core (model bench, {revision})")


# ENERGY

def energy_bars(energy, out, revision):
    rows = table(energy / "energy_parts.csv")
    names = {"e_recharge_pj": "recharge of SENSE", "e_ls_pj": "level shifter and CLK_RING",
             "e_tc_pj": "comparator", "e_ref_pj": "reference", "e_core_rest_pj": "core, capacitance to VDD",
             "e_counter_pj": "counter", "e_cells_pj": "output cells", "e_clk_domain_pj": "clk domain (estimate)"}
    figure, axis = plt.subplots(figsize=(7.5, 3.4))
    values = [float(row["pj"]) for row in rows]
    axis.barh([names.get(row["part"], row["part"]) for row in rows], values)
    for index, value in enumerate(values):
        axis.text(value, index, f" {value:.1f}", va="center", fontsize=8)
    axis.set_xlabel(f"pJ on the second 11.3 pF conversion, {sum(values):.1f} in all")
    axis.set_xlim(0, max(values) * 1.25)
    save(figure, out, f"Energy at tt, extracted core (energy bench, {revision})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, help="model bench folder with a folder a corner")
    parser.add_argument("--energy", type=Path, help="energy bench folder at tt")
    parser.add_argument("--sweep", type=Path, help="agree bench folder of make sweep")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    if not (args.model or args.energy):
        parser.error("give at least one of --model and --energy")
    if args.model:
        code_curves(args.model, args.sweep, args.out / "code_vs_csense.png", args.revision)
        inl_curves(args.model, args.out / "inl.png", args.revision)
        ring_periods(args.model, args.out / "ring_period.png", args.revision)
    if args.energy:
        energy_bars(args.energy, args.out / "energy.png", args.revision)


if __name__ == "__main__":
    main()
