* V_RES buffer, two-stage Miller op-amp
.subckt vres_amp inp inn out nbias bias_en bias_en_b vdd vss

* input pair, gm/ID 10 (size_vres.py)
XN1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=1.63 l=1 ad=0.473 as=0.473 pd=3.84 ps=3.84
XN2 out1 inp tail vss sky130_fd_pr__nfet_01v8 w=1.63 l=1 ad=0.473 as=0.473 pd=3.84 ps=3.84
* tail, 14.4 uA for 29 V/us on the Miller capacitor
XNT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1 ad=3.65 as=3.65 pd=25.8 ps=25.8

* mirror load
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.5 ad=0.98 as=0.98 pd=7.34 ps=7.34
XP2 out1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.5 ad=0.98 as=0.98 pd=7.34 ps=7.34

* output stage, 54 uA for 0.53 mS, so the output pole sits at 3.5 times the UGF
* P3 runs at the load's current density, so out1 rests at d1 and the offset is small
XP3 out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=25.4 l=0.5 ad=7.37 as=7.37 pd=51.4 ps=51.4
XN3 out nbias vss vss sky130_fd_pr__nfet_01v8 w=47.2 l=1 ad=13.7 as=13.7 pd=95 ps=95

* Miller compensation, 0.5 pF with a 5.9 kohm nulling resistor on the output pole
XCC out1 cz sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XRZ cz out vss sky130_fd_pr__res_high_po w=0.35 l=4.91

* estimated wire load, 100 um to the detector core at 0.2 fF/um
CW out vss 20f

* power-down clamps
XPC1 d1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC2 out1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC out bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
