* V_RES divider, 1.10 V from the 1.2 V reference
.subckt vres_divider vref bias_en tap vss

* twelve equal units, one above the tap and eleven below
* 16.7 kohm each, 6 uA from vref (size_vres.py)
* drawn side by side in this order, so the tap's ratio rests on matched neighbours
XR1 vref tap vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR2 tap n2 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR10 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=15.76

* dummy units at both ends of the row, on vss
XRD1 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=15.76
XRD2 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=15.76

* power-down switch at the foot
* a pfet at the top would see only 1.2 V of drive, too little at ss and 0 C
XNS n12 bias_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
