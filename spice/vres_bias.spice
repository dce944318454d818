* V_RES block bias, one reference current into the nbias diode
.subckt vres_bias vref bias_en bias_en_b nbias vdd vss

* power-down phase
XPI bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference current, 10 uA (size_vres.py)
XR1 vref rb vss sky130_fd_pr__res_high_po w=0.35 l=46.2
XNS rb bias_en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode at L = 1 um like every device it sets, gm/ID near 12
XND nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.01 as=1.01 pd=7.58 ps=7.58

* nbias held at ground while asleep
XNC nbias bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
