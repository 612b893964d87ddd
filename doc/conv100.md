# 100 pF conversion from a discharged electrode

`make conv100` converts 100 pF in total on SENSE, behind 200 ohm and discharged to 0 V (as after a long
idle), with clk at 8 MHz, at each of the five corners. The run counts from the start pulse to ready. It
is the longest conversion in the specification's range and the slowest clock in the port table.

## Run of commit e5c23ec (extracted core)

The time-domain core is the extracted netlist of the drawn core, the precharge switch its schematic and
the logic in d_cosim behind kit cells at transistor level. The model column is the model bench of the
same commit (start to ready at 8 MHz with the sequencer's 11 cycles at their longest).

| figure | tt | slow | fast | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| code | 1431 | 1065 | 1785 | 897 | 1711 |
| V_stop (V) | 0.890 | 0.969 | 0.800 | 1.049 | 0.696 |
| SENSE at the end of precharge (V) | 1.800 | 1.620 | 1.980 | 1.620 | 1.620 |
| start to ready (us) | 18.48 | 18.85 | 17.85 | 13.23 | 26.23 |
| ring_en to finish (us) | 17.15 | 17.55 | 16.61 | 11.88 | 24.89 |
| ready, error | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| model, start to ready (us) | 18.11 | 18.60 | 17.77 | 12.77 | 25.69 |
| transistors against model | +2.0% | +1.3% | +0.5% | +3.6% | +2.1% |
| model code at 100 pF | 1415 | 1049 | 1775 | 871 | 1695 |
| ngspice time (min) | 53.6 | 51.3 | 55.8 | 49.7 | 54.3 |

The precharge reaches VDD within 0.1 mV at every corner in its four cycles of 125 ns, so a discharged
100 pF electrode costs no code.

At slow, the corner that the specification names, start to ready takes 18.85 us, inside its 20 us and
0.35 us over the design's 18.5 us budget. The transistors take 0.5 to 3.6% longer than the model, and
their codes are higher by about as much (slow_low_rc 897 against 871, +3.0%), so the difference is in
the cycle count, not in the period: the model stops about two codes early at 11.3 pF as well (agree
bench), and the gap grows with C_sense. Only slow_low_rc lies outside 3%.

fast_high_rc takes 26.2 us, over 20 us, with the lowest stop voltage (0.696 V) and the longest t_R
(43.4 ns). tt, fast and slow_low_rc finish within 20 us. The watchdog expires after 1024 clk cycles
(85 us at 12 MHz), so no case comes near it. The ngspice times are wall minutes of runs that shared
eight cores with up to fifteen others.

## Run of commit a4ce072 (schematic with estimated wire loads)

An earlier design (ring with L 1 switching nfets and W 0.84 pfets, t_R near 45 ns at slow on the
schematic) gave 23.2, 23.0, 21.6, 13.9 and 34.6 us from start to ready at tt, slow, fast, slow_low_rc
and fast_high_rc on its schematic.
