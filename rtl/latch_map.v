// Latch mapping onto sky130_fd_sc_hd cells
module \$_DLATCH_P_ (input E, input D, output Q);
  sky130_fd_sc_hd__dlxtp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module \$_DLATCH_N_ (input E, input D, output Q);
  sky130_fd_sc_hd__dlxtn_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .Q(Q));
endmodule

module \$_DLATCH_PN0_ (input E, input R, input D, output Q);
  sky130_fd_sc_hd__dlrtp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .RESET_B(R), .Q(Q));
endmodule

module \$_DLATCH_NN0_ (input E, input R, input D, output Q);
  sky130_fd_sc_hd__dlrtn_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .RESET_B(R), .Q(Q));
endmodule
