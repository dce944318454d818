# Synthesis of the sequencer onto sky130_fd_sc_hd (yosys -c rtl/synth.tcl)
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic
file mkdir $out

read_liberty -lib $lib
read_verilog -sv rtl/tcam_seq.sv
hierarchy -check -top tcam_seq
synth -top tcam_seq -flatten
dfflegalize -cell {$_DFF_PP0_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_P_} 01 \
    -cell {$_DLATCH_P_} 01 -cell {$_DLATCH_N_} 01 -cell {$_DLATCH_PN0_} 01 -cell {$_DLATCH_NN0_} 01
techmap -map rtl/latch_map.v
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *_0 -dont_use *clkinv* -dont_use *clkbuf* -dont_use *dly*}
dfflibmap -liberty $lib {*}$avoid
abc -liberty $lib {*}$avoid
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr $out/tcam_seq.v
write_json $out/tcam_seq.json
