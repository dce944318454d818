# tcam16x8

`tcam16x8` is a hard macro on SKY130: the search path of one power-gated TCAM bank with
16 words of 8 ternary bits. Each clock cycle it takes an 8-bit key and returns the lowest
matching address with a flag for no, one or several matches, at 200 MHz. A power-down pin
switches off everything but the cell array, which keeps its data, and a counted wake-up
tells the bank when searches are valid again.

The multiple-match detector is a modified current race with body-effect pass transistors
held at V_RES, and the priority encoder is a match-token chain in two levels of four with
a lookahead-gated strobe. Every analog block is hand-written SPICE on the kit's
`nfet_01v8`, `pfet_01v8`, `res_high_po` and `cap_mim_m3_1`. The sequencer is
SystemVerilog, taken through the stock OpenROAD flow on `sky130_fd_sc_hd` to a detailed
route, and every whole-macro bench simulates the routed netlist as the kit's transistor
subcircuits with the extracted capacitance of each wire.

```
                key[7:0] search clk pd rst_n
                              |
               +--------------v-------------+  bias_en  +------------------------+
               | sequencer (SV on hd cells) |---------->| V_RES block            |<-- vref
               | key latches, wake-up count,|           | res_high_po divider,   |
               | self-timed search steps    |--> ready  | bias, 2-stage Miller   |
               +---+------------------+-----+           +----+-------------------+
   key_q, sl_en,   |    ^ ml_done     | mmrst, pe_strobe,    | vres
   pre_n, match_en |    | race_done   | sclk                 |
                   v    | pe_done     v                      v
 wl, bl -->+------------+----+ match[15:0] +-------------------------------------+
           | cell array 16x8 |------------>| MMD: current race, 2 pF on vres     |--> multi
           | replica word,   |      |      +-------------------------------------+
           | SL drivers, ML  |      +----->| PE: 2 x 4 match-token cells,        |--> addr[3:0]
           | sense, gating   |             | pseudo-NMOS encoder, word-15 replica|--> hit
           +-----------------+             +-------------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | in | Search clock, 200 MHz. A search starts on its rising edge. The high time must be at least 40% of the period. It must be held low while `pd` is high. |
| `search`, `key[7:0]` | in | Search request and key, taken by latches that are open while `clk` is low and no search is running, so both must be set up before the rising edge. A key may change as soon as 0.5 ns after the edge that started the search before it. |
| `pd` | in | Power-down, active high, asynchronous. The array keeps its data; everything else is switched off and the search steps return to idle at once. |
| `rst_n` | in | Asynchronous reset of the sequencer, the key latches and the output latches. |
| `wl[15:0]`, `blx[7:0]`, `blx_b[7:0]`, `bly[7:0]`, `bly_b[7:0]` | in | Write port of the array. A stored 1 is `x=1 y=0`, a 0 is `x=0 y=1` and a don't care is `x=0 y=0`. |
| `vref` | in | 1.2 V reference from the bank, the top of the V_RES divider. |
| `addr[3:0]`, `hit`, `multi` | out | Lowest matching address and the flags, latched. No match is `hit=0`, one is `hit=1 multi=0`, several is `multi=1`. |
| `ready` | out | High 30 clock cycles after `pd` falls (two synchroniser cycles and a count of 28); searches before it are ignored. |

## How it works

A search is self-timed from the rising edge of `clk`. One gate from `clk` raises `sl_en`,
the search lines are driven and the matchline precharge is released a little later, so
the precharge never fights the compare stacks. A replica word, which misses by one bit
through its own copy of the sense chain, tells the sequencer when the slowest real miss
has been sensed, and `match_en` then gates the sensed matchlines onto `match[15:0]`. The
detector races a line with one two-finger pull-down per matching word against a
reference line with three fingers, and the encoder passes a token down its two levels to
the first match. Their replicas raise `race_done` and `pe_done`, whose AND is `sclk`,
and the output latches capture on its rising edge. `sclk` also closes the cycle: the
search lines fall, the precharge follows, and the key latches reopen once `clk` is low.
The next search can open only once the replica word has precharged (`ml_done` low) while
`clk` is low, so its sense inverter has a stronger pull-down than a word's and ends the
cycle sooner. A race that never resolves is closed at the next rising `clk` with `multi` latched as 1.

The detector's race current is set by a replica of a line at its cut-off (the pass
transistor at V_RES over 3.5 fingers) rather than mirrored from the bias block, because
the cut-off voltage moves by tens of percent over the corners while the window between
three and four fingers is about 7%. V_RES is 1.10 V, held by 2 pF in the core, and the
sources run at L = 0.5 so that the replica's pass transistor stays out of triode at the
slow corners.

The race is released by `ref_en`, the output of a seventeenth match gate that rises with
every word's match input, so every finger is on before the lines leave ground. A race
released while the fingers were still turning on (by `mmrst` alone, as in the first
designs) decided a word alone within about 0.05 ns of the reference on the schematic at
slow. The later release costs time, which the fingers win back: they are 0.84 um wide
rather than the minimum, so each carries twice the current against the same line
wiring, and the array's `en_b` pull-down is 10.08 um, three times the sizing table's
3.36, so the match inputs rise sooner.

## Drawn detector core

The detector core is drawn by `layout/mmd_core.py` (`make layout` writes the GDS, which
is never committed) and every bench of the macro simulates its extracted netlist. The
match and reference fingers are interleaved row by row in two columns with the replica's
column between them and a dummy at each end of every column. The three pass transistors
form a cross-coupled quad, the sources and the replica diode are unit pfets in two
common-centroid rows, and each sensing point's reset, inverter and cascode sit as mirror
images beside the quad. `signoff/mmd_core.toml` holds the drawn core to zero DRC errors,
an LVS match and a race of its own at every corner.

![Detector core](doc/mmd_core.png)

## Drawn cell array and V_RES block

The cell array (`layout/tcam_array.py`, 122.2 by 114.9 um, 14,041 um2) and the V_RES
block (`layout/vres_block.py`, 4,410 um2) are drawn too, each with a configuration of its
own that judges its extracted netlist. The array places the 16T cell 16 by 8 with the
replica word as a seventeenth row, the search-line drivers along the bottom and the
precharge, sense inverters and match gates along the right, where every match wire leaves
at the same length. The V_RES block has its input pair as a common-centroid quad, its
mirror load and bias mirrors as interleaved unit fingers with source resistors, and its
divider as unit segments with a dummy at each end.

The kit's KLayout deck that the sign-off runs holds no implant enclosure rule (nsd.5a and
psd.5a: nsdm and psdm round the diffusion and tap of their type by 0.125 um, except at a
butting edge). `make implant-check`, which CI runs, holds the three drawn blocks to it with
`layout/implant_check.py` and finds no miss.

| Configuration | DRC, LVS | Row | Status |
|---|---|---|---|
| `signoff/tcam_array.toml` | 0 errors, match | `array_errors`: no wrong result in a short search of the array alone | met at every corner |
| | | `array_miss_margin`: slowest real one-bit miss sensed 0.2 ns before `ml_done` | missed, 0.084 to 0.127 ns (the schematic misses it too) |
| `signoff/vres_block.toml` | 0 errors, match | `vres_level`, `vres_level_mismatch`: V_RES within 10 mV of the divider's level, 30 untrimmed samples at slow and fast | met, worst sample 8.4 mV |

The macro's configuration, `signoff/tcam16x8.toml`, still simulates these two blocks from
their schematics, with the floorplan's estimated wire loads. Each block's LVS source is its
schematic without those capacitors (`layout/lvs_netlist.py` writes it under `build/lvs/`),
and the routes between the blocks are in the macro's top level, `spice/tcam16x8.spice`,
for the drawn and the schematic blocks alike. `signoff/tcam16x8_drawn.toml` runs the
whole-macro search with both blocks drawn and extracted; CI runs it at slow, its row
`search_drawn` allowing no wrong result and `reopen_margin_drawn` asking the replica to
have precharged 0.4 ns before the next edge, and `make search-drawn` runs it at the five
corners. Every search is right at every corner, and at four of the five crossings
(`runs/crossings_search_drawn.txt`); at ss_lowrc one search is lost, which is on the
pending list. At slow the replica precharges at least
0.45 ns before the next edge, but 31 of the 64 searches, each after a multi-match search,
open up to 0.16 ns late, and a search takes up to 3.967 ns against the latency limit of
3.5 (3.886 ns for one that opens on time). The drawn array's extracted wiring is about
twice the schematic's estimates on the search lines and matchlines, and the latency on the
drawn blocks is on the pending list (`runs/drawn_array_attempts.txt`), with the encoder,
which is not drawn in this tree.

![Cell array](doc/tcam_array.png)

![V_RES block](doc/vres_block.png)

## Real-number model

`model/tcam16x8.sv` models the whole macro in SystemVerilog with the same ports, for
records far longer than a transistor run can hold. Each block is a set of delays from its
causes, and V_RES is a real that starts some time after `pd` falls, ramps at a slew limit
and then settles exponentially. A word that misses by one bit still shows as a match when
its miss is sensed after `match_en`, the race time follows the number of matches, and the
address lines settle after a time that is bilinear in the level-two block and the word
within it. The model carries no figure of its own. At every corner the `search` and
`model` benches first run five block decks through the corner's models and the extracted
core (`seq`, `array`, `pe`, `discrim` and `vres`, the design benches of each block), and
`benches/blocks.py` turns what they print into the model's 32 parameters. The two benches
run the same five decks at a corner, so each deck runs once: its run is filed in
`build/deck_cache` under a key of its text, of every file that it includes, by content, and
of the subcircuits that it reaches, and the other bench copies its files, with a
`cached.txt` that says so. A planted fault's copy of the project runs again only the decks
that reach a subcircuit that the fault changed.

The `search` bench then runs the model on the stimulus of the transistor run and compares
the two key by key, printing `model_mismatches` and `model_latency_error_pct` (the
model's worst latency against the transistors' worst). The `model` bench runs the block
decks and the model alone on 10,000 seeded random keys, judged against the stored table,
and prints `errors` for the project's own row `model_errors`. The sequencer's own bench,
`logic`, runs `rtl/tcam_seq.sv` on the kit's cell models in Icarus around the model's
blocks (`benches/logic/`).

## Planted faults

Each fault is a patch in `tests/faults/` that signoff, or for the last row the test named,
applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| `compare_stack_long` | The cell's compare stacks drawn at L = 1.0 to cut leakage, with the replica word left as it was | `model_errors`: the block decks give a later miss time and the model wrong results |
| `reference_source_weak` | Three units of the reference source wired as units of the replica diode, in the drawing and the schematic (design review R10) | `core_decisions` of the drawn core: races with two or more matches stall |
| `core_contact_gap` | The contact between two gates drawn 0.25 um wide in the core's script | the core's DRC |
| `seq_strobe_held` | `pe_strobe` gated by `bias_en` instead of the running cycle (design review R4) | `logic_bench` |
| `driver_tap_implant_flush` | The search-line drivers' tap implants end flush with the driver's outer edge, so the taps at the array's two ends lack their 0.125 um | `layout/implant_check.py`, in `tests/test_implant_check.py` (the sign-off's DRC passes it) |

## Results

Every figure below was made by the CI run recorded in `runs/ci.txt` (`signoff run -j 5`,
the drawn configuration at `-j 1` beside it, on a clean clone of commit ffd89d6, values in
`runs/ci_values.csv`), with 20 fF on every output, except the latency on the drawn array, which names its own record. The detector
core is its drawn layout's extracted netlist in every bench but that of
`discrimination_schematic`, and the sequencer its routed netlist with each wire's
extracted capacitance; the array, the encoder and the V_RES block are schematics with
estimated wire loads. The
model rows compare the real-number model with those transistors.

| Row | Limit | tt | slow | fast | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| search, search_tt (errors in 64 keys, 200 MHz) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| latency (ns) | at most 3.5 | 2.40 | 3.47 | 1.93 | 2.95 | 3.16 | met with the array and V_RES block as schematics; 3.97 at slow with both drawn and extracted (`runs/drawn_array_attempts.txt`), missed |
| latency_budget (ns, the project's own row) | at most 3.05 | 2.40 | 3.47 | 1.93 | 2.95 | 3.16 | missed at slow and fs |
| reopen_margin (ns from ml_done low to the next rising clk, the project's own row) | at least 0.4 | 2.29 | 1.12 | 2.81 | 1.71 | 1.44 | met; 0.45 at slow with the array and V_RES block drawn and extracted (`signoff/tcam16x8_drawn.toml`) |
| discrimination (wrong decisions, 30 mismatch samples, 38 races each) | 0 | | 0 | 0 | | | met |
| discrimination_schematic (the same on the detector core's schematic) | 0 | | 0 | 0 | | | met |
| discrim_margin (spread over mean of the worst race's margin) | at most 0.22 | | 0.246 | 0.159 | | | missed at slow |
| wakeup (ns) | at most 300 | 157.2 | 158.3 | 156.7 | 157.8 | 157.8 | met |
| wakeup_vres (mV) | at most 10 | 2.59 | 2.38 | 2.94 | 2.77 | 2.46 | met |
| sleep_current (uA) | at most 10 | | | 3.85 | | | met |
| sleep_op_current (uA, DC operating point) | at most 10 | | | 3.48 | | | met |
| sleep_retention (words or bits wrong) | 0 | | | 0 | | | met |
| stability (phase margin, degrees) | at least 60 | 76.0 | 78.0 | 72.8 | 85.1 | 74.8 | met |
| power (mW) | at most 4 | 3.08 | | | | | met |
| model_results (keys where the model differs) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| model_latency (model's worst latency against the transistors', %) | at most 20 | 0.2 | 1.8 | 1.9 | 1.3 | 0.1 | met |
| model_errors (errors in 10,000 random keys, the model alone) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | | | met |
| flow_setup, flow_hold (worst slack, ns) | at least 0 | 0.801, 0.222 | | | | | met |
| flow_routing (violations) | 0 | 0 | | | | | met |
| search_250 (stretch, errors at 250 MHz) | 0 | 0 | 22 | 0 | 0 | 0 | missed at slow |
| decision_1ns (stretch, ns) | at most 1.0 | 0.86 | 1.15 | 0.73 | 0.99 | 1.21 | missed at slow and fs |

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C), fast (ff, 1.98 V, 85 C), sf
(1.62 V, 0 C) and fs (1.62 V, 85 C). `discrim_margin` and `sleep_op_current` are rows of
the project's own configuration. The detector bench races none and all 16, each word
alone, every adjacent pair and the end pairs of both columns in every sample, and the
rows judge each sample's worst race. No race was wrong on the drawn core. The
specification judges this row on the schematic, and `signoff/discrim_schematic.toml`
runs the same bench with the core as its schematic, where no race was wrong either (least
margin 0.075 ns at slow). The worst race's margin on the drawn core sits 6.3 standard
deviations above zero at fast, but 4.1 at slow against the 4.5 that the row asks,
and 3.4 in 200 samples at slow with no wrong race (`make discrim-200`,
`runs/discrim_200_slow.txt`). `signoff/mmd_core.toml`, the drawn core alone, passes: zero
DRC errors, an LVS match and no wrong decision for 0, 1, 2 and 16 matches at every
corner.

The same run prints the timing of a search. At slow: `clk` to `sl_en` 0.43 ns, `sl_en`
to `ml_done` 0.82, `ml_done` to `match_en` 0.23, the race 1.32 and the encoder 1.23,
done to `sclk` 0.38 and `sclk` to the outputs 0.32; the cycle closes 0.89 ns after
`sclk`, and `ml_done` falls 1.12 ns before the next rising `clk`. The race and the encoder
are over the budget of 0.80 ns each in "Architecture of
the 16 x 8 TCAM search macro" (Timing budget at the slow corner), so the latency misses
the project's own row of 3.05 ns at slow and fs. Run at the crossings of the
specification's ranges with 20 fF outputs, the whole macro made no error and met the
latency limit, the worst being 3.487 ns at slow transistors with low R and C
(`runs/crossings_search.txt`, on commit ffd89d6). These items are on the pending list.

The block benches at the crossings of the specification's ranges are recorded in
`runs/crossings.txt`, the detector's mismatch runs outside CI in
`runs/discrim_die_equal_wires.txt` and `runs/discrim_200_slow.txt`, and what each phase
of a run costs in `runs/cost_before_after.txt`. The datasheet, `doc/datasheet.md`, gives the operating
conditions, every figure with its margin and the curves against supply, temperature and
the reference's source impedance.

## Set-up

The PDK must be installed with `PDK_ROOT` naming the folder that holds `sky130A`. Two
commands cover the work:

| Command | What it does |
|---|---|
| `make search` | Builds the sequencer netlist, the stimulus and the detector core's layout, then runs the whole macro through the 64-key pattern at the typical corner. |
| `make test` | Runs the tests of the measurement and build scripts. |

The flow needs `FLOW_HOME` naming the stock OpenROAD flow scripts. `bash flow/run.sh`
takes the sequencer from its RTL to a detailed route in `build/flow/orfs` in about two
minutes and prints its worst setup and hold slack over the kit's slow and fast Liberty
and its routing violations; under signoff, the `flow` bench runs it afresh in the
bench's own folder. `make logic` runs it and writes the routed netlist with its
wiring, `build/flow/tcam_seq.spice`, which the benches include. `make synth` writes the
synthesised netlist before layout, `build/logic/tcam_seq.spice`, which no bench reads.

`make sizing` rebuilds the gm/ID and delay tables at every corner and prints the sizes
that the sizing scripts choose. `make layout` draws the detector core, the array and the
V_RES block, `make implant-check` checks their implant enclosure, `make crossings`
runs the block benches at the crossings of the specification's ranges and `make
crossings-search` the whole macro there (both outside CI, kept under `runs/`), `make
search-drawn` and `make crossings-search-drawn` the whole macro on the drawn array and
V_RES block at the five corners and at the crossings, and `make signoff` runs the whole
sign-off. Outside CI as well, `make sweep` runs power and search
at the typical process against supply and temperature, `make sleep-clk` the sleep bench
with `clk` running, and `make vres-reference` the V_RES block against the source
impedance of `vref`. Each leaves its output in `build/`, from which its record under
`runs/` is written. `make plots` draws the datasheet's plots into `doc/` and needs
matplotlib (`python3 -m pip install matplotlib`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines
(`signoff help`). `signoff run signoff/tcam16x8.toml` runs every bench at the corners of
the specification and holds each figure to its limit. Each drawn block has a
configuration of its own, `signoff/tcam16x8_drawn.toml` runs the whole-macro search on
the drawn array and V_RES block, and `signoff/discrim_schematic.toml` runs the detector
bench with the core as its schematic, where the Discrimination row of the specification
is judged. CI runs them in three chains side by side: the whole-macro configuration
seven runs at a time with a 16 GB swap file for the model copies that a run never reads
(five where the machine refuses one), the drawn blocks' whole macro alone, and the other
configurations two runs at a time. Only a run whose last line reads SIGNOFF PASS is signed off. Items not met yet,
and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file, with the reason for each size beside the device |
| `rtl/` | The sequencer, the synthesis script of its netlist before layout and the writer of its SPICE netlists |
| `model/` | The real-number SystemVerilog model of the macro, one module for each block, whose delays and V_RES figures are plusargs |
| `flow/` | The stock OpenROAD flow's `config.mk` for the sequencer, its SDC, the flow's hooks and `run.sh` |
| `layout/` | The gdstk scripts that draw the detector core, the cell array and the V_RES block, the LVS sources' writer, the implant enclosure check and the picture script |
| `sizing/` | Device tables, the sizing scripts and the writer of the array's netlist and bench |
| `benches/` | ngspice decks, one a bench, with the key pattern and stimulus writers and the measurement scripts that read them, the model's testbench and its runner, and the sequencer's logic bench (`benches/logic/`) |
| `tools/` | Analysis of simulation cost |
| `tests/` | pytest for the scripts and the model, with the key pattern and the model's made-up test parameters in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | The configurations of the macro and of each drawn block, the locked limits and the pending list |
| `doc/` | Datasheet and its plot script, design review, design failures and the pictures of the drawn blocks |
| `runs/` | Records of runs quoted here |
