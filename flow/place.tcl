# Before each legalisation and the clock tree

# conb_1 beside some cells breaks the kit's npc.2 rule, so it gets a site of room each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

# clk is left as one net. It feeds u_go, the only gate between clk and the search lines,
# which a tree would put behind buffers, and nine flops on this core need no tree. The
# tree builder also crashes (signal 11) when it traces clk through the u_* gates.
set_cts_config -skip_nets clk
