// Self-checking bench of the sequencer rtl/tcam_seq.sv on the kit's cells, wired to the
// model's blocks as the macro's netlist wires the transistor blocks.
`timescale 1ns / 1ps

module tb_tcam_seq;

  localparam real Period = 5.0;
  localparam real HighTime = 2.0;

  // keys of the stored words below
  localparam logic [7:0] Word15 = 8'b01110111;
  localparam logic [7:0] Words0And15 = 8'b01010011;
  localparam logic [7:0] Word13 = 8'b11100110;
  localparam logic [7:0] Words12And13 = 8'b11000100;
  localparam logic [7:0] AllWords = 8'b11110001;
  localparam logic [7:0] NoWord = 8'b00100100;
  localparam logic [7:0] Word0 = 8'b00001011;
  localparam logic [7:0] Word10 = 8'b10100111;
  localparam logic [7:0] Words5To12 = 8'b10100101;
  localparam logic [7:0] Word2 = 8'b00110000;
  localparam logic [7:0] Fourteen = 8'b11111001;

  logic clk, search, pd, rst_n;
  logic [7:0] key, blx, blx_b, bly, bly_b;
  logic [15:0] wl;
  real vref;

  logic [7:0] key_q;
  logic [15:0] match;
  logic sl_en, pre_n, match_en, mmrst, pe_strobe, sclk, bias_en, ready;
  logic ml_done, race_done, pe_done, hit, multi;
  logic [3:0] addr;
  real vres, nbias;

  tcam_seq u_seq (
      .clk(clk), .search(search), .key(key), .pd(pd), .rst_n(rst_n), .ml_done(ml_done),
      .race_done(race_done), .pe_done(pe_done), .key_q(key_q), .sl_en(sl_en), .pre_n(pre_n),
      .match_en(match_en), .mmrst(mmrst), .pe_strobe(pe_strobe), .sclk(sclk),
      .bias_en(bias_en), .ready(ready));

  tcam16x8_array u_array (
      .wl(wl), .blx(blx), .blx_b(blx_b), .bly(bly), .bly_b(bly_b), .key_q(key_q),
      .sl_en(sl_en), .pre_n(pre_n), .match_en(match_en), .match(match), .ml_done(ml_done));

  tcam16x8_mmd u_mmd (
      .match(match), .match_en(match_en), .mmrst(mmrst), .sclk(sclk), .rst_n(rst_n),
      .vres(vres), .nbias(nbias), .bias_en(bias_en), .race_done(race_done), .multi(multi));

  tcam16x8_pe u_pe (
      .match(match), .pe_strobe(pe_strobe), .sclk(sclk), .rst_n(rst_n), .addr(addr),
      .hit(hit), .pe_done(pe_done));

  tcam16x8_vres u_vres (.vref(vref), .bias_en(bias_en), .vres(vres), .nbias(nbias));

  int failures = 0;
  int unknown_outputs = 0;
  int searches_checked = 0;
  int cycles_checked = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %.3f ns: %s", $realtime, what);
  endtask

  // stored words of the 64-key pattern
  logic [7:0] care [16];
  logic [7:0] value [16];

  task automatic store(input int word, input string text);
    for (int i = 0; i < 8; i++) begin
      care[word][7 - i]  = text[i] != "X";
      value[word][7 - i] = text[i] == "1";
    end
  endtask

  task automatic write_words;
    for (int word = 0; word < 16; word++) begin
      blx   = care[word] & value[word];
      bly   = care[word] & ~value[word];
      blx_b = ~blx;
      bly_b = ~bly;
      #0.25 wl[word] = 1'b1;
      #1.0  wl[word] = 1'b0;
      #0.25;
    end
  endtask

  function automatic logic [5:0] expected(input logic [7:0] searched);
    int count;
    logic [3:0] lowest;
    count  = 0;
    lowest = 0;
    for (int word = 15; word >= 0; word--) begin
      if (((searched ^ value[word]) & care[word]) == 8'h00) begin
        count++;
        lowest = word;
      end
    end
    return {count >= 1 ? lowest : 4'd0, count >= 1, count >= 2};
  endfunction

  // Block delays are this bench's own stimulus, chosen to put the steps of a cycle in the
  // order each case needs. They come from no simulation.
  task automatic timing(input real race_2, input real race_16, input real encoder);
    u_array.t_sl_en_ml_done         = 0.8;
    u_array.t_sl_en_miss            = 0.6;
    u_array.t_match_en_match        = 0.15;
    u_array.t_pre_n_low_ml_done_low = 0.6;
    u_mmd.t_race_0                  = 0.9;
    u_mmd.t_race_1                  = 1.0;
    u_mmd.t_race_2                  = race_2;
    u_mmd.t_race_16                 = race_16;
    u_mmd.t_sclk_out                = 0.25;
    u_pe.t_strobe_pe_done           = encoder;
    u_pe.t_strobe_addr_0            = 0.3 * encoder;
    u_pe.t_strobe_addr_3            = 0.5 * encoder;
    u_pe.t_strobe_addr_12           = 0.6 * encoder;
    u_pe.t_strobe_addr_15           = 0.8 * encoder;
    u_pe.t_sclk_out                 = 0.25;
    u_vres.vres_final               = 1.1;
    u_vres.vres_delay               = 5.0;
    u_vres.vres_slew                = 0.03;
    u_vres.vres_tau                 = 15.0;
  endtask

  // one period from a rising edge; the next key is set 0.5 ns after it
  task automatic tick(input logic [7:0] next_key);
    clk = 1'b1;
    #0.5 key = next_key;
    #(HighTime - 0.5) clk = 1'b0;
    #(Period - HighTime);
  endtask

  // called just before a rising edge, for the search of the edge before
  task automatic check_result(input logic [7:0] searched);
    logic [5:0] want;
    want = expected(searched);
    searches_checked++;
    if ({addr, hit, multi} !== want)
      fail($sformatf("key %b gave addr %0d hit %b multi %b, expected addr %0d hit %b multi %b",
                     searched, addr, hit, multi, want[5:2], want[1], want[0]));
  endtask

  // Between cases clk stays low 1 ns longer, so that a key set here is latched before the
  // edge. A key set on the time step of the edge would race the latch.
  task automatic set_key(input logic [7:0] next_key);
    key = next_key;
    #1;
  endtask

  logic [7:0] keys [12];

  task automatic search_keys;
    set_key(keys[0]);
    for (int n = 0; n < 12; n++) begin
      tick(keys[n < 11 ? n + 1 : n]);
      check_result(keys[n]);
    end
  endtask

  // unknown outputs of the sequencer and the macro
  task automatic unknown(input string when, input string name, input logic [7:0] bits, input int width);
    for (int i = 0; i < width; i++) begin
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN at %.3f ns (%s): %s bit %0d is %b", $realtime, when, name, i, bits[i]);
      end
    end
  endtask

  task automatic count_unknown(input string when);
    unknown(when, "addr", addr, 4);
    unknown(when, "hit", hit, 1);
    unknown(when, "multi", multi, 1);
    unknown(when, "ready", ready, 1);
    unknown(when, "key_q", key_q, 8);
    unknown(when, "sl_en", sl_en, 1);
    unknown(when, "pre_n", pre_n, 1);
    unknown(when, "match_en", match_en, 1);
    unknown(when, "mmrst", mmrst, 1);
    unknown(when, "pe_strobe", pe_strobe, 1);
    unknown(when, "sclk", sclk, 1);
    unknown(when, "bias_en", bias_en, 1);
  endtask

  // step times of the cycle in progress
  real edge_at, open_edge, sl_en_up, pre_n_up, ml_done_up, match_en_up, strobe_up, mmrst_down;
  real race_done_up, pe_done_up, sclk_up, strobe_down, match_en_down, sl_en_down, pre_n_down;
  real mmrst_up, sclk_down, ml_done_down;
  int opened = 0;
  bit recording = 0;

  always @(posedge clk) edge_at = $realtime;

  always @(posedge sl_en) begin
    open_edge  = edge_at;
    sl_en_up   = $realtime;
    pre_n_up   = -1;
    ml_done_up = -1;
    match_en_up = -1;
    strobe_up  = -1;
    mmrst_down = -1;
    race_done_up = -1;
    pe_done_up = -1;
    sclk_up    = -1;
    strobe_down = -1;
    match_en_down = -1;
    sl_en_down = -1;
    pre_n_down = -1;
    mmrst_up   = -1;
    sclk_down  = -1;
    ml_done_down = -1;
    opened++;
    recording = 1;
  end

  always @(posedge pre_n) if (recording && pre_n_up < 0) pre_n_up = $realtime;
  always @(posedge ml_done) if (recording && ml_done_up < 0) ml_done_up = $realtime;
  always @(posedge match_en) if (recording && match_en_up < 0) match_en_up = $realtime;
  always @(posedge pe_strobe) if (recording && strobe_up < 0) strobe_up = $realtime;
  always @(negedge mmrst) if (recording && mmrst_down < 0) mmrst_down = $realtime;
  always @(posedge race_done) if (recording && race_done_up < 0) race_done_up = $realtime;
  always @(posedge pe_done) if (recording && pe_done_up < 0) pe_done_up = $realtime;
  always @(posedge sclk) if (recording && sclk_up < 0) sclk_up = $realtime;
  always @(negedge pe_strobe) if (recording && strobe_down < 0) strobe_down = $realtime;
  always @(negedge match_en) if (recording && match_en_down < 0) match_en_down = $realtime;
  always @(negedge sl_en) if (recording && sl_en_down < 0) sl_en_down = $realtime;
  always @(negedge pre_n) if (recording && pre_n_down < 0) pre_n_down = $realtime;
  always @(posedge mmrst) if (recording && mmrst_up < 0) mmrst_up = $realtime;
  always @(negedge sclk) if (recording && sclk_down < 0) sclk_down = $realtime;
  always @(negedge ml_done) if (recording && ml_done_down < 0) ml_done_down = $realtime;

  // pd idles a cycle before it closes, so the case of pd checks that one itself
  always @(posedge pd) recording = 0;

  task automatic in_order(input string what, input real first, input real second);
    if (first < 0 || second < 0) fail($sformatf("cycle from %.3f ns: %s, a step never came", open_edge, what));
    else if (second < first) fail($sformatf("cycle from %.3f ns: %s", open_edge, what));
  endtask

  // Every step of a cycle, checked once fin has fallen. The cells have no delay, so steps
  // that one gate apart come on the same time step and are in order when equal.
  always @(negedge u_seq.fin) begin
    if (recording && !pd) begin
      real done, closed;
      recording = 0;
      cycles_checked++;
      in_order("step 1, sl_en high after the rising edge", open_edge, sl_en_up);
      in_order("step 1, pre_n high after the rising edge", open_edge, pre_n_up);
      in_order("the replica's ml_done after sl_en", sl_en_up + 0.001, ml_done_up);
      in_order("step 2, match_en high after ml_done", ml_done_up, match_en_up);
      in_order("step 3, pe_strobe high after ml_done", ml_done_up, strobe_up);
      in_order("step 3, mmrst low after match_en", match_en_up, mmrst_down);
      in_order("pe_done after pe_strobe", strobe_up + 0.001, pe_done_up);
      if (race_done_up >= 0 && race_done_up <= sclk_up) begin
        in_order("the race after mmrst falls", mmrst_down + 0.001, race_done_up);
        done = race_done_up > pe_done_up ? race_done_up : pe_done_up;
        in_order("step 4, sclk after race_done and pe_done", done, sclk_up);
      end else begin
        in_order("step 4 of a stalled race, sclk at the next rising edge", open_edge + Period, sclk_up);
      end
      in_order("step 5, pe_strobe low after sclk", sclk_up, strobe_down);
      in_order("step 5, match_en low after sclk", sclk_up, match_en_down);
      in_order("step 5, pe_strobe low by pre_n low", strobe_down, pre_n_down);
      in_order("step 5, match_en low by pre_n low", match_en_down, pre_n_down);
      in_order("step 5, sl_en low by pre_n low", sl_en_down, pre_n_down);
      in_order("step 5, mmrst high after match_en low", match_en_down, mmrst_up);
      in_order("step 5, sclk low after sclk high", sclk_up, sclk_down);
      in_order("the replica precharged after pre_n low", pre_n_down + 0.001, ml_done_down);
      closed = $realtime;
      in_order("fin low after ml_done low", ml_done_down, closed);
      if (clk !== 1'b0) fail($sformatf("cycle from %.3f ns: fin fell while clk was high", open_edge));
    end
  end

  // Design review R4: pe_strobe is low from step 5 to the next match_en. The check comes
  // 1 ps after pre_n falls, because the gates of step 5 switch on one time step.
  bit strobe_closed = 0;

  always @(negedge pre_n) begin
    #0.001;
    if (!pd) begin
      strobe_closed = 1;
      if (pe_strobe !== 1'b0) fail("R4: pe_strobe is still high once pre_n has fallen");
    end
  end

  always @(posedge match_en) strobe_closed = 0;

  always @(posedge pe_strobe) begin
    #0.001;
    if (strobe_closed && match_en !== 1'b1) fail("R4: pe_strobe rose before match_en");
  end

  always @(pe_strobe) begin
    if (strobe_closed && pe_strobe !== 1'b0) begin
      #0.001;
      if (strobe_closed) fail("R4: pe_strobe high between step 5 and the next match_en");
    end
  end

  int sclk_rises = 0;
  always @(posedge sclk) sclk_rises++;

  // second review S1: the key latches stay closed while a cycle runs
  always @(key_q) begin
    if (sl_en === 1'b1) fail("S1: key_q changed while sl_en was high");
  end

  // cases
  initial begin
    int edges, early, rises;
    logic [5:0] held;

    store(0, "XXXXX0X1");  store(1, "X11XXX0X");  store(2, "XXX10X0X");  store(3, "11XXXXX1");
    store(4, "11X1X00X");  store(5, "XXXXXX01");  store(6, "X1X1X00X");  store(7, "11X1XX0X");
    store(8, "1XX1X0XX");  store(9, "1XX1XX0X");  store(10, "1XXX0XX1"); store(11, "1XX1XXXX");
    store(12, "1XXXXX0X"); store(13, "11XXXXXX"); store(14, "1XXXX0XX"); store(15, "X1X1XXXX");
    timing(1.1, 0.6, 0.7);
    vref = 1.2;

    // Inputs start idle with rst_n high, and reset comes 1 ns later, because a clear that is
    // already asserted at time 0 gives the edge-triggered always_ff blocks no edge to act on.
    #0;
    {clk, search, pd, rst_n} = 4'b0001;
    {key, wl, blx, bly} = '0;
    {blx_b, bly_b} = '1;

    // R11: outputs and ready at 0 after reset, with no search
    #1 pd = 1'b1;
    rst_n = 1'b0;
    #1 count_unknown("reset and pd asserted");
    write_words;
    rst_n = 1'b1;
    #1 count_unknown("reset released, pd high");
    if ({addr, hit, multi, ready} !== 7'd0) fail("R11: outputs or ready not 0 after reset");
    pd = 1'b0;
    #1 count_unknown("pd released");
    #(Period - 1.0);
    for (edges = 1; edges <= u_seq.WakeCycles + 4; edges++) begin
      tick(NoWord);
      count_unknown($sformatf("clock edge %0d after reset, no search", edges));
      if ({addr, hit, multi} !== 6'd0) fail("R11: outputs moved with no search");
      if (ready !== (edges >= u_seq.WakeCycles + 2))
        fail($sformatf("ready is %b after clock edge %0d of the wake-up count", ready, edges));
    end
    if (opened != 0) fail("a cycle opened with search low");

    // no search before ready, and pd drops ready at once
    pd = 1'b1;
    #0.001 if (ready !== 1'b0) fail("pd did not drop ready");
    search = 1'b1;
    key = Word13;
    #(Period - 0.001) pd = 1'b0;
    early = opened;
    for (edges = 1; edges <= u_seq.WakeCycles + 2; edges++) tick(Word13);
    if (opened != early) fail($sformatf("%0d searches before ready", opened - early));
    if ({addr, hit, multi} !== 6'd0) fail("outputs moved before ready");
    if (ready !== 1'b1) fail("ready not high after the wake-up count");
    tick(Word13);
    check_result(Word13);

    // every step in order, the race after the encoder and then before it, with the ordered
    // pairs of the pattern (R4, R5)
    keys = '{Word15, Words0And15, Word13, Words12And13, AllWords, NoWord, Word0, Word10,
             Words5To12, Word2, Fourteen, Word15};
    search_keys;
    timing(0.5, 0.4, 1.3);
    search_keys;
    timing(1.1, 0.6, 0.7);

    // second review S1: the search still runs when clk falls, and a key that changed right
    // after the rising edge stays out of it
    timing(1.1, 0.6, 2.5);
    set_key(Word10);
    clk = 1'b1;
    #0.01 key = Word0;
    #(HighTime - 0.01) clk = 1'b0;
    #(Period - HighTime);
    if (sclk_up < open_edge + HighTime) fail("S1 case: the search closed before clk fell");
    check_result(Word10);
    timing(1.1, 0.6, 0.7);
    tick(Word0);
    check_result(Word0);

    // R10: a race slower than the period, then one that never resolves, closes at the next
    // rising edge with multi latched as 1; no cycle opens on that edge and the next search
    // is right
    for (int slow = 0; slow < 2; slow++) begin
      timing(slow == 0 ? 1.5 * Period : 1.0e6, 0.6, 0.7);
      set_key(Words12And13);
      rises = sclk_rises;
      tick(NoWord);
      if (sclk_rises != rises) fail("R10: sclk rose within the cycle of a stalled race");
      early = opened;
      clk = 1'b1;
      #0.001;
      if (sclk_rises != rises + 1) fail("R10: sclk did not rise on the edge after a stalled race");
      #0.5 key = Word13;
      #(HighTime - 0.501) clk = 1'b0;
      #(Period - HighTime);
      if (opened != early) fail("R10: a cycle opened on the edge that closed a stalled race");
      if ({addr, hit, multi} !== {4'd12, 1'b1, 1'b1})
        fail($sformatf("R10: a stalled race gave addr %0d hit %b multi %b", addr, hit, multi));
      timing(1.1, 0.6, 0.7);
      tick(Word0);
      check_result(Word13);
    end

    // R15: pd in the middle of a search idles every step at once, and no sclk comes after it
    set_key(Words5To12);
    held = {addr, hit, multi};
    rises = sclk_rises;
    clk = 1'b1;
    #1.0;
    if (match_en !== 1'b1 || sclk !== 1'b0) fail("pd case: the search is not between match_en and sclk");
    pd = 1'b1;
    #0.001;
    if ({sl_en, pre_n, match_en, pe_strobe, sclk, mmrst, bias_en, ready} !== 8'b00000100)
      fail($sformatf("pd left steps running: sl_en %b pre_n %b match_en %b pe_strobe %b sclk %b mmrst %b bias_en %b ready %b",
                     sl_en, pre_n, match_en, pe_strobe, sclk, mmrst, bias_en, ready));
    #(HighTime - 1.001) clk = 1'b0;
    #20;
    pd = 1'b0;
    #(Period - HighTime);
    for (edges = 1; edges <= u_seq.WakeCycles + 2; edges++) tick(Word15);
    if (sclk_rises != rises) fail("pd case: sclk rose after pd");
    if ({addr, hit, multi} !== held) fail("pd case: outputs changed without a search");
    tick(Word15);
    check_result(Word15);

    if (searches_checked != 30 || cycles_checked != 32)
      fail($sformatf("only %0d searches and %0d cycles were checked", searches_checked, cycles_checked));
    $display("checked %0d searches and %0d whole cycles", searches_checked, cycles_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
