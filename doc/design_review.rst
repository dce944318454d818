Design review
=============

The plan was reviewed before any circuit was drawn up, by working concrete cases through
it at the worst corner. A second review of the plan added S1 to S3, and a review of the
first cut, held once the whole macro had run at every corner, added R16 to R26, and a
review of the built macro added R27 to R33, and runs of the built macro added S4 to S7. Each
finding that held is below with its fix and the run that covers it. Runs named here are benches of
``signoff/tcam16x8.toml``; a row that is not yet met or not yet built is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sequencer cells were budgeted at half their Liberty delay. A flop's clock-to-Q at
       ss 1.60 V alone ate the budget and latency came to 3.8 to 4.5 ns.
     - serious
     - Key and search latches open while clk is low, every in-cycle step is one or two
       gates, and the output latches are transistor flops clocked by sclk.
     - ``search`` prints each segment (``seg_*_ns``) beside ``latency_ns``.
   * - R2
     - The cycle did not close at slow corner, so MLs started the next search partly
       precharged.
     - serious
     - The cycle ends through single gates after sclk, and the latches capture on its
       rising edge, so the pulse width is off the path.
     - ``array`` prints ``precharge_ns`` and ``ml_min_v_at_pre``, and ``search`` the
       same for the whole macro from its saved ML nodes: in the CI run the slowest ML is
       back at 90% of the supply 0.28 ns after ``pre_n`` falls at slow, and every ML is
       at or above the supply when ``pre_n`` rises at every corner (1.65 V at slow).
   * - R3
     - A running clk in power-down costs about 6 uA a flop at ff, 85 C.
     - serious
     - Standby is defined with clk held low. ``bias_en`` follows pd directly and only the
       start of the ready count is synchronised.
     - ``sleep`` at fast with clk low (row ``sleep_current``). ``make sleep-clk`` runs the
       same bench with clk running at 200 MHz through power-down: 54.0 uA at fast against
       2.87 uA with clk low, no word read back wrong (``runs/sleep_clk_running_fast.txt``).
   * - R4
     - pe_strobe was never lowered, so the level-two enables never reset. Word 15 alone
       then words 0 and 15 returned 15.
     - serious
     - Step 5 lowers pe_strobe (it is ``match_en`` through one buffer) after sclk.
     - That ordered pair is keys 0 and 1 of the pattern in ``search``. The ``logic`` bench
       asserts that pe_strobe is low from step 5 to the next ``match_en`` (row
       ``logic_bench``), and its planted fault ``tests/faults/seq_strobe_held.patch`` fails it.
   * - R5
     - ``match[i]`` was high in precharge, so a word matching twice kept a stale token
       (13 alone then 12 and 13 returned 13).
     - serious
     - ``match[i]`` is the sensed ML gated by ``match_en``, which is low in precharge
       and power-down.
     - Ordered pairs in ``search`` (keys 2 to 7) and in ``pe``.
   * - R6
     - ``ml_done`` ignored the SL driver and its wire, so a late one-bit miss could still
       be high at the strobe.
     - serious
     - The replica word copies the whole chain, including a loaded replica search line.
     - Key 0 of the pattern (word 15 alone, words 0 to 3 one bit off). ``array`` prints
       ``miss_margin_ns``.
   * - R7
     - A delay cell after ``race_done`` did not track the PE at fs.
     - serious
     - sclk is ``race_done`` AND ``pe_done``, with ``pe_done`` from a word-15 replica.
     - ``pe`` prints ``addr_margin_ns``; the fs run of ``search`` covers it once corners
       are closed.
   * - R8
     - Each race couples about 10 fC onto V_RES, which had only 50 fF.
     - serious
     - 1 pF ``cap_mim_m3_1`` on V_RES in the detector core, and the buffer compensated
       with it as load.
     - ``discrim`` prints ``vres_disturb_mv``; ``stability`` at every corner.
   * - R9
     - A reference of half-width devices moved between 1.2 and 1.8 units across corners.
     - serious
     - Every pull-down is one finger, a unit two fingers and the reference three, 32 on
       each line. Minimum areas for matching.
     - ``discrim`` with 30 samples at slow and fast, printing ``margin_ns``.
   * - R10
     - A race that never resolves left ``race_done`` low for ever.
     - serious
     - A cycle still open at the next rising clk is closed there, and the first-arrival
       latch rests at multi = 1.
     - The planted fault ``reference_source_weak`` wires three units of the reference
       source as units of the replica diode, so the races with two and sixteen matches
       stall, and the drawn core's own row ``core_decisions`` must fail on it. The
       ``logic`` bench closes a race slower than the period and one that never resolves.
   * - R11
     - Output latches had no reset.
     - serious
     - ``rst_n`` clears the output latches and the key latches.
     - ``search`` prints ``reset_output_errors``. The ``logic`` bench resets the sequencer
       in Icarus with no search and counts unknown outputs (row ``logic_reset``).
   * - R12
     - The search bench sent its keys before ready and either failed falsely or tested
       only 14 keys.
     - serious
     - The bench repeats the wake key until it is answered, then runs the pattern from
       edge 54, and counts a key issued while ready is low as an error.
     - ``search`` prints ``wake_ns`` and ``early_searches``.
   * - R13
     - The CI budget assumed 6 CPU minutes for a whole-macro run.
     - minor
     - A 20 ns slice was timed at the slow corner first. Benches use a 0.1 ns step limit
       and the KLU solver. A whole-macro run still takes about 25 to 30 CPU minutes,
       against the plan's 10, and holds 2.8 GB, so CI runs six at a time and takes about
       68 minutes against its 30-minute aim.
     - ``runs/slice_slow.txt``, ``runs/search_tt_first.txt`` and the CI records under
       ``runs/``.
   * - R14
     - At 250 MHz the slow corner leaves no precharge window.
     - minor
     - None, 250 MHz is a stretch row.
     - ``search_250`` is printed at every corner.
   * - R15
     - pd in the middle of a search left the phase generator running.
     - minor
     - pd clears the run and fin latches and gates sclk at once.
     - ``sleep`` asserts pd 1 ns into a search and reads every word back.
   * - R16
     - At 1.62 V a search took about 4.6 ns (race 1.68 ns, clk to sl_en 1.03 ns at slow), so
       every second search was dropped at slow, sf and fs.
     - serious
     - Timing budget rebuilt at 3.05 ns on the schematic. V_RES raised to 1.10 V with 2 pF,
       shorter resistor fingers and larger sources in the detector, sl_en one inverting gate
       from clk, replica margins trimmed, output latches opened one inverter after sclk.
     - ``search`` prints every segment (``seg_*_ns``) and ``latency_ns`` at every corner.
       ``discrim`` prints ``decision_ns``.
   * - R17
     - The closure after sclk (about 2.7 ns at slow) dropped the next search even with the
       latency budget met.
     - serious
     - Closure budgeted at 1.4 ns in three parts, with an inverting driver on the precharge
       and a short fin path.
     - ``search`` prints ``seg_close_pre_n_ns``, ``seg_close_ml_done_ns``,
       ``seg_close_fin_ns`` and ``closure_ns`` at every corner: at most 1.18 ns (slow) in
       the CI record and 1.19 ns (ss_hot) at the crossings, with no search dropped.
   * - R18
     - ``wakeup_vres`` holds the first race's own dip as well as the settling, and V_RES
       slewed too slowly for a short count.
     - serious
     - The buffer's tail current doubled with source resistors, so V_RES slews twice as
       fast at the same bandwidth. The count was chosen from the ``vres`` bench at every
       corner.
     - ``wakeup`` and ``wakeup_vres`` at every corner; ``vres`` prints the settling to 10, 5
       and 2 mV; ``stability`` rerun after the buffer changed.
   * - R19
     - A whole-macro run took 25 to 30 CPU minutes and CI 60 minutes on 8 cores.
     - serious
     - Writes moved into power-down, the wake-up shortened, idle phases cut to what their
       figures need. A simulator option changes only with a run before and after.
     - The per-phase cost records and each CI run's wall and CPU time under ``runs/``.
   * - R20
     - A planted fault that moves a model figure would rerun five whole-macro runs.
     - serious
     - A short ``model`` record bench carries the project's own row for that fault.
     - The ``model`` bench runs the block decks and the model on 10,000 random keys at each
       corner, with no whole-macro run. The planted fault ``compare_stack_long`` aims at its
       row ``model_errors``.
   * - R21
     - A higher V_RES swings the pass transistors further and dips V_RES more in each race.
     - minor
     - The decoupling capacitor scaled to 2 pF with V_RES at 1.10 V.
     - ``discrim`` prints ``vres_disturb_mv``; ``wakeup_vres`` at every corner.
   * - R22
     - ``pre_n`` and ``sl_en`` were one net, so the precharge fought the compare stacks
       until the search lines fell.
     - minor
     - The search lines fall ahead of the precharge.
     - ``search`` prints ``precharge_ns`` at every corner.
   * - R23
     - Both replicas were safer than needed (0.82 ns and 0.68 ns of margin at slow).
     - minor
     - Each trimmed to keep at least 0.2 ns at every corner and crossing.
     - ``search`` prints ``miss_margin_ns`` and ``addr_margin_ns``: at least 0.256 ns and
       0.264 ns at the five corners in the CI record, and 0.239 ns and 0.235 ns at the
       crossings in the whole-macro crossing record.
   * - R24
     - The stimulus writer refused a valid table in which a lower word shadows another.
     - minor
     - The sleep read-back reads such words by their stored halves only and names the
       words the search cannot reach.
     - The pytest case of a shadowed word.
   * - R25
     - ``make test`` failed on a fresh clone, because one test reads the sequencer netlist.
     - minor
     - The test target builds what its tests read.
     - ``make test`` alone on a fresh clone.
   * - R26
     - Thirty passing samples left the worst race's margin only 3.4 standard deviations
       above zero at slow.
     - serious
     - The margin must sit 4.5 standard deviations above zero at slow and fast.
     - The project's row ``discrim_margin`` (standard deviation over mean at most 0.22 in 30
       samples at slow and fast); the records under ``runs/``.
   * - R27
     - The mismatch run judged the detector's most favourable word and one pair, while the
       die's worst word sat about 2.8 standard deviations above zero at slow.
     - serious
     - ``discrim`` races, in every sample, none and all 16, each word alone, every
       adjacent pair, the end pairs of both drawn columns and words 0 and 15, and
       ``margin_ns`` is the sample's worst race, so ``discrimination`` and
       ``discrim_margin`` judge the die. Before the equal-length match wires (R29) it
       showed pairs of late words misjudged at slow (``runs/discrim_die_before.txt``).
       The margin's spread at slow is still on ``signoff/pending``.
     - ``discrim`` at slow and fast, 30 samples each, in CI; ``make discrim-200``, 200
       samples at slow (``runs/discrim_200_slow.txt``).
   * - R28
     - Latency was met only with 5 fF on each output.
     - serious
     - Every bench loads every output with 20 fF, and the output latch is sized for it.
     - ``search``, ``power`` and ``sleep`` at 20 fF; ``make load-sweep`` records the
       latency at slow against 5, 20 and 50 fF (``runs/load_sweep_slow.txt``: 3.415, 3.450 and 3.501 ns at slow).
   * - R29
     - The race was released while the match inputs were still rising, so each word's
       margin moved with its own wire load.
     - serious
     - Every match wire is routed to the length of the longest run (124 um), and ref_en
       comes from a seventeenth match gate on the array's en_b, so every word's match input
       and the reference's rise alike. ``ref_en`` also releases the race, so no finger is
       still turning on when the lines leave ground. Fingers and sources of twice the width
       and a stronger ``en_b`` pull-down pay for the later release
       (``runs/discrim_schematic_attempts.txt``, attempt 4).
     - ``discrim`` gives each word its routed wire (27.8 fF with the encoder's gates) and
       starts the race through the sequencer's own inverters; no race was wrong in 30
       samples at slow and 30 at fast, on the drawn core and on its schematic
       (``runs/discrim_schematic_attempts.txt``) nor in 200 at slow
       (``runs/discrim_200_slow.txt``); the same deck with ``equal_wires = 0`` gives
       each wire its own run, the wiring of the record before
       (``runs/discrim_die_before.txt``).
   * - R30
     - The race and the encoder ran 60% over their 0.80 ns budgets, and the latency limit
       was missed at ss, 1.62 V, 85 C.
     - serious
     - The output latch, the encoder's lookahead and chain heads and the SL drivers were
       widened, and the race's fingers and sources doubled in width. The race is not yet
       within budget and stays on ``signoff/pending``.
     - ``search`` at every corner, the project's row ``latency_budget`` (3.05 ns), and
       ``make crossings-search``: the limit is met at every crossing, the worst 3.464 ns
       at ss_lowrc with 20 fF outputs (``runs/crossings_search.txt``).
   * - R31
     - A race still open at the next rising ``clk`` drops that edge's search and gives its
       result a cycle late, with no pin to say so.
     - minor
     - The datasheet and the model state the dropped edge and the late result.
     - The ``logic`` bench's stalled-race case checks that no cycle opens on the closing
       edge, that ``multi`` is latched as 1 there and that the next search is right.
   * - R32
     - CI took 114 minutes on a slower 8-core machine against its limit of 120.
     - serious
     - The whole-macro decks run with device bypass, taken under the rule of the CI budget
       with a before-and-after record at slow and tt.
     - ``runs/cost_before_after.txt``; each CI run's wall and CPU time and core count in
       ``runs/ci.txt``.
   * - R33
     - An encoder address line held high by its weak pull-up may dip with two falling
       neighbours, and the estimated loads hold no coupling between lines.
     - minor
     - The keeper is sized against the extracted coupling once the encoder is drawn.
     - Not run yet: the encoder is still a schematic, and the item stays on
       ``signoff/pending``.
   * - S1
     - With a short clk high time, the key latches reopened at the falling clk edge while
       the search was still running, and a key changed early reached the search lines.
     - serious
     - The key and search latches open only while clk is low and no cycle runs.
     - ``search`` runs clk at a 40% high time and changes each key 0.5 ns after the edge
       that started the search before it. The ``logic`` bench changes a key 10 ps after the
       edge of a search that runs past the falling clk.
   * - S2
     - The benches simulated the synthesised sequencer, not the routed one, so buffers and
       wire added by the flow could skew ``mmrst`` against ``match[i]``.
     - serious
     - The reference fingers are switched by a copy of the match gate from
       ``match_en``, so a late ``mmrst`` shifts both lines alike; the benches simulate the
       routed sequencer.
     - Every whole-macro bench and the ``seq`` block deck include the routed netlist that
       ``flow/run.sh`` and ``rtl/seq_netlist.py`` build from source, with each wire's
       capacitance from the flow's SPEF, and the flow may not resize, buffer or remove the
       hand-placed ``u_*`` gates. At slow the routed sequencer moves the latency from
       3.406 to 3.454 ns, 0.046 ns inside its limit, and every search stays right
       (``search`` at slow; the CI record has every corner).
   * - S3
     - In power-down, sensing points and address lines float and can settle mid-rail,
       and a short transient cannot show the current this draws.
     - serious
     - MMSP and RMMSP are clamped while ``bias_en`` is low, and the encoder's address
       lines, its replica's and the level-two nodes are held high while nothing is found.
       Pfets that are off through power-down are L = 0.18, except the encoder's
       lookahead and found pull-ups, which went to L = 0.15 for speed when the corners
       were closed.
     - ``sleep_op`` at fast (row ``sleep_op_current`` of the project's configuration):
       the whole macro's supply current from a DC operating point with the stored data
       set on every cell, beside the transient ``sleep`` figure, with every stored half
       counted on its rail. Both figures are in the CI record: about 2.7 uA each on the
       closed design, against 1.2 uA in the bench's first record. The thirteen
       L = 0.15 pull-ups, off at 1.98 V and 85 C, carry about 0.1 uA each in the
       operating point, read from a print of every transistor's current.
   * - S4
     - The Discrimination row is specified on the schematic, but every detector bench
       simulated the drawn core. On its schematic, 30 samples at slow made one wrong
       decision.
     - serious
     - Race released by ``ref_en`` once every finger is on; fingers and sources twice as
       wide and a stronger ``en_b`` pull-down keep the race time.
     - ``signoff/discrim_schematic.toml``
   * - S5
     - The documents called the latency met, but slow with the drawn array extracted took
       3.590 ns, and no clk edge stood behind the figures.
     - minor
     - Latency rows say where it holds; the clk drive is an operating condition.
     - ``runs/macro_extracted_array_slow.txt``
   * - S6
     - The datasheet gave setup times measured with a gate-driven ``clk`` edge beside a
       50 ps ``clk`` drive said to be used in every bench; with that drive they fail at
       slow.
     - minor
     - The setup and hold rows name the edge they were measured with.
     - ``runs/setup_hold.txt``
   * - S7
     - On the drawn array at slow the replica precharged within 0.2 ns of the next edge,
       so edges started no search; CI ran only the schematic array.
     - serious
     - Faster replica precharge detection and sequencer reopening; the drawn search and
       its reopen margin run in CI.
     - ``signoff/tcam16x8_drawn.toml``
