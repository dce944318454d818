* MMD control, first-arrival latch and race_done
.subckt mmd_latch mm_b rm_b mmrst bias_en ref_en race_rst race_done multi_d vdd vss

* race reset, high while mmrst is high, bias_en is low or ref_en is not yet up
XPR1 mmrst_b mmrst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNR1 mmrst_b mmrst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* NAND3 into the four reset gates of the core and their wire, falling edge starts the race
XPR2 race_rst mmrst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPR3 race_rst bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNR2 race_rst mmrst_b nr vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.504 pd=7.3 ps=3.65
XNR3 nr bias_en nr2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.504 pd=3.65 ps=3.65
XNR4 nr2 ref_en vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.974 pd=3.65 ps=7.3
XPR4 race_rst ref_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* first-arrival latch, cross-coupled NOR2 pair
* the side whose sensing point crosses first holds the other side low
XPA1 wa1 mm_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.504 pd=7.3 ps=3.65
XPA2 win_m win_r wa1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.974 pd=3.65 ps=7.3
XNA1 win_m mm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA2 win_m win_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB1 wb1 rm_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.504 pd=7.3 ps=3.65
XPB2 win_r win_m wb1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.974 pd=3.65 ps=7.3
XNB1 win_r rm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB2 win_r win_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* multi reads 1 until the match line wins
XPM multi_d win_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNM multi_d win_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* race_done, either side won and mmrst low
* taken after the arbiter so multi_d is always settled two gates ahead of it
* OAI21 then an inverter, so the rising output goes through one pfet
XND1 rdb win_m nd vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XND2 rdb win_r nd vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XND3 nd mmrst_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPD1 rdb mmrst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPD2 rdb win_m wd1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XPD3 wd1 win_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
* output inverter for the sequencer's AND gate and its 20 fF of wire
XPO race_done rdb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNO race_done rdb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends
