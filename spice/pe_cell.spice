* PE match-token cell
.subckt pe_cell match_b tin tout la en_b sel_b r vdd vss wire=0.8f wpass=0.84 wsel=1.68

* Sizes from tools/size_pe.py. A low on tin is the token. It passes on to tout while the
* word misses and stops at the first match.

* chain link
XN1 tout match_b tin vss sky130_fd_pr__nfet_01v8 w={wpass} l=0.15 ad={0.29*wpass} as={0.29*wpass}
+ pd={2*(wpass+0.29)} ps={2*(wpass+0.29)}
* Recharge tout while la is low. la falls with every match input at the end of a search,
* so each search starts with the link high and no stale token is left.
XP1 tout la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load, one row (level one) or one block (level two)
Cwire tout vss {wire}

* token here and word matches
XP2 s1 match_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XP3 hold tin s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XN2 hold match_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 hold tin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Select. The holder passes the block enable to sel_b, so en_b sees one drain a cell and
* none of the result inverter. sel_b is held high by the pfet otherwise.
XN4 sel_b hold en_b vss sky130_fd_pr__nfet_01v8 w={wsel} l=0.15 ad={0.29*wsel} as={0.29*wsel}
+ pd={2*(wsel+0.29)} ps={2*(wsel+0.29)}
XP4 sel_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* result, skewed for the rising edge into the encoder gates
XP5 r sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XN5 r sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* estimated wire load, result to the encoder
Cr r vss 1.6f
.ends
