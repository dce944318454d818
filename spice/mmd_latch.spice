* MMD control, first-arrival latch and race_done
.subckt mmd_latch mm_b rm_b match_en mmrst bias_en ref_en_b race_rst race_done multi_d vdd vss

* reference enable, one inverter like the array's match_en inverter
XPE ref_en_b match_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNE ref_en_b match_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* race reset, high while mmrst is high or bias_en is low
XPR1 mmrst_b mmrst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNR1 mmrst_b mmrst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NAND2 into the four reset gates of the core and their wire
XPR2 race_rst mmrst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPR3 race_rst bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNR2 race_rst mmrst_b nr vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=1.97
XNR3 nr bias_en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.487 pd=1.97 ps=3.94

* first-arrival latch, cross-coupled NOR2 pair
* the side whose sensing point crosses first holds the other side low
XPA1 wa1 mm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=1.97
XPA2 win_m win_r wa1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.487 pd=1.97 ps=3.94
XNA1 win_m mm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA2 win_m win_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB1 wb1 rm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=1.97
XPB2 win_r win_m wb1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.487 pd=1.97 ps=3.94
XNB1 win_r rm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB2 win_r win_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* multi reads 1 until the match line wins
XPM multi_d win_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNM multi_d win_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* race_done, either side won and mmrst low
* taken after the arbiter so multi_d is always settled two gates ahead of it
XPD1 wd1 win_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=1.97
XPD2 none win_r wd1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.487 pd=1.97 ps=3.94
XND1 none win_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XND2 none win_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* output NOR2 at twice the width for the sequencer's AND gate and its wire
XPD3 wd2 none vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.504 pd=7.3 ps=3.65
XPD4 race_done mmrst wd2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.974 pd=3.65 ps=7.3
XND3 race_done none vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XND4 race_done mmrst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
