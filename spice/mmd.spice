* MMD, multiple match detector with its reference gate and output latch
.subckt mmd match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 match_en mmrst sclk rst_n vres nbias bias_en race_done multi vdd vss

* nbias is not used here; a replica line in the core sets the race current
Xcore match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 ref_en race_rst bias_en vres mm_b rm_b vdd vss mmd_core

* reference fingers switch on through a copy of the match gate
Xref vss ref_en_b ref_en vdd vss match_gate

Xctl mm_b rm_b match_en mmrst bias_en ref_en_b race_rst race_done multi_d vdd vss mmd_latch

Xout multi_d sclk rst_n multi vdd vss out_latch
.ends
