// Real-number model of the tcam16x8 search macro.
// Each block is a set of delays from its causes, taken from the transistor blocks at one
// corner, and the top wires the blocks as the macro's netlist does. The top reads every delay
// (ns) and V_RES figure from a plusarg of the same name into the block that uses it. Edges
// that no figure measures (race_done and pe_done falling, fin rising) follow their cause at
// once, and a step still pending when its cycle ends, or when pd or rst_n idles its block,
// is dropped. A race still open at the next rising clk is closed there with multi = 1; that
// edge opens no cycle, so its search is dropped and the stalled result comes a cycle late.
`timescale 1ns / 1ps

// Search and power-up sequencer, the ports of rtl/tcam_seq.sv.
module tcam16x8_seq (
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

  int  wake_cycles;
  real t_clk_sl_en, t_clk_pre_n;
  real t_ml_done_match_en, t_ml_done_pe_strobe, t_match_en_mmrst;
  real t_done_sclk, t_clk_stall_sclk;
  real t_sclk_strobe_low, t_sclk_sl_en_low, t_sclk_pre_n_low, t_ml_done_low_fin_low;

  typedef enum {SL_EN, PRE_N, MATCH_EN, PE_STROBE, MMRST, SCLK, FIN} step_t;

  logic clear, arm, search_q, ready_q;
  logic open, closing, stall, fin;
  logic [1:0] sync;
  int count;
  int unsigned cycle = 0;

  assign clear   = pd | ~rst_n;
  assign bias_en = ~pd;
  assign arm     = search_q & ready_q & ~pd & rst_n;

  // wake-up count
  always @(posedge clk or posedge clear) begin
    if (clear) begin
      sync  <= 2'b00;
      count <= 0;
      ready <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (sync[1] && !ready) begin
        if (count == wake_cycles - 1) ready <= 1'b1;
        else                          count <= count + 1;
      end
    end
  end

  // key, search and ready latches
  always_latch begin
    if (!rst_n) begin
      key_q    = '0;
      search_q = 1'b0;
    end else if (!clk && !sl_en) begin
      key_q    = key;
      search_q = search;
    end
  end

  always_latch begin
    if (clear)     ready_q = 1'b0;
    else if (!clk) ready_q = ready;
  end

  task automatic later(input real delay, input step_t step, input logic level);
    int unsigned id;
    id = cycle;
    #(delay);
    if (id != cycle || clear) return;
    case (step)
      SL_EN: begin
        sl_en = level;
        if (!level) begin
          open  = 1'b0;
          stall = 1'b0;
        end
      end
      PRE_N:     pre_n = level;
      MATCH_EN:  match_en = level;
      PE_STROBE: pe_strobe = level;
      MMRST:     mmrst = level;
      SCLK: begin
        sclk = level;
        if (level) begin
          fin = 1'b1;
          fork
            later(t_sclk_strobe_low, MATCH_EN, 1'b0);
            later(t_sclk_strobe_low, PE_STROBE, 1'b0);
            later(t_sclk_sl_en_low, SL_EN, 1'b0);
            later(t_sclk_pre_n_low, PRE_N, 1'b0);
          join_none
        end
      end
      FIN: if (!clk && !ml_done) fin = 1'b0;
    endcase
  endtask

  // pd and rst_n idle every step at once
  always @(clear) begin
    if (clear) begin
      cycle     = cycle + 1;
      open      = 1'b0;
      closing   = 1'b0;
      stall     = 1'b0;
      fin       = 1'b0;
      sl_en     = 1'b0;
      pre_n     = 1'b0;
      match_en  = 1'b0;
      pe_strobe = 1'b0;
      mmrst     = 1'b1;
      sclk      = 1'b0;
    end
  end

  // step 1, or the close of a cycle that is still open at this edge
  always @(posedge clk) begin
    if (!clear) begin
      if (open) begin
        if (!closing) begin
          stall   = 1'b1;
          closing = 1'b1;
          fork later(t_clk_stall_sclk, SCLK, 1'b1); join_none
        end
      end else if (arm && !fin && !(race_done && pe_done)) begin
        cycle   = cycle + 1;
        open    = 1'b1;
        closing = 1'b0;
        fork
          later(t_clk_sl_en, SL_EN, 1'b1);
          later(t_clk_pre_n, PRE_N, 1'b1);
        join_none
      end
    end
  end

  // steps 2 and 3
  always @(posedge ml_done) begin
    if (open && !closing && !clear) begin
      fork
        later(t_ml_done_match_en, MATCH_EN, 1'b1);
        later(t_ml_done_pe_strobe, PE_STROBE, 1'b1);
      join_none
    end
  end

  always @(match_en) begin
    if (!clear && match_en !== 1'bx) fork later(t_match_en_mmrst, MMRST, ~match_en); join_none
  end

  // step 4, and sclk low once its term has fallen
  always @(race_done or pe_done or stall) begin
    if (race_done && pe_done && open && !closing && !clear) begin
      closing = 1'b1;
      fork later(t_done_sclk, SCLK, 1'b1); join_none
    end else if (sclk && !(race_done && pe_done) && !stall) begin
      fork later(t_done_sclk, SCLK, 1'b0); join_none
    end
  end

  // step 5 ends with fin low once clk is low and the replica has precharged
  always @(clk or ml_done or fin) begin
    if (fin && !clk && !ml_done && !clear) fork later(t_ml_done_low_fin_low, FIN, 1'b0); join_none
  end

endmodule

// Cell array with its SL drivers, ML sense, match gating and replica word.
module tcam16x8_array (
    input  logic [15:0] wl,
    input  logic [7:0]  blx,
    input  logic [7:0]  blx_b,
    input  logic [7:0]  bly,
    input  logic [7:0]  bly_b,
    input  logic [7:0]  key_q,
    input  logic        sl_en,
    input  logic        pre_n,
    input  logic        match_en,
    output logic [15:0] match,
    output logic        ml_done
);

  real t_sl_en_ml_done, t_sl_en_miss, t_match_en_match, t_pre_n_low_ml_done_low;

  // stored halves, x and y of each bit
  logic [7:0] x [16];
  logic [7:0] y [16];
  real sl_en_at;
  int unsigned search = 0;

  // A half keeps its value when its two bit lines are equal.
  always @(wl or blx or blx_b or bly or bly_b) begin
    for (int word = 0; word < 16; word++) begin
      if (wl[word]) begin
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
          if (blx[bit_index] != blx_b[bit_index]) x[word][bit_index] = blx[bit_index];
          if (bly[bit_index] != bly_b[bit_index]) y[word][bit_index] = bly[bit_index];
        end
      end
    end
  end

  // The stacks pull ML down through (sl, y) and (sl_b, x).
  function automatic logic word_matches(int word);
    return ((key_q & y[word]) | (~key_q & x[word])) == 8'h00;
  endfunction

  task automatic raise_ml_done(input int unsigned id);
    #(t_sl_en_ml_done);
    if (id == search && sl_en) ml_done = 1'b1;
  endtask

  task automatic lower_ml_done;
    #(t_pre_n_low_ml_done_low);
    if (!pre_n) ml_done = 1'b0;
  endtask

  task automatic drive_match(input logic enable, input logic [15:0] level);
    #(t_match_en_match);
    if (match_en === enable) match = level;
  endtask

  // replica word
  always @(posedge sl_en) begin
    sl_en_at = $realtime;
    search   = search + 1;
    fork raise_ml_done(search); join_none
  end

  // At power-up the replica starts precharged.
  always @(pre_n) begin
    if (pre_n === 1'b0) begin
      if (ml_done === 1'bx) ml_done = 1'b0;
      fork lower_ml_done; join_none
    end
  end

  // A miss sensed after match_en has already been passed by the match gate, so the word
  // shows as a match for the rest of the cycle.
  always @(match_en) begin
    logic [15:0] shown;
    if (match_en === 1'b1) begin
      for (int word = 0; word < 16; word++)
        shown[word] = word_matches(word) || (sl_en_at + t_sl_en_miss > $realtime);
      fork drive_match(1'b1, shown); join_none
    end else begin
      fork drive_match(1'b0, 16'h0000); join_none
    end
  end

endmodule

// Multiple match detector with its output latch. The race current is set inside the core,
// so vres and nbias only follow the netlist's wiring here.
module tcam16x8_mmd (
    input  logic [15:0] match,
    input  logic        match_en,
    input  logic        mmrst,
    input  logic        sclk,
    input  logic        rst_n,
    input  real         vres,
    input  real         nbias,
    input  logic        bias_en,
    output logic        race_done,
    output logic        multi
);

  real t_race_0, t_race_1, t_race_2, t_race_16, t_sclk_out;

  logic multi_d;
  real race_start;
  int unsigned race = 0;
  int unsigned capture = 0;

  // race time against the number of matching words
  function automatic real race_time(int count);
    if (count == 0) return t_race_0;
    if (count == 1) return t_race_1;
    return t_race_2 + (count - 2) * (t_race_16 - t_race_2) / 14.0;
  endfunction

  task automatic decide(input int unsigned id, input int count);
    real wait_ns;
    wait_ns = race_start + race_time(count) - $realtime;
    if (wait_ns > 0) #(wait_ns);
    if (id != race || mmrst !== 1'b0 || bias_en !== 1'b1) return;
    multi_d   = count >= 2;
    race_done = 1'b1;
  endtask

  // The first-arrival latch rests at two or more matches until the match line wins.
  // multi_d returns to rest through the nonblocking assignment, so that a capture on the
  // same time step as the reset still takes the decided value.
  always @(mmrst or bias_en) begin
    race = race + 1;
    if (mmrst !== 1'b0 || bias_en !== 1'b1) begin
      race_done = 1'b0;
      multi_d <= 1'b1;
    end else begin
      race_start = $realtime;
      fork decide(race, $countones(match)); join_none
    end
  end

  // a match that arrives during the race moves its decision
  always @(match) begin
    if (mmrst === 1'b0 && bias_en === 1'b1 && !race_done) begin
      race = race + 1;
      fork decide(race, $countones(match)); join_none
    end
  end

  // output latch
  task automatic latch(input int unsigned id, input logic level);
    #(t_sclk_out);
    if (id == capture && rst_n) multi = level;
  endtask

  always @(posedge sclk) begin
    if (rst_n) fork latch(capture, multi_d); join_none
  end

  always @(rst_n) begin
    if (rst_n !== 1'b1) begin
      capture = capture + 1;
      multi   = 1'b0;
    end
  end

endmodule

// Two-level match-token priority encoder with its word-15 replica and output latches.
module tcam16x8_pe (
    input  logic [15:0] match,
    input  logic        pe_strobe,
    input  logic        sclk,
    input  logic        rst_n,
    output logic [3:0]  addr,
    output logic        hit,
    output logic        pe_done
);

  real t_strobe_pe_done, t_strobe_addr_0, t_strobe_addr_3, t_strobe_addr_12, t_strobe_addr_15;
  real t_sclk_out;

  // address lines, and the value they are settling to
  logic [3:0] code;
  logic [3:0] settle_to;
  logic settling;
  real strobe_at, settle_at;
  int unsigned strobe = 0;
  int unsigned settle = 0;
  int unsigned capture = 0;

  function automatic int lowest(logic [15:0] lines);
    for (int word = 0; word < 16; word++) if (lines[word]) return word;
    return 0;
  endfunction

  // Bilinear in the level-two block and the word within it, through the four measured
  // corners.
  function automatic real settle_time(int word);
    real block, place;
    block = (word / 4) / 3.0;
    place = (word % 4) / 3.0;
    return (1 - block) * (1 - place) * t_strobe_addr_0 + (1 - block) * place * t_strobe_addr_3
         + block * (1 - place) * t_strobe_addr_12 + block * place * t_strobe_addr_15;
  endfunction

  task automatic raise_pe_done(input int unsigned id);
    #(t_strobe_pe_done);
    if (id == strobe && pe_strobe) pe_done = 1'b1;
  endtask

  task automatic settle_lines(input int unsigned id);
    #(settle_at - $realtime);
    if (id != settle) return;
    code     = settle_to;
    settling = 1'b0;
  endtask

  task automatic encode;
    int word;
    real at;
    if (!(|match)) return;
    word = lowest(match);
    at   = strobe_at + settle_time(word);
    if (at < $realtime) at = $realtime;
    if (settling && settle_to == word) return;
    settle    = settle + 1;
    settling  = 1'b1;
    settle_to = word;
    settle_at = at;
    fork settle_lines(settle); join_none
  endtask

  // the lines settle from pe_strobe, or from a match that comes after it
  always @(pe_strobe) begin
    if (pe_strobe === 1'b1) begin
      strobe    = strobe + 1;
      strobe_at = $realtime;
      fork raise_pe_done(strobe); join_none
      encode;
    end else begin
      pe_done = 1'b0;
    end
  end

  always @(match) begin
    if (pe_strobe === 1'b1) encode;
  end

  // output latches: a line that has not settled by sclk still holds its last value
  task automatic latch(input int unsigned id, input logic [3:0] value, input logic found);
    #(t_sclk_out);
    if (id != capture || !rst_n) return;
    hit  = found;
    addr = found ? value : 4'd0;
  endtask

  always @(posedge sclk) begin
    if (rst_n) begin
      fork latch(capture, (settling && settle_at <= $realtime) ? settle_to : code, |match); join_none
    end
  end

  always @(rst_n) begin
    if (rst_n !== 1'b1) begin
      capture  = capture + 1;
      settle   = settle + 1;
      settling = 1'b0;
      code     = 4'd0;
      addr     = 4'd0;
      hit      = 1'b0;
    end
  end

endmodule

// V_RES divider, bias and buffer. vres_final is the level at the bench's own vref, so vref
// only follows the netlist's wiring here, and nbias, which no block of the model reads,
// stays at 0.
module tcam16x8_vres (
    input  real  vref,
    input  logic bias_en,
    output real  vres,
    output real  nbias
);

  real vres_final, vres_delay, vres_slew, vres_tau;

  int unsigned wake = 0;

  initial begin
    vres  = 0.0;
    nbias = 0.0;
  end

  // After vres_delay, dv/dt = min(vres_slew, (vres_final - v) / vres_tau) from 0: a ramp at
  // the slew limit up to vres_final - vres_slew * vres_tau, then an exponential approach.
  function automatic real level(real since);
    real knee, knee_at;
    if (since <= 0) return 0.0;
    knee = vres_final - vres_slew * vres_tau;
    if (knee <= 0) return vres_final * (1 - $exp(-since / vres_tau));
    knee_at = knee / vres_slew;
    if (since <= knee_at) return vres_slew * since;
    return vres_final - vres_slew * vres_tau * $exp(-(since - knee_at) / vres_tau);
  endfunction

  // The output is updated every sixteenth of a time constant and no finer than the
  // model's 1 ps, and holds vres_final from twenty time constants past the knee.
  task automatic rise(input int unsigned id);
    real start, step, stop, since;
    #(vres_delay);
    start = $realtime;
    step  = vres_tau / 16;
    if (step < 0.001) step = 0.001;
    stop  = vres_final / vres_slew + 20 * vres_tau;
    forever begin
      if (id != wake) return;
      since = $realtime - start;
      if (since >= stop) break;
      vres = level(since);
      #(step);
    end
    vres = vres_final;
  endtask

  always @(bias_en) begin
    wake = wake + 1;
    if (bias_en === 1'b1) fork rise(wake); join_none
    else vres = 0.0;
  end

endmodule

// The whole macro, wired as its netlist. vref is a real port.
module tcam16x8 (
    input  logic        clk,
    input  logic        search,
    input  logic [7:0]  key,
    input  logic        pd,
    input  logic        rst_n,
    input  logic [15:0] wl,
    input  logic [7:0]  blx,
    input  logic [7:0]  blx_b,
    input  logic [7:0]  bly,
    input  logic [7:0]  bly_b,
    input  real         vref,
    output logic [3:0]  addr,
    output logic        hit,
    output logic        multi,
    output logic        ready
);

  // the level of a logic 1, for the benches that read the model
  real vdd;

  logic [7:0] key_q;
  logic [15:0] match;
  logic sl_en, pre_n, match_en, mmrst, pe_strobe, sclk, bias_en;
  logic ml_done, race_done, pe_done;
  real vres, nbias;

  tcam16x8_seq u_seq (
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

  // parameters
  string missing = "";

  task automatic take(input string name, output real value);
    string text;
    value = 0.0;
    if (!$value$plusargs({name, "=%s"}, text)) missing = {missing, " ", name};
    else if ($sscanf(text, "%f", value) != 1) $fatal(1, "plusarg %s=%s is not a number", name, text);
    else if (value < 0) $fatal(1, "plusarg %s=%s is negative", name, text);
  endtask

  initial begin
    real cycles, t_sclk_out;
    take("vdd", vdd);
    take("wake_cycles", cycles);
    take("t_clk_sl_en", u_seq.t_clk_sl_en);
    take("t_clk_pre_n", u_seq.t_clk_pre_n);
    take("t_sl_en_ml_done", u_array.t_sl_en_ml_done);
    take("t_sl_en_miss", u_array.t_sl_en_miss);
    take("t_ml_done_match_en", u_seq.t_ml_done_match_en);
    take("t_ml_done_pe_strobe", u_seq.t_ml_done_pe_strobe);
    take("t_match_en_match", u_array.t_match_en_match);
    take("t_match_en_mmrst", u_seq.t_match_en_mmrst);
    take("t_race_0", u_mmd.t_race_0);
    take("t_race_1", u_mmd.t_race_1);
    take("t_race_2", u_mmd.t_race_2);
    take("t_race_16", u_mmd.t_race_16);
    take("t_strobe_pe_done", u_pe.t_strobe_pe_done);
    take("t_strobe_addr_0", u_pe.t_strobe_addr_0);
    take("t_strobe_addr_3", u_pe.t_strobe_addr_3);
    take("t_strobe_addr_12", u_pe.t_strobe_addr_12);
    take("t_strobe_addr_15", u_pe.t_strobe_addr_15);
    take("t_done_sclk", u_seq.t_done_sclk);
    take("t_clk_stall_sclk", u_seq.t_clk_stall_sclk);
    take("t_sclk_out", t_sclk_out);
    take("t_sclk_strobe_low", u_seq.t_sclk_strobe_low);
    take("t_sclk_sl_en_low", u_seq.t_sclk_sl_en_low);
    take("t_sclk_pre_n_low", u_seq.t_sclk_pre_n_low);
    take("t_pre_n_low_ml_done_low", u_array.t_pre_n_low_ml_done_low);
    take("t_ml_done_low_fin_low", u_seq.t_ml_done_low_fin_low);
    take("vres_final", u_vres.vres_final);
    take("vres_delay", u_vres.vres_delay);
    take("vres_slew", u_vres.vres_slew);
    take("vres_tau", u_vres.vres_tau);
    if (missing != "") $fatal(1, "missing plusargs:%s", missing);
    if (cycles < 1 || cycles != $floor(cycles)) $fatal(1, "wake_cycles=%g is not a count", cycles);
    if (vdd <= 0 || u_vres.vres_slew <= 0 || u_vres.vres_tau <= 0)
      $fatal(1, "vdd, vres_slew and vres_tau must be positive");
    u_seq.wake_cycles = $rtoi(cycles);
    u_mmd.t_sclk_out  = t_sclk_out;
    u_pe.t_sclk_out   = t_sclk_out;
  end

endmodule
