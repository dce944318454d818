* TCAM array, 16 words of 8 ternary bits, with SL drivers, ML sense and replica word
* Written by sizing/array_decks.py

.subckt tcam_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blx0
+ blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx_b0 blx_b1 blx_b2 blx_b3 blx_b4 blx_b5 blx_b6 blx_b7
+ bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly_b0 bly_b1 bly_b2 bly_b3 bly_b4 bly_b5 bly_b6
+ bly_b7 key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 sl_en pre_n match_en en_b
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12
+ match13 match14 match15 ml_done vdd vss

* search line drivers
XSLD0 key_q0 sl_en sl0 sl_b0 vdd vss sl_driver
XSLD1 key_q1 sl_en sl1 sl_b1 vdd vss sl_driver
XSLD2 key_q2 sl_en sl2 sl_b2 vdd vss sl_driver
XSLD3 key_q3 sl_en sl3 sl_b3 vdd vss sl_driver
XSLD4 key_q4 sl_en sl4 sl_b4 vdd vss sl_driver
XSLD5 key_q5 sl_en sl5 sl_b5 vdd vss sl_driver
XSLD6 key_q6 sl_en sl6 sl_b6 vdd vss sl_driver
XSLD7 key_q7 sl_en sl7 sl_b7 vdd vss sl_driver

* cells, word i on ml i
XC0_0 wl0 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml0 vdd vss tcam_cell
XC0_1 wl0 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml0 vdd vss tcam_cell
XC0_2 wl0 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml0 vdd vss tcam_cell
XC0_3 wl0 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml0 vdd vss tcam_cell
XC0_4 wl0 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml0 vdd vss tcam_cell
XC0_5 wl0 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml0 vdd vss tcam_cell
XC0_6 wl0 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml0 vdd vss tcam_cell
XC0_7 wl0 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml0 vdd vss tcam_cell
XC1_0 wl1 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml1 vdd vss tcam_cell
XC1_1 wl1 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml1 vdd vss tcam_cell
XC1_2 wl1 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml1 vdd vss tcam_cell
XC1_3 wl1 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml1 vdd vss tcam_cell
XC1_4 wl1 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml1 vdd vss tcam_cell
XC1_5 wl1 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml1 vdd vss tcam_cell
XC1_6 wl1 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml1 vdd vss tcam_cell
XC1_7 wl1 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml1 vdd vss tcam_cell
XC2_0 wl2 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml2 vdd vss tcam_cell
XC2_1 wl2 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml2 vdd vss tcam_cell
XC2_2 wl2 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml2 vdd vss tcam_cell
XC2_3 wl2 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml2 vdd vss tcam_cell
XC2_4 wl2 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml2 vdd vss tcam_cell
XC2_5 wl2 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml2 vdd vss tcam_cell
XC2_6 wl2 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml2 vdd vss tcam_cell
XC2_7 wl2 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml2 vdd vss tcam_cell
XC3_0 wl3 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml3 vdd vss tcam_cell
XC3_1 wl3 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml3 vdd vss tcam_cell
XC3_2 wl3 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml3 vdd vss tcam_cell
XC3_3 wl3 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml3 vdd vss tcam_cell
XC3_4 wl3 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml3 vdd vss tcam_cell
XC3_5 wl3 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml3 vdd vss tcam_cell
XC3_6 wl3 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml3 vdd vss tcam_cell
XC3_7 wl3 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml3 vdd vss tcam_cell
XC4_0 wl4 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml4 vdd vss tcam_cell
XC4_1 wl4 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml4 vdd vss tcam_cell
XC4_2 wl4 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml4 vdd vss tcam_cell
XC4_3 wl4 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml4 vdd vss tcam_cell
XC4_4 wl4 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml4 vdd vss tcam_cell
XC4_5 wl4 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml4 vdd vss tcam_cell
XC4_6 wl4 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml4 vdd vss tcam_cell
XC4_7 wl4 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml4 vdd vss tcam_cell
XC5_0 wl5 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml5 vdd vss tcam_cell
XC5_1 wl5 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml5 vdd vss tcam_cell
XC5_2 wl5 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml5 vdd vss tcam_cell
XC5_3 wl5 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml5 vdd vss tcam_cell
XC5_4 wl5 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml5 vdd vss tcam_cell
XC5_5 wl5 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml5 vdd vss tcam_cell
XC5_6 wl5 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml5 vdd vss tcam_cell
XC5_7 wl5 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml5 vdd vss tcam_cell
XC6_0 wl6 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml6 vdd vss tcam_cell
XC6_1 wl6 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml6 vdd vss tcam_cell
XC6_2 wl6 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml6 vdd vss tcam_cell
XC6_3 wl6 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml6 vdd vss tcam_cell
XC6_4 wl6 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml6 vdd vss tcam_cell
XC6_5 wl6 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml6 vdd vss tcam_cell
XC6_6 wl6 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml6 vdd vss tcam_cell
XC6_7 wl6 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml6 vdd vss tcam_cell
XC7_0 wl7 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml7 vdd vss tcam_cell
XC7_1 wl7 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml7 vdd vss tcam_cell
XC7_2 wl7 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml7 vdd vss tcam_cell
XC7_3 wl7 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml7 vdd vss tcam_cell
XC7_4 wl7 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml7 vdd vss tcam_cell
XC7_5 wl7 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml7 vdd vss tcam_cell
XC7_6 wl7 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml7 vdd vss tcam_cell
XC7_7 wl7 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml7 vdd vss tcam_cell
XC8_0 wl8 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml8 vdd vss tcam_cell
XC8_1 wl8 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml8 vdd vss tcam_cell
XC8_2 wl8 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml8 vdd vss tcam_cell
XC8_3 wl8 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml8 vdd vss tcam_cell
XC8_4 wl8 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml8 vdd vss tcam_cell
XC8_5 wl8 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml8 vdd vss tcam_cell
XC8_6 wl8 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml8 vdd vss tcam_cell
XC8_7 wl8 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml8 vdd vss tcam_cell
XC9_0 wl9 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml9 vdd vss tcam_cell
XC9_1 wl9 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml9 vdd vss tcam_cell
XC9_2 wl9 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml9 vdd vss tcam_cell
XC9_3 wl9 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml9 vdd vss tcam_cell
XC9_4 wl9 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml9 vdd vss tcam_cell
XC9_5 wl9 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml9 vdd vss tcam_cell
XC9_6 wl9 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml9 vdd vss tcam_cell
XC9_7 wl9 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml9 vdd vss tcam_cell
XC10_0 wl10 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml10 vdd vss tcam_cell
XC10_1 wl10 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml10 vdd vss tcam_cell
XC10_2 wl10 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml10 vdd vss tcam_cell
XC10_3 wl10 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml10 vdd vss tcam_cell
XC10_4 wl10 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml10 vdd vss tcam_cell
XC10_5 wl10 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml10 vdd vss tcam_cell
XC10_6 wl10 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml10 vdd vss tcam_cell
XC10_7 wl10 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml10 vdd vss tcam_cell
XC11_0 wl11 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml11 vdd vss tcam_cell
XC11_1 wl11 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml11 vdd vss tcam_cell
XC11_2 wl11 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml11 vdd vss tcam_cell
XC11_3 wl11 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml11 vdd vss tcam_cell
XC11_4 wl11 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml11 vdd vss tcam_cell
XC11_5 wl11 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml11 vdd vss tcam_cell
XC11_6 wl11 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml11 vdd vss tcam_cell
XC11_7 wl11 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml11 vdd vss tcam_cell
XC12_0 wl12 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml12 vdd vss tcam_cell
XC12_1 wl12 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml12 vdd vss tcam_cell
XC12_2 wl12 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml12 vdd vss tcam_cell
XC12_3 wl12 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml12 vdd vss tcam_cell
XC12_4 wl12 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml12 vdd vss tcam_cell
XC12_5 wl12 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml12 vdd vss tcam_cell
XC12_6 wl12 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml12 vdd vss tcam_cell
XC12_7 wl12 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml12 vdd vss tcam_cell
XC13_0 wl13 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml13 vdd vss tcam_cell
XC13_1 wl13 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml13 vdd vss tcam_cell
XC13_2 wl13 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml13 vdd vss tcam_cell
XC13_3 wl13 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml13 vdd vss tcam_cell
XC13_4 wl13 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml13 vdd vss tcam_cell
XC13_5 wl13 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml13 vdd vss tcam_cell
XC13_6 wl13 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml13 vdd vss tcam_cell
XC13_7 wl13 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml13 vdd vss tcam_cell
XC14_0 wl14 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml14 vdd vss tcam_cell
XC14_1 wl14 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml14 vdd vss tcam_cell
XC14_2 wl14 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml14 vdd vss tcam_cell
XC14_3 wl14 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml14 vdd vss tcam_cell
XC14_4 wl14 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml14 vdd vss tcam_cell
XC14_5 wl14 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml14 vdd vss tcam_cell
XC14_6 wl14 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml14 vdd vss tcam_cell
XC14_7 wl14 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml14 vdd vss tcam_cell
XC15_0 wl15 blx0 blx_b0 bly0 bly_b0 sl0 sl_b0 ml15 vdd vss tcam_cell
XC15_1 wl15 blx1 blx_b1 bly1 bly_b1 sl1 sl_b1 ml15 vdd vss tcam_cell
XC15_2 wl15 blx2 blx_b2 bly2 bly_b2 sl2 sl_b2 ml15 vdd vss tcam_cell
XC15_3 wl15 blx3 blx_b3 bly3 bly_b3 sl3 sl_b3 ml15 vdd vss tcam_cell
XC15_4 wl15 blx4 blx_b4 bly4 bly_b4 sl4 sl_b4 ml15 vdd vss tcam_cell
XC15_5 wl15 blx5 blx_b5 bly5 bly_b5 sl5 sl_b5 ml15 vdd vss tcam_cell
XC15_6 wl15 blx6 blx_b6 bly6 bly_b6 sl6 sl_b6 ml15 vdd vss tcam_cell
XC15_7 wl15 blx7 blx_b7 bly7 bly_b7 sl7 sl_b7 ml15 vdd vss tcam_cell

* ML precharge, sense and gating
XSENSE0 ml0 pre_n en_b match0 vdd vss ml_sense
XSENSE1 ml1 pre_n en_b match1 vdd vss ml_sense
XSENSE2 ml2 pre_n en_b match2 vdd vss ml_sense
XSENSE3 ml3 pre_n en_b match3 vdd vss ml_sense
XSENSE4 ml4 pre_n en_b match4 vdd vss ml_sense
XSENSE5 ml5 pre_n en_b match5 vdd vss ml_sense
XSENSE6 ml6 pre_n en_b match6 vdd vss ml_sense
XSENSE7 ml7 pre_n en_b match7 vdd vss ml_sense
XSENSE8 ml8 pre_n en_b match8 vdd vss ml_sense
XSENSE9 ml9 pre_n en_b match9 vdd vss ml_sense
XSENSE10 ml10 pre_n en_b match10 vdd vss ml_sense
XSENSE11 ml11 pre_n en_b match11 vdd vss ml_sense
XSENSE12 ml12 pre_n en_b match12 vdd vss ml_sense
XSENSE13 ml13 pre_n en_b match13 vdd vss ml_sense
XSENSE14 ml14 pre_n en_b match14 vdd vss ml_sense
XSENSE15 ml15 pre_n en_b match15 vdd vss ml_sense

* shared match_en inverter, 16 gate inputs, the column wire and the detector's
* reference gate on en_b
* The pull-down is three times the sizing table's 3.36, because en_b falling starts every match input
* and with them the race.
XPEN en_b match_en vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XNEN en_b match_en vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74

* replica word
* The replica SL driver sees key 1, so rsl rises with every sl_en.
XRSLD vdd sl_en rsl rsl_b vdd vss sl_driver
XREP rsl rml pre_n ml_done vdd vss ml_replica

* estimated wires: SLs 70 um, bit lines and column lines 64 um, word lines 40 um
CSL0 sl0 vss 14f
CSLB0 sl_b0 vss 14f
CSL1 sl1 vss 14f
CSLB1 sl_b1 vss 14f
CSL2 sl2 vss 14f
CSLB2 sl_b2 vss 14f
CSL3 sl3 vss 14f
CSLB3 sl_b3 vss 14f
CSL4 sl4 vss 14f
CSLB4 sl_b4 vss 14f
CSL5 sl5 vss 14f
CSLB5 sl_b5 vss 14f
CSL6 sl6 vss 14f
CSLB6 sl_b6 vss 14f
CSL7 sl7 vss 14f
CSLB7 sl_b7 vss 14f
CRSL rsl vss 14f
CBLX0 blx0 vss 12.8f
CBLX_B0 blx_b0 vss 12.8f
CBLY0 bly0 vss 12.8f
CBLY_B0 bly_b0 vss 12.8f
CBLX1 blx1 vss 12.8f
CBLX_B1 blx_b1 vss 12.8f
CBLY1 bly1 vss 12.8f
CBLY_B1 bly_b1 vss 12.8f
CBLX2 blx2 vss 12.8f
CBLX_B2 blx_b2 vss 12.8f
CBLY2 bly2 vss 12.8f
CBLY_B2 bly_b2 vss 12.8f
CBLX3 blx3 vss 12.8f
CBLX_B3 blx_b3 vss 12.8f
CBLY3 bly3 vss 12.8f
CBLY_B3 bly_b3 vss 12.8f
CBLX4 blx4 vss 12.8f
CBLX_B4 blx_b4 vss 12.8f
CBLY4 bly4 vss 12.8f
CBLY_B4 bly_b4 vss 12.8f
CBLX5 blx5 vss 12.8f
CBLX_B5 blx_b5 vss 12.8f
CBLY5 bly5 vss 12.8f
CBLY_B5 bly_b5 vss 12.8f
CBLX6 blx6 vss 12.8f
CBLX_B6 blx_b6 vss 12.8f
CBLY6 bly6 vss 12.8f
CBLY_B6 bly_b6 vss 12.8f
CBLX7 blx7 vss 12.8f
CBLX_B7 blx_b7 vss 12.8f
CBLY7 bly7 vss 12.8f
CBLY_B7 bly_b7 vss 12.8f
CWL0 wl0 vss 8f
CWL1 wl1 vss 8f
CWL2 wl2 vss 8f
CWL3 wl3 vss 8f
CWL4 wl4 vss 8f
CWL5 wl5 vss 8f
CWL6 wl6 vss 8f
CWL7 wl7 vss 8f
CWL8 wl8 vss 8f
CWL9 wl9 vss 8f
CWL10 wl10 vss 8f
CWL11 wl11 vss 8f
CWL12 wl12 vss 8f
CWL13 wl13 vss 8f
CWL14 wl14 vss 8f
CWL15 wl15 vss 8f
CPRE pre_n vss 12.8f
CENB en_b vss 12.8f
CSLEN sl_en vss 9f
.ends
