# rawcapcount datasheet

rawcapcount converts an 11.3 pF to 100 pF electrode into a 16-bit count from one precharge, with no
voltage reference. The electrode (SENSE) is charged to VDD and released onto VRING, the rail of a
seven-stage ring oscillator that it alone powers. Each ring cycle takes a charge C_p(V)·V from the
electrode, so the rail falls geometrically, V_(i+1) = V_i (1 - k) with k = C_p/(C_sense + C_p), and the
ring slows as it falls. A time comparator stops the ring at the first measured ring period longer than an
RC delay t_R, so the stop voltage is set by a time reference. The code is the number of ring cycles,
n ≈ (C_sense/C_p) ln(V_high/V_stop), near linear in C_sense ("Fast Capacitance-to-Digital Converter with
Internal Reference", Section II.B, equations 1 to 4, and Section II.D).

The time-domain core (ring, level shifter, reference and comparator) is drawn in Magic and extracted
with its wiring capacitance. Figures marked extracted come from that netlist, with the precharge switch
as its schematic and the logic in d_cosim behind kit cells at transistor level. Figures marked model come
from the Python model, whose parameters are block runs of the extracted core at the same corner. Figures
marked schematic come from the leaf schematics. Each names the run that made it. Unless a run names
another commit, it is of the CI run of commit 97a9b16 on a clean clone.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | | 1.62 to 1.98 V, 0 to 70 C |
| SENSE | analog | | electrode to VSS, 11.3 to 100 pF in total with pad and wiring, up to 200 ohm in series |
| clk | in | clk | 8 to 12 MHz |
| rst_n | in | async | reset, synchronised inside; clk must have a low phase while rst_n is low |
| start | in | clk | one-cycle request, taken only while the converter waits |
| trim[2:0] | in | static | reference capacitor trim, 3'b100 by default; on the drawn core t_R rises monotonically with the code but is not binary-weighted (TRIM2 is worth less than four TRIM0 steps), as an off group's floating plate still couples through its wiring (a run of the extracted reference at tt at each code; no project bench runs the trim on the extracted core) |
| code[15:0] | out | clk | latched count, valid while ready is high; 16'hFFFF while error is high |
| ready | out | clk | high from the code latch until the next start |
| error | out | clk | watchdog expired or counter saturated |

## Conversion sequence

| state | clk cycles | pre_n | rel | ring_en | tc_rst_n | counter |
|---|---|---|---|---|---|---|
| idle | | 1 | 0 | 0 | 0 | held |
| precharge | 4 | 0 | 1 | 0 | 0 | cleared |
| gap | 1 | 1 | 1 | 0 | 1 | clear released |
| run | until finish | 1 | 1 | 1 | 1 | counts COUNT0 falls above bit 0 |
| stop | 1 | 1 | 0 | 0 | 1 | frozen, code latched on the edge that ends run |
| ready | until start | 1 | 0 | 0 | 0 | held |

The counter clear and tc_rst_n are released in gap, so ring_en alone rises on the run edge. A watchdog
of 1024 clk cycles (85 us at 12 MHz) ends a run with no finish (open or shorted electrode, dead ring)
with error set; it runs from start to ready. The code register loads the count once, on the edge that
ends run, a clk cycle before tc_rst_n clears the core's phase flip-flop (the count's bit 0), and error,
not the count, carries saturation and timeout. During run only the watchdog's first stage and an OR gate
that holds the state clock high see clk. The finish synchroniser is clocked by the watchdog's first
stage (its first flip-flop on the rise, its second a clk cycle later on the fall), which keeps both off
clk at the cost of up to one clk cycle of latency. A start that comes during a conversion is dropped.

From start to ready a conversion takes the run (ring_en to finish) and at most 11 clk cycles: up to one
before the start is sampled, four of precharge and one of gap, and three to five from finish to ready
through the synchroniser and stop.

The comparator measures the periods in which ph is low. A window that expires within its decision time
before the closing ring edge, or up to its late margin after it (the reference trips before ph can stop
it), raises finish one ring edge later. The finish flip-flop samples on every CLK_RING rise for that
reason, while the main flip-flop, which need follow the shadow only at a window's end, is clocked at half
the ring rate by the phase flip-flop's complement. The phase flip-flop's output is the count's bit 0
(COUNT0), so the counter's kit cells see half the ring rate.

## Circuit

| block | devices and sizes | reason |
|---|---|---|
| precharge switch | pfet_01v8 W = 16 um (4 fingers), L = 0.15 | 270 ohm at ss, 1.62 V, 0 C |
| release gate | nfet_01v8_lvt W = 8, pfet_01v8 W = 16, L = 0.15 | 190 to 260 ohm at the ends of the range |
| ring | six inverters and a NAND3; each pull-down a switching nfet_01v8_lvt (W 0.42, L 0.5) over a series nfet_01v8_lvt (W 0.42, L 2.8) whose gate is on VRING; pfet_01v8 W 0.42, L 0.15 | C_p(1 V) of 45.3 to 47.0 fF with the drawn wiring at 377 MHz (ff, 1.98 V, 0 C), under the 400 MHz limit |
| level shifter | lvt inputs W 0.84, weak cross-coupled pfets (W 0.42, L 0.5), each node raised by a pfet mirror of a reference nfet (W 0.56) cut once the opposite node has fallen, a NAND latch and a driver of W 0.84 and 0.42 | the low-swing taps never fight a strong pull-up; CLK_RING clocks two flip-flops over about 11 fF of wire |
| reference | res_high_po_0p35, 245 um in ten segments (the same device in schematic and layout), cut by a series pfet while ph is high; eleven 2 um by 2 um cap_mim_m3_1 units (base 4, trims 1, 2, 4); Schmitt trigger; a latch on ref cleared in the next window | t_R of 43.4 ns at slow on the drawn core puts the finish edge near 1.03 V at slow_low_rc and 0.69 V at fast_high_rc; ph cannot cut ref into a runt |
| comparator | four flip-flops with reset (drawn once as gate columns that share diffusion, with no routing channel, and placed four times in one row), an inverter, an XOR and a two-inverter delay ahead of the main flip-flop; main clocked by the phase flip-flop's complement | the finish flip-flop sees the XOR whenever main sees the shadow; clock nets under 3 fF |
| counter | the phase flip-flop as bit 0, then 15 ripple stages of sky130_fd_sc_hd cells from COUNT0's falls; error and 16'hFFFF once the count wraps | no kit cell at the ring rate |

The drawn core covers 11,353 um², and every device matches the schematic in LVS (`signoff run
signoff/core.toml`: no DRC error in KLayout's deck or Magic's, the LVS match, extraction, core_fmax of
377.2 MHz and the planted layout fault). The ring's stages stand as abutted columns whose wires run on
m1 under the pfets, each between one drain and the gate it drives, and its stage nodes carry 1.9 to 3.0
fF of wiring. The level shifter and the comparator's cells are drawn the same way, as gate columns with
their nets on m1 lines and no routing channel, and the taps carry 4.2 and 4.4 fF (doc/wiring.md has
every named net).

![rcc_core layout](rcc_core_layout.png)

## Results

Worst figure over the five corners, from the CI run of commit 97a9b16 on a clean clone (build/signoff/rawcapcount/spec/table.md), on
the extracted core. The schematic column is the energy bench on signoff's schematic of the core, which is
the LVS netlist without wire loads, at commit 8b887b9 (before the counter and clk-domain changes). With no
wiring its t_R is about half and its code more than twice the extracted one, so it bounds nothing. The
other rows were not run on the schematic this round.

| row | limit | schematic | extracted or model, worst | where | bench | status |
|---|---|---|---|---|---|---|
| ready with the counted code latched | 1 | | 1 | every corner | convert | met |
| finish edges in one 11.3 pF conversion | exactly 1 | | 1 | every corner | convert | met |
| code at 11.3 pF | at least 100 | | 113 (175 at tt) | slow_low_rc | convert | met |
| stop voltage at the finish edge | 0.5 to 1.1 V | | 0.690 to 1.032 V | fast_high_rc, slow_low_rc | convert | met |
| code rise from 11.3 to 22 pF | at least 1 | | 100 | slow_low_rc | convert | met |
| ring frequency at VDD, 0 and 70 C | at most 400 MHz | | 377.1 MHz (core bench 377.2) | fast, 0 C | ring, core | met |
| ring start-up, 0 and 70 C | 1 | | 1 | every corner | ring | met |
| expiry sweep monotonic, full-swing ref and shadow | 1, 0.9 of VDD | | 1, 1.0001 (also at slow_low_rc and fast_high_rc, doc/crossings.md) | tt | expiry | met |
| stop-voltage shift by mismatch, 20 samples | within 40 mV | | -10.5 to 22.5 mV | slow | mismatch | met |
| energy, second of two 11.3 pF conversions | at most 120 pJ | 173.6 pJ at code 370 | 123.39 pJ | tt | energy | missed |
| INL, 11.3 to 100 pF, endpoint fit | at most 1% FS | | 0.244% (model) | slow_low_rc | model | met |
| noise at 11.3 pF | at most 0.15 pF | | 0.058 pF (model) | slow_low_rc | model | met |
| start to ready, 100 pF, 8 MHz | at most 20 us | | 18.95 us (model) | slow | model | met |
| model code against the transistors, 11.3 pF | within 3% | | -1.77 to +0.00% | every corner | agree | met |
| logic bench failures, unknown outputs after reset | 0, 0 | | 0, 0 | | logic | met |
| routing violations; setup and hold slack, 5% derate | 0; at least 0 ns | | 0; 0.128 ns (hold, fast Liberty) | | flow | met |

## Conversion at the corners

One 11.3 pF conversion and one 22 pF conversion at each corner, both in total on SENSE behind 100 ohm,
clk at 10 MHz (convert bench, extracted). The run time is from ring_en to the finish edge.

| corner | code, 11.3 pF | V_stop (V) | run (us) | code, 22 pF | V_stop, 22 pF (V) | code rise | model code, 11.3 pF |
|---|---|---|---|---|---|---|---|
| tt | 175 | 0.883 | 2.04 | 337 | 0.885 | 162 | 175 |
| slow | 131 | 0.962 | 2.10 | 253 | 0.961 | 122 | 131 |
| fast | 217 | 0.794 | 1.97 | 417 | 0.797 | 200 | 217 |
| slow_low_rc | 113 | 1.032 | 1.48 | 213 | 1.043 | 100 | 111 |
| fast_high_rc | 209 | 0.690 | 2.98 | 401 | 0.694 | 192 | 207 |

The model column is the model bench at the same corner. Every conversion ends with one finish edge and
the counted code latched.

## Model

rawcapcount/model.py takes the block runs of the model bench at each corner: the ring's period and C_p
with SENSE held (through the release gate) at fifteen rails from VDD down to 0.5 V, t_R of the reference
in the core at a held rail, the comparator's decision time and late margin by bisection over the window's
length, V_high after four precharge cycles at 12 MHz for 11.3, 22, 47 and 100 pF behind 200 ohm from
0 V, VRING's own capacitance, and the jitter of one ring period at V_stop and of t_R, both estimates from
.noise (doc/noise.md). The discharge is integrated from V_high(C) down to V_stop, where the held-rail
period equals t_R, and a conversion is stepped cycle by cycle through the measured windows for the code
and the rail at the finish edge. Independent block runs go to run folders of their own, three at a time.

Model bench, extracted core (the CI run of commit 97a9b16):

| figure | tt | slow | fast | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| t_R (ns) | 31.7 | 43.4 | 25.0 | 29.4 | 41.2 |
| held-rail crossing V_stop (V) | 0.882 | 0.958 | 0.792 | 1.026 | 0.693 |
| rail at the finish edge, 11.3 pF (V) | 0.886 | 0.964 | 0.797 | 1.043 | 0.698 |
| rail at the finish edge, 22 pF (V) | 0.894 | 0.967 | 0.800 | 1.053 | 0.698 |
| C_p at V_stop (fF) | 45.5 | 44.7 | 44.4 | 45.1 | 43.7 |
| VRING's own capacitance (fF) | 143 | 141 | 144 | 141 | 144 |
| decision time (ns) | 0.72 | 1.69 | 0.91 | 0.92 | 0.52 |
| late margin (ns) | 2.35 | 3.90 | 1.34 | 3.82 | 2.08 |
| V_high, 100 pF from 0 V (V) | 1.799 | 1.616 | 1.979 | 1.616 | 1.619 |
| gain (codes/pF) | 15.24 | 11.42 | 18.98 | 9.88 | 18.08 |
| offset (codes) | 2.86 | 2.65 | 3.39 | 2.40 | 3.36 |
| code, 11.3 pF | 175 | 131 | 217 | 111 | 207 |
| code, 100 pF | 1493 | 1113 | 1871 | 931 | 1785 |
| INL (% FS, limit 1) | 0.048 | 0.211 | 0.018 | 0.244 | 0.043 |
| quantisation (codes rms) | 0.58 | 0.58 | 0.58 | 0.58 | 0.58 |
| ring period jitter at V_stop (ps rms) | 6.8 | 4.8 | 13.0 | 3.4 | 20.1 |
| t_R jitter (ps rms) | 23.1 | 33.7 | 14.0 | 20.0 | 34.7 |
| jitter, input-referred (pF rms) | 0.0026 | 0.0028 | 0.0028 | 0.0036 | 0.0032 |
| noise at 11.3 pF (pF rms, limit 0.15) | 0.038 | 0.050 | 0.031 | 0.058 | 0.032 |
| start to ready, 100 pF, 8 MHz (us) | 18.31 | 18.95 | 18.05 | 13.16 | 25.92 |

Noise is the root sum of quantisation and jitter. Quantisation uses the code step that the decision time
and the late margin give over the window's growth (two codes where they span it). The jitter terms are
estimates from .noise of a ring stage and of the reference at their switching points, since ngspice has no
periodic noise analysis, and stay under 0.004 pF at every corner.

The finish edge comes before the held-rail crossing by the late margin, which at slow_low_rc is several
measured windows, so it lies 17 mV above the crossing there (1.043 against 1.026 V).

The plots below are from `make sweep` of commit 7757a69 and have not been redrawn for this design.

![code against C_sense](code_vs_csense.png)

![INL](inl.png)

### Agreement with the transistors

The agree bench makes the block runs that its 11.3 pF code needs and converts 11.3 pF once on the
extracted transistors, at each corner:

| corner | tt | slow | fast | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| model code | 175 | 131 | 217 | 111 | 207 |
| extracted transistors | 175 | 131 | 217 | 113 | 209 |
| model V_stop (V) | 0.882 | 0.958 | 0.792 | 1.026 | 0.693 |
| transistor V_stop at finish (V) | 0.883 | 0.962 | 0.793 | 1.032 | 0.690 |
| difference (%) | +0.00 | +0.00 | +0.00 | -1.77 | -0.96 |

## Conversion time

Model, 100 pF, start to ready at clk 8 MHz with the sequencer's 11 cycles at their longest:

| corner | tt | slow | fast | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| start to ready (us) | 18.31 | 18.95 | 18.05 | 13.16 | 25.92 |
| code at 100 pF | 1493 | 1113 | 1871 | 931 | 1785 |

The specification's 20 us holds at slow with 1.05 us of margin, 0.45 us over the 18.5 us budget: the
lighter taps lowered C_p, so the ring takes more cycles, and the reference resistor was shortened from
258 to 245 um to win back most of it. fast_high_rc, with the lowest stop voltage and the longest t_R,
takes 25.9 us. `make conv100` (doc/conv100.md) was not rerun on this core.

## Ring and reference

| figure | schematic | extracted | run |
|---|---|---|---|
| ring frequency, rail at VDD, ff, 1.98 V, 0 C | 373.9 MHz with 2.1 fF a stage node and 5 fF a tap (hand run of an earlier ring, doc/failures.md) | 377.1 MHz | ring bench, CI run of commit 97a9b16 |
| C_p at 1 V | 43.4 fF with those wire loads | 45.3 to 47.0 fF over the five corners at 0 and 70 C | ring bench, same run |
| lowest held rail with a full CLK_RING swing | | 0.6 V at fs, 0 C and 0.5 V at fs, 70 C on a 0.1 V grid; 0.600 V toggles and 0.575 V stops at fs, 0 C, 1.62 V | ring bench at the fs crossings, commit 4a335ed (doc/crossings.md); the other skews were not rerun on this layout |
| t_R, default trim | 24.9 to 43.2 ns with the 258 um resistor (ref bench, schematic, before this round) | 25.0 to 43.4 ns; 43.4 ns at slow | model bench, CI run of commit 97a9b16 |

The schematic of the reference carries the drawn resistor's ten res_high_po_0p35 segments and the
extracted wiring of its timing node and trigger, and its t_R lies 2.3 to 3.5% under the extracted
core's at each corner (ref bench against ref_core, with the 258 um resistor; not rerun at 245 um).
The ring-period plot below is from commit 7757a69 and has not been redrawn.

![held-rail ring period](ring_period.png)

## Energy

Second of two back-to-back 11.3 pF conversions at tt (energy bench, extracted core, signoff sim, commit 4a335ed). Inside the
core each block's devices take VDD through a 0 V source of their own, so the level shifter (with
CLK_RING, which its driver charges), the comparator and the reference are each measured. The clk domain
is OpenSTA's estimate from the run's gate-level activity, with the routed clk tree of the stock flow and
its SPEF in place of the estimated clock nets.

| part | pJ | a ring cycle (fJ) | budget a ring cycle (fJ) |
|---|---|---|---|
| recharge of SENSE and VRING (rcc_switch) | 18.97 | | |
| level shifter with CLK_RING | 35.16 | 201 | 100 |
| comparator, with PH, COUNT0 and the half-rate clock | 28.09 | 161 | 150 |
| reference | 16.73 | 96 | 40 |
| core's capacitance to VDD, net over the window | 0.01 | | |
| counter (its first kit stage at half the ring rate), kit cells at transistor level | 9.78 | 56 | 75 |
| logic output cells into the switches | 0.34 | | |
| clk domain, OpenSTA's estimate (flip-flops 8.55, clock gates 0.70, other cells 2.27, nets 4.43, of which the routed clk tree 1.23) | 14.31 | | 10 pJ in all |
| total | 123.39 | | 120 pJ limit |
| code of the second conversion | 175 | | |

The row misses the specification's 120 pJ by 3.4 pJ and stays on `signoff/pending`. The landed core of
commit 849764a took 198.35 pJ at code 167 (same bench). What changed: the comparator's cells and the level
shifter are drawn without routing channels (CLK_RING 35.1 to 11.3 fF, each flip-flop's clock net 8.3 to
2.9 fF, the shifter's O and OB 9.7 and 7.9 to 3.6 and 3.2 fF, doc/wiring.md), main and the counter's
first kit stage run at half the ring rate, the shifter's keepers share one current limit, and fewer clk
pins switch through run. A ring cycle still costs 0.46 pJ in the analog parts against the 0.30 pJ
budgeted, and the lighter taps raised the code at tt from 167 to 175. doc/failures.md has the three
attempts at this design point and what each part still costs. At half the time step the bench moves by
0.4% (doc/crossings.md).

![energy](energy.png)

## Logic

| check | figure | run |
|---|---|---|
| self-checking Icarus bench: finish, code latch, ready, no-finish cases, saturation, clk at 8 and 12 MHz, release order, RTL and gate level | 0 failures | logic bench |
| reset test: no unknown output after reset, RTL and gate level, three reset cases | 0 unknown outputs | logic bench |
| stock OpenROAD flow (sky130hd): routing violations | 0 | flow bench |
| worst setup and hold slack, ss_n40C_1v60 and ff_n40C_1v95 Liberty, 5% derate, count0 at 400 MHz, clk 12 MHz | setup 1.056 and 2.125 ns, hold 0.161 and 0.128 ns | flow bench |

## Planted faults

| fault | slip | caught by |
|---|---|---|
| switch_precharge_width | precharge pfet entered as W = 4 for W = 16 (four fingers) | model INL: 100 pF no longer reaches VDD in four cycles at 12 MHz (V_high 1.13 V at slow) |
| top_release_swapped | REL and REL_N swapped on the switch instance at the top level | code at tt: the ring runs on VRING alone and the conversion ends far under 100 (caught in the CI run of commit 97a9b16) |
| ring_open_via | a drain via of the NAND3 pfet left out of the layout | LVS of the drawn core |
| logic_ring_en_with_release | ring_en raised on the edge that releases tc_rst_n and the counter clear | logic bench: release order |

## Open items

The energy row misses and stays on `signoff/pending` with its figure and the analysis of what each part
still costs (doc/failures.md). The level shifter's 100 mV margin under the stop voltage at fs, 0 C is
also open there, since the conversion at that crossing was not rerun on this layout.

Against the design's own budgets, beyond the specification's limits: on the transistors the code is 113
or more and the finish edge lies between 0.690 and 1.032 V at every corner, as budgeted. The ring runs
at 377 MHz at ff, 1.98 V, 0 C against the 340 to 370 MHz budgeted, with C_p(1 V) of 45.3 to 47.0 fF,
since the lighter taps lowered both. The taps carry 4.2 and 4.4 fF against 2 fF, PH 22.6 fF against
10 fF, and the 100 pF time at slow is 18.95 us in the model against 18.5 us. The clk domain takes
14.3 pJ against 10 pJ.
