// Model of tcam16x8 on an event file of benches/stimulus.py, written as a waveform table.
// vvp model_tb.vvp +events=FILE +table=FILE [+vref=V] and the model's parameter plusargs
`timescale 1ns / 1fs

module model_tb;

  logic clk, search, pd, rst_n;
  logic [7:0] key, blx, blx_b, bly, bly_b;
  logic [15:0] wl;
  logic [3:0] addr;
  logic hit, multi, ready;
  real vref;

  tcam16x8 dut (
      .clk(clk), .search(search), .key(key), .pd(pd), .rst_n(rst_n), .wl(wl), .blx(blx),
      .blx_b(blx_b), .bly(bly), .bly_b(bly_b), .vref(vref), .addr(addr), .hit(hit),
      .multi(multi), .ready(ready));

  // waveform table
  int table_file;
  bit started = 0;
  bit pending = 0;
  string last_row;

  function automatic string level(string name, logic value);
    if (value === 1'b0) return " 0";
    if (value === 1'b1) return $sformatf(" %g", dut.vdd);
    $fatal(1, "%s is unknown at %.4f ns", name, $realtime);
    return "";
  endfunction

  function automatic string row;
    return {level("clk", clk), level("pd", pd), level("rst_n", rst_n), level("ready", ready),
            level("addr0", addr[0]), level("addr1", addr[1]), level("addr2", addr[2]),
            level("addr3", addr[3]), level("hit", hit), level("multi", multi),
            $sformatf(" %.9g", dut.vres), level("sl_en", dut.sl_en), level("pre_n", dut.pre_n),
            level("match_en", dut.match_en), level("ml_done", dut.ml_done),
            level("race_done", dut.race_done), level("pe_done", dut.pe_done),
            level("sclk", dut.sclk), level("fin", dut.u_seq.fin)};
  endfunction

  // Every change is written as two rows 1 ps apart, the old values and then the new, so
  // that a crossing half way lands on the model's event time. The new values are read half
  // a picosecond after the change, once the model's 1 ps time step has settled.
  task automatic flush;
    real now;
    now = $realtime;
    if (started) $fwrite(table_file, "%.12e%s\n", (now - 0.0005) * 1e-9, last_row);
    #0.0005;
    last_row = row();
    $fwrite(table_file, "%.12e%s\n", started ? (now + 0.0005) * 1e-9 : 0.0, last_row);
    started = 1;
    pending = 0;
  endtask

  always @(clk or pd or rst_n or ready or addr or hit or multi or dut.vres or dut.sl_en
           or dut.pre_n or dut.match_en or dut.ml_done or dut.race_done or dut.pe_done
           or dut.sclk or dut.u_seq.fin) begin
    if (table_file != 0 && !pending) begin
      pending = 1;
      fork flush; join_none
    end
  end

  // events
  function automatic int width(string name);
    if (name == "clk" || name == "search" || name == "pd" || name == "rst_n") return 1;
    if (name == "key" || name == "blx" || name == "blx_b" || name == "bly" || name == "bly_b")
      return 8;
    if (name == "wl") return 16;
    return 0;
  endfunction

  task automatic apply(string name, int value);
    if (name == "clk") clk = value[0];
    else if (name == "search") search = value[0];
    else if (name == "pd") pd = value[0];
    else if (name == "rst_n") rst_n = value[0];
    else if (name == "key") key = value[7:0];
    else if (name == "blx") blx = value[7:0];
    else if (name == "blx_b") blx_b = value[7:0];
    else if (name == "bly") bly = value[7:0];
    else if (name == "bly_b") bly_b = value[7:0];
    else wl = value[15:0];
  endtask

  initial begin
    string events_name, table_name, text, line, name, rest;
    int events_file, number, value, fields;
    real at, last;

    if (!$value$plusargs("events=%s", events_name)) $fatal(1, "no +events=FILE");
    if (!$value$plusargs("table=%s", table_name)) $fatal(1, "no +table=FILE");
    vref = 1.2;
    if ($value$plusargs("vref=%s", text) && $sscanf(text, "%f", vref) != 1)
      $fatal(1, "+vref=%s is not a number", text);
    events_file = $fopen(events_name, "r");
    if (events_file == 0) $fatal(1, "cannot read %s", events_name);

    // The first values are applied after the model's processes have started waiting,
    // so that each of them sees its input change at time 0.
    #0;
    table_file = $fopen(table_name, "w");
    if (table_file == 0) $fatal(1, "cannot write %s", table_name);
    $fwrite(table_file, "time clk pd rst_n ready addr0 addr1 addr2 addr3 hit multi vres sl_en pre_n %s\n",
            "match_en ml_done race_done pe_done sclk fin");

    number = 0;
    last = 0.0;
    while ($fgets(line, events_file)) begin
      number++;
      if (line == "\n" || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%f %s %d%s", at, name, value, rest);
      at = $rtoi(at * 1000 + 0.5) / 1000.0;
      if (fields != 3 || width(name) == 0 || at < last || value < 0 || value >= (1 << width(name)))
        $fatal(1, "%s:%0d: cannot read %s", events_name, number, line);
      if (at > $realtime) #(at - $realtime);
      apply(name, value);
      last = at;
    end
    $fclose(events_file);
    if (number == 0) $fatal(1, "%s holds no events", events_name);

    // run on until the last search has closed
    #10;
    wait (!pending);
    $fclose(table_file);
    $finish;
  end

endmodule
