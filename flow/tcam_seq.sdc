# Sequencer constraints for the stock flow (flow/config.mk)

# clock
create_clock -name clk -period 5.0 -waveform {0 2.0} [get_ports clk]

# 5% on every cell and net, each Liberty corner taken early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Each input is taken as driven by a buf_4 of the bank. The loads are the gate area of the
# blocks on each net in the schematic, at about 1.8 fF per um of gate width, with the 20 fF
# of wire that the top level gives each control net.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.125 [get_ports sl_en]
set_load 0.137 [get_ports pre_n]
set_load 0.041 [get_ports match_en]
set_load 0.025 [get_ports mmrst]
set_load 0.069 [get_ports pe_strobe]
set_load 0.071 [get_ports sclk]
set_load 0.077 [get_ports bias_en]
set_load 0.008 [get_ports {key_q[*]}]
set_load 0.005 [get_ports ready]

# hand-placed gates
# Every u_* gate is drawn at its final drive in the RTL, and pairs such as u_enable and
# u_match_en against u_strobe_n and u_strobe must keep equal delays. Neither the gates nor
# their nets may be resized, buffered or removed.
set_dont_touch [get_cells u_*]
set_dont_touch [get_nets -of_objects [get_pins u_*/*]]

# loops
# run holds go_n low through A2 once clk has fallen, a loop through u_sl_en. It is cut
# there, so that go_n and run follow clk in the timer.
set_disable_timing -from A2 -to Y [get_cells u_go]
# close_n and fin form a latch of two gates, cut at its feedback side, fin's close_n input.
set_disable_timing -from C -to Y [get_cells u_fin]
# run keeps the key latches closed until the cycle has closed, which can be later than the
# falling clk edge. The timer sees them open while clk is low. The search and seq benches
# change every key 0.5 ns after the rising edge and check that the new key reaches key_q
# only after sl_en has fallen.
set_disable_timing -from B -to Y [get_cells u_open]

# key and search: latch-based check
# The bank changes key and search 0.5 ns after the rising edge that started the previous
# search, as the search bench does, and the latches close on the next rising edge.
set_input_delay -clock clk 0.5 [get_ports {key[*] search}]
# key_q must settle before the next rising edge raises sl_en and the SL drivers read it.
set_output_delay -clock clk 0 [get_ports {key_q[*]}]

# ready is sampled by the bank on the next rising edge.
set_output_delay -clock clk 0 [get_ports ready]

# pd and rst_n are asynchronous. Their release must reach every flop and latch within one
# period, so that all of them leave reset on the same clock edge or the next. The
# synchroniser takes care of that edge, and no hold check applies.
set_max_delay 5.0 -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# self-timed steps
# ml_done, race_done and pe_done come from the replicas of the array, the detector and the
# encoder, at any time in the cycle. Each reaches its step through one or two u_* gates,
# and the steps leave on sl_en, pre_n, match_en, mmrst, pe_strobe and sclk to the analog
# blocks. No clock bounds these paths. The search bench times every step against the
# blocks at each corner on the kit's transistor subcircuits of the routed sequencer.
set_false_path -from [get_ports {ml_done race_done pe_done}]
set_false_path -to [get_ports {sl_en pre_n match_en mmrst pe_strobe sclk}]

# The rising edge that opens a cycle also releases stall's reset, within the flop's removal
# time. That is harmless, because stall's D is run as well and is still low at that edge.
set_false_path -hold -to [get_pins {stall*/RESET_B}]
