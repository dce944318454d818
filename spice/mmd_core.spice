* MMD core, match and reference race lines
.subckt mmd_core match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 ref_en race_rst bias_en vres mm_b rm_b vdd vss

* replica line, sets pbias
* the same pass device at V_RES over 3.5 fingers (seven series pairs), so the race
* current follows the cut-off voltage over finger resistance at every corner
* diode ten 6.4/0.5 units, the same L as the sources it sets (size_mmd.py)
XPB rc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
XPCB pbias vss rc vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNPB pbias vres repl vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* In each pair the second half is drawn with its resistor next to rp and its switch next to
* vss, mirrored in the strip; both gates are at vdd, so the order changes nothing.
XSP0a repl vdd fP0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRP0a fP0a vdd rp0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSP0b fP0b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
XRP0b rp0 vdd fP0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.244 as=0.126 pd=2.26 ps=1.13
XSP1a repl vdd fP1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRP1a fP1a vdd rp1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSP1b fP1b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
XRP1b rp1 vdd fP1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.244 as=0.126 pd=2.26 ps=1.13
XSP2a repl vdd fP2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRP2a fP2a vdd rp2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSP2b fP2b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
XRP2b rp2 vdd fP2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.244 as=0.126 pd=2.26 ps=1.13
XSP3a repl vdd fP3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRP3a fP3a vdd rp3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSP3b fP3b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
XRP3b rp3 vdd fP3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.244 as=0.126 pd=2.26 ps=1.13
XSP4a repl vdd fP4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRP4a fP4a vdd rp4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSP4b fP4b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
XRP4b rp4 vdd fP4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.244 as=0.126 pd=2.26 ps=1.13
XSP5a repl vdd fP5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRP5a fP5a vdd rp5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSP5b fP5b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
XRP5b rp5 vdd fP5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.244 as=0.126 pd=2.26 ps=1.13
XSP6a repl vdd fP6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRP6a fP6a vdd rp6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSP6b fP6b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
XRP6b rp6 vdd fP6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.244 as=0.126 pd=2.26 ps=1.13
* pbias held at vdd while asleep, so every source is off
XPBU pbias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* current sources, a matched pair
* twelve 6.4/0.5 units each, 1.2 times the replica (size_mmd.py)
* L = 0.5 rather than 1 lifts pbias by about 0.1 V at ss and sf, so the replica's pass
* transistor, whose drain is at pbias, leaves triode and tracks the race lines' passes.
* They stay on while awake and the sensing-point resets sink them between races,
* because a source switch kicked pbias and stalled the race.
XPSM csm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=76.8 l=0.5 ad=22.3 as=22.3 pd=154.2 ps=154.2
XPSR csr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=76.8 l=0.5 ad=22.3 as=22.3 pd=154.2 ps=154.2
* cascodes with grounded gates keep the sources' drain capacitance off the sensing points
* 4.0 wide, because at 2.0 the doubled race current costs about 0.18 ns of race at sf
XPCM mmsp vss csm vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCR rmmsp vss csr vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass transistors at V_RES, a matched pair
* two 2.0/0.5 units each, W x L of 2 um2, the mismatch minimum
XNPM mmsp vres mml vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNPR rmmsp vres rmml vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* resets, which also clamp both sensing points while asleep
XNLM mml race_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNLR rmml race_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNSM mmsp race_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNSR rmmsp race_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sensing inverters, nfet-heavy to trip near 0.73 V
XPIM mm_b mmsp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNIM mm_b mmsp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPIR rm_b rmmsp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNIR rm_b rmmsp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* match line, two fingers a word
* each finger is a 0.84/0.15 switch over a 0.84/0.4 nfet (size_mmd.py)
* Twice the minimum width cuts the fingers' current mismatch by about 30% and doubles the race current
* against the line's wiring, which pays for a race released only once the fingers are on.
XSM0a mml match0 fM0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM0a fM0a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM0b mml match0 fM0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM0b fM0b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM1a mml match1 fM1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM1a fM1a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM1b mml match1 fM1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM1b fM1b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM2a mml match2 fM2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM2a fM2a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM2b mml match2 fM2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM2b fM2b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM3a mml match3 fM3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM3a fM3a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM3b mml match3 fM3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM3b fM3b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM4a mml match4 fM4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM4a fM4a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM4b mml match4 fM4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM4b fM4b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM5a mml match5 fM5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM5a fM5a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM5b mml match5 fM5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM5b fM5b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM6a mml match6 fM6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM6a fM6a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM6b mml match6 fM6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM6b fM6b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM7a mml match7 fM7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM7a fM7a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM7b mml match7 fM7b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM7b fM7b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM8a mml match8 fM8a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM8a fM8a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM8b mml match8 fM8b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM8b fM8b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM9a mml match9 fM9a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM9a fM9a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM9b mml match9 fM9b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM9b fM9b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM10a mml match10 fM10a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM10a fM10a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM10b mml match10 fM10b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM10b fM10b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM11a mml match11 fM11a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM11a fM11a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM11b mml match11 fM11b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM11b fM11b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM12a mml match12 fM12a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM12a fM12a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM12b mml match12 fM12b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM12b fM12b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM13a mml match13 fM13a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM13a fM13a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM13b mml match13 fM13b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM13b fM13b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM14a mml match14 fM14a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM14a fM14a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM14b mml match14 fM14b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM14b fM14b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM15a mml match15 fM15a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM15a fM15a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSM15b mml match15 fM15b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRM15b fM15b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26

* reference line, three fingers on and 29 off
XSR0 rmml ref_en fR0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR0 fR0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR1 rmml ref_en fR1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR1 fR1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR2 rmml ref_en fR2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR2 fR2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR3 rmml vss fR3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR3 fR3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR4 rmml vss fR4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR4 fR4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR5 rmml vss fR5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR5 fR5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR6 rmml vss fR6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR6 fR6 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR7 rmml vss fR7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR7 fR7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR8 rmml vss fR8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR8 fR8 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR9 rmml vss fR9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR9 fR9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR10 rmml vss fR10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR10 fR10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR11 rmml vss fR11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR11 fR11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR12 rmml vss fR12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR12 fR12 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR13 rmml vss fR13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR13 fR13 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR14 rmml vss fR14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR14 fR14 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR15 rmml vss fR15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR15 fR15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR16 rmml vss fR16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR16 fR16 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR17 rmml vss fR17 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR17 fR17 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR18 rmml vss fR18 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR18 fR18 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR19 rmml vss fR19 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR19 fR19 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR20 rmml vss fR20 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR20 fR20 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR21 rmml vss fR21 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR21 fR21 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR22 rmml vss fR22 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR22 fR22 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR23 rmml vss fR23 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR23 fR23 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR24 rmml vss fR24 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR24 fR24 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR25 rmml vss fR25 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR25 fR25 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR26 rmml vss fR26 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR26 fR26 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR27 rmml vss fR27 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR27 fR27 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR28 rmml vss fR28 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR28 fR28 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR29 rmml vss fR29 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR29 fR29 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR30 rmml vss fR30 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR30 fR30 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26
XSR31 rmml vss fR31 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XRR31 fR31 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.126 as=0.244 pd=1.13 ps=2.26

* dummy fingers at the ends of the drawn array's columns: switch, drain and source on vss,
* the resistor gate on the column's vdd line
XDR vss vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=28

* V_RES decoupling, 2 pF
* holds the dip of a race with 16 matches near 5 mV at fast (size_mmd.py)
XCV vres vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends
