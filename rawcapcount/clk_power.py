"""The clk domain's energy over a window, from OpenSTA's power report on the run's gate-level VCD."""

import os
import re
import subprocess
from pathlib import Path

from rawcapcount.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/clk_power.tcl"
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
GROUPS = ("Sequential", "Combinational", "Clock")


def cut_vcd(source, target, end):
    """Copy a VCD up to time end (s) and close it there, so that its span ends at end.

    The dump itself starts at the window's start, so only the tail is cut here.
    """
    text = Path(source).read_text() if Path(source).is_file() else None
    if text is None:
        raise MeasureError(f"{source}: no VCD")
    scale = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale or "$enddefinitions" not in text:
        raise MeasureError(f"{source}: no timescale or no header end")
    ticks = round(end / (int(scale[1]) * TIME_UNITS[scale[2]]))

    lines = text.splitlines()
    first = last = None
    for index, line in enumerate(lines):
        if line.startswith("#"):
            try:
                time = int(line[1:])
            except ValueError:
                raise MeasureError(f"{source}: garbled time {line!r}") from None
            if first is None:
                first = time
            if time > ticks:
                last = index
                break
    if first is None:
        raise MeasureError(f"{source}: no value changes")
    if first >= ticks:
        raise MeasureError(f"{source}: the dump starts at {first} ticks, after the window's end at {ticks}")
    if last is None:
        raise MeasureError(f"{source}: the dump ends before the window's end at {ticks} ticks")
    Path(target).write_text("\n".join(lines[:last] + [f"#{ticks}"]) + "\n")
    return first * int(scale[1]) * TIME_UNITS[scale[2]]


def read_report(text):
    """Powers in W from clk_power.tcl's output, after checking that every pin got its activity from the VCD."""
    annotated = re.search(r"(?m)^Annotated (\d+) pin activities", text)
    pins = re.search(r"(?m)^netlist_pins (\d+)$", text)
    if not annotated or not pins:
        raise MeasureError("OpenSTA printed no annotation count or no pin count")
    if int(annotated[1]) != int(pins[1]):
        raise MeasureError(f"OpenSTA annotated {annotated[1]} of {pins[1]} pins from the VCD")

    number = r"([-+0-9.eE]+)"
    powers = {}
    for group in GROUPS + ("Total",):
        row = re.search(rf"(?m)^{group}\s+{number}\s+{number}\s+{number}\s+{number}", text)
        if not row:
            raise MeasureError(f"OpenSTA's power report has no {group} row")
        try:
            powers[group] = dict(zip(("internal", "switching", "leakage", "total"), map(float, row.groups())))
        except ValueError:
            raise MeasureError(f"OpenSTA's {group} row is garbled") from None
    inputs = re.search(rf"(?m)^input_net_switching {number}$", text)
    if not inputs:
        raise MeasureError("no switching figure for the input nets")
    powers["input_nets"] = float(inputs[1])
    return powers


def energies(powers, window):
    """The estimate's parts in pJ over a window in s."""
    joules = 1e12 * window
    total = powers["Total"]
    parts = {
        "e_clk_domain_pj": (total["total"] + powers["input_nets"]) * joules,
        "e_clk_flip_flops_pj": powers["Sequential"]["total"] * joules,
        "e_clk_gates_pj": powers["Clock"]["total"] * joules,
        "e_clk_combinational_pj": powers["Combinational"]["total"] * joules,
        "e_clk_internal_pj": total["internal"] * joules,
        "e_clk_nets_pj": (total["switching"] + powers["input_nets"]) * joules,
        "e_clk_leakage_pj": total["leakage"] * joules,
    }
    return parts


def clk_domain(folder, vcd, scope, start, stop, vdd, period, wire_ff):
    """Energy parts in pJ of the gate-level rcc_seq between start and stop (s)."""
    cut = folder / "rcc_seq_window.vcd"
    first = cut_vcd(vcd, cut, stop)
    if abs(first - start) > 1e-12:
        raise MeasureError(f"the VCD starts at {first:.4g} s, not at the window's start {start:.4g} s")
    liberty = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(ROOT / "build/logic/rcc_seq_synth.v"),
                       TOP="rcc_seq", CLOCK_PERIOD_NS=f"{period * 1e9:g}", WIRE_FF=f"{wire_ff:g}",
                       SCOPE=scope, VCD=str(cut), VDD=f"{vdd:g}")
    done = subprocess.run(["sta", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                          cwd=folder, env=environment)
    (folder / "clk_power.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|Warning)", done.stdout + done.stderr):
        raise MeasureError(f"OpenSTA failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return energies(read_report(done.stdout), stop - start)
