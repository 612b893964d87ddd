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
