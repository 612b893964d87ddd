"""Energy from VDD of the second of two back-to-back 11.3 pF conversions."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rawcapcount import measure
from rawcapcount.measure import MeasureError
from rawcapcount.ngspice import run

ROOT = Path(__file__).resolve().parent.parent
COUNT_BITS = " ".join(f"count{bit}" for bit in range(16))
CODE_BITS = " ".join(f"code{bit}" for bit in reversed(range(16)))

DECK = """energy: two back-to-back 11.3 pF conversions, ring-clock domain at transistor level
.include "{header}"
.include "{netlist}"
.include "{kit}"
.include "{counter}"
.param vdd={vdd}
.param edge=100p
.param start1=520n
.param start2=6.02u

* SUPPLIES
* Each part of the IP has its own source at VDD, so the breakdown needs no subtraction.
vvdd vdd 0 {{vdd}}
vvdd_ring vdd_ring 0 {{vdd}}
vvdd_cells vdd_cells 0 {{vdd}}
vbench vbench 0 {{vdd}}
vvss vss 0 0

* ELECTRODE
csense elec vss 11.3p
rsense elec pad 100
cpad pad vss 1p

* STIMULUS
vclk clk_src vss pulse(0 {{vdd}} 0 1n 1n 49n 100n)
vrst rst_src vss pwl(0 0 230n 0 {{230n+edge}} {{vdd}})
vstart start_src vss pwl(0 0 {{start1}} 0 {{start1+edge}} {{vdd}} {{start1+100n}} {{vdd}} {{start1+100n+edge}} 0
+ {{start2}} 0 {{start2+edge}} {{vdd}} {{start2+100n}} {{vdd}} {{start2+100n+edge}} 0)
rclk clk_src clk_in 100
rrst rst_src rst_in 100
rstart start_src start_in 100
xbclk clk_in vss vss vbench vbench clk sky130_fd_sc_hd__buf_2
xbrst rst_in vss vss vbench vbench rst_n sky130_fd_sc_hd__buf_2
xbstart start_in vss vss vbench vbench start sky130_fd_sc_hd__buf_2

* SEQUENCER IN D_COSIM
* Gate-level rcc_seq, which writes rcc_seq.vcd in the run folder for the clk-domain estimate.
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p
.model seq_model d_cosim simulation="ivlng" sim_args=["{seq}"]
ain [clk rst_n start finish_buf {count_bits_rev} sat]
+ [d_clk d_rst_n d_start d_finish {d_count_rev} d_sat] to_logic
aseq [d_clk d_rst_n d_start d_finish {d_count_rev} d_sat]
+ [d_pre_n d_rel d_rel_n d_ring_en d_tc_rst_n d_clr_n {d_code} d_ready d_error] seq_model
aout [d_pre_n d_rel d_rel_n d_ring_en d_tc_rst_n d_clr_n {d_code} d_ready d_error]
+ [a_pre_n a_rel a_rel_n a_ring_en a_tc_rst_n a_clr_n {code_bits} ready error] to_analog

* LOGIC OUTPUT CELLS
xopre a_pre_n vss vss vdd_cells vdd_cells pre_n sky130_fd_sc_hd__buf_2
xorel a_rel vss vss vdd_cells vdd_cells rel sky130_fd_sc_hd__buf_2
xoreln a_rel_n vss vss vdd_cells vdd_cells rel_n sky130_fd_sc_hd__buf_2
xoring a_ring_en vss vss vdd_cells vdd_cells ring_en sky130_fd_sc_hd__buf_2
xotc a_tc_rst_n vss vss vdd_cells vdd_cells tc_rst_n sky130_fd_sc_hd__buf_2
xoclr a_clr_n vss vss vdd_ring vdd_ring clr_n sky130_fd_sc_hd__buf_2
xtie vss vss vdd_cells vdd_cells trim_hi trim_lo sky130_fd_sc_hd__conb_1

* DEVICE
xswitch vdd vss pad vring pre_n rel rel_n rcc_switch
xcore vdd vss vring ring_en tc_rst_n trim_lo trim_lo trim_hi clk_ring finish rcc_core
cvring vring vss 10f

* RING-CLOCK DOMAIN AT TRANSISTOR LEVEL
* The level shifter's output stage drives the counter's first stage directly; only that stage runs at the ring rate.
xcounter vdd_ring vss clk_ring clr_n {count_bits} sat rcc_counter
xfinbuf finish vss vss vdd_cells vdd_cells finish_buf sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
set wr_vecnames
save v(pad) v(clk_ring) v(finish) v(ready) v(error) v(tc_rst_n) v(pre_n) i(vvdd) i(vvdd_ring) i(vvdd_cells) {code_saves}
tran 0.5n 11u
wrdata energy v(pad) v(clk_ring) v(finish) v(ready) v(error) v(tc_rst_n) v(pre_n) i(vvdd) i(vvdd_ring) i(vvdd_cells) {code_saves}
rusage everything
quit
.endc
.end
"""


def deck(folder, vdd, header, netlist):
    kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    counter, seq = ROOT / "build/logic/rcc_counter.spice", ROOT / "build/logic/rcc_seq.vvp"
    for path in (counter, seq):
        if not path.is_file():
            raise MeasureError(f"{path} is not built: run make")
    # ngspice lowers the case of sim_args, so the model goes in by a link with a lower-case name.
    link = folder / "rcc_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(seq)
    reversed_bits = list(reversed(range(16)))
    return DECK.format(
        header=header, netlist=netlist, kit=kit, counter=counter, vdd=vdd, seq="./rcc_seq.vvp",
        count_bits=COUNT_BITS, count_bits_rev=" ".join(f"count{bit}" for bit in reversed_bits),
        d_count_rev=" ".join(f"d_count{bit}" for bit in reversed_bits),
        d_code=" ".join(f"d_code{bit}" for bit in reversed_bits), code_bits=CODE_BITS,
        code_saves=" ".join(f"v(code{bit})" for bit in range(16)))


def supply_energy(time, current, vdd, start, stop):
    """Energy in pJ drawn from a source at vdd between two times (ngspice's source current flows in at +)."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(-vdd * np.trapezoid(current[inside], time[inside]) * 1e12)


def clk_domain(folder, start, stop, vdd):
    done = subprocess.run(
        [sys.executable, "-m", "rawcapcount.clk_energy", "--netlist", str(ROOT / "build/logic/rcc_seq_synth.json"),
         "--liberty", str(Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")),
         "--vcd", str(folder / "rcc_seq.vcd"), "--from", f"{start:.9e}", "--to", f"{stop:.9e}", "--vdd", str(vdd)],
        capture_output=True, text=True, cwd=ROOT)
    (folder / "clk_energy.log").write_text(done.stdout + done.stderr)
    found = re.search(r"(?m)^e_clk_domain_pj = (\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise MeasureError(f"the clk-domain estimate failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return float(found[1])



def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        run(folder, "energy", deck(folder, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        waves = measure.read_wrdata(folder / "energy")
        time = measure.column(waves, "time")

        def edges(name, edge):
            return measure.crossings(time, measure.column(waves, name), vdd / 2, edge, 0.2 * vdd)

        precharges, readies = edges("v(pre_n)", "fall"), edges("v(ready)", "rise")
        if len(precharges) != 2 or len(readies) != 2:
            raise MeasureError(f"expected two conversions, found {len(precharges)} precharges and {len(readies)} ready edges")
        # The second conversion runs from its precharge to its code latch.
        start, stop = precharges[1] - 5e-9, readies[1]
        releases = edges("v(tc_rst_n)", "rise")
        counted = measure.count_edges(edges("v(clk_ring)", "rise"), releases[1], stop)
        bits = [measure.value_at(time, measure.column(waves, f"v(code{bit})"), stop + 20e-9) for bit in range(16)]
        code = measure.bits_to_code(bits, vdd / 2)
        parts = {
            "e_analog_pj": supply_energy(time, measure.column(waves, "i(vvdd)"), vdd, start, stop),
            "e_counter_pj": supply_energy(time, measure.column(waves, "i(vvdd_ring)"), vdd, start, stop),
            "e_cells_pj": supply_energy(time, measure.column(waves, "i(vvdd_cells)"), vdd, start, stop),
            "e_clk_domain_pj": clk_domain(folder, start, stop, vdd),
        }
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    if code != counted:
        print(f"Error: the second conversion latched {code} but the ring gave {counted} rises")
        return 1
    print(f"code_second = {code}")
    for name, value in parts.items():
        print(f"{name} = {value:.5g}")
    print("* e_clk_domain_pj is an estimate: Liberty energies times the gate-level toggles of the run")
    print(f"e_second_pj = {sum(parts.values()):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
