* Match gate, match = NOT miss AND NOT en_b
.subckt match_gate miss en_b match vdd vss

* series pfets, the miss side at 10.08 and the en_b side at 5.04
* The race is released by the seventeenth copy of this gate, so this rise into 124 um of
* match wire comes straight into the race time at slow. The en_b side is narrower
* because its gate load, 17 gates on en_b, delays every match input alike.
* L = 0.18 because these pfets stay off through power-down, and at 0.15 the kit's pfet
* leaks about 140 nA a gate at ff, 85 C
XP1 mp miss vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.18 ad=2.923 as=2.923 pd=20.74 ps=20.74
XP2 match en_b mp vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.462 as=1.462 pd=10.66 ps=10.66

* pull-downs, either input alone
XN1 match miss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 match en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
