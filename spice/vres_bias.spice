* V_RES block bias, one reference current into the nbias diode
.subckt vres_bias vref bias_en bias_en_b nbias vdd vss

* power-down phase
XPI bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference current, 12 uA through 44.6 kohm in three equal segments (size_vres.py)
XR1 vref rb1 vss sky130_fd_pr__res_high_po w=0.35 l=13.95
XR2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=13.95
XR3 rb2 rb vss sky130_fd_pr__res_high_po w=0.35 l=13.95
* power-down switch in four fingers; it sees only vdd - Vgs of drive, so it is wide and at
* L = 0.5 um, where Vt is lower, to stay near 1 kohm at ss and 0 C
XNS rb bias_en nbias vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=1.7 as=1.12 pd=5.7 ps=1.12

* diode at L = 1 um like every device it sets
* gm/ID 16 keeps its Vgs low, so ss and 0 C take less of the resistor's drop
* four unit fingers of the bias row, interleaved with the tail's and the output sink's
XND1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XND2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XND3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XND4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28

* nbias held at ground while asleep
XNC nbias bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
