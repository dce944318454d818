* V_RES buffer, two-stage Miller op-amp
.subckt vres_amp inp inn out nbias bias_en bias_en_b vdd vss

* input pair, gm/ID near 10 (size_vres.py)
XN1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XN2 out1 inp tail vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* tail, 12 uA for 24 V/us of slew on the Miller capacitor
XNT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

* mirror load
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98
XP2 out1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98

* output stage, 45 uA for 0.45 mS, at the load's current density so out1 sits at d1
XP3 out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=20.4 l=0.5 ad=5.92 as=5.92 pd=41.4 ps=41.4
XN3 out nbias vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=1 ad=4.57 as=4.57 pd=32.1 ps=32.1

* Miller compensation with nulling resistor, 0.5 pF and 6.9 kohm (size_vres.py)
XCC out1 cz sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XRZ cz out vss sky130_fd_pr__res_high_po w=0.35 l=5.95

* estimated wire load, 100 um to the detector core at 0.2 fF/um
CW out vss 20f

* power-down clamps
XPC1 d1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC2 out1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC out bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
