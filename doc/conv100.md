# 100 pF conversion from a discharged electrode

`make conv100` converts 100 pF in total on SENSE, behind 200 ohm and discharged to 0 V (as after a long
idle), with clk at 8 MHz, at each of the five corners. The run counts from the start pulse to ready. It
is the longest conversion in the specification's range and the slowest clock in the port table.

## Run of commit a4ce072 (schematic with estimated wire loads)

These figures are from the schematic, with the ring, level shifter and reference of that commit and the
estimated wire loads that the core's leaves then carried. The drawn core has not been run through this
bench.

| figure | tt | slow | fast | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| code | 1621 | 1261 | 1889 | 999 | 1895 |
| V_stop (V) | 0.809 | 0.892 | 0.736 | 1.003 | 0.631 |
| SENSE at the end of precharge (V) | 1.800 | 1.620 | 1.980 | 1.620 | 1.620 |
| start to ready (us) | 23.2 | 23.0 | 21.6 | 13.9 | 34.6 |
| ring_en to finish (us) | 21.9 | 21.7 | 20.3 | 12.6 | 33.3 |
| ready, error | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| ngspice time (min) | 20.6 | 17.8 | 23.9 | 15.7 | 24.2 |

The precharge reaches VDD within 1 mV at every corner in its four cycles of 125 ns, so a discharged
100 pF electrode costs no code.

The conversion time at slow is 23.0 us, over the specification's 20 us and the 18.5 us budget. The ring
at ss, 0 C spends most of the run below 1 V, where its period is 25 to 45 ns, and t_R of 45 ns at slow
puts V_stop at 0.89 V. A closed-form estimate from the ring bench's held-rail periods gave 21.8 us of
ring time for this t_R, and about 18 us for t_R near 35 ns, which would cost the code at slow_low_rc
(see doc/failures.md). fast_high_rc takes 34.6 us, the longest of all, with the lowest V_stop and the
longest t_R. The watchdog expires after 1024 clk cycles (85 us at 12 MHz), so neither case comes near
it.
