* V_RES divider, 1.00 V from the 1.2 V reference
.subckt vres_divider vref bias_en tap vss

* six equal units, one above the tap and five below
* 33.3 kohm each, 6 uA from vref (size_vres.py)
XR1 vref tap vss sky130_fd_pr__res_high_po w=0.35 l=32.5
XR2 tap n2 vss sky130_fd_pr__res_high_po w=0.35 l=32.5
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=32.5
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=32.5
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=32.5
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=32.5

* power-down switch at the foot
* a pfet at the top would see only 1.2 V of drive, too little at ss and 0 C
XNS n6 bias_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
