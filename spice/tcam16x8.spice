* tcam16x8, search path of one power-gated 16 x 8 TCAM bank
.subckt tcam16x8 clk search key0 key1 key2 key3 key4 key5 key6 key7 pd rst_n wl0 wl1 wl2
+ wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blx0 blx1 blx2 blx3 blx4
+ blx5 blx6 blx7 blx_b0 blx_b1 blx_b2 blx_b3 blx_b4 blx_b5 blx_b6 blx_b7 bly0 bly1 bly2
+ bly3 bly4 bly5 bly6 bly7 bly_b0 bly_b1 bly_b2 bly_b3 bly_b4 bly_b5 bly_b6 bly_b7 vref
+ addr0 addr1 addr2 addr3 hit multi ready vdd vss

* sequencer, sky130_fd_sc_hd cells
Xseq clk search key0 key1 key2 key3 key4 key5 key6 key7 pd rst_n ml_done race_done
+ pe_done key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 sl_en pre_n match_en
+ mmrst pe_strobe sclk bias_en ready vdd vss tcam_seq

* cell array with SL drivers, ML sense and replica word
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blx0 blx1
+ blx2 blx3 blx4 blx5 blx6 blx7 blx_b0 blx_b1 blx_b2 blx_b3 blx_b4 blx_b5 blx_b6 blx_b7
+ bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly_b0 bly_b1 bly_b2 bly_b3 bly_b4 bly_b5
+ bly_b6 bly_b7 key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 sl_en pre_n
+ match_en en_b match0 match1 match2 match3 match4 match5 match6 match7 match8 match9
+ match10 match11 match12 match13 match14 match15 ml_done vdd vss tcam_array

* multiple match detector
Xmmd match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10
+ match11 match12 match13 match14 match15 en_b mmrst sclk rst_n vres nbias bias_en
+ race_done multi vdd vss mmd

* priority encoder
Xpe match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10
+ match11 match12 match13 match14 match15 pe_strobe sclk rst_n addr0 addr1 addr2 addr3
+ hit pe_done vdd vss pe

* V_RES divider, bias and buffer
Xvres vref bias_en vres nbias vdd vss vres_block

* estimated wire loads of the control nets, 100 um each between the sequencer and the blocks
Cw1 sl_en vss 20f
Cw2 pre_n vss 20f
Cw3 match_en vss 20f
Cw4 mmrst vss 20f
Cw5 pe_strobe vss 20f
Cw6 sclk vss 20f
Cw7 ml_done vss 20f
Cw8 race_done vss 20f
Cw9 bias_en vss 20f

* estimated routes between the blocks at 0.2 fF/um, which no block's own netlist holds:
* each match wire's 70 um from the array's edge to the detector core and the encoder, and
* V_RES's 100 um from the buffer to the detector core
Cm0 match0 vss 14f
Cm1 match1 vss 14f
Cm2 match2 vss 14f
Cm3 match3 vss 14f
Cm4 match4 vss 14f
Cm5 match5 vss 14f
Cm6 match6 vss 14f
Cm7 match7 vss 14f
Cm8 match8 vss 14f
Cm9 match9 vss 14f
Cm10 match10 vss 14f
Cm11 match11 vss 14f
Cm12 match12 vss 14f
Cm13 match13 vss 14f
Cm14 match14 vss 14f
Cm15 match15 vss 14f
Cvres vres vss 20f
.ends
