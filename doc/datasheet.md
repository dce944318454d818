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
extracted netlist. The cell array, the encoder, the V_RES block and the sequencer (the
kit's `sky130_fd_sc_hd` cells as transistors) are schematics with estimated wire loads.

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
| `key`, `search` setup | stable before the rising edge of `clk` |
| `key`, `search` change | from 0.5 ns after the rising edge that started the previous search |
| `vref` | 1.2 V through at most 1 kohm |
| Output load | 5 fF on each output (one gate and a short wire) |

Every bench changes the key 0.5 ns after the rising edge, so the setup that has been
simulated is 4.5 ns at 200 MHz. No shorter setup has been run. Searches are only valid
once `ready` is high, and the first one after wake-up also needs V_RES to have settled,
which the count of 28 cycles leaves to spare at every corner.

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C), fast (ff,
1.98 V, 85 C, low R and C), sf (1.62 V, 0 C) and fs (1.62 V, 85 C). The kit's sf has a
fast nfet and a slow pfet.

## Electrical characteristics

Typical is tt, and the minimum and maximum are over the five corners, with the corner in
parentheses. The margin is the distance from the worst figure to the limit. Every figure
in this table comes from the CI run recorded in `runs/ci.txt` (`signoff run` on a clean
clone), with the detector core extracted and the other blocks schematic. No figure comes
from the real-number model, which is not built.

| Parameter | Min | Typ | Max | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| Search errors, 64-key pattern at 200 MHz | 0 | 0 | 0 | 0 | 0 | met |
| Latency, `clk` to latched `addr`, `hit`, `multi` (ns) | 1.897 (fast) | 2.391 | 3.406 (slow) | at most 3.5 | 0.094 | met |
| Detector wrong decisions for 0, 1, 2 and 16 matches, 30 mismatch samples at slow and fast | | | 0 | 0 | 0 | met |
| Spread over mean of the worst race's margin, 30 samples (project's own row) | 0.164 (fast) | | 0.300 (slow) | at most 0.22 | -0.080 | missed at slow |
| Wake-up, `pd` release to the first correct search (ns) | 156.65 (fast) | 157.17 | 158.31 (slow) | at most 300 | 141.7 | met |
| V_RES error at the first correct search (mV) | 2.62 (slow) | 3.16 | 3.58 (fast) | at most 10 | 6.42 | met |
| Supply current in power-down, `clk` low, at fast (uA) | | | 2.861 | at most 10 | 7.14 | met |
| The same at a DC operating point (uA, project's own row) | | | 2.719 | at most 10 | 7.28 | met |
| Words or bits read back wrong after power-down, at fast | | | 0 | 0 | 0 | met |
| V_RES buffer phase margin (degrees) | 79.6 (fast) | 83.1 | 86.7 (sf) | at least 60 | 19.6 | met |
| Average power, 64 random keys at 200 MHz, tt (mW) | | 2.476 | | at most 4 | 1.52 | met |
| Model against transistors, results and latency | | | | 0 keys, within 20% | | not built |
| Search errors at 250 MHz (stretch) | 0 | 0 | 27 (slow) | 0 | | missed at slow (27) and fs (12) |
| Detector decision time (ns, stretch) | 0.774 (fast) | 0.924 | 1.318 (fs) | at most 1.0 | -0.318 | missed at slow (1.18) and fs |

The sequencer's own bench, its reset test and the routed sequencer's slack and routing
are not built yet, so they have no figures. At slow the search takes `clk` to `sl_en`
0.41 ns, `sl_en` to `ml_done` 0.86, `ml_done` to `match_en` 0.21, the race 1.30, the
encoder 1.27 (beside the race), the done signals to `sclk` 0.35 and `sclk` to the
outputs 0.28, and the cycle closes 1.18 ns after `sclk` (`runs/ci.txt`).

The drawn detector core measures 57.9 by 63.4 um (the bounding box of the GDS that
`make layout` writes). The rest of the macro is not drawn, so no macro area is given.

## Curves

SWEEP_TEXT

![Latency and power against supply and temperature](supply_temperature.png)

V_RES starts from ground when `pd` falls and is within 10 mV of its final value 68 ns
after `bias_en` at fast, 88 ns at tt and 116 ns at slow, with `vref` through 1 kohm
(`make plots`, schematic V_RES block loaded by the extracted core). The final value is
1.081 to 1.084 V at these corners.

![V_RES wake-up at tt, slow and fast](vres_wakeup.png)

The detector decides fastest with no match and slowest with two or more, where the
reference line wins the race. The time from `mmrst` falling to `race_done` is below from
the discrim bench at each corner without mismatch (`make plots`, extracted core). Two and
16 matches take about as long, because in both cases the race ends on the reference
line.

![Decision time against the number of matching words](decision_matches.png)

CORNER_TEXT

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

STANDBY_TEXT

![Standby current with clk low and running](standby_clk.png)

## Drawn detector core

The match and reference fingers are interleaved row by row in two columns with the
replica's column between them and a dummy at each end of every column. The three pass
transistors form a cross-coupled quad and the sources and the replica diode are unit
pfets in two common-centroid rows. `signoff/mmd_core.toml` holds the drawn core to zero
DRC errors, an LVS match and a race of its own at every corner, and the CI run passed it.

![Detector core](mmd_core.png)

## Not met and not built

The items below are open in `signoff/pending` and are not figures of this macro yet.

| Item | State |
|---|---|
| Race margin spread (`discrim_margin`) | 3.3 standard deviations above zero at slow against the 4.5 that the row asks. Four attempts are recorded in `runs/discrim_margin_attempts.txt`. |
| Latency at ss_hot | 3.504 ns at slow transistors, 85 C, 1.62 V and high R and C, against 3.5 ns. This crossing is not a corner of the specification, and every search there is right (`runs/crossings_search.txt`). |
| Timing budget | The race (1.30 ns) and the encoder (1.27 ns) are over their 0.80 ns each at slow, in "Architecture of the 16 x 8 TCAM search macro" (Timing budget at the slow corner). |
| Stretch rows | Searches at 250 MHz fail at slow and fs, and the decision takes more than 1.0 ns there. |
| Simulation cost | A whole-macro run takes 30 to 38 CPU minutes against the aim of 16, and CI 97 minutes of wall time on 8 cores. |
| Real-number model | Not built, so the model rows and the planted fault that moves a model figure have nothing to judge. |
| Sequencer bench and flow | The self-checking bench, the Icarus reset test and the stock OpenROAD flow of the sequencer are not built. |
| Planted faults | Not built. |
