* Match gate, match = NOT miss AND NOT en_b
.subckt match_gate miss en_b match vdd vss

* series pfets at twice the inverter width; 17 fF of wire and detector and encoder
* gates rise in about 70 ps at tt (inverter table, wn 0.84 row)
* L = 0.18 because these pfets stay off through power-down, and at 0.15 the kit's pfet
* leaks about 140 nA a gate at ff, 85 C
XP1 mp miss vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XP2 match en_b mp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3

* pull-downs, either input alone
XN1 match miss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 match en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
