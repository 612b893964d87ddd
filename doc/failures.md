# Design failures

Each failure met while designing, with its cause and fix. Figures name the run that made them; all are
from the schematic (no layout is drawn yet).

## Long-channel pfet_01v8 stalls the ring near 1 V

The first ring had L = 1 um on both devices. Held-rail runs at tt gave 128 MHz at 1.8 V, and no four
periods within 400 ns at 1.2 V or below. A DC sweep of pfet_01v8 (the gate voltage at 100 nA x W/L, with
1 V across the device) gave |Vth| of 0.87 to 0.93 V at tt and 0.95 to 1.0 V at ss, 0 C for L from 0.35 to
1 um, against 0.61 V (tt) and 0.76 V (ss, 0 C) at L = 0.15 um. With such a pull-up the period at ss, 0 C
passes 30 ns above 1.1 V, so V_stop would sit at the 1.1 V limit.

Fix: the ring's pfets are minimum length (W = 0.42, L = 0.15). The nfet_01v8_lvt pull-downs stay long
(L = 2), which sets the ring speed and most of C_p. With the level shifter, the ring runs at 300 MHz at
ff, 1.98 V, 0 C (hand run before the ring bench existed).

## Ring too fast with a 1.5 um nfet

A hand run with nfet L = 1.5 um gave 417 MHz at ff, 1.98 V, 0 C with the level shifter load, over the
specification's 400 MHz. L = 2 um gave 300 MHz. The ring keeps L = 2 um.

## Stop voltage and code at slow_low_rc with t_R = 25 ns

With t_R = 25 ns at tt (res_high_po L = 535 um), convert at the five corners (signoff sim, schematic)
gave V_stop of 0.93 V and code 125 at tt, but V_stop 1.099 V and code 75 at slow_low_rc, and code 93 at
slow. The crossed corner pairs the slow ring (ss, 1.62 V, 0 C) with the shortest t_R (x0.82 from the
reference's own corner run), and the ring's period at ss rises steeply only below 1.0 V.

Fix: res_high_po L = 1030 um, which sets t_R near 50 ns at tt, so that V_stop at slow_low_rc falls
to about 0.97 V.

Open consequence: a longer t_R stops the ring lower at slow, where the last periods are the slowest,
so the mean ring period over a slow conversion rises above the 14 ns budget. The model bench must show
whether the 100 pF conversion still fits in 20 us; the estimate from the schematic's slow run is about
22 us (1,020 cycles at a mean of about 22 ns), so this row is expected to be missed with the present
ring.

## Release gate dead zone

The release transmission gate (nfet W = 8, pfet W = 16, L = 0.15) is 190 ohm at 0.5 V and 260 ohm at VDD
but 5 kohm near 1 V at ss, 1.62 V, 0 C (DC run), because neither device has much overdrive there. The
architecture's budget is 1 kohm. The ring draws about 2 uA at 1 V at ss, so the drop is about 10 mV and
the gate stays as it is; a larger gate costs switch charge in every conversion.

## Energy over 120 pJ at tt

Attempt 1. With t_R near 54 ns the energy bench (signoff sim, tt, schematic) gave 146 pJ on the second
conversion: 83 pJ from the analog supply, 30 pJ in the counter with a clkbuf_4 ahead of it, 0.3 pJ in the
logic's output cells, and 33 pJ estimated for the clk domain (16 pJ of it clock pins). With t_R = 25 ns
the same bench had given 113 pJ at 125 cycles, so the longer t_R that the slow_low_rc code needs costs
about 30 pJ.

Fix tried: the counter's first stage is clocked from the level shifter's output stage directly, without a
clock buffer, since only that stage runs at the ring rate. The bench then gave 140 pJ (counter 22.5 pJ),
still over the limit. The row stays on the pending list.

Where the rest goes: the clk domain spends about 0.8 pJ a clk cycle through run on the ungated
synchronisers, the watchdog's first stage and two clock gates, and the level shifter takes 100 to 200 fJ
a ring cycle in contention beyond its load. Both are the next places to cut.

## Runt on ref near the expiry

In the typical conversion (convert, tt) ref shows a runt of about 0.9 V one ph-low period before the
expiry that ends the run. That period is only just shorter than t_R, so the Schmitt output starts to
fall and the NOR with ph pulls ref back low as ph rises. The shadow flip-flop did not toggle on it in any
run so far, but a runt on a clock is the metastable case that the comparator must settle within one ring
period. It is open: the logic bench and a sweep of the expiry against the ring edge must show it.

## A ratioed DCVS cannot toggle at a 0.5 V rail

The first cut's level shifter stopped below 0.71 V of VRING at fs, 0 C, 1.62 V. DC runs of single devices
(hand runs, `.lib` sky130.lib.spice, num_threads=1) show why re-ratioing cannot reach 0.5 V: at fs, 0 C an
nfet_01v8_lvt of W=1 L=0.15 with 0.5 V on its gate carries 18 nA, while a pfet_01v8 of W=0.42 L=16 with its
gate at 0 V carries 1.1 uA at 1.98 V. An input that wins would need W above 60 um, and a pull-up weak enough
to lose would take about 30 ns to raise the latch node, against a 2.7 ns period at ff, 1.98 V. No sizing
serves both the 0.5 V rail and 370 MHz.

Fix: the DCVS keeps its lvt inputs and cross-coupled pfets, but each node is raised by a 1:1 pfet mirror of a
reference nfet on the input that should raise it, and that reference is cut once the opposite node has
fallen. The inputs then only fight weak keepers that the other side is already releasing. A NAND latch, set
by the fast falling edges, drives the output stage so that the slow mirrored rises cause no crowbar.

## Slow mirrored rises and a timed completion pulse

Two intermediate level shifters failed in hand runs before the one above. With the mirror cut as soon as
the node crossed the buffer threshold, the node stayed near 0.9 V at a 0.6 V rail (tt), and the buffer
drew about 10 uA between edges (3.6 pJ a cycle). A short pull-up pulse after the crossing was meant to
finish the rise, but at 0.6 V the run's 10 ns maximum step skipped it entirely. Letting the cross-coupled
keepers finish the rise, and cutting the reference only after the opposite node has fallen, removed both.

## Coarse steps make false clock edges at low rails

A hand run of the new level shifter at fs, 0 C, 1.98 V and a 0.6 V rail with a 10 ns maximum step (1/25 of
the 246 ns period) gave two clk_ring periods of 14.5 and 17 ns among periods of 240 to 265 ns. At 1 ns the
same run gave 65 periods of 245 to 247 ns and no short one. The ring bench now takes its maximum step at
each rail as 1/60 of the period measured one rail higher, which is under 1/150 of the period at that rail.

## C_p over 50 fF at 70 C

With the switching nfets at L = 1.1 um the ring bench gave cp_ff_1p00 = 50.9 fF at tt, 70 C (48.8 fF at
0 C). L = 1 um with the series device at 2.6 um, and level shifter inputs of W = 0.64, brought it to 47.8 fF
(tt, 70 C) and 49.3 fF (ff, 1.98 V, 70 C, hand run) at 365 MHz.

## Time step too small in a held-rail run

The ring bench at fs, 1.62 V, 70 C (crossing run, schematic) stopped at the 1.0 V rail with "Timestep too
small" at 123 ns, reported at the branch of the 0 V source that held the trim inverter's input, and the
run was void. Tying that input and the reset buffer's input straight to ground, with no source between,
let the same corner run through (`signoff sim` of the crossing configuration, both temperatures).
