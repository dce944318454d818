* ML precharge, sense and match gating, one word
.subckt ml_sense ml pre_n en_b match vdd vss

* precharge
* The SLs are down before pre_n falls, so nothing fights it. The ML is back at 90 % in about
* 0.3 ns at ss.
XPP ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* sense inverter, skewed high so a falling ML trips it early
* The pfet is held off by a high ML through power-down, so it is l=0.18.
XPS miss ml vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XNS miss ml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gating
XG miss en_b match vdd vss match_gate

* estimated wires at 0.2 fF/um, 40 um of ML and the 54 um of match wire inside the array
* Every match wire is routed to the length of the longest run (word 15's row and the
* detector's reference gate in the replica row), 124 um in all, so all 16 words and ref_en
* turn on together; the 70 um from the array's edge to the detector core and the encoder
* are in the macro's top level.
CML ml vss 8f
CMATCH match vss 10.8f
.ends
