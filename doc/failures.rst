Design failures
===============

Each failure met while the macro was brought up, with its cause and the fix.

Sequencer latches that closed on their own data
   The run and fin latches were first written to load a constant 1, and Yosys turned
   them into latches whose data pin was their own gate signal. When the gate fell, the
   data fell with it and the latch could close on 0, so a finished cycle reopened while
   clk was still high. They now take ``~clear`` as data, which is high whenever they can
   open.

Trapezoidal ringing in the standard cells
   The first sequencer bench stopped with "timestep too small" on a latch's internal
   node, which rang between -0.2 V and 2.0 V. Every bench now runs with
   ``method=gear`` from the configuration's ``[spice]`` options.

A 20 ps step limit
   A ``.tran 10p`` line also sets the largest step to 10 ps. A 20 ns slice of the
   16 x 8 array took 58 s of analysis with it and 16.5 s with a 0.1 ns limit. Benches
   use ``.tran 0.1n`` and leave the step to the truncation error.

Race sources switched in series
   A pfet switch in series with the detector's race sources kicked their bias from
   0.67 V to 0.85 V when it opened and stalled both lines for about 1 ns. The sources now
   stay on while the macro is awake, and the sensing-point reset devices sink their
   current between races.

A minimum finger needed too much current
   One minimum nfet finger is about 1.2 kohm, so a race would have needed about 400 uA a
   line. Each finger is now a minimum switch over a 0.42/0.8 nfet held on, so the match
   wire still sees one small gate.

The reference never crossed at tt
   With the race current mirrored from the bias block, the window between three and four
   fingers was 7%, while V_RES minus Vt moves by tens of percent over the corners. A
   replica line in the core (the pass device at V_RES over 3.5 fingers) now sets the
   source bias, and the sources run at 1.2 times the replica, so the window follows the
   cut-off voltage at every corner. The bias block's nbias is no longer used by the
   detector.

Sensing points rose slowly
   The source pfets' 20 fF of drain sat on MMSP and RMMSP while only 10% excess current
   charged them. Grounded-gate pfet cascodes now keep that capacitance off the sensing
   points.

Slow race at sf
   At sf the extracted core took 1.55 ns to decide two matches against 1.28 ns at slow.
   The replica's pass transistor has its drain at pbias, which sat near 0.3 V at sf and
   slow, so it ran in triode while the race lines' passes were saturated. The replica
   current fell short, the sources sat barely above three fingers and the reference's
   excess current nearly vanished. The sources and the replica diode are now L = 0.5
   instead of 1, which lifts pbias by about 0.1 V, and the decision at sf is 0.99 ns.

Wrong multi for zero and one match at the slow corner
   With race_done taken straight from the sensing inverters, sclk came while the
   arbiter output was still moving. race_done now comes after the arbiter, two gates
   behind its output.

V_RES settled slowly after power-down
   The first stage output is clamped to vdd asleep, so the Miller capacitor had to slew
   2.1 V on a 6 uA tail (212 ns at tt). The tail is now 14.4 uA (111 ns at tt). At the
   slow corner the bias switch above the diode had too little drive (310 ns); it is now
   w=8, L=0.5 with the diode at gm/ID 16 (145 ns).

Encoder level-two race
   Match inputs and pe_strobe rise one gate after match_en together, so a level-two token
   launched by pe_strobe alone could pass a matching block's link before its lookahead
   fell. The chain head now also waits for the OR of the lookaheads. Found by analysis
   before simulation.

Encoder too slow in its first cut
   pe_done came 0.86 ns after pe_strobe at tt through NOR3 gates with series pfets. The
   block enable is now taken from the chain node through a select nfet gated by the
   lookahead, as in the reference paper's cell.

Off pfets leaking in power-down
   At ff, 85 C the kit's pfet leaks about 40 nA/um at L = 0.15 and under 1 nA/um at 0.18.
   The encoder drew 5 uA asleep and the match gates about 2.2 uA. Every pfet that is off
   through power-down is now L = 0.18 (the encoder's 25% wider), which brings the encoder
   to 0.42 uA in an operating-point check at fast.

Encoder slow to recover after step 5
   The lookahead NOR4 with 0.84 series pfets held the clamps for about 2 ns after
   pe_strobe fell. The clamps are now gated by pe_strobe AND found, with a stronger
   pull-up, and the replica pull-down went from 0.6 to 0.5 of a real one to keep pe_done
   behind the address lines.

Search lines behind the run latch
   In the first whole-macro run at tt the search lines rose 0.86 ns after clk, because
   sl_en came from the run latch, whose gate-to-output delay followed the enable gate.
   Latency was 3.62 ns against 3.5. sl_en and pre_n are now go OR run, so the latch holds
   the lines after clk falls but is no longer on the path from clk.

Whole-macro runs out of memory
   Each whole-macro run holds about 2.8 GB in ngspice, and the first full sign-off run
   started eight of them beside two more, so the kernel killed four. CI now runs
   ``signoff run -j 6``.

Measures of the netlist not seen in the control block
   The sleep and power decks first averaged the supply current with ``.meas`` cards in
   the circuit part. Their values were printed, but the control block found no vector of
   that name, so the figures were lost. The windows are now passed with ``.csparam`` and
   measured with ``meas`` after ``run``.

Output latches two inverters behind sclk
   The slave transfer gates opened on the second local clock phase, so a rising output
   followed sclk through two inverters, a transfer gate and the output NOR (0.54 ns into
   20 fF at slow). The transfer gates and keepers now take sclk itself on the side that
   opens the slave, and the clock inverter is the only stage before it (0.36 ns).

Replica pass transistor in triode
   The replica line's pass transistor has its drain at pbias, 0.3 to 0.4 V at slow and
   sf, so it sits in triode while the race lines' pass transistors are saturated at
   cut-off. The sources then land anywhere between about 3.2 and 4.5 fingers over the
   corners, and at sf the reference's excess current nearly vanishes, which makes the race
   slowest there. A source-follower replica held the sources near 3.5 fingers but cut the
   excess current and slowed the race, so it was not kept.

Races started before the match inputs were on
   After the race was made faster, two matches beat the reference at slow. The match
   inputs take about 0.3 ns to rise through their wires while the unloaded ref_en took
   0.1 ns, so the match fingers were only half on when the lines were released. ref_en
   now carries a match line's load.

V_RES slewing from power-down
   With V_RES at 1.10 V and 2 pF, the buffer's Miller capacitor slewed about 2 V on a
   small tail current and V_RES was within 10 mV only 143 ns after pd fell at slow.
   Doubling the tail current with source resistors keeps the bandwidth and gives 116 ns.

Sensing points on long buses in the first drawing
   The first drawing of the detector core collected each sensing point on a met3 bus
   over the pass row, with drops from five devices. The extraction put about 6 fF of
   wiring on each, and the core's race at slow took 1.27 ns against 0.79 ns on the
   schematic. The pass transistors are now a cross-coupled quad with every drain facing
   the centre, and each sensing point's reset, inverter and cascode sit beside it, which
   brings the wiring to about 4 fF.

Dummy resistor fingers kept by LVS
   The array's dummy fingers have their drains, sources and switch gates on vss, but
   their resistor gates lie on the column's vdd line, so netgen did not drop them as
   shorted devices. The schematic carries them as one line of 28 fingers (XDR).

Direct ngspice runs without the configuration's start-up file
   Runs of a copy of a signoff deck with only the thread setting read the kit in another
   compatibility mode and took 477 s to set up instead of 26 s. The phase-cost script now
   copies signoff's .spiceinit beside the deck and fails without one.

Sleep operating point at slow
   From the node sets, Newton iteration did not converge at slow, and gmin stepping,
   which does not start from the node sets, found every cell half at mid-rail with
   202 uA. A half now counts as held only within 10% of the supply of its rail, and the
   row is taken at fast, where the operating point converges directly.

Netlist writer resized placed drivers
   The sequencer netlist writer kept a map that upsized the drivers of output ports, and
   it silently turned the inv_12 placed on sl_en into an inv_4. The map is gone, because
   the RTL now places those gates at their final drive.

sclk on clear
   Clear first entered the gate whose output is inverted to sclk, so pd drove sclk high
   and the sequencer bench showed a stray sclk after pd. Clear now enters the NOR after
   it, which forces sclk low.

Key latches gated by fin
   With fin in the key latches' enable, the enable gate and the latch took about 0.9 ns
   at slow, and key_q changed 0.18 ns after the next rising clk. The latches now open
   when sl_en is low with clk low, which is safe because a low sl_en holds every search
   line low whatever the key.

Late re-arm after fin
   When the start condition included the inverse of fin, the NOR3 that Yosys chose rose
   about 0.7 ns after fin fell at slow, and the next search started 0.8 ns late. fin now
   reaches step 1 only through close_n.

Replica precharge through series pfets
   In precharge ml_done fell through the replica match gate's series pfets, 0.78 ns after
   pre_n at slow. ml_done is now a NOR of rmatch and the inverted sense output, and the
   precharge pfets are 3.36 um, which gives 0.65 ns on the array bench.

mmrst through a buffer
   Taking mmrst from the strobe's inverted phase through a buffer delayed every race by
   about 0.09 ns and raised the errors at slow from 3 to 7. mmrst is again one inverter on
   match_en.

Encoder replica ahead of word 15 at sf
   The encoder's replica took pe_strobe itself as its word 15, which held while
   pe_strobe came one gate after match_en. Once the sequencer drove pe_strobe from its own
   gate beside match_en, the replica ran two gates ahead of a real match, and at sf (fast
   nfet, slow pfet) pe_done came about 0.25 ns before the address lines, so the latches
   took address 0 for word 15. The replica's word now rises through a copy of the array's
   match_en inverter and match gate, at an eighth of the inverter's size and load.

Latency over the limit at ss_hot
   Run at the crossing of slow transistors hot at 1.62 V with high R and C, the whole
   macro made no error but took 3.504 ns from clk to its outputs against 3.5. The race
   runs 0.14 ns slower hot than at the slow corner (1.44 against 1.30 ns), and the drawn
   core's wiring had already made it as long as the encoder. With the routed sequencer
   the same crossing took 3.547 ns, again with no error, and 3.529 ns with 20 fF outputs
   and the equal-length match wires. The race released by ``ref_en`` with fingers and
   sources of twice the width takes 1.30 ns there, and the crossing's latency fell to
   3.417 ns (``runs/crossings_search.txt``).

Routed sequencer fails ngspice's model check at slow
   The first routed netlist carried a delay gate, ``dlygate4sd3_1``, that the flow's hold
   repair put on key bit 1. Its pfets are the kit's ``pfet_01v8_hvt`` at L = 0.5, whose
   model bin at the slow corner has a negative Dsub and Pclm, and ngspice stopped the
   whole-macro run at its parameter check before the first time step; tt and fast ran.
   The flow's configuration now forbids the delay gates and the long-channel clock cells,
   so hold repair uses buffers, and the slack stays positive (setup 0.787 ns, hold
   0.224 ns).

Command benches read the kit outside its compatibility mode
   The search and model benches ran their own ngspice decks with a start-up file of one
   line, ``set num_threads=1``, written into each run folder. ngspice reads the run
   folder's file in place of the one that signoff names in ``SPICE_USERINIT_DIR``, so
   these runs lost the kit's compatibility mode ``hsa`` and ``ng_nomodcheck``: the whole
   macro then took minutes longer to read (over 4 CPU minutes at tt, still reading, where
   the deck benches take about one) and held about 4.1 GB instead of about 3.2, and the
   block decks that give the model its parameters were read under other rules than the
   deck benches. ``benches/blocks.py`` now writes no start-up file and fails any run whose
   log does not show the kit's mode.

Output latch into 20 fF
   The output latch took 0.36 ns from sclk to q into 20 fF at slow on the PE bench,
   against 0.35 ns budgeted, and the search bench had loaded each output with 5 fF only.
   The output NOR, the slave transfer gate and the inverter before it are now about
   twice as wide (0.28 ns), and every bench loads each output pin with 20 fF.

Detector misjudged pairs of late words on the die
--------------------------------------------------

With each word's match wire at its floorplan load (15 fF for word 0 up to 27 fF for word
15) and the race released through the sequencer's own ``mmrst`` inverter, the die-level
bench misjudged pairs of late words at slow in every one of 30 samples. The race starts
while their match inputs are still rising, so the match line charges before their fingers
are on. Releasing the race from a replica match input on the longest wire made every race
right, but it added about 0.4 ns to the race at slow and the whole macro then dropped
searches there, so that detector did not land. Mended by routing every match wire to the
same length with ``ref_en`` on a seventeenth match gate (next note), after which no race
was wrong in 60 samples (``runs/discrim_die_before.txt``,
``runs/discrim_replica_release.txt``, ``runs/discrim_die_equal_wires.txt``).

Equal match wires made every race a coin toss
---------------------------------------------

With every match wire routed to 124 um and ref_en on the same wire from a seventeenth
match gate, the first-cut match gates (3.36/0.18 pfets) brought the fingers on so late
against the ``mmrst`` release that both lines reached their cut-off before any finger
conducted, and each race was decided by a few ps (one wrong race at slow without
mismatch). The miss-side pfet is now 10.08 and the en_b-side pfet 5.04, which leaves one
word alone 0.137 ns at slow without mismatch (``runs/discrim_die_equal_wires.txt``). The
die-level margin is still 2.0 standard deviations at slow, so it stays on the pending list.

Latch bench offsets taken from the clock source
-----------------------------------------------

The first runs of the ``latch`` bench measured each input change against the clock
source's ramp instead of the ``clk`` pin, which sits behind a gate of the bank's clock
tree, so setup and hold were shifted by that gate's delay. The script now takes both times
at the pins, with a test in which a late clock moves the setup by as much.

Single-finger sequencer raised power and sleep current
-------------------------------------------------------

Forbidding the flow's multi-finger cells to cut the sequencer's transistor count (42
fewer, about 1% of the macro) made the flow drive ``bias_en`` with a larger buffer and
resize the wake-up counter. Power at tt rose by 6% and the sleep current at fast by 27%,
for about 1% of simulation time, so the cell list was put back
(``runs/cost_before_after.txt``).

A match pull-up left unconnected in the drawn sense chain
---------------------------------------------------------

The first drawing of the array joined the match gate's pull-up drains with a met2 bar that
stopped at the first drain, so in every word one of the two 1.68 um drain columns of the
en_b-side pfet floated, and in the replica's gate copy the only drain did. LVS found 16
extra pfets and an unmatched series node in each word. The bar now runs over every drain
to the wire that takes the output down to the pull-downs.

ml_done shorted to the replica's match wire
-------------------------------------------

In the replica's last gate the met2 bar that gathers the ml_done pull-up drains ran under
the via stack of the rmatch gate pad, so LVS saw ml_done and rmatch as one net. The bar now
ends at the last ml_done drain and climbs to the top edge there, clear of the pad.

The drawn replica word senses ahead of the slowest real miss
------------------------------------------------------------

Drawn and extracted, the replica's own sense inverter trips 0.10 ns (fast) to 0.21 ns
(slow) before the slowest real one-bit miss, because its miss stack is 1.6 times a real
stack. ml_done then follows that miss by only 0.08 to 0.15 ns, against the array row's
0.2 ns, and match_en by 0.18 ns at fast, against the 0.2 ns that the timing budget keeps.
The schematic with its estimated wires already missed it at every corner (0.090 ns at fast
to 0.139 ns at slow), so the drawing did not cause it. Giving the replica's search line a real line's neighbours and crossings and running the
real search lines through the replica row brought its wiring within 10% of a real word's,
which moved the margin by a few ps. A stack of 0.65 um meets the row at fast but costs
0.32 ns of sl_en to ml_done at slow (``runs/array_replica_stack.txt``), so the sizes are
kept and the row stays unmet until the replica is resized or its limit is reviewed.

Equal match wire lengths are not equal loads
--------------------------------------------

With every match wire routed to one length, the extraction gave 5.4 fF for the word whose
port sits beside its row and 8.4 fF for words that climb 30 um, because a climbing met2
track couples to its neighbours on both sides while a folded serpentine mostly faces
itself. Spreading the tracks to 1.6 um and the serpentine legs to 1.2 um narrowed it to
7.4 to 9.6 fF. At the detector's 4 to 6 ps a fF (design review R29) that is still up to
13 ps between words.

V_RES offset set by the buffer's mirror load
--------------------------------------------

Once the V_RES block was drawn and given its own matching row, V_RES missed the 10 mV
window in 9 of 30 untrimmed samples at slow and 9 at fast (extracted, standard deviation
10.1 and 9.6 mV), although the divider's own tap moves by under 1 mV. The buffer's input
pair was degenerated to half its gm so that the Miller capacitor slewed fast enough for
the wake-up count, and that doubled the share of the pfet mirror load's threshold mismatch
at the input. The narrow 7 kohm source resistors added about 3 mV of their own. A
lower-gm/ID or longer load would cut the load's share, but at sf the load's source-gate
voltage already leaves the pair's drains at the edge of triode, and a longer load's larger
gate slowed the settling through the mirror pole.

Mended by degenerating the load instead. The load is now L = 0.5 with 4 kohm source
resistors, which halve its gm within the same headroom, and the pair is 2 x 4/2 a side
with 1.5 kohm resistors 2.85 um wide, whose mismatch no longer shows. The Miller capacitor
went to 0.65 pF and the nulling resistor's zero to 0.8 of the output pole to keep the
margin above 67 degrees. The extracted spread is 2.8 to 3.2 mV, the worst of 30 samples
8.4 mV, and V_RES settles a little sooner than before (``runs/vres_offset_attempts.txt``,
``runs/vres_block.txt``). Note that every redrawing renumbers the extracted devices and so
draws new samples, which moves the spread over 100 samples by about 15% either way. A
nulling-resistor change alone moved the worst sample of the earlier design from inside the
window to 10.6 mV.

Detector misjudges a word alone on its schematic at slow
--------------------------------------------------------

The specification judges the detector's mismatch run on the schematic, but the macro's
configuration gives the core its layout, so the detector bench had only been run on the
extraction. On the schematic core, 30 samples at slow made one wrong decision (word 12
alone read as two matches) and put the one-match margin 0.041 ns above zero on average
with a spread of 0.053 ns. The race is released by ``mmrst`` about 0.25 ns before the
match inputs and ``ref_en`` finish rising on their 124 um wires. The schematic core,
without the drawing's 19 fF on each line and 4 fF on each sensing point, reaches its
cut-off with the fingers about 70% on and decides before they are fully on. The drawn
core decides about 0.37 ns later (1.105 against 0.731 ns without mismatch) and passes.

``signoff/discrim_schematic.toml`` now runs the bench on the schematic. The race is now
released by ``ref_en`` through a NAND3 with ``mmrst`` and ``bias_en``, so every finger is
on before the lines leave ground. That release alone added 0.42 ns to the race at slow,
where the latency kept 0.062 ns. The time was won back inside the race: every finger is
0.84 wide instead of 0.42, the sources and the replica diode are twice as wide so the ratio
stays 1.2, the cascodes are 4.0 wide, and the array's ``en_b`` pull-down is 10.08 um, so the
match inputs rise sooner. The pass transistors stay 4.0/0.5, because one and a half times
that width put a 7.5 mV dip on V_RES at fast. The drawn race at slow now takes 1.313 ns in the macro against
1.315 before, and 30 samples at slow and fast make no wrong decision on the schematic
(least margin 0.075 ns) or on the drawn core (least 0.077 ns)
(``runs/discrim_schematic_attempts.txt``, attempt 4).

Searches dropped at slow on the drawn array since the race is released by ``ref_en``
------------------------------------------------------------------------------------

A whole-macro search at slow with the cell array and the V_RES block drawn and extracted
lost searches: at some clk edges ``sl_en`` never rose and the outputs kept the previous
result. A search can open only once ``fin`` is released, while ``clk`` is low and after the
replica word has precharged (``ml_done`` low). On the drawn array a multi-match search
sets ``sclk`` at about 3.55 ns and ``ml_done`` fell about 1.2 ns later, within 0.2 ns of
the next edge; a search that opened late closed later still, until an edge was lost. The
drawn array's wiring is about twice the schematic's estimates on the search lines and
matchlines. CI ran the schematic array, where ``ml_done`` fell at least 0.84 ns before the edge, and the
run on the drawn array had not been repeated. The routes between the blocks, which the
drawn blocks' netlists had lost, were moved from the array's and the buffer's schematics
into the macro's top level.

``signoff/tcam16x8_drawn.toml`` now runs the search on the drawn blocks at slow in CI, and
the search bench prints the least time from ``ml_done`` low to the next edge. The replica's
precharge detection was the slow part: its sense inverter, a copy of a word's skewed one,
let ``miss`` fall through a 0.42/0.35 nfet, and a 0.84/0.42 inverter drove 14 um of gate
from ``miss``. Its nfet is now 0.84/0.15 and that inverter 2.1/0.55, which ends the
replica's precharge 0.30 ns sooner at slow with ``rml`` still at 85 to 93% of the supply.
The sequencer's close_n and reopen gates are now the 4x cells, so the next search can
open sooner after ``ml_done`` falls. The drawn array at slow went from 22 wrong searches to
none, with ``ml_done`` low at least 0.45 ns before the next edge, and every other corner is
right. Searches after a multi-match search still open up to 0.16 ns late there, and the
latency on the drawn blocks is still missed (``runs/drawn_array_attempts.txt``).

Sequencer block deck misreads the close at sf after the 4x close gate
---------------------------------------------------------------------

With ``close_n`` an a211oi_4, the first search of the ``seq`` deck at sf drops ``sl_en``
before ``sclk`` reaches half the supply (the done signals at 172.32 ns, ``sclk`` at
172.66 ns). The deck measures ``sl_en``'s fall from ``sclk``'s rise, so it took the next
cycle's fall and printed 5.02 ns for ``sclk`` to ``sl_en`` low and two key errors. The
model reads that figure, closes every cycle 5 ns late and disagrees with the transistors
on 27 keys at sf (``model_results`` and ``model_latency`` missed there in the CI of
5caa6fc), while the whole-macro search at sf on the same tree is right on every key. The
deck now looks for ``sl_en``'s fall from the later done signal. At sf it prints 0.037 ns
and no key error, and the model on the CI's own sf transistor table agrees on every key
with 1.3% latency error. The CI of ffd89d6 holds the model rows at every corner.

Search lost at the ss_lowrc crossing on the drawn array
-------------------------------------------------------

With the cell array and the V_RES block drawn and extracted, the whole-macro search at
ss_lowrc (ss, 1.62 V, 0 C, low R and C) loses the edge of one search of the 64-key pattern,
while the slow corner, ss_hot and the ff crossings are right. A run of 20 multi-match
searches opens later and later: each closes later, the next ``sl_en`` waits about 0.9 ns
from ``fin`` low through ``close_n``, ``go_n`` and ``sl_en``'s inverter, and the loop of a
multi-match search (``sl_en`` to ``ml_done`` low, then back to the next ``sl_en``) is as long
as the 5 ns cycle there. Once ``ml_done`` fell 0.22 ns before the edge, ``fin`` was not
released while ``clk`` was low. The drawn blocks had been run at the five corners alone;
``make crossings-search-drawn`` on commit ffd89d6 showed it
(``runs/crossings_search_drawn.txt``). Not mended: the loop must lose a few tenths of a
nanosecond, in the close path or the race, before this crossing has margin.

Driver taps without their implant at the array's two ends
---------------------------------------------------------

Each search-line driver has its p- and n-taps on its outer edges, where they join the
neighbouring driver's, and their psdm and nsdm ended flush with that edge. At the array's
left end and at the replica driver's right end, beside the en_b inverter, the taps were
then not enclosed by their implant (nsd.5a once, psd.5a four times), and neither the
sign-off's KLayout deck, which holds no such rule, nor its Magic rules reported it. The
driver's tap implants now reach 0.125 um past its edge, which changes no device or wire of
the extracted array, and ``make implant-check`` holds every drawn block to the rule.

CI over its limit on a slower machine
-------------------------------------

On an 8-core Xeon at 2.0 GHz the CI took 132 to 143 minutes against 57 to 74 on the AMD
EPYC machine where it was built, over the limit of 120, and a landing run stopped at its
limit during the planted faults of the whole-macro configuration. The configurations ran
one after another, so the detector bench on the core's schematic, the core, the V_RES block
and the cell array waited for one another and for nothing, while the whole-macro
configuration kept five runs going and two cores were idle; and the search and model
benches ran the same five block decks at each corner. CI now runs three chains side by side
within six whole-macro runs at once, and a block deck runs once a corner, its files copied
by the second bench (``build/deck_cache``).
