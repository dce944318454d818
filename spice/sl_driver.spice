* SL driver, one search line pair
.subckt sl_driver key sl_en sl sl_b vdd vss

* key complement
XPK key_b key vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNK key_b key vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* true side, nand with enable
* The pfets pull the nand up when sl_en falls, which ends the ML fight at precharge.
XPT1 nt sl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XPT2 nt key vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNT1 nt sl_en st vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNT2 st key vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* complement side, nand with enable
XPC1 nc sl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XPC2 nc key_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNC1 nc sl_en sc vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNC2 sc key_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* output stages
* 16 stack gates and 70 um of wire, about 30 fF. 6.72/4.2 brings ml_done 56 ps sooner at
* slow than 3.36/2.52, with the nand's load on sl_en unchanged.
* pfets at l=0.18, because a low SL holds them off through power-down
XPO1 sl nt vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.18 ad=1.949 as=1.949 pd=14.02 ps=14.02
XNO1 sl nt vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XPO2 sl_b nc vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.18 ad=1.949 as=1.949 pd=14.02 ps=14.02
XNO2 sl_b nc vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
.ends
