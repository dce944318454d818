// Search and power-up sequencer of the tcam16x8 macro.
// A search is self-timed from the rising edge of clk: the run latch opens the cycle, the
// array's replica (ml_done), the detector (race_done) and the encoder replica (pe_done) each
// release the next step through one or two gates, and sclk closes the cycle through the
// fin latch. pd idles every step at once; its release starts a synchronised 48-cycle count
// after which ready rises and searches are accepted.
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

  localparam int WakeCycles = 48;

  logic clear;
  logic search_q, ready_q;
  logic run, fin, stall, go;
  logic [1:0] sync;
  logic [5:0] count;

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
      if (count == 6'(WakeCycles - 1)) ready <= 1'b1;
      else                             count <= count + 6'd1;
    end
  end

  // Input latches are open only while clk is low and no cycle is running, so a key that
  // changes after the rising edge can never reach the search lines of the current search.
  always_latch begin
    if (!rst_n) begin
      key_q    <= '0;
      search_q <= 1'b0;
    end else if (!clk && !run) begin
      key_q    <= key;
      search_q <= search;
    end
  end

  always_latch begin
    if (clear)     ready_q <= 1'b0;
    else if (!clk) ready_q <= ready;
  end

  // step 1: open the cycle
  assign go = clk & search_q & ready_q & ~fin;

  // The run and fin latches take ~clear as data, which is high whenever they can open,
  // so the data never falls with the gate and each closes on a clean 1.
  always_latch begin
    if (clear | fin) run <= 1'b0;
    else if (go)     run <= ~clear;
  end

  // steps 2 and 3
  assign match_en  = ml_done & run & ~fin;
  assign mmrst     = ~match_en;
  assign pe_strobe = match_en;

  // A cycle still open at the next rising edge is a race that never resolved: it is closed
  // there, and the detector's first-arrival latch, which rests at two or more matches, is
  // captured as multi = 1.
  always_ff @(posedge clk or negedge run) begin
    if (!run) stall <= 1'b0;
    else      stall <= 1'b1;
  end

  // step 4
  assign sclk = ~clear & ((race_done & pe_done) | stall);

  // step 5: fin ends the cycle and holds it closed until clk is low and the replica has
  // precharged, so the same edge can never start a second search.
  always_latch begin
    if (clear | (~clk & ~ml_done & ~sclk)) fin <= 1'b0;
    else if (sclk)                         fin <= ~clear;
  end

  // go opens the search lines at once, and run holds them after clk falls, so the latch's
  // own delay stays off the path from clk.
  assign sl_en = go | run;
  assign pre_n = go | run;

endmodule
