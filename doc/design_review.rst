Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and
who worked concrete cases through it. Each finding below held for the plan. The table keeps the failing
case, its severity, the fix, and the test or run that covers it, with what exists now and what is still
to come. Runs that are still to come are also on the pending list (``signoff/pending``).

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
     - Now: the energy bench prints the second conversion's energy with its breakdown.
   * - R2
     - The energy bench could not see the logic, because d_cosim models draw nothing from VDD. A design
       drawing 130 pJ would have printed about 65 pJ.
     - high
     - The ring-clock domain (counter, clock gate, buffers) runs as its Yosys netlist of kit cells at
       transistor level. The clk domain's energy is estimated from Liberty energies and the run's toggles
       and added to the total (see S3).
     - Now: energy prints e_second_pj with e_analog_pj, e_counter_pj and e_clk_domain_pj.
   * - R3
     - Four precharge cycles at a fast clk (50 MHz) leave a 100 pF electrode short of VDD, which moves the
       100 pF code by 16% and INL far past 1%.
     - high
     - clk is 1 to 10 MHz, and the precharge switch is 270 ohm at slow (300 ohm budget), so 100 pF with
       200 ohm of electrode settles in 8 time constants within four cycles.
     - Later: a make target converting 100 pF at slow with a 200 ohm electrode from 0 V, and a logic
       bench case at 1 and 10 MHz.
   * - R4
     - The conversion time at 100 pF did not follow from the plan, and t_R above about 30 ns missed the
       20 us limit.
     - high
     - t_R is chosen with C_p from the ring's measured held-rail F(V), and the mean ring period at slow is
       budgeted.
     - Now: the ring bench prints the held-rail periods from VDD down to 0.5 V at each corner. Later: the
       model prints tconv_100p_us at every corner.
   * - R5
     - Releasing the counter clear and tc_rst_n on the edge that raises ring_en races the first ring edge
       (0.5 to 1.5 ns at ff), which can drop a count or corrupt the code by a power of two.
     - medium
     - The clear and tc_rst_n are released in gap, one clk cycle before ring_en rises alone.
     - Now: convert reports ready only when the latched code equals the clk_ring rises that the deck
       counts. Later: the logic bench asserts the order of the releases.
   * - R6
     - The locked corners paired passives with transistors so that they cancel in V_stop, so no corner
       held the highest or the lowest stop voltage.
     - medium
     - Two crossed corners, slow_low_rc and fast_high_rc.
     - Now: every every-corner row runs at all five corners.
   * - R7
     - CI time left out the planted faults, which rerun their rows at every corner.
     - medium
     - Faults aim at short benches (ring, model, a one-sample own test).
     - Now: CI prints its wall time and each bench's CPU time.
   * - R8
     - Only ph-low periods are measured, so the code steps by two and a model with a 1 LSB step is wrong
       by a factor of two in quantisation noise.
     - low
     - The model's quantisation term uses the measured step.
     - Now: convert prints the parity of each code. Later: pytest of the model's quantisation term.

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
     - tconv_100p is defined as start to ready, with the sequencer's nine clk cycles at the lowest allowed
       clk.
     - Later: the model bench. Its rule is on the pending list with the row.
   * - S2
     - With the whole clk domain gated during run, the watchdog stops too. With a shorted electrode or a
       dead ring no finish comes, so the converter stays in run with ready and error low.
     - high
     - The watchdog counter and its exit path stay on the ungated clock with the finish synchroniser.
     - Now: the RTL keeps the watchdog ungated. Later: a no-finish case in the logic bench that
       requires error, ready, and a good conversion after it.
   * - S3
     - The energy row judged only the simulated part, so the clk domain's estimated energy and the
       counter's clock wiring could be left out of the figure that is held to 120 pJ.
     - medium
     - e_second_pj is the sum of the simulated energy and the clk-domain estimate, with both parts
       printed, and the counter netlist carries an estimated wire load on every net.
     - Now: energy. Later: the routed ring-clock netlist with its clock buffers and extracted wires.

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
       23.0 us from start to ready at slow on the schematic, still over 20 us. The tconv_100p row waits
       for the model and is on the pending list.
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
