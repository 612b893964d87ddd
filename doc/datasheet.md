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
as its schematic and the logic in d_cosim behind kit cells at transistor level. Figures marked
schematic come from the leaf schematics. Each names the run that made it.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | | 1.62 to 1.98 V, 0 to 70 C |
| SENSE | analog | | electrode to VSS, 11.3 to 100 pF in total with pad and wiring, up to 200 ohm in series |
| clk | in | clk | 8 to 12 MHz |
| rst_n | in | async | reset, synchronised inside |
| start | in | clk | one-cycle request |
| trim[2:0] | in | static | reference capacitor trim, 3'b100 by default |
| code[15:0] | out | clk | latched count, valid while ready is high; 16'hFFFF while error is high |
| ready | out | clk | high from the code latch until the next start |
| error | out | clk | watchdog expired or counter saturated |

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
of 1024 clk cycles (85 us at 12 MHz) ends a run with no finish (open or shorted electrode, dead ring)
with error set; it runs from start to ready. The code register loads the count once, and error, not the
count, carries saturation and timeout. During run only the finish synchroniser, the watchdog's first
stage and the state clock gate's latch see clk.

The comparator measures the periods in which ph is low. An expiry near the end of a window can be
decided one ring edge later, so both parities of code occur (every code of the extracted runs below is
odd, and the expiry bench saw 15 odd finishes in 33 steps at tt).

## Circuit

| block | devices and sizes | reason |
|---|---|---|
| precharge switch | pfet_01v8 W = 16 um (4 fingers), L = 0.15 | 270 ohm at ss, 1.62 V, 0 C |
| release gate | nfet_01v8_lvt W = 8, pfet_01v8 W = 16, L = 0.15 | 190 to 260 ohm at the ends of the range |
| ring | six inverters and a NAND3; each pull-down a switching nfet_01v8_lvt (W 0.42, L 1) over a series nfet_01v8_lvt (W 0.42, L 2.6) whose gate is on VRING; pfet_01v8 W 0.84, L 0.15 | the series device sets the speed without switched gate charge, so C_p stays low |
| level shifter | lvt inputs W 0.84, weak cross-coupled pfets (W 0.42, L 0.5), each node raised by a pfet mirror of a reference nfet (W 0.56) cut once the opposite node has fallen, a NAND latch and a two-stage driver | the low-swing taps never fight a strong pull-up |
| reference | res_high_po W 0.35, 530 um, cut by a series pfet while ph is high; eleven 2 um by 2 um cap_mim_m3_1 units (base 4, trims 1, 2, 4); Schmitt trigger; a latch on ref cleared in the next window | t_R of 44.6 ns at slow on the schematic; ph cannot cut ref into a runt |
| comparator | four flip-flops with reset (drawn once, placed four times), an inverter, an XOR and a two-inverter delay ahead of the main flip-flop | the finish flip-flop sees the XOR whenever main sees the shadow |
| counter | 16-bit ripple counter of sky130_fd_sc_hd cells, saturating at 16'hFFFF | one flip-flop at the ring rate |

The drawn core is 191.2 by 111.6 um, with 204 devices that match the schematic in LVS
(`signoff run signoff/core.toml`).

![rcc_core layout](rcc_core_layout.png)

## Conversion at the corners

One 11.3 pF conversion and one 22 pF conversion at each corner, both in total on SENSE behind 100 ohm,
clk at 10 MHz. Extracted core, `signoff sim` of the convert bench at commit e3536c4. The run time is from
ring_en to the finish edge.

| corner | code, 11.3 pF | V_stop (V) | run (us) | code, 22 pF | code rise |
|---|---|---|---|---|---|
| tt | 129 | 0.771 | 2.92 | 245 | 116 |
| slow | 101 | 0.849 | 3.04 | 193 | 92 |
| fast | 153 | 0.697 | 2.71 | 293 | 140 |
| slow_low_rc | 87 | 0.927 | 1.98 | 167 | 80 |
| fast_high_rc | 147 | 0.614 | 4.12 | 281 | 134 |

Every conversion ends with one finish edge and the counted code latched. The code at slow_low_rc misses
the specification's 100. On the schematic with estimated wire loads (commit a4ce072) the same bench gave
117 there, and 187, 147, 219 and 219 at tt, slow, fast and fast_high_rc. The drawn ring's wiring raises
C_p at 1 V from 45 to 49 fF to 73 to 77 fF (ring bench, schematic against extracted), which costs about
a third of every code.

## Ring and reference

| figure | schematic | extracted | run |
|---|---|---|---|
| ring frequency, rail at VDD, worst | 364.8 MHz (fast, 0 C) | 252.4 MHz (fast, 0 C) | ring bench |
| C_p at a held rail of 1 V | 45.1 to 50.4 fF | 72.9 to 76.8 fF | ring bench, make crossings |
| lowest held rail with a full CLK_RING swing | 0.5 V at every corner and skew | 0.7 V at fs, 0 C, 1.62 V; 0.5 V at the five corners | make crossings |
| t_R, default trim | 44.6 ns at slow, 25.4 ns at slow_low_rc | | ref bench, make crossings |

The ref bench runs the reference's schematic. The extracted timing node carries 29 fF of wiring beside
about 100 fF of capacitor and gate, so t_R on the drawn core is longer (the mismatch bench's nominal run
at slow reads 89 ns from ph falling to ref rising at a held rail of 0.8 V).

t_R at each trim code (ns, schematic):

| corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| tt | 23.2 | 26.9 | 31.0 | 35.0 | 39.3 | 43.1 | 47.0 | 50.6 |
| slow | 29.2 | 33.1 | 37.2 | 41.2 | 45.4 | 49.5 | 53.7 | 57.9 |
| slow_low_rc | 18.0 | 19.9 | 21.9 | 23.9 | 26.0 | 28.0 | 30.0 | 32.0 |

These trim figures are from the reference's schematic with its estimated wire loads, before they were
removed with the drawn core.

## Energy

Second of two back-to-back 11.3 pF conversions at tt (energy bench, `signoff sim` at commit e3536c4).
The first column is the extracted core, the second the schematic with estimated wire loads (commit
a4ce072).

| part | extracted, pJ | schematic, pJ |
|---|---|---|
| analog supply: recharge of SENSE and VRING, level shifter, reference, comparator | 146.7 | 94.0 |
| ring-clock counter, kit cells at transistor level | 18.6 | 27.3 |
| logic output cells into the switches | 0.5 | 0.3 |
| clk domain, OpenSTA's estimate from the run's gate-level activity | 19.6 | 19.4 |
| total | 185.3 | 140.9 |
| code of the second conversion | 127 | 187 |

Both miss the specification's 120 pJ. Beyond the recharge (about 21 pJ), the extracted core spends about
1 pJ a ring cycle at VDD against 0.39 pJ on the schematic. The drawn comparator and level shifter carry
far more wire than estimated (CLK_RING 41 fF, TC_RST_N 52 fF, the shadow net 40 fF, PH 27 fF, 8 to 12 fF
on each inner node of the shifter), and each toggles once or twice a ring cycle. Within the clk domain
(441 of 441 pins annotated) the flip-flops take 12.1 pJ, the clock gates 2.0 pJ and the rest 5.5 pJ,
against a budget of 5 pJ in all.

## 100 pF from a discharged electrode

`make conv100` (doc/conv100.md, schematic with estimated wire loads) converts 100 pF behind 200 ohm
from 0 V at clk 8 MHz. The precharge reaches VDD at every corner, and start to ready takes 23.0 us at
slow, over the specification's 20 us, and 34.6 us at fast_high_rc.
