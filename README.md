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
SystemVerilog, synthesised to `sky130_fd_sc_hd` and simulated as the kit's transistor
subcircuits in every whole-macro bench.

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
           | cell array 16x8 |------------>| MMD: current race, 1 pF on vres     |--> multi
           | replica word,   |      |      +-------------------------------------+
           | SL drivers, ML  |      +----->| PE: 2 x 4 match-token cells,        |--> addr[3:0]
           | sense, gating   |             | pseudo-NMOS encoder, word-15 replica|--> hit
           +-----------------+             +-------------------------------------+
```

## Results

RESULTS_TABLE

## Set-up

The PDK must be installed with `PDK_ROOT` naming the folder that holds `sky130A`. Two
commands cover the work:

| Command | What it does |
|---|---|
| `make search` | Builds the sequencer netlist and the stimulus, then runs the whole macro through the 64-key pattern at the typical corner. |
| `make test` | Runs the tests of the measurement and build scripts. |

`make sizing` rebuilds the gm/ID and delay tables at every corner and prints the sizes
that the sizing scripts choose. `make signoff` runs the whole sign-off.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines
(`signoff help`). `signoff run signoff/tcam16x8.toml` runs every bench at the corners of
the specification and holds each figure to its limit. Only a run whose last line reads
SIGNOFF PASS is signed off. Items not met yet, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file, with the reason for each size beside the device |
| `rtl/` | The sequencer and its synthesis script |
| `benches/` | ngspice decks, one a bench |
| `tools/` | Device tables, sizing scripts, the key pattern, stimulus and measurement scripts |
| `tests/` | pytest for the scripts; `tests/cases/` holds the key pattern |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review and design failures |
| `runs/` | Records of runs quoted here |
