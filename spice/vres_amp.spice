* V_RES buffer, two-stage Miller op-amp
.subckt vres_amp inp inn out nbias bias_en bias_en_b vdd vss

* input pair, gm/ID 10, 7 kohm source resistors halve its gm (size_vres.py)
* The tail runs at twice the gm's share so the Miller capacitor slews twice as fast
* after power-down with the same unity-gain frequency.
XN1 d1 inn s1 vss sky130_fd_pr__nfet_01v8 w=3.26 l=1 ad=0.945 as=0.945 pd=7.1 ps=7.1
XN2 out1 inp s2 vss sky130_fd_pr__nfet_01v8 w=3.26 l=1 ad=0.945 as=0.945 pd=7.1 ps=7.1
XRS1 s1 tail vss sky130_fd_pr__res_high_po w=0.35 l=6.06
XRS2 s2 tail vss sky130_fd_pr__res_high_po w=0.35 l=6.06
* tail, 28.8 uA for 58 V/us on the Miller capacitor
XNT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=25.2 l=1 ad=7.31 as=7.31 pd=51 ps=51

* mirror load
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.76 l=0.5 ad=1.96 as=1.96 pd=14.1 ps=14.1
XP2 out1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.76 l=0.5 ad=1.96 as=1.96 pd=14.1 ps=14.1

* output stage, 54 uA for 0.53 mS
* P3 runs at the load's current density, so out1 rests at d1 and the offset is small
XP3 out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=25.4 l=0.5 ad=7.37 as=7.37 pd=51.4 ps=51.4
XN3 out nbias vss vss sky130_fd_pr__nfet_01v8 w=47.2 l=1 ad=13.7 as=13.7 pd=95 ps=95

* Miller compensation, 0.5 pF with a 9.6 kohm nulling resistor on the output pole of 2 pF
XCC out1 cz sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XRZ cz out vss sky130_fd_pr__res_high_po w=0.35 l=8.66

* estimated wire load, 100 um to the detector core at 0.2 fF/um
CW out vss 20f

* power-down clamps
XPC1 d1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC2 out1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC out bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
