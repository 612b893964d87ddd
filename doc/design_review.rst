Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and
who worked concrete cases through it. Each finding below held for the plan. The table keeps the failing
case, its severity, the fix, and the test or run that covers it now. A row that a run still misses is
also on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The energy budget's logic lines were 3 to 5 times short. A sky130_fd_sc_hd flip-flop costs about
       47 fJ a clock, so three comparator flip-flops clocked every ring cycle and an ungated clk domain
       put the total at 123 to 158 pJ against 120 pJ.
     - high
     - The clk domain is clock-gated during run, the reference cuts R while its capacitor is held,
       the comparator uses lean flip-flops of its own, and C_p was raised so that fewer cycles are needed.
     - The energy bench prints the second conversion's energy with its breakdown.
   * - R2
     - The energy bench could not see the logic, because d_cosim models draw nothing from VDD. A design
       drawing 130 pJ would have printed about 65 pJ.
     - high
     - The ring-clock domain (counter, clock gate, buffers) runs as its Yosys netlist of kit cells at
       transistor level. The clk domain's energy is estimated from Liberty energies and the run's toggles
       and added to the total (see S3).
     - The energy bench prints e_second_pj with e_analog_pj, e_counter_pj and e_clk_domain_pj.
   * - R3
     - Four precharge cycles at a fast clk (50 MHz) leave a 100 pF electrode short of VDD, which moves the
       100 pF code by 16% and INL far past 1%.
     - high
     - clk is 8 to 12 MHz (D4), and the precharge switch is sized so that 100 pF behind 200 ohm of
       electrode charges within four cycles of the fastest clk.
     - make conv100 (doc/conv100.md) converts 100 pF behind 200 ohm from 0 V at 8 MHz at the five
       corners. The model bench takes V_high after four cycles at 12 MHz at 11.3 to 100 pF, and the
       logic bench runs at 8 and 12 MHz.
   * - R4
     - The conversion time at 100 pF did not follow from the plan, and t_R above about 30 ns missed the
       20 us limit.
     - high
     - t_R is chosen with C_p from the ring's measured held-rail F(V), and the mean ring period at slow is
       budgeted.
     - The ring bench prints the held-rail periods from VDD down to 0.5 V at each corner, and the model
       bench prints tconv_100p_us at every corner (18.60 us at slow and 25.69 us at fast_high_rc, commit e5c23ec).
   * - R5
     - Releasing the counter clear and tc_rst_n on the edge that raises ring_en races the first ring edge
       (0.5 to 1.5 ns at ff), which can drop a count or corrupt the code by a power of two.
     - medium
     - The clear and tc_rst_n are released in gap, one clk cycle before ring_en rises alone.
     - convert reports ready only when the latched code equals the clk_ring rises that the deck
       counts, and the logic bench fails when ring_en rises less than one clk cycle after tc_rst_n or
       the counter clear is released.
   * - R6
     - The locked corners paired passives with transistors so that they cancel in V_stop, so no corner
       held the highest or the lowest stop voltage.
     - medium
     - Two crossed corners, slow_low_rc and fast_high_rc.
     - Each row that holds at every corner runs at all five corners.
   * - R7
     - CI time left out the planted faults, which rerun their rows at every corner.
     - medium
     - Faults aim at short benches (ring, model, a one-sample own test).
     - CI prints its wall time and each bench's CPU time.
   * - R8
     - Only ph-low periods are measured, so the code steps by two and a model with a 1 LSB step is wrong
       by a factor of two in quantisation noise.
     - low
     - The model's quantisation term uses the measured step.
     - convert prints the parity of each code, and pytest checks the model's quantisation term.

Second review
-------------

A second reading of the plan and the specification found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At the lowest allowed clk (1 MHz) a 100 pF conversion at slow takes about 25 us from start to
       ready: 4 us of precharge, 1 us of gap, the 16 us run, and about 4 us of synchroniser and stop
       cycles. A model that counts only code times mean ring period prints 16 us and passes.
     - high
     - tconv_100p is defined as start to ready, with the sequencer's eleven clk cycles at the slowest
       clk (8 MHz).
     - The model bench prints tconv_100p_us at every corner. The row is on the pending list.
   * - S2
     - With the whole clk domain gated during run, the watchdog stops too. With a shorted electrode or a
       dead ring no finish comes, so the converter stays in run with ready and error low.
     - high
     - The watchdog counter and its exit path stay on the ungated clock with the finish synchroniser.
     - The RTL keeps the watchdog ungated. The logic bench's shorted-electrode, dead-ring and
       stopped-shifter cases require error and ready at the watchdog, and a good conversion after them.
   * - S3
     - The energy row judged only the simulated part, so the clk domain's estimated energy and the
       counter's clock wiring could be left out of the figure that is held to 120 pJ.
     - medium
     - e_second_pj is the sum of the simulated energy and the clk-domain estimate, with both parts
       printed, and the counter netlist carries an estimated wire load on every net.
     - The energy bench. The routed clk tree is not counted yet (E6).

Review of the first cut
-----------------------

The first cut was read against the specification and the plan, with its CI run's waveforms and a few
runs of single blocks and whole conversions. Each finding held, and each fix below was made and run.
Figures here are from the schematic unless they say otherwise; the datasheet gives the extracted ones.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The code of 102 at slow_low_rc held only through the bench's 1 pF pad. With 11.3 pF in total on
       SENSE the first cut gave about 94.
     - high
     - The convert and energy benches put 11.3 pF in total on SENSE behind 100 ohm (22 pF in total for
       the second conversion), and C_p was cut to 45 to 50 fF at 1 V.
     - convert at the five corners: code 117 at slow_low_rc on the schematic, but 87 on the extracted
       core, whose ring wiring raises C_p to about 73 fF. The code row is on the pending list.
   * - D2
     - At fs, 0 C, 1.62 V the ratioed level shifter stopped below 0.71 V of VRING, where the reference
       expires, and the conversion hung until the watchdog.
     - high
     - The shifter's nodes rise through a pfet mirror of a reference nfet on the input that should raise
       them, cut once the opposite node has fallen, so the low-swing inputs never fight a strong pull-up.
     - make crossings (doc/crossings.md): on the schematic the shifter toggles at a held rail of 0.5 V
       at every skew, temperature and supply; on the extracted core it stops below 0.7 V at fs, 0 C,
       1.62 V, 38 mV under that crossing's stop voltage, which is on the pending list. Whole conversions
       at fs, 0 C, 1.62 V with high R and C and at sf, 70 C, 1.98 V with low R and C end normally.
   * - D3
     - ref runts cut by ph clocked the shadow flip-flop, so the finish edge was not monotonic in the
       period.
     - high
     - ref is a latch set by the Schmitt output and cleared only in the next window, and a delay ahead
       of the main flip-flop lets the finish flip-flop see the XOR whenever main sees the shadow.
     - The expiry bench (rows expiry_monotonic and expiry_swing at tt) sweeps the start voltage across
       a window and prints the finish index and the smallest ref and shadow swings.
   * - D4
     - 100 pF at slow took 21.7 us from start to ready, and code, energy and conversion time pull on one
       cycle count.
     - high
     - A ring about 20% faster at ss with C_p of 45 to 50 fF, t_R of 45 ns at slow, clk 8 to 12 MHz.
     - make conv100 (doc/conv100.md): 100 pF behind 200 ohm from 0 V at 8 MHz at the five corners,
       rerun on the extracted core of commit e5c23ec. The model bench gives 18.60 us at slow on the
       extracted core, inside 20 us.
   * - D5
     - The clk domain cost 33 pJ of 140, from always-clocked flip-flops and a code mux following the
       count at the ring rate.
     - medium
     - The code register loads the count once and error carries saturation and timeout; during run only
       the finish synchroniser, the watchdog's first stage and the state gate's latch see clk. OpenSTA
       (read_vcd, report_power) gives the clk domain's energy, and Yosys's write_spice the counter's
       netlist.
     - The energy bench's breakdown: 19.4 pJ for the clk domain at tt on the schematic, still over its
       5 pJ budget.
   * - D6
     - Analog-only runs stepped at 0.5 ns or more and one lost a ph toggle.
     - medium
     - Every bench sets its largest step from the edges it measures.
     - Each bench once at half the step (doc/crossings.md, "Time steps").
   * - D7
     - 1 um MIM units were under the generator's minimum and smaller than the Schmitt gate on the timing
       node.
     - medium
     - Eleven 2 um by 2 um units (base 4, trims 1, 2, 4), about 74 fF of the 100 fF on the timing node,
       with R at 530 kohm.
     - LVS of the drawn core (signoff/core.toml), and t_R at each trim code from the ref bench.
   * - D8
     - The documents stated what the runs contradicted (every code even, t_R of 54 ns at tt).
     - low
     - The documents give only what a named run printed.
     - The datasheet names the run of each figure.

Review of the drawn core
------------------------

The drawn core of commit 1f4366a was read from a clean-clone CI run, its extracted block runs,
waveforms and netlists, the layout script, and the model fed with those block runs at a moved design
point. E1 to E3 came from a reading of the specification, the revised plan and the landed files alone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - At 171 to 183 cycles at tt the measured lines give about 132 pJ against 120 pJ: recharge
       18.5 pJ, counter 26.7 pJ (146 fJ a cycle), clk domain about 20 pJ, and analog 66 pJ at the best
       measured 0.36 to 0.39 pJ a cycle. Three flip-flops with 17.7 fF on each clock net cost 172 fJ a
       cycle alone.
     - high
     - Each budget line names the circuit change that buys it. The counter counts the phase
       flip-flop's rises with that flip-flop as its bit 0, the flip-flop is drawn without a routing
       channel, CLK_RING carries at most 15 fF, and the clk domain counts its routed tree and clocks
       fewer pins in run. Each change is shown in a run with the extracted wire loads before it is
       drawn (held-rail runs of the extraction with its wiring scaled, doc/failures.md).
     - The energy bench prints each block's energy and its share a ring cycle on the extracted core:
       123.39 pJ at tt (signoff sim, commit 4a335ed), level shifter with CLK_RING 201 fJ a cycle,
       comparator 161 fJ, reference 96 fJ, counter 56 fJ, clk domain 14.3 pJ. Three attempts at this
       design point are recorded in doc/failures.md and the row is on the pending list.
   * - E2
     - The finish edge, not the held-rail crossing, sets V_stop. With C_p x0.62, periods x0.75 and t_R
       x0.33 the crossing at slow_low_rc is 1.049 V, but the window grows only 0.70 ns per measured
       window there against a late margin of 5.01 ns, so the finish edge lands at 1.100 V (code 105)
       and 1.111 V at 22 pF.
     - high
     - V_stop is budgeted at the finish edge with the measured decision time and late margin, with t_R
       about 41 ns at slow. A reference trigger that commits faster (a shorter late margin) widens both
       margins.
     - convert's vstop at slow_low_rc at 11.3 and 22 pF. The model bench prints v_finish_v and
       v_finish_22p_v beside v_stop_v. At commit e5c23ec, slow_low_rc: finish edges 1.052 and 1.055 V
       against a crossing of 1.026 V (model); the late margin stayed at 4.8 ns there after the trigger's
       SO, X and Y wiring was cut.
   * - E3
     - C_p and the ring frequency move together. C_p(1 V) times the frequency at ff, 1.98 V, 0 C is
       18.4 fF·GHz on the schematic and 19.2 fF·GHz extracted, so 42 fF at 340 to 370 MHz
       (15.5 fF·GHz) cannot be reached by wiring alone.
     - high
     - C_p(1 V) is at most 49 fF at 340 to 370 MHz, with C_p x f at most 18 fF·GHz. A device change (a
       shorter switching nfet, with the series nfet setting the speed) buys back what the drawn wiring
       costs.
     - The ring bench's cp_ff_1p00 and fmax_mhz at each corner, and the core bench's extracted
       frequency. At commit 31a5276 (switching nfets L 0.5, pfets W 0.42, series L 2.8): 363.3 MHz
       and 48.8 fF at ff, 1.98 V, 0 C (17.7 fF·GHz), and 47.8 to 49.6 fF over every corner and skew.
       The shorter switching nfet made the series device's length a weak lever at VDD
       (doc/failures.md).
   * - E4
     - The schematic's reference resistor is one res_high_po of 636 um, the drawn one twenty
       res_high_po_0p35 segments with more resistance per micron and a contact resistance per segment
       (about 19% more). LVS does not compare resistor bodies, and with 29 fF of wiring on the timing
       node the extracted t_R is about twice the schematic's.
     - high
     - The schematic instantiates the drawn device, segment count and length, and the timing node's
       wiring is estimated from the extraction.
     - The ref bench on the schematic against the ref_core bench on the extracted core at each corner,
       within 10% (2.2 to 2.9% under it at commit 14c56ea).
   * - E5
     - The layout script drops every terminal into an m3 track of its net in a channel between the
       rows. The flip-flops' clock nets carry 8.6 and 9.1 fF (0.9 fF once that channel's m2 is
       erased), CLK_RING 35 fF, PH 30 fF and the ring's taps 6 to 7 fF.
     - medium
     - The core is placed by hand with direct connections (abutted or shared diffusion, li1 and m1
       between neighbours), with a track only for a net that leaves its cell.
     - make wiring writes doc/wiring.md from the extraction. At commit 97a9b16 the comparator's cells
       and the level shifter are drawn without channels: CLK_RING 11.3 fF, each flip-flop's inner clock
       2.8 to 2.9 fF, window_end 4.4 fF, COUNT0 7.1 fF, the shifter's O and OB 3.6 and 3.2 fF, the taps
       4.2 and 4.4 fF. PH still carries 22.6 fF, 18 fF of it in the reference's channel (pending
       list, energy row).
   * - E6
     - OpenSTA puts the routed clk tree ahead of the state gate at about 0.19 pJ a clk cycle at tt,
       about 8 pJ over the judged window, and the energy bench does not count it.
     - medium
     - The clk domain's estimate reads the routed netlist and its parasitics from the flow, which
       make builds once into build/flow; the flow bench times that build.
     - The energy bench prints e_clk_tree_pj inside e_clk_domain_pj: 1.23 of 14.31 pJ at tt
       (signoff sim, commit 4a335ed), with no clock tree on clk.
   * - E7
     - make crossings last ran on the layout of 8bf53a2, where CLK_RING stopped below 0.7 V at fs,
       0 C, 1.62 V. The ring and the level shifter were redrawn since.
     - medium
     - The crossings are rerun on every layout that changes the ring or the level shifter.
     - make crossings, recorded in doc/crossings.md with its commit. On the lighter ring (commit
       31a5276) CLK_RING stops below 0.7 V at fs, 0 C at both supplies, against 0.6 V needed under the
       lowest stop voltage of 0.696 V; the case is on the pending list.
   * - E8
     - CI took 47.7 minutes on a clean clone. The agree bench repeated the model bench's block runs,
       the model bench made its block runs one after another and ended on a tail of two busy cores,
       and the precharge fault reruns the model bench at every corner.
     - medium
     - Independent block runs go to run folders of their own, three at a time, one ngspice thread
       each. The held-rail sweep runs in three parts, and the decision's two bisections run side by
       side. The agree bench makes only the runs that its code needs and runs its transistor
       conversion beside them. Both benches stay, because their figures are separate rows, so the
       agree bench still repeats the ring, t_R and decision runs.
     - signoff sim at tt, -j 1: model 8 min 19 s and 501 CPU s before, 3 min 38 s and 456 CPU s after;
       agree 10 min 23 s and 624 CPU s before, 3 min 37 s and 444 CPU s after, with no figure moved
       beyond what halving the ring's step moves. CI's bench-time table on a clean clone is not run yet.
   * - E9
     - This table gave clk as 1 to 10 MHz and listed runs that exist (make conv100, the logic bench's
       clock cases) as to come.
     - low
     - Each row names the run that covers it now.
     - Reading the table against the runs it names.
   * - E10
     - The datasheet showed the schematic's binary trim plot; doc/crossings.md called its converted
       crossings the reference's hardest.
     - low
     - Plot withdrawn; trim row: monotonic, not binary-weighted, on the drawn core; shortest-t_R
       crossing named as not converted.
     - Reading both documents.
