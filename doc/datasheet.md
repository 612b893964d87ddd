# rawcapcount datasheet

rawcapcount converts an 11.3 pF to 100 pF electrode into a 16-bit count from one precharge, with no
voltage reference. The electrode (SENSE) is charged to VDD and released onto VRING, the rail of a
seven-stage ring oscillator that it alone powers. Each ring cycle takes a charge C_p(V)·V from the
electrode, so the rail falls geometrically, V_(i+1) = V_i (1 - k) with k = C_p/(C_sense + C_p), and the
ring slows as it falls. A time comparator stops the ring at the first measured ring period longer than an
RC delay t_R, so the stop voltage is set by a time reference. The code is the number of ring cycles,
n ≈ (C_sense/C_p) ln(V_high/V_stop), near linear in C_sense ("Fast Capacitance-to-Digital Converter with
Internal Reference", Section II.B, equations 1 to 4, and Section II.D).

All figures below are from the schematic, with estimated wire loads and no layout, and each names its
bench and corner. They were made by the runs listed under "Runs".

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | | 1.62 to 1.98 V, 0 to 70 C |
| SENSE | analog | | electrode to VSS, 11.3 to 100 pF, up to 200 ohm in series |
| clk | in | clk | 1 to 10 MHz |
| rst_n | in | async | reset, synchronised inside |
| start | in | clk | one-cycle request |
| trim[2:0] | in | static | reference capacitor trim, 3'b100 by default |
| code[15:0] | out | clk | latched count, valid while ready is high |
| ready | out | clk | high from the code latch until the next start |
| error | out | clk | watchdog expired or counter saturated; code is then 16'hFFFF |

## Conversion sequence

| state | clk cycles | pre_n | rel | ring_en | tc_rst_n | counter |
|---|---|---|---|---|---|---|
| idle | | 1 | 0 | 0 | 0 | held |
| precharge | 4 | 0 | 1 | 0 | 0 | cleared |
| gap | 1 | 1 | 1 | 0 | 1 | clear released |
| run | until finish | 1 | 1 | 1 | 1 | counts clk_ring rises |
| stop | 2 | 1 | 0 | 0 | 1 | frozen, code latched |
| ready | until start | 1 | 0 | 0 | 0 | held |

The counter clear and tc_rst_n are released in gap, so ring_en alone rises on the run edge. A watchdog
of 4096 clk cycles ends a run with no finish (open or shorted electrode, dead ring) with error set. It
runs on the ungated clock with the finish synchroniser, while the rest of the clk domain is clock-gated.
The comparator measures only the periods in which ph is low, so finish always lands on one parity of
clk_ring and the code moves in steps of two.

## Circuit

| block | devices and sizes | reason |
|---|---|---|
| precharge switch | pfet_01v8 W = 16 um (4 fingers), L = 0.15 | 270 ohm at ss, 1.62 V, 0 C |
| release gate | nfet_01v8_lvt W = 8, pfet_01v8 W = 16, L = 0.15 | 190 to 260 ohm at the ends of the range, 5 kohm near 1 V at slow |
| ring | six inverters and a NAND3; nfet_01v8_lvt W = 0.42, L = 2; pfet_01v8 W = 0.42, L = 0.15 | the long nfet sets 300 MHz at ff, 1.98 V, 0 C; a long pfet_01v8 would stall the ring near 1 V |
| level shifter | DCVS, nfet_01v8_lvt inputs W = 2, L = 0.15; cross-coupled pfet_01v8 W = 0.42, L = 1; two-stage output buffer | toggles with the ring taps at 0.6 V at ff, 1.62 V, 70 C |
| reference | res_high_po W = 0.35, L = 1110 um cut by a series pfet while ph is high; cap_mim_m3_1 base of 4 units and trim of 1, 2, 4 units; six-transistor Schmitt trigger with long-channel inputs; NOR with ph | sized for t_R near 54 ns at tt with trim 3'b100, scaled from a hand run of 25 ns at L = 535 um; 67.5 ns measured at slow (mismatch bench, nominal run) |
| comparator | four static flip-flops with reset (24 transistors, W = 0.42, L = 0.15), inverter, XOR | 2.5 fF of clock load each |
| counter | 16-bit ripple counter of sky130_fd_sc_hd cells, saturating at 16'hFFFF | one flip-flop at the ring rate |

## Conversion at the corners

One 11.3 pF conversion and one 22 pF conversion at each corner (convert bench, schematic, clk at 10 MHz,
electrode with 100 ohm in series and 1 pF of pad). The run time is from ring_en to the Finish edge.

| corner | code, 11.3 pF | V_stop (V) | run (us) | code, 22 pF | code rise |
|---|---|---|---|---|---|
| tt | 162 | 0.774 | 3.00 | 301 | 139 |
| slow | 116 | 0.901 | 2.61 | 216 | 100 |
| fast | 212 | 0.644 | 3.44 | 391 | 179 |
| slow_low_rc | 102 | 0.963 | 1.79 | 185 | 83 |
| fast_high_rc | 202 | 0.575 | 5.09 | 374 | 172 |

The longest run is the 22 pF conversion at fast_high_rc, 9.3 us from ring_en to Finish.
Every code is even, as the comparator measures ph-low periods only. The typical conversion reads as
intended: one Finish edge, the ring stopped by finish_n, and ready one stop state later.

![typical conversion](conversion_tt.png)

## Ring and reference

The ring's held-rail period falls steeply below 1 V, where the minimum-length pfet_01v8 runs out of
overdrive. The reference's t_R is about 67.5 ns at slow (mismatch bench, nominal run), and the stop
voltage sits where the held-rail period equals t_R.

![held-rail ring period](ring_periods.png)

| figure | value | bench, corner |
|---|---|---|
| ring frequency, rail at VDD | 281 MHz worst (fast, 0 C), 202 MHz at tt, 0 C | ring |
| stop-voltage shift by mismatch | -10.7 to +25.0 mV over 20 samples | mismatch, slow |
| t_R without mismatch | 67.5 ns | mismatch, slow |

## Energy

Second of two back-to-back 11.3 pF conversions at tt (energy bench, code 162):

| part | pJ |
|---|---|
| analog supply: recharge of SENSE and VRING, level shifter, reference, comparator | 84.0 |
| ring-clock counter, kit cells at transistor level | 22.5 |
| logic output cells into the switches | 0.3 |
| clk domain, estimated from Liberty energies and the run's gate-level toggles | 33.1 |
| total | 139.9 |

The total misses the specification's 120 pJ; `doc/failures.md` has the attempt and the next places
to cut.

## Runs

Every figure above comes from one `signoff run signoff/rawcapcount.toml` (the spec table in
build/signoff/rawcapcount/spec/table.md), on the schematic with estimated wire loads. The plots are drawn
from that run's waveforms by `make plots` (scripts/plots.py), which generates the two PNG files here.
No figure here comes from the model or from an extracted layout, since neither exists yet.
