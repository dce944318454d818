* V_RES buffer, two-stage Miller op-amp
.subckt vres_amp inp inn out nbias bias_en bias_en_b vdd vss

* input pair, 4/2 fingers at about gm/ID 11, with 1.5 kohm source resistors (size_vres.py)
* The pair is long and wide for matching, and the light degeneration keeps gm1 near
* 0.13 mS, so the 0.65 pF Miller capacitor still slews at about 46 V/us on the tail.
* The resistors are 2.85 um wide because their mismatch enters the offset directly.
* Each side is two unit fingers on the diagonals of a common-centroid quad.
XN1A d1 inn s1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
XN1B d1 inn s1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
XN2A out1 inp s2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
XN2B out1 inp s2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
XRS1 s1 tail vss sky130_fd_pr__res_high_po w=2.85 l=11.89
XRS2 s2 tail vss sky130_fd_pr__res_high_po w=2.85 l=11.89
* tail, 30 uA, ten unit fingers of the bias row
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

* mirror load, L = 0.5 at about gm/ID 14 with 4 kohm source resistors. The resistors halve
* the load's gm and so its share of the offset. Their drop and the source-gate voltage stay
* within that of an L = 0.5 load at gm/ID 10, which at sf is all the headroom the pair's
* drains have. Fingers ABBA in three strips (P1A, P2A P2B, P1B), between dummies.
XP1A d1 d1 a1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=12.58 ps=12.58
XP2A out1 d1 a2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=1.68 pd=12.58 ps=0.28
XP2B out1 d1 a2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=1.68 pd=12.58 ps=0.28
XP1B d1 d1 a1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=12.58 ps=12.58
XRL1 vdd a1 vss sky130_fd_pr__res_high_po w=1.41 l=16.14
XRL2 vdd a2 vss sky130_fd_pr__res_high_po w=1.41 l=16.14

* output stage, 54 uA for 0.53 mS
* P3 is set on the level bench so that out1 rests at d1 at tt, slow and fast
XP3 out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.5 ad=0.602 as=0.602 pd=0.28 ps=0.28 m=7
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

* Miller compensation, 0.65 pF with a 9.8 kohm nulling resistor, its zero at 0.8 of the
* output pole of 2 pF
XCC out1 cz sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XRZ cz out vss sky130_fd_pr__res_high_po w=0.35 l=8.83

* power-down clamps
XPC1 d1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC2 out1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC out bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dummies at the ends of the quad's rows, the load's strips, the bias row and both
* pairs of resistors, every terminal on its rail
XDN vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=4
XDP vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=12.58 ps=12.58 m=2
XDB vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=1 ad=0.761 as=0.761 pd=3.2 ps=3.2 m=2
XRSD1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=11.89
XRSD2 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=11.89
XRLD1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=16.14
XRLD2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=16.14
.ends
