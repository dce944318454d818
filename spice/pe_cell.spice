* PE match-token cell
.subckt pe_cell match_b tin tout la en_b sel_b r vdd vss

* Sizes from sizing/size_pe.py. A low on tin is the token. It passes on to tout while the
* word misses and stops at the first match.

* chain link, three in 45 ps at slow
XN1 tout match_b tin vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* Recharge tout while la is low. la falls with every match input at the end of a search,
* so each search starts with the link high and no stale token is left.
XP1 tout la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load, one row
Cwire tout vss 0.8f

* token here and word matches
XP2 s1 match_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XP3 hold tin s1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XN2 hold match_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 hold tin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Select. The block enable reaches sel_b through one drain a cell, so en_b carries none of
* the result inverters. sel_b is held high otherwise.
XN4 sel_b hold en_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XP4 sel_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* result into up to four encoder pull-downs, skewed for the rising edge
* l=0.18 because this pfet is off in power-down and l=0.15 leaks about 40 nA/um at fast
XP5 r sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.22 as=1.22 pd=8.98 ps=8.98
XN5 r sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load, result to the encoder
Cr r vss 1.6f
.ends
