* V_RES block, divider, bias and buffer
.subckt vres_block vref bias_en vres nbias vdd vss
Xdiv vref bias_en tap vss vres_divider
Xbias vref bias_en bias_en_b nbias vdd vss vres_bias
Xamp tap vres vres nbias bias_en bias_en_b vdd vss vres_amp
.ends
