* PE, two-level match-token priority encoder
.subckt pe match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ pe_strobe sclk rst_n addr0 addr1 addr2 addr3 hit pe_done vdd vss

* Sizes from sizing/size_pe.py. Pfets that are off in power-down and sit on wide or many
* gates use l=0.18 at 1.25 times the width, because l=0.15 leaks about 40 nA/um at fast.

* match inversions
XPm0 match_b0 match0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm0 match_b0 match0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm1 match_b1 match1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm1 match_b1 match1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm2 match_b2 match2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm2 match_b2 match2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm3 match_b3 match3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm3 match_b3 match3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm4 match_b4 match4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm4 match_b4 match4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm5 match_b5 match5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm5 match_b5 match5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm6 match_b6 match6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm6 match_b6 match6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm7 match_b7 match7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm7 match_b7 match7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm8 match_b8 match8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm8 match_b8 match8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm9 match_b9 match9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm9 match_b9 match9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm10 match_b10 match10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm10 match_b10 match10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm11 match_b11 match11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm11 match_b11 match11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm12 match_b12 match12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm12 match_b12 match12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm13 match_b13 match13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm13 match_b13 match13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm14 match_b14 match14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm14 match_b14 match14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPm15 match_b15 match15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNm15 match_b15 match15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* lookaheads, la_b low when the block holds a match
* The la inverters and the found pull-ups are on the path to the chain heads, so their
* pfets stay at l=0.15 and leak in power-down.
* NOR4 nfets 3.36 for 51 ps at slow into 27 fF; the series pfets restore in precharge
XPla0_0 la0_s1 match0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla0_1 la0_s2 match1 la0_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla0_2 la0_s3 match2 la0_s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla0_3 la_b0 match3 la0_s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNla0_0 la_b0 match0 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla0_1 la_b0 match1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla0_2 la_b0 match2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla0_3 la_b0 match3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPla0 la0 la_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNla0 la0 la_b0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* estimated wire load, la_b to the level-two cell and the found gate
Cla0 la_b0 vss 6.4f
XPla1_0 la1_s1 match4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla1_1 la1_s2 match5 la1_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla1_2 la1_s3 match6 la1_s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla1_3 la_b1 match7 la1_s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNla1_0 la_b1 match4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla1_1 la_b1 match5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla1_2 la_b1 match6 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla1_3 la_b1 match7 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPla1 la1 la_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNla1 la1 la_b1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* estimated wire load, la_b to the level-two cell and the found gate
Cla1 la_b1 vss 6.4f
XPla2_0 la2_s1 match8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla2_1 la2_s2 match9 la2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla2_2 la2_s3 match10 la2_s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla2_3 la_b2 match11 la2_s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNla2_0 la_b2 match8 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla2_1 la_b2 match9 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla2_2 la_b2 match10 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla2_3 la_b2 match11 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPla2 la2 la_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNla2 la2 la_b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* estimated wire load, la_b to the level-two cell and the found gate
Cla2 la_b2 vss 6.4f
XPla3_0 la3_s1 match12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla3_1 la3_s2 match13 la3_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla3_2 la3_s3 match14 la3_s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPla3_3 la_b3 match15 la3_s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNla3_0 la_b3 match12 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla3_1 la_b3 match13 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla3_2 la_b3 match14 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNla3_3 la_b3 match15 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPla3 la3 la_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNla3 la3 la_b3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* estimated wire load, la_b to the level-two cell and the found gate
Cla3 la_b3 vss 6.4f

* found, any block with a match
XPfd_0 found la_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPfd_1 found la_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPfd_2 found la_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPfd_3 found la_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNfd_0 fd_s1 la_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNfd_1 fd_s2 la_b1 fd_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNfd_2 fd_s3 la_b2 fd_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNfd_3 found la_b3 fd_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* hit, for the latch and the four clamps. pe_strobe in the gate turns the clamps on at
* step 5 without waiting for the lookaheads to recover.
XPfb_0 found_b pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPfb_1 found_b found vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNfb_0 fb_s1 pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNfb_1 found_b found fb_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPhd hit_d found_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNhd hit_d found_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* estimated wire load, along the encoder lines
Chit hit_d vss 12.8f

* Level two. The head waits for found as well as pe_strobe, because match and pe_strobe
* rise together and a link must not pass the token before its la_b has fallen.
* head nfets 5.04, 44 ps at slow, so that be_b arrives ahead of the level-one token
XPh2_0 t2_0 pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPh2_1 t2_0 found vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNh2_0 h2_s1 pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XNh2_1 t2_0 found h2_s1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
* links 2.52, three in 30 ps at slow; recharged while found is low
* Enable select. The token itself pulls be_b low through the select nfet, one gate
* sooner than a NOR on the chain node would. be_b is held high while the block is empty.
XL2_0 t2_1 la_b0 t2_0 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XR2_0 t2_1 found vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load, one block
Ct2_1 t2_1 vss 3.2f
XS2_0 be_b0 la0 t2_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH2_0 be_b0 la0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load
Cbe0 be_b0 vss 3.2f
XL2_1 t2_2 la_b1 t2_1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XR2_1 t2_2 found vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load, one block
Ct2_2 t2_2 vss 3.2f
XS2_1 be_b1 la1 t2_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH2_1 be_b1 la1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load
Cbe1 be_b1 vss 3.2f
XL2_2 t2_3 la_b2 t2_2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XR2_2 t2_3 found vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load, one block
Ct2_3 t2_3 vss 3.2f
XS2_2 be_b2 la2 t2_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH2_2 be_b2 la2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load
Cbe2 be_b2 vss 3.2f
XS2_3 be_b3 la3 t2_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH2_3 be_b3 la3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load
Cbe3 be_b3 vss 3.2f

* level one, block strobe pe_strobe AND la, head nfets 3.36 for 43 ps at slow
XPh1_0_0 t1_0_0 pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPh1_0_1 t1_0_0 la0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNh1_0_0 h1_0_s1 pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNh1_0_1 t1_0_0 la0 h1_0_s1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
X1c0 match_b0 t1_0_0 t1_0_1 la0 be_b0 sel_b0 r0 vdd vss pe_cell
X1c1 match_b1 t1_0_1 t1_0_2 la0 be_b0 sel_b1 r1 vdd vss pe_cell
X1c2 match_b2 t1_0_2 t1_0_3 la0 be_b0 sel_b2 r2 vdd vss pe_cell
X1c3 match_b3 t1_0_3 t1_0_4 la0 be_b0 sel_b3 r3 vdd vss pe_cell
XPh1_1_0 t1_1_0 pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPh1_1_1 t1_1_0 la1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNh1_1_0 h1_1_s1 pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNh1_1_1 t1_1_0 la1 h1_1_s1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
X1c4 match_b4 t1_1_0 t1_1_1 la1 be_b1 sel_b4 r4 vdd vss pe_cell
X1c5 match_b5 t1_1_1 t1_1_2 la1 be_b1 sel_b5 r5 vdd vss pe_cell
X1c6 match_b6 t1_1_2 t1_1_3 la1 be_b1 sel_b6 r6 vdd vss pe_cell
X1c7 match_b7 t1_1_3 t1_1_4 la1 be_b1 sel_b7 r7 vdd vss pe_cell
XPh1_2_0 t1_2_0 pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPh1_2_1 t1_2_0 la2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNh1_2_0 h1_2_s1 pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNh1_2_1 t1_2_0 la2 h1_2_s1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
X1c8 match_b8 t1_2_0 t1_2_1 la2 be_b2 sel_b8 r8 vdd vss pe_cell
X1c9 match_b9 t1_2_1 t1_2_2 la2 be_b2 sel_b9 r9 vdd vss pe_cell
X1c10 match_b10 t1_2_2 t1_2_3 la2 be_b2 sel_b10 r10 vdd vss pe_cell
X1c11 match_b11 t1_2_3 t1_2_4 la2 be_b2 sel_b11 r11 vdd vss pe_cell
XPh1_3_0 t1_3_0 pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPh1_3_1 t1_3_0 la3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNh1_3_0 h1_3_s1 pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNh1_3_1 t1_3_0 la3 h1_3_s1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
X1c12 match_b12 t1_3_0 t1_3_1 la3 be_b3 sel_b12 r12 vdd vss pe_cell
X1c13 match_b13 t1_3_1 t1_3_2 la3 be_b3 sel_b13 r13 vdd vss pe_cell
X1c14 match_b14 t1_3_2 t1_3_3 la3 be_b3 sel_b14 r14 vdd vss pe_cell
X1c15 match_b15 t1_3_3 t1_3_4 la3 be_b3 sel_b15 r15 vdd vss pe_cell

* encoder pull-up enable
XPsb strobe_b pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNsb strobe_b pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* address encoder
Xenc r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 strobe_b hit_d code0 code1 code2 code3 vdd vss pe_encoder

* Replica of word 15 alone. The pull-down is half a real one so that pe_done trails the
* last address line at every corner.

* Replica match. pe_strobe leaves the sequencer beside match_en, and a real match rises
* two gates later, through the array's match_en inverter and its match gate. The replica
* goes through the same two gates at an eighth of the inverter's size and load, so at sf
* it cannot run ahead of word 15.
XPren rep_en_b pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNren rep_en_b pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrmg vss rep_en_b rep_match vdd vss match_gate
Xrmd vss rep_en_b rep_dummy vdd vss match_gate
Cren rep_en_b vss 1.6f
* a match line's load: its wire, the detector's two fingers and the encoder's gates
Crm rep_match vss 24.8f
XRF0 vss rep_match vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRF1 vss rep_match vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRF2 vss rep_match vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRF3 vdd rep_match vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* replica lookahead and found
XPrm rep_match_b rep_match vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrm rep_match_b rep_match vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPrla_0 rla_s1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPrla_1 rla_s2 vss rla_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPrla_2 rla_s3 vss rla_s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPrla_3 rep_la_b rep_match rla_s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrla_0 rep_la_b vss vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNrla_1 rep_la_b vss vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNrla_2 rep_la_b vss vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNrla_3 rep_la_b rep_match vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPrla rep_la rep_la_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNrla rep_la rep_la_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Crla rep_la_b vss 6.4f
XPrfd_0 rep_found vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPrfd_1 rep_found vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPrfd_2 rep_found vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPrfd_3 rep_found rep_la_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNrfd_0 rfd_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrfd_1 rfd_s2 vdd rfd_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrfd_2 rfd_s3 vdd rfd_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrfd_3 rep_found rep_la_b rfd_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPrfb_0 rep_found_b pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPrfb_1 rep_found_b rep_found vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrfb_0 rfb_s1 pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrfb_1 rep_found_b rep_found rfb_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPrhd rep_hit rep_found_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNrhd rep_hit rep_found_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Crhit rep_hit vss 12.8f

* replica level two, blocks 0 to 2 empty
XPrh2_0 rep_t2_0 pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPrh2_1 rep_t2_0 rep_found vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrh2_0 rh2_s1 pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XNrh2_1 rep_t2_0 rep_found rh2_s1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XRL2_0 rep_t2_1 vdd rep_t2_0 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XRR2_0 rep_t2_1 rep_found vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Crt2_1 rep_t2_1 vss 3.2f
XRS2_0 vdd vss rep_t2_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRL2_1 rep_t2_2 vdd rep_t2_1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XRR2_1 rep_t2_2 rep_found vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Crt2_2 rep_t2_2 vss 3.2f
XRS2_1 vdd vss rep_t2_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRL2_2 rep_t2_3 vdd rep_t2_2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XRR2_2 rep_t2_3 rep_found vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Crt2_3 rep_t2_3 vss 3.2f
XRS2_2 vdd vss rep_t2_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRS2_3 rep_be_b3 rep_la rep_t2_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRH2_3 rep_be_b3 rep_la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Crbe rep_be_b3 vss 3.2f

* replica block 3, words 12 to 14 miss
XPrh1_0 rep_t1_0 pe_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPrh1_1 rep_t1_0 rep_la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNrh1_0 rh1_s1 pe_strobe vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNrh1_1 rep_t1_0 rep_la rh1_s1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xr1c0 vdd rep_t1_0 rep_t1_1 rep_la rep_be_b3 rep_sel_b0 rep_r0 vdd vss pe_cell
Xr1c1 vdd rep_t1_1 rep_t1_2 rep_la rep_be_b3 rep_sel_b1 rep_r1 vdd vss pe_cell
Xr1c2 vdd rep_t1_2 rep_t1_3 rep_la rep_be_b3 rep_sel_b2 rep_r2 vdd vss pe_cell
Xr1c3 rep_match_b rep_t1_3 rep_t1_4 rep_la rep_be_b3 rep_sel_b3 rep_r3 vdd vss pe_cell

* replica address line, with the gates, drains, wire and clamp load of a real one
XRD rep_line rep_r3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRG0 vss rep_r3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRG1 vss rep_r3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRG2 vss rep_r3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRU rep_line strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC rep_line rep_hit vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRCG0 vdd rep_hit vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRCG1 vdd rep_hit vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRCG2 vdd rep_hit vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRJ0 rep_line vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRJ1 rep_line vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRJ2 rep_line vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRJ3 rep_line vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRJ4 rep_line vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRJ5 rep_line vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRJ6 rep_line vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Crline rep_line vss 12.8f

* pe_done, skewed like the address inverters
XPrdn pe_done rep_line vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNrdn pe_done rep_line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load, 30 um to the sequencer
Cdone pe_done vss 6f

* output latches
Xq0 code0 sclk rst_n addr0 vdd vss out_latch
Xq1 code1 sclk rst_n addr1 vdd vss out_latch
Xq2 code2 sclk rst_n addr2 vdd vss out_latch
Xq3 code3 sclk rst_n addr3 vdd vss out_latch
Xqh hit_d sclk rst_n hit vdd vss out_latch
.ends
