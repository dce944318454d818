* V_RES buffer, two-stage Miller op-amp
.subckt vres_amp inp inn out nbias bias_en bias_en_b vdd vss

* input pair, gm/ID 10, 7 kohm source resistors halve its gm (size_vres.py)
* The tail runs at twice the gm's share so the Miller capacitor slews twice as fast
* after power-down with the same unity-gain frequency.
* Each side is two unit fingers on the diagonals of a common-centroid quad.
XN1A d1 inn s1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=2.28 ps=2.28
XN1B d1 inn s1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=2.28 ps=2.28
XN2A out1 inp s2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=2.28 ps=2.28
XN2B out1 inp s2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=2.28 ps=2.28
XRS1 s1 tail vss sky130_fd_pr__res_high_po w=0.35 l=6.06
XRS2 s2 tail vss sky130_fd_pr__res_high_po w=0.35 l=6.06
* tail, 30 uA for 60 V/us on the Miller capacitor, ten unit fingers of the bias row
XNT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNT3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNT4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNT5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNT6 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNT7 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNT8 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNT9 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNT10 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28

* mirror load, two unit fingers a side in one strip (d1 P1A vdd P2A out1 P2B vdd P1B d1)
XP1A d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.5 ad=1.02 as=0.493 pd=4.1 ps=0.28
XP2A out1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.5 ad=0.493 as=0.493 pd=0.28 ps=0.28
XP2B out1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.5 ad=0.493 as=0.493 pd=0.28 ps=0.28
XP1B d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.5 ad=1.02 as=0.493 pd=4.1 ps=0.28

* output stage, 54 uA for 0.53 mS
* P3 runs near the load's current density, so out1 rests at d1 and the offset is small
XP3 out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.5 ad=0.493 as=0.493 pd=0.28 ps=0.28 m=7
* sink, eighteen unit fingers of the bias row
XNO1 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO2 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO3 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO4 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO5 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO6 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO8 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO9 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO10 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO11 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO12 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO13 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO14 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO15 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO16 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO17 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28
XNO18 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.368 as=0.368 pd=0.28 ps=0.28

* Miller compensation, 0.5 pF with a 9.6 kohm nulling resistor on the output pole of 2 pF
XCC out1 cz sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XRZ cz out vss sky130_fd_pr__res_high_po w=0.35 l=8.66

* power-down clamps
XPC1 d1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC2 out1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC out bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dummies at the ends of the quad's rows, the load strip, the bias row and the
* source resistors, every terminal on its rail
XDN vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=2.28 ps=2.28 m=4
XDP vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.5 ad=1.02 as=1.02 pd=4.1 ps=4.1 m=2
XDB vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.761 as=0.761 pd=3.2 ps=3.2 m=2
XRSD1 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=6.06
XRSD2 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=6.06
.ends
