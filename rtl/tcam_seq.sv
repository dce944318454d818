// Search and power-up sequencer of the tcam16x8 macro.
// A search opens on the rising edge of clk through one complex gate whose other inputs were
// settled while clk was low, and the array's replica (ml_done), the detector (race_done) and
// the encoder replica (pe_done) each release the next step through one or two gates. The
// cycle closes as soon as race_done and pe_done are both high, and the fin latch, two
// cross-coupled gates, holds it closed until clk is low and the replica word has precharged.
// pd idles every step at once. Its release starts a synchronised count of WakeCycles, after
// which ready rises and searches are accepted.
`timescale 1ns / 1ps

module tcam_seq (
    input  logic       clk,
    input  logic       search,
    input  logic [7:0] key,
    input  logic       pd,
    input  logic       rst_n,
    input  logic       ml_done,
    input  logic       race_done,
    input  logic       pe_done,
    output logic [7:0] key_q,
    output logic       sl_en,
    output logic       pre_n,
    output logic       match_en,
    output logic       mmrst,
    output logic       pe_strobe,
    output logic       sclk,
    output logic       bias_en,
    output logic       ready
);

  localparam int WakeCycles = 28;
  localparam int CountBits = $clog2(WakeCycles);

  logic clear;
  logic search_q, ready_q, arm, latch_open;
  logic go_n, go_mid, go_n_late, run, close_n, reopen, fin, stall, sclk_n, enable_n, strobe_n;
  logic [1:0] sync;
  logic [CountBits-1:0] count;

  assign clear   = pd | ~rst_n;
  assign bias_en = ~pd;

  // wake-up count
  always_ff @(posedge clk or posedge clear) begin
    if (clear) sync <= 2'b00;
    else       sync <= {sync[0], 1'b1};
  end

  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      count <= '0;
      ready <= 1'b0;
    end else if (sync[1] && !ready) begin
      if (count == CountBits'(WakeCycles - 1)) ready <= 1'b1;
      else                                      count <= count + 1'b1;
    end
  end

  // Input latches are open only while clk is low and no search runs, so a key that changes
  // after the rising edge can never reach the search lines of the current search. They open
  // as soon as sl_en is low, which holds every search line low whatever the key, so a new
  // key has the whole closure to pass its latch.
  sky130_fd_sc_hd__nor2_2 u_open (.A(clk), .B(run), .Y(latch_open));

  always_latch begin
    if (!rst_n) begin
      key_q    <= '0;
      search_q <= 1'b0;
    end else if (latch_open) begin
      key_q    <= key;
      search_q <= search;
    end
  end

  always_latch begin
    if (clear)     ready_q <= 1'b0;
    else if (!clk) ready_q <= ready;
  end

  // The gates from here on are placed by hand at their final drive, because abc would
  // neither keep a latch made of two gates nor leave clk a single gate before sl_en.

  // step 1, the only gate between clk and the search lines
  // arm settles while clk is low. run holds the cycle once clk falls, and close_n ends it
  // and keeps it closed while fin is high. pd and rst_n enter arm directly rather than
  // through clear, to idle the cycle sooner.
  assign arm = search_q & ready_q & ~pd & rst_n;

  sky130_fd_sc_hd__o211ai_4 u_go (.A1(clk), .A2(run), .B1(arm), .C1(close_n), .Y(go_n));
  sky130_fd_sc_hd__inv_12 u_sl_en (.A(go_n), .Y(run));
  assign sl_en = run;

  // pre_n rises with sl_en and falls two light gates later than it, about when the SL
  // drivers have pulled the search lines down, so the precharge never fights a stack.
  // The delay is taken from go_n rather than from sl_en, whose slow edge would add 0.1 ns.
  sky130_fd_sc_hd__inv_2 u_mid (.A(go_n), .Y(go_mid));
  sky130_fd_sc_hd__inv_4 u_late (.A(go_mid), .Y(go_n_late));
  sky130_fd_sc_hd__nand2_8 u_pre (.A(go_n_late), .B(go_n), .Y(pre_n));

  // steps 2 and 3
  sky130_fd_sc_hd__nand2_4 u_enable (.A(ml_done), .B(run), .Y(enable_n));
  sky130_fd_sc_hd__inv_8 u_match_en (.A(enable_n), .Y(match_en));
  sky130_fd_sc_hd__nand2_4 u_strobe_n (.A(ml_done), .B(run), .Y(strobe_n));
  sky130_fd_sc_hd__inv_8 u_strobe (.A(strobe_n), .Y(pe_strobe));
  sky130_fd_sc_hd__inv_4 u_mmrst (.A(match_en), .Y(mmrst));

  // A cycle still open at the next rising edge is a race that never resolved: it is closed
  // there, and the detector's first-arrival latch, which rests at two or more matches, is
  // captured as multi = 1. run is also the data, so the edge that opens a cycle samples 0
  // even if the reset is released within the flop's removal time.
  always_ff @(posedge clk or negedge run) begin
    if (!run) stall <= 1'b0;
    else      stall <= run;
  end

  // step 4
  sky130_fd_sc_hd__a21oi_4 u_sclk_n (.A1(race_done), .A2(pe_done), .B1(stall), .Y(sclk_n));
  sky130_fd_sc_hd__nor2_8 u_sclk (.A(clear), .B(sclk_n), .Y(sclk));

  // step 5: close_n and fin form a latch set by the same term as sclk. fin holds the cycle
  // closed until clk is low and the replica has precharged, so the edge that started a
  // search can never start a second one, and its fall lets close_n re-arm step 1. sclk
  // needs no term in reopen, because close_n stays low for as long as sclk is high.
  // close_n and reopen are the 4x cells: close_n's rise through three series pfets and
  // reopen's through two are the last steps before the next search can open, and at the
  // 2x cells they took about 0.55 ns from ml_done low at slow.
  sky130_fd_sc_hd__a211oi_4 u_close (.A1(race_done), .A2(pe_done), .B1(stall), .C1(fin), .Y(close_n));
  sky130_fd_sc_hd__nor2_4 u_reopen (.A(clk), .B(ml_done), .Y(reopen));
  sky130_fd_sc_hd__nor3_2 u_fin (.A(clear), .B(reopen), .C(close_n), .Y(fin));

endmodule
