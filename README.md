# rawcapcount

rawcapcount is a capacitance-to-digital converter IP on SKY130 for a skin-worn patch. It turns an
11.3 pF to 100 pF electrode into a count from one precharge, with no voltage reference. The electrode is
charged to VDD and then alone powers a seven-stage ring oscillator. A shadow-register time comparator
stops the ring at the first measured ring period longer than an RC delay t_R, and the code is the number
of ring cycles. The technique is that of "Fast Capacitance-to-Digital Converter with Internal Reference"
(K. Gao, D. Shang, F. Xia, A. Yakovlev), Sections II.B to III.B.

```
            VDD
             |
          [rcc_switch]  precharge pfet, release gate
             |  SENSE (electrode, 11.3 to 100 pF)
             |  VRING
   +---------+-------------------------------------------- rcc_core ------+
   |  [rcc_ring] 7 stages on VRING --taps--> [rcc_ls] --> clk_ring --------+--> counter
   |      ^ NAND3 (ring_en, finish_n)                        |             |
   |      |                                                  v             |
   |      +------------ finish_n --------------------- [rcc_tc] <-- ref --[rcc_ref]
   |                                                    |   ph ------------^  |
   +----------------------------------------------------+--------------------+
                                                        finish --> rcc_seq (clk) --> code, ready, error
```

The ports, the conversion sequence and the main curves are in `doc/datasheet.md`. The review of the plan
is kept in `doc/design_review.rst`, and each design failure met so far in `doc/failures.md`.

## Results

All figures are from the schematic (no layout is drawn yet), simulated in ngspice with the kit's models,
junction areas and estimated wire loads, and with the logic in d_cosim behind kit cells at transistor
level. Each names the bench that printed it; the corners are those of `signoff/rawcapcount.limits.toml`.

| row | limit | worst, where | typical (tt) | bench | status |
|---|---|---|---|---|---|
| function: ready with the counted code latched | 1 | 1 at every corner | 1 | convert | met |
| Finish edges in one 11.3 pF conversion | exactly 1 | 1 at every corner | 1 | convert | met |
| code at 11.3 pF | at least 100 | 102 at slow_low_rc | 162 | convert | met |
| stop voltage at the Finish edge | 0.5 to 1.1 V | 0.575 V at fast_high_rc, 0.963 V at slow_low_rc | 0.774 V | convert | met |
| code rise from 11.3 to 22 pF | at least 1 | 83 at slow_low_rc | 139 | convert | met |
| ring frequency at a held rail, 0 and 70 C | at most 400 MHz | 281 MHz at fast, 0 C | 202 MHz at 0 C | ring | met |
| ring start-up, 0 and 70 C | 1 | 1 at every corner | 1 | ring | met |
| stop-voltage shift by mismatch, 20 samples at slow | within 40 mV | 25.0 mV (sample 17) | | mismatch | met |
| energy of the second of two 11.3 pF conversions | at most 120 pJ | | 140 pJ | energy | missed |
| INL, noise, conversion time at 100 pF, model agreement | | | | model, agree | not built |
| logic bench, reset test, flow slack and violations | | | | logic, flow | not built |

The energy figure is the sum of 84 pJ from the analog supply, 22.5 pJ in the counter at transistor level,
0.3 pJ in the logic's output cells and 33 pJ estimated for the clk domain from Liberty energies and the
run's gate-level toggles.

These figures come from `signoff run signoff/rawcapcount.toml` on the schematic (the run's table is
build/signoff/rawcapcount/spec/table.md). The held-rail ring periods that the ring bench prints at each
corner are plotted in `doc/ring_periods.png`, and the typical conversion in `doc/conversion_tt.png`.

Rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## CI time

`.ci/run` on a clean clone took 24 min 51 s of wall time on 8 cores. The ngspice time of each bench,
summed over its runs (one thread a run, from ngspice's elapsed time), was: convert 16.2 min (5 runs),
energy 13.7 min (1 run), mismatch 32.8 min (20 samples, two decks each) and ring 13.9 min (10 runs). The
planted fault reran the ring at every corner in 223 s.

## Tools

The project needs, on PATH: ngspice 45 with d_cosim and Icarus's ivlng, xschem, Icarus Verilog, Yosys,
OpenSTA (`sta`), Magic, Netgen, KLayout, Python 3 with numpy and pytest, and the kit under `PDK_ROOT`
(sky130A). It also needs `signoff`, the project's sign-off command, which judges every bench figure
against the specification's limits and runs DRC, LVS and extraction of the drawn core. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

On a fresh machine:

```
make convert    # the typical 11.3 pF and 22 pF conversions, with their figures
make test       # what CI runs: the build, pytest, then signoff run on both configurations
make conv100    # 100 pF from 0 V at 8 MHz at the five corners, recorded in doc/conv100.md
make crossings  # block benches at the process skews and range ends, recorded in doc/crossings.md
```

`make` alone builds the leaf netlists (build/xschem), the logic for d_cosim and the Yosys netlists
(build/logic), and draws the core with Magic (build/layout/rcc_core.gds, never committed).
`make layout-png` redraws doc/rcc_core_layout.png, and `make plots` the datasheet's plots.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | the levels rcc_tc, rcc_core and rawcapcount as SPICE subcircuits |
| rtl/ | rcc_seq, rcc_counter and rcc_digital in SystemVerilog |
| benches/ | ngspice decks: convert, conv100, ring, ref, expiry and core |
| rawcapcount/ | measurement code, the command benches (mismatch, energy), the clk-domain estimate through OpenSTA, and run records |
| layout/ | the Magic Tcl script that draws rcc_core, and the script for its PNG |
| signoff/ | the two configurations (the whole IP, the drawn core), the locked limits and the pending list |
| tests/ | pytest, test cases and planted faults |
| doc/ | datasheet, design review, design failures and plots |
