# Crossings

The five locked corners pair the passives with the transistors and leave out the process skews. We run
each block's shortest bench once more, outside CI, at every crossing that the specification's ranges
allow: process ss, ff, sf and fs, 0 and 70 C, 1.62 and 1.98 V, with R and C both low or both high.
`make crossings` writes these corners into build/crossings/crossings.toml and runs the benches there
with `signoff sim`.

The ring runs below are from commit 31a5276, the lighter ring (switching nfets L 0.5, pfets W 0.42,
series nfets L 2.8) drawn and extracted with the level shifter unchanged. Later commits changed only the
reference resistor, which the ring bench does not see (it holds the comparator in reset). The reference
and convert runs are from commit e5c23ec.

## Level shifter at the fs crossings, redrawn core

The ring bench at the four fs crossings on the extracted core of commit 4a335ed (level shifter redrawn
without its channel, keepers on one current limit; signoff sim of build/crossings/crossings.toml, each
crossing at 0 and 70 C): CLK_RING toggles down to a held rail of 0.6 V at 0 C and 0.5 V at 70 C at both
supplies, on the bench's 0.1 V grid. A held-rail deck outside the project, on the same extraction at
fs, 0 C, 1.62 V, gave a full swing at 0.600 V and none at 0.575 V. The conversion at that crossing was not
rerun on this layout, so its own stop voltage, and the 100 mV margin under it, is not shown.

## Comparator decision at the hard corners

The expiry bench on the extracted core of commit a227377 (main on the phase flip-flop's complement,
finish on CLK_RING), signoff sim at three corners:

| corner | runs | finish indices seen | monotonic | min_swing_ratio |
|---|---|---|---|---|
| tt | 26 | 5, 6, 7 | 1 | 1.0001 |
| slow_low_rc | 28 | 3, 5 | 1 | 1.0006 |
| fast_high_rc | 23 | 5, 6, 7 | 1 | 0.9998 |

At slow_low_rc the sweep found no expiry that finished one edge late, so the finish index steps by two
there, as the model's decision time and late margin predict.

## Ring with its level shifter, held rail

The ring bench holds VRING and runs each corner at 0 and 70 C (its rows set the temperature), so each
pair of crossings that differ only in temperature gives the same two runs. R and C do not reach the ring.
"Lowest rail" is the lowest held rail, of 1.6, 1.4, 1.2, 1.0, 0.9, 0.8, 0.7, 0.6 and 0.5 V, at which
CLK_RING still swings fully.

| process, supply | fmax (MHz), 0 / 70 C | lowest rail (V), 0 / 70 C | C_p at 1 V (fF), 0 / 70 C |
|---|---|---|---|
| ss, 1.62 V | 156.1 / 147.4 | 0.5 / 0.5 | 47.9 / 48.5 |
| ss, 1.98 V | 235.2 / 212.9 | 0.5 / 0.5 | 48.1 / 48.7 |
| ff, 1.62 V | 255.5 / 239.9 | 0.5 / 0.5 | 48.5 / 49.3 |
| ff, 1.98 V | 363.3 / 329.7 | 0.5 / 0.5 | 48.8 / 49.6 |
| sf, 1.62 V | 172.4 / 165.7 | 0.5 / 0.5 | 47.8 / 48.8 |
| sf, 1.98 V | 260.9 / 239.0 | 0.5 / 0.5 | 48.0 / 49.1 |
| fs, 1.62 V | 222.8 / 208.5 | 0.7 / 0.6 | 47.9 / 48.7 |
| fs, 1.98 V | 320.2 / 289.8 | 0.7 / 0.6 | 48.2 / 48.9 |

The level shifter toggles down to 0.5 V at every skew but fs, where it stops below 0.7 V at 0 C and
0.6 V at 70 C at both supplies. The lowest stop voltage of this design is 0.696 V (fast_high_rc, model
bench, finish edge at 11.3 pF), so the 100 mV margin needs a toggle at 0.6 V, which fs at 0 C misses.
The shifter's inputs now come from a ring with pfets of W 0.42 (0.84 before), whose taps rise more
slowly at low rails, and the case stays on signoff/pending. C_p at 1 V is 47.8 to 49.6 fF over every
skew, supply and temperature.

## Reference, t_R at the default trim

The ref bench runs the rcc_ref schematic on its own, with the drawn resistor's ten segments of 25.8 um
and the extracted wire loads of its timing node and trigger (commit e5c23ec). t_R in ns:

| process, temperature | 1.62 V, low RC | 1.62 V, high RC | 1.98 V, low RC | 1.98 V, high RC |
|---|---|---|---|---|
| ss, 0 C | 28.8 | 43.2 | 24.5 | 38.1 |
| ss, 70 C | 29.6 | 44.3 | 26.0 | 40.7 |
| ff, 0 C | 25.6 | 39.7 | 23.3 | 37.8 |
| ff, 70 C | 26.5 | 41.4 | 24.9 | 40.0 |
| sf, 0 C | 26.3 | 39.8 | 23.0 | 36.0 |
| sf, 70 C | 27.0 | 40.8 | 24.4 | 38.5 |
| fs, 0 C | 27.9 | 42.9 | 24.6 | 39.7 |
| fs, 70 C | 28.8 | 44.5 | 26.3 | 42.3 |

t_R spans 23.0 to 44.5 ns, a ratio of 1.94 (2.56 with the longer resistor of commit 8bf53a2). R and C
set most of it (x1.50 between ss, 0 C, 1.62 V with low and with high R and C), since the trigger's own
delay, which R and C do not move, is now a larger share. In every run REF stayed under 0.1 VDD in the
window before its expiry and over 0.9 VDD through the hold phase. The extracted core reads 2.3 to 3.5%
longer at the five corners (ref_core bench).

## Whole conversions

The convert bench (11.3 pF, then 22 pF, clk at 10 MHz, logic in d_cosim) on the extracted core of commit
e5c23ec at two crossings: fs, 0 C, 1.62 V, high R and C, where the level shifter is hardest pressed, and
sf, 70 C, 1.98 V, low R and C. The shortest-t_R crossing (sf, 0 C, 1.98 V, low R and C, 23.0 ns in the
table above), where the ring would stop highest, was not converted.

| crossing | code, 11.3 pF | V_stop (V) | ready, finish edges | code, 22 pF | V_stop, 22 pF (V) |
|---|---|---|---|---|---|
| fs, 0 C, 1.62 V, high R and C | 169 | 0.797 | 1, 1 | 325 | 0.799 |
| sf, 70 C, 1.98 V, low R and C | 157 | 0.992 | 1, 1 | 301 | 0.997 |

Both conversions end with one finish edge and the counted code latched. At fs, 0 C, 1.62 V the stop
voltage of 0.797 V lies 97 mV above the 0.7 V rail, the lowest at which the shifter was seen to toggle
there, and it stopped at 0.6 V, so a margin of 100 mV is not shown.

## Time steps

Each bench was run once with its largest time step halved. No figure that a row or a budget uses moved
by more than 1% (V_stop by 2 mV); the ring's C_p at its two lowest rails moved by more, as the table says.

| bench | run | figures at the step, at half the step |
|---|---|---|
| convert | tt, schematic with estimated wire loads, commit a4ce072 | code 187, 187; V_stop 0.8038, 0.8042 V; 22 pF code 361, 361 |
| mismatch | slow, two samples, extracted core, commit 8bf53a2 | dv_cross 1.829 and 8.865 mV, 1.829 and 8.853 mV; nominal V_cross 0.85972, 0.85974 V |
| energy | tt, extracted core, commit 41649fc (200 and 100 ps) | e_second_pj 129.25, 128.75; code 175, 175 |
| ring | tt and fast, schematic | fmax, every held-rail period and the VDD energy within 0.63%; C_p moved 2.1% at 0.5 V and 1.1% at 0.6 V |
| ref | tt, schematic | t_R 39.252, 39.249 ns |

The energy run is of the redrawn core before the level shifter's keepers were limited; the others are of
earlier designs and were not repeated for the lighter ring, the re-centred reference or the redrawn
comparator. The expiry, core and conv100 benches have not been run at half their step.
