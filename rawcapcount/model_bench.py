"""Model bench: the block runs at one corner, then the model's INL, noise and conversion time."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from rawcapcount import blocks, jitter, model, ngspice
from rawcapcount.measure import MeasureError

SLOWEST_CLOCK = 8e6
NOISE_ELECTRODE = 11.3e-12
CURVE = np.linspace(11.3e-12, 100e-12, 30)


def characterise(folder, vdd, header, netlist, electrodes=blocks.ELECTRODES, jitters=True):
    """The model's parameters from the block runs, printed in a fixed order as they come.

    The ring, the precharge at each electrode, the rail capacitance and the reference's jitter are
    independent and start together. t_R waits for the ring, and the comparator decision and the ring's
    jitter at V_stop wait for t_R.
    """
    ring = ngspice.start(blocks.ring, folder, vdd, header, netlist, priority=ngspice.URGENT)
    switch = ngspice.start(blocks.switch, folder, vdd, header, netlist, electrodes)
    rail = ngspice.start(blocks.rail_capacitance, folder, vdd, header, netlist)
    if jitters:
        reference_jitter = ngspice.start(jitter.sigma_t_ref, folder / "jitter_ref", header, netlist, vdd,
                                         float(os.environ["SIGNOFF_TEMP"]))

    ring = ngspice.result(ring)
    np.savetxt(folder / "model_ring.csv", np.column_stack((ring.rails, ring.periods * 1e9, ring.cp * 1e15)), delimiter=",",
               header="rail_v,period_ns,cp_ff", comments="", fmt="%.6g")
    for held, period, switched in zip(ring.rails, ring.periods, ring.cp):
        label = f"{held:.2f}".replace(".", "p")
        print(f"period_ns_{label} = {period * 1e9:.5g}")
        print(f"cp_ff_{label} = {switched * 1e15:.5g}")
    t_r = blocks.reference(folder, vdd, header, netlist, ring)
    print(f"t_r_ns = {t_r * 1e9:.5g}")

    # DECISION AND RING JITTER
    # V_stop needs only the ring and t_R, so the ring's jitter there runs beside the comparator's decision.
    decision = ngspice.start(blocks.decision, folder, vdd, header, netlist, ring, t_r, priority=ngspice.URGENT)
    if jitters:
        crossing = model.Blocks(ring.rails, ring.periods, ring.cp, t_r, np.array(electrodes), np.zeros(len(electrodes)))
        ring_jitter = ngspice.start(jitter.sigma_period, folder / "jitter_ring", header, netlist, vdd,
                                    round(model.stop_voltage(crossing), 3))
    decision, late_margin = ngspice.result(decision)
    print(f"decision_ns = {decision * 1e9:.4g}")
    print(f"late_margin_ns = {late_margin * 1e9:.4g}")
    electrodes, highs = ngspice.result(switch)
    for electrode, high in zip(electrodes, highs):
        print(f"v_high_v_{electrode * 1e12:.4g}p".replace(".", "p") + f" = {high:.5g}")
    c_rail = ngspice.result(rail)
    print(f"c_rail_ff = {c_rail * 1e15:.5g}")
    parameters = model.Blocks(ring.rails, ring.periods, ring.cp, t_r, electrodes, highs, c_rail=c_rail,
                              decision=decision, late_margin=late_margin)
    if jitters:
        parameters.sigma_period = ngspice.result(ring_jitter)
        parameters.sigma_t_r = ngspice.result(reference_jitter)
        print(f"sigma_period_ps = {parameters.sigma_period * 1e12:.4g}")
        print(f"sigma_t_r_ps = {parameters.sigma_t_r * 1e12:.4g}")
        print("* the jitters are estimates from .noise of a ring stage and of the reference at their switching points")
    return parameters


def save(folder, parameters):
    """The model's parameters, for the plots and make tradeoff."""
    fields = {name: (value.tolist() if isinstance(value, np.ndarray) else value) for name, value in vars(parameters).items()}
    (folder / "model_blocks.json").write_text(json.dumps(fields, indent=1))


def load(folder):
    path = Path(folder) / "model_blocks.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run the model bench first")
    try:
        fields = json.loads(path.read_text())
        return model.Blocks(**{name: (np.array(value) if isinstance(value, list) else value) for name, value in fields.items()})
    except (ValueError, TypeError) as error:
        raise MeasureError(f"{path}: not the model's parameters ({error})") from None


def report(folder, parameters):
    v_stop = model.stop_voltage(parameters)
    gain, offset = model.line(parameters)
    inl, where = model.inl(parameters)
    total, jitter = model.noise(parameters, NOISE_ELECTRODE)
    code, run_time = model.conversion(parameters, NOISE_ELECTRODE)
    print(f"v_stop_v = {v_stop:.5g}")
    print(f"v_finish_v = {model.finish_rail(parameters, NOISE_ELECTRODE):.5g}")
    print(f"v_finish_22p_v = {model.finish_rail(parameters, 22e-12):.5g}")
    print("* v_finish is the rail at the ring edge that raises FINISH in the cycle-by-cycle conversion, v_stop the held-rail crossing")
    print(f"cp_stop_ff = {model.c_p(parameters, v_stop) * 1e15:.5g}")
    print(f"gain_per_pf = {gain * 1e-12:.5g}")
    print(f"offset_codes = {offset:.5g}")
    print(f"code_11p3 = {code}")
    print(f"cycles_11p3 = {model.cycles(parameters, NOISE_ELECTRODE):.5g}")
    print(f"run_us_11p3 = {run_time * 1e6:.5g}")
    print(f"inl_at_pf = {where * 1e12:.4g}")
    print(f"inl_pct = {inl:.4g}")
    print(f"quantisation_codes = {model.quantisation(parameters, NOISE_ELECTRODE):.4g}")
    print(f"jitter_pf = {jitter * 1e12:.4g}")
    print(f"noise_pf = {total * 1e12:.4g}")
    print("* noise_pf sums quantisation with ring and reference jitter estimated from .noise")
    print(f"code_100p = {model.conversion(parameters, 100e-12)[0]}")
    print(f"tconv_100p_us = {model.conversion_time(parameters, 100e-12, SLOWEST_CLOCK) * 1e6:.5g}")
    span = gain * (model.FULL_SCALE[1] - model.FULL_SCALE[0])
    rows = []
    for value in CURVE:
        n = model.cycles(parameters, value)
        rows.append((value * 1e12, n, model.conversion(parameters, value)[0], 100 * (n - offset - gain * value) / span))
    np.savetxt(folder / "model_curve.csv", rows, delimiter=",", header="c_sense_pf,cycles,code,inl_pct", comments="",
               fmt=("%.4f", "%.4f", "%d", "%.5f"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        parameters = characterise(folder, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        save(folder, parameters)
        report(folder, parameters)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    finally:
        ngspice.stop()
    return 0


if __name__ == "__main__":
    sys.exit(main())
