Design review
=============

The plan was reviewed before any circuit was drawn up, by working concrete cases through
it at the worst corner. A second review of the plan added S1 to S3. Each finding that held
is below with its fix and the run that covers it. Runs named here are benches of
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
     - ``array`` prints ``precharge_ns`` and ``ml_min_v_at_pre``. The whole-macro figure
       is pending until ``search`` saves the ML nodes.
   * - R3
     - A running clk in power-down costs about 6 uA a flop at ff, 85 C.
     - serious
     - Standby is defined with clk held low. ``bias_en`` follows pd directly and only the
       start of the ready count is synchronised.
     - ``sleep`` at fast with clk low. The clk-running comparison is not run yet.
   * - R4
     - pe_strobe was never lowered, so the level-two enables never reset. Word 15 alone
       then words 0 and 15 returned 15.
     - serious
     - Step 5 lowers pe_strobe (it is ``match_en`` through one buffer) after sclk.
     - That ordered pair is keys 0 and 1 of the pattern in ``search``. The ``logic``
       assertion is not built yet.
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
     - The stalled-race patch comes with the planted faults (pending).
   * - R11
     - Output latches had no reset.
     - serious
     - ``rst_n`` clears the output latches and the key latches.
     - ``search`` prints ``reset_output_errors``. The Icarus reset test is pending.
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
   * - S1
     - With a short clk high time, the key latches reopened at the falling clk edge while
       the search was still running, and a key changed early reached the search lines.
     - serious
     - The key and search latches open only while clk is low and no cycle runs.
     - ``search`` runs clk at a 40% high time and changes each key 0.5 ns after the edge
       that started the search before it.
   * - S2
     - The benches simulate the synthesised sequencer, not the routed one, so buffers and
       wire added by the flow could skew ``mmrst`` against ``match[i]``.
     - serious
     - The reference fingers are switched by a copy of the match gate from
       ``match_en``, so a late ``mmrst`` shifts both lines alike.
     - Still open: the routed netlist with extracted wiring is not simulated yet (pending).
   * - S3
     - In power-down, sensing points and address lines float and can settle mid-rail,
       and a short transient cannot show the current this draws.
     - serious
     - MMSP and RMMSP are clamped while ``bias_en`` is low, and the encoder's address
       lines, its replica's and the level-two nodes are held high while nothing is found.
       Pfets that are off through power-down are L = 0.18.
     - ``sleep`` at fast reads the current after 120 ns of settling. An operating-point
       check of the encoder alone at fast gave 0.42 uA with no gate node off a rail; the
       whole-macro operating-point check with the stored data is pending.
