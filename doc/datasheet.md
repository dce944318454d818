# tcam16x8 datasheet

`tcam16x8` is the search path of one power-gated TCAM bank on SKY130, with 16 words of
8 ternary bits. On every rising edge of `clk` it takes an 8-bit key and, within the same
cycle at 200 MHz, returns the lowest matching address with a flag for no, one or several
matches. Word 0 has the highest priority. A power-down pin switches off everything but
the cell array, which keeps its data, and `ready` tells the bank when searches are valid
again after a counted wake-up.

The multiple-match detector is a modified current race with body-effect pass transistors
held at V_RES, and the priority encoder is a match-token chain in two levels of four with
a lookahead-gated strobe. The detector core is drawn and every figure below simulates its
extracted netlist. The sequencer is taken through the kit's stock OpenROAD flow to a
detailed route, and every whole-macro figure simulates the routed netlist (the kit's
`sky130_fd_sc_hd` cells as transistors) with the extracted capacitance of each wire. The
cell array, the encoder and the V_RES block are schematics with estimated wire loads.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | Search clock. A search starts on its rising edge. |
| `search` | in | Search request, taken with the key. Without it the outputs hold. |
| `key[7:0]` | in | Search key, taken by latches that are open while `clk` is low and no search is running. |
| `pd` | in | Power-down, active high, asynchronous. The array keeps its data and the search steps return to idle at once. |
| `rst_n` | in | Asynchronous reset of the sequencer, the key latches and the output latches, which then read 0. |
| `wl[15:0]` | in | Word lines of the write port. |
| `blx[7:0]`, `blx_b[7:0]`, `bly[7:0]`, `bly_b[7:0]` | in | Bit lines of the write port. A stored 1 is `x=1 y=0`, a 0 is `x=0 y=1` and a don't care is `x=0 y=0`. |
| `vref` | in | 1.2 V reference from the bank, the top of the V_RES divider. It draws about 18 uA while the macro is awake. |
| `addr[3:0]` | out | Lowest matching address, latched. |
| `hit` | out | At least one word matches. |
| `multi` | out | Two or more words match. |
| `ready` | out | High 30 clock cycles after `pd` falls. Searches before it are ignored. |
| `vdd`, `vss` | supply | 1.8 V supply and ground. |

## Operating conditions

| Condition | Value |
|---|---|
| Supply `vdd` | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| `clk` frequency | 200 MHz (period 5 ns) |
| `clk` high time | at least 40% of the period |
| `clk` during power-down | held low for as long as `pd` is high |
| `key` setup, hold | 0.29 ns, -0.01 ns at slow; 0.11 ns, -0.02 ns at fast, with `clk` through an `and2_4` of the clock tree (the `latch` bench's edge) |
| `search` setup, hold | 0.84 ns, -0.10 ns at slow; 0.36 ns, -0.05 ns at fast, with the same `clk` edge |
| `key`, `search` change | from 0.5 ns after the rising edge that started the previous search |
| `vref` | 1.2 V through at most 1 kohm |
| Output load | 20 fF on each output (one flop input and about 100 um of route) |
| `clk` drive | 50 ps edges from a source behind 100 ohm, as in every bench but the `latch` bench; a slower edge at the pin lengthens the latency |

The setup and hold times come from the `latch` bench (`make setup-hold`,
`runs/setup_hold.txt`, schematic SL drivers and the routed sequencer), measured at the
pins against the `clk` pin. That bench drives `clk` through an `and2_4` gate of the
bank's clock tree, a far slower edge at the pin than the 50 ps drive above, and the
figures were measured with that edge only. With the 50 ps drive, a key setup of 0.29 ns
fails at slow: in a whole-macro run of 10 searches at slow, with the array and V_RES
block as schematics and again drawn, a key 0.29 ns and a search 0.84 ns ahead of the
`clk` pin took a wrong key in every search. That run is not a committed bench, and the
setup and hold for the 50 ps drive have not been measured. A search taken late delays
`sl_en`, and with it the whole search, by about as much, which is why `search` needs
about three times the key's setup.
The whole-macro benches change the key 0.5 ns after the rising edge, a setup of 4.5 ns
at 200 MHz. Searches are only valid
once `ready` is high, and the first one after wake-up also needs V_RES to have settled,
which the count of 28 cycles leaves to spare at every corner.

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C), fast (ff,
1.98 V, 85 C, low R and C), sf (1.62 V, 0 C) and fs (1.62 V, 85 C). The kit's sf has a
fast nfet and a slow pfet.

## Electrical characteristics

Typical is tt, and the minimum and maximum are over the five corners, with the corner in
parentheses. The margin is the distance from the worst figure to the limit. Every figure
in this table comes from the CI run recorded in `runs/ci.txt` (`signoff run` on a clean
clone of commit ffd89d6, values in `runs/ci_values.csv`), except the latency on the drawn
array, which names its own record,
with 20 fF on every output: the detector core is its extracted layout except in the row
with the core as its schematic, the sequencer its routed netlist with wire
capacitance, and the other blocks schematics. The model rows compare the real-number model
with those transistors.

| Parameter | Min | Typ | Max | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| Search errors, 64-key pattern at 200 MHz | 0 | 0 | 0 | 0 | 0 | met |
| Latency, `clk` to latched `addr`, `hit`, `multi` (ns) | 1.925 (fast) | 2.397 | 3.470 (slow) | at most 3.5 | 0.030 | met with the array and V_RES block as schematics; missed at slow with both drawn and extracted (3.967, `runs/drawn_array_attempts.txt`) |
| Latency against the project's budget (ns) | 1.925 (fast) | 2.397 | 3.470 (slow) | at most 3.05 | -0.420 | missed at slow and fs |
| Time from the replica word precharged (`ml_done` low) to the next rising `clk` (ns, project's own row) | 1.117 (slow) | 2.291 | 2.811 (fast) | at least 0.4 | 0.717 | met; 0.450 at slow with the array and V_RES block drawn and extracted (`signoff/tcam16x8_drawn.toml`, the same CI run) |
| Detector wrong decisions, 30 mismatch samples at slow and fast, each racing none and all 16, every word alone, every adjacent pair and the end pairs of both columns | | | 0 | 0 | 0 | met |
| The same with the detector core as its schematic | | | 0 | 0 | 0 | met |
| Spread over mean of the worst race's margin, 30 samples (project's own row) | 0.159 (fast) | | 0.246 (slow) | at most 0.22 | -0.026 | missed at slow |
| Wake-up, `pd` release to the first correct search (ns) | 156.71 (fast) | 157.19 | 158.30 (slow) | at most 300 | 141.7 | met |
| V_RES error at the first correct search (mV) | 2.38 (slow) | 2.59 | 2.94 (fast) | at most 10 | 7.06 | met |
| Supply current in power-down, `clk` low, at fast (uA) | | | 3.845 | at most 10 | 6.16 | met |
| The same at a DC operating point (uA, project's own row) | | | 3.476 | at most 10 | 6.52 | met |
| Words or bits read back wrong after power-down, at fast | | | 0 | 0 | 0 | met |
| V_RES buffer phase margin (degrees) | 72.8 (fast) | 76.0 | 85.1 (sf) | at least 60 | 12.8 | met |
| Average power, 64 random keys at 200 MHz, tt (mW) | | 3.082 | | at most 4 | 0.92 | met |
| Keys on which the model's address, `hit` or `multi` differ from the transistors' | 0 | 0 | 0 | 0 | 0 | met |
| Model's worst latency against the transistors' (%) | 0.13 (fs) | 0.20 | 1.95 (fast) | at most 20 | 18.1 | met |
| Model errors in 10,000 seeded random keys (project's own row) | 0 | 0 | 0 | 0 | 0 | met |
| Sequencer bench failures and unknown outputs after reset (Icarus) | | 0, 0 | | 0, 0 | 0 | met |
| Routed sequencer worst setup and hold slack, slow and fast Liberty, 5% derate (ns) | | 0.801, 0.222 | | at least 0 | 0.222 | met |
| Routed sequencer routing violations | | 0 | | 0 | 0 | met |
| Search errors at 250 MHz (stretch) | 0 | 0 | 22 (slow) | 0 | | missed at slow (22) |
| Detector decision time (ns, stretch) | 0.729 (fast) | 0.859 | 1.206 (fs) | at most 1.0 | -0.206 | missed at slow (1.146) and fs |

## Search timing

In the CI run of commit ffd89d6, at slow, the search takes `clk` to `sl_en` 0.425 ns,
`sl_en` to `ml_done` 0.821, `ml_done` to `match_en` 0.229, the race 1.322, the encoder
1.227 (beside the race), the done signals to `sclk` 0.376 and `sclk` to the outputs 0.316,
and the cycle closes 0.893 ns after `sclk`, with `ml_done` low 1.117 ns before the next
rising `clk`. The slowest real miss reaches its sense output 0.437 ns before `match_en`
and the last address line settles 0.642 ns before `sclk` at slow; at every corner and
crossing both stay above 0.2 ns (the least, 0.224 ns from the slowest miss at ff_cold,
`runs/crossings_search.txt`, on the same tree).

The drawn blocks measure, as the bounding boxes of the GDS that `make layout` writes:

| Block | Size (um) | Area (um2) |
|---|---|---|
| Detector core | 57.9 by 85.7 | 4,960 |
| Cell array with search-line drivers, sense and match gates | 122.2 by 114.9 | 14,041 |
| V_RES block | 59.9 by 73.7 | 4,410 |
| Routed sequencer | 50 by 50 | 2,500 |

The encoder and the output latches are not drawn, so no macro area is given. The figures
of this datasheet simulate the array and the V_RES block from their schematics with the
floorplan's wire estimates, and only the detector core is extracted, except those of the
search on the drawn blocks below.

With the array and the V_RES block drawn and extracted (`signoff/tcam16x8_drawn.toml`,
`runs/drawn_array_attempts.txt`, attempt 3), every search of the 64-key pattern is right
at the five corners, and at four of the five crossings: at ss_lowrc one search is lost,
after a run of multi-match searches that open later and later
(`runs/crossings_search_drawn.txt`, on commit ffd89d6, pending). At slow the replica
precharges at least 0.45 ns before the next rising `clk`, but 31 of the 64 searches, each
after a multi-match search, open 0.05 to 0.16 ns late, and the latency is 3.886 ns for a
search that opens on time and 3.967 ns at worst, over the limit of 3.5. At fs it is
3.456 ns, with 1.01 ns of reopen margin.

Latency at slow against the load on every output, from `make load-sweep`
(`runs/load_sweep_slow.txt`, schematic with the extracted detector core, on the design
before the equal-length match wires and the simulator options): 3.415 ns at 5 fF,
3.450 ns at 20 fF and 3.501 ns at 50 fF, just over the limit at 50 fF.

## Curves

Every plot in this datasheet except the drawn core's is generated by `doc/plots.py`
(`make plots`) from the records named beside it.

Latency and power at the five corners, from the search and power runs of the CI run
recorded in `runs/ci.txt` (commit ffd89d6, `runs/ci_values.csv`):

![Latency and power at the corners](latency_power_corners.png)

Latency and power at tt against supply (at 27 C) and temperature (at 1.8 V), from the
search and power benches with one condition changed at a time
(`runs/sweep_supply_temperature.txt`, extracted core and routed sequencer, on commit
3fa24af, before the replica's precharge detection and the sequencer's reopening were sped
up, and not rerun since). Every search is right at every
point. Latency runs from 2.079 ns at 1.98 V to 2.892 ns at 1.62 V and from 2.357 ns at
0 C to 2.441 ns at 85 C; power from 2.468 mW at 1.62 V to 3.714 mW at 1.98 V, and by
about 1% over temperature. The five corners do not bound the latency over the whole operating range.
The worst latency over the operating range is 3.487 ns, at slow devices, 1.62 V and 0 C
with low R and C (ss_lowrc, a crossing of the ranges), against 3.470 ns at the slow
corner and 3.436 ns at slow devices hot with high R and C, all with 20 fF on each output
(`runs/crossings_search.txt` on commit ffd89d6 and the CI run of that commit, schematic
with the extracted core and the routed sequencer). It meets the latency limit by 0.013 ns
there. Every search at every crossing is right on the schematic blocks.

![Latency and power against supply and temperature](latency_power_supply_temperature.png)

V_RES starts from ground when `pd` falls and is within 10 mV of its final value 65 ns
after `bias_en` at fast, 85 ns at tt and 110 ns at slow, with `vref` through 1 kohm
(the V_RES step of `make plots` on commit ffd89d6, schematic V_RES block with its 20 fF of
route, loaded by the extracted core). The
final value is 1.082 to 1.085 V at these corners.

![V_RES wake-up at tt, slow and fast](vres_wakeup.png)

The detector decides fastest with no match and slowest with two or more, where the
reference line wins the race. The plot gives the time from `mmrst` falling to
`race_done` from the discrim bench at each corner without mismatch (`signoff sim
signoff/tcam16x8.toml discrim --corner tt,slow,fast,sf,fs --samples 0`, the step of
`make plots`, extracted core, recorded in `runs/discrim_schematic_attempts.txt`). Two and 16 matches take about as long, because in both cases the race
ends on the reference line.

![Decision time against the number of matching words](decision_matches.png)

## Reference input

The V_RES divider and the bias of the V_RES block are fed from `vref`, which draws 15.5
to 20 uA over the corners while the macro is awake and about 0.1 nA in power-down. V_RES
follows the voltage at the pin at the divider's ratio (0.9163), so a source impedance
lowers V_RES by about 15 mV per kohm. The whole-macro figures above are with 1 kohm,
where V_RES is 1.075 to 1.084 V over the corners. Every figure in the next table comes
from the V_RES block bench at tt (`runs/vres_reference.txt`, schematic block loaded by
the extracted core).

| Source impedance (kohm) | `vref` current (uA) | V_RES (V) | Change against 0.1 kohm (mV) | Settling to 10 mV (ns) |
|---|---|---|---|---|
| 0.1 | 17.90 | 1.0979 | 0 | 87.0 |
| 1 | 17.51 | 1.0835 | -14.4 | 88.5 |
| 3 | 16.70 | 1.0537 | -44.2 | 91.9 |
| 10 | 14.39 | 0.9678 | -130.2 | 105.8 |

No whole-macro run has been made with more than 1 kohm, so a weaker reference is not
characterised and must not be assumed to work.

## Standby with `clk` running

Standby is defined with `clk` held low. With `clk` kept running at 200 MHz through
power-down, the flops and latches of the sequencer and the clock gate switch every cycle,
and the supply current at fast is 54.0 uA, with no word read back wrong afterwards
(`make sleep-clk`, `runs/sleep_clk_running_fast.txt`, extracted core and routed sequencer,
on an earlier design whose clk-low current was 2.87 uA, not rerun since). The CI run of
commit ffd89d6 gives 3.85 uA with `clk` low.

![Standby current with clk low and running](standby_clk.png)

## Real-number model

`model/tcam16x8.sv` is a SystemVerilog model of the whole macro with the same ports. Each
block is a set of delays from its causes, and V_RES a real that starts after `pd` falls,
ramps at a slew limit and settles exponentially. It carries no figure of its own: at each
corner the `search` and `model` benches run five block decks through the corner's models
and the extracted core, and their printed figures become the model's 32 parameters. A
deck that both benches need at a corner runs once, and the second bench copies its files
(`build/deck_cache`, keyed by the deck and everything that it includes).

In the CI run the model agrees with the transistors on the address, `hit` and `multi` of
every key of the 64-key pattern at every corner, and its worst latency is within 2.1% of
the transistors' (model 2.383, 3.525, 1.883, 2.975 and 3.159 ns at tt, slow, fast, sf and
fs). On 10,000 seeded random keys (seed 16) it makes no error at any corner, with its
latency spread over the record from 0.32 ns (fast) to 0.53 ns (fs), and it runs them in
seconds.

## Sequencer

The sequencer's own bench runs `rtl/tcam_seq.sv` on the kit's cell models in Icarus
around the model's blocks. It checks every step of the search cycle, `pe_strobe` low
from step 5 to the next `match_en`, the outputs and `ready` at 0 after reset with no
search, a race that never resolves closing at the next rising `clk` with `multi` latched
as 1 (that edge starts no search, so the search issued on it is dropped, and the stalled
search's result appears one cycle late with no pin to flag it), `pd` in the middle of a search, a key changed right after the rising edge, and no
search before `ready`.

In the CI run the bench checked 30 searches against the stored words and 32 whole cycles
step by step with no failure, and no output was unknown after reset.

`flow/run.sh` takes the RTL through the stock OpenROAD flow to a detailed route in a
50 by 50 um block. Timed with the kit's slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
100 C) Liberty and a 5% derate early and late, its worst setup slack is 0.787 ns and its
worst hold slack 0.224 ns, with no routing violation. The hand-placed gates whose delays
must match (the match and reference gates, `mmrst` against `match[i]`) are kept from
resizing and buffering, and the self-timed loops are cut with a comment on each. The
flow may not use the kit's delay gates or long-channel clock cells, whose long hvt pfet
has no usable model at the slow corner.

## Drawn detector core

The match and reference fingers are interleaved row by row in two columns with the
replica's column between them and a dummy at each end of every column. The three pass
transistors form a cross-coupled quad and the sources and the replica diode are unit
pfets in two common-centroid rows. Each finger is 0.84 um wide, so the array's rows sit
2.12 um apart. `signoff/mmd_core.toml` holds the drawn core to zero
DRC errors, an LVS match and a race of its own at every corner, and the CI run passed it.

![Detector core](mmd_core.png)

## Drawn cell array and V_RES block

The array places the 16T cell 16 by 8 (8.4 by 6.0 um a cell) with the replica word as a
seventeenth row at the same pitch. The search-line drivers sit along the bottom and the
precharge, sense inverters and match gates along the right, and every match wire is
routed to 54.4 um from its gate to its port on the right edge. Its own configuration
(`signoff/tcam_array.toml`) finds zero DRC errors and an LVS match, and a short search of
the extracted array alone gives no wrong result at any corner. Its other row, the slowest
real miss sensed 0.2 ns before `ml_done`, is missed (0.084 ns at fast to 0.127 ns at slow,
`runs/drawn_array_attempts.txt`), as it is on the schematic. The sign-off's KLayout deck
holds no implant enclosure rule, so `make implant-check` holds the array, the detector core
and the V_RES block to nsd.5a and psd.5a (each diffusion and tap enclosed by its own
implant by 0.125 um, except at a butting edge) and finds no miss in any of them.

| Net of the drawn array | Extracted wiring (fF) | Floorplan estimate (fF) |
|---|---|---|
| Matchline | 16.0 to 16.3 | 8 |
| Match wire, gate to the array's edge | 7.4 to 9.6 | 10.8 (the 14 fF beyond the edge are in the top level) |
| Search line | 30.2 | 14 |
| Bit line | 14.7 to 19.8 | 12.8 |
| Word line | 24.0 | 8 |

![Cell array](tcam_array.png)

The V_RES block's input pair is a common-centroid quad with dummies, its mirror load and
bias mirrors are interleaved unit fingers, and its divider is twelve unit `res_high_po`
segments with a dummy at each end. Its configuration (`signoff/vres_block.toml`) passes:
zero DRC errors, an LVS match, and V_RES within 10 mV of the divider's level in 30
untrimmed samples at slow and at fast on the extracted block (worst 7.8 mV at slow and
8.4 mV at fast, `runs/vres_block.txt`).

![V_RES block](vres_block.png)

## Not met

The items below are open in `signoff/pending`.

| Item | State |
|---|---|
| Race margin spread (`discrim_margin`, the project's own row) | The worst race of each sample sits 4.1 standard deviations above zero at slow (spread over mean 0.246) against the 4.5 that the row asks (0.22), and 6.3 at fast (0.159), with no wrong race in 60 samples, and 3.4 standard deviations in 200 samples at slow (`runs/discrim_200_slow.txt`). |
| Latency budget (the project's own row, 3.05 ns) | 3.470 ns at slow and 3.160 ns at fs (the CI run of commit ffd89d6), and 3.487 ns at the ss_lowrc crossing. |
| Timing budget | The race (1.322 ns) and the encoder (1.227 ns) are over their 0.80 ns each at slow, in "Architecture of the 16 x 8 TCAM search macro" (Timing budget at the slow corner). |
| Stretch rows | Searches at 250 MHz fail at slow (22), and the decision takes more than 1.0 ns at slow and fs. |
| Simulation cost | With device bypass and the other options within the rule, a whole-macro search run costs 65.8% of the run without options at slow and 68.7% at tt, against the 60% asked (`runs/cost_before_after.txt`). The CI run of commit 3f839d7 took 57.4 minutes of wall time and 290 CPU minutes on 8 cores, with nothing else running (`runs/ci.txt`). |
| Array miss margin (the drawn array's own row) | The slowest real one-bit miss is sensed 0.084 ns (fast) to 0.127 ns (slow) before `ml_done` on the extracted array, against 0.2 ns; the schematic misses it too. |
| Macro on the extracted blocks | The macro's configuration simulates the array and the V_RES block from their schematics; `signoff/tcam16x8_drawn.toml` runs the search alone on the drawn blocks. There every search is right at the five corners, but the latency at slow is 3.967 ns against the limit of 3.5 (`runs/drawn_array_attempts.txt`), and at the ss_lowrc crossing one search is lost (`runs/crossings_search_drawn.txt`). |
| Encoder drawing | The priority encoder and the output latches are not drawn in this tree. |
