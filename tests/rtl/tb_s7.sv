// tb_s7: a search that decides nothing (review S7). With no tone, or one far too weak, every comparison ties:
// the search runs to the end of code 7's slot and there CODE goes back to TC with DONE low, so the part keeps
// its stored code and a tester sees the failed trim. ENCAL low, high or toggling then changes nothing until
// RST_N, and a search after RST_N with a tone ends on the best with DONE high. A search with one decided
// comparison (a decided worse at code 1) ends as before: CODE the best, DONE high.
`timescale 1ns / 1ps

module tb_s7;
  localparam real TCK = 20.0;
  localparam int END_EDGE = 2 + 2 + 16 + 8 * 16;  // rising edges from RST_N's release to code 7's slot end

  logic tclk = 1'b0, rst_n = 1'b1, encal = 1'b0;
  logic [2:0] tc = 3'd5, code;
  logic cmp, done, sample, swap, strobe;

  funl_trim dut (.TCLK(tclk), .RST_N(rst_n), .ENCAL(encal), .TC(tc), .CMP(cmp), .CODE(code), .DONE(done),
                 .SAMPLE(sample), .SWAP(swap), .STROBE(strobe));
  trim_plant plant (.CODE(code), .SAMPLE(sample), .SWAP(swap), .STROBE(strobe), .CMP(cmp));
  trim_monitor #(.TCK(TCK)) mon (.TCLK(tclk), .RST_N(rst_n), .ENCAL(encal), .TC(tc), .CODE(code), .DONE(done),
                                 .SAMPLE(sample), .SWAP(swap), .STROBE(strobe));
  trim_report rep ();

  always #(TCK / 2) tclk = ~tclk;

  int edges, t_tc, n_strobe, errs;
  bit ok;
  logic [2:0] prev;
  string why;

  always @(posedge strobe) n_strobe++;

  // Reset with ENCAL high, release on a falling edge; then count rising edges to `n`, noting the last edge on
  // which CODE changed to TC's value (t_tc) and whether DONE rose.
  task automatic search(input int n, output bit done_seen);
    rst_n = 1'b0;
    encal = 1'b1;
    plant.power_up();
    repeat (2) @(negedge tclk);
    rst_n = 1'b1;
    prev = tc;
    t_tc = -1;
    done_seen = 0;
    for (edges = 1; edges <= n; edges++) begin
      @(posedge tclk);
      #1;
      if (code === tc && prev !== tc) t_tc = edges;
      prev = code;
      if (done === 1'b1) done_seen = 1;
    end
  endtask

  // The failed end: CODE = TC from code 7's slot end, DONE low; then frozen through ENCAL low, toggling and
  // high again, with no strobe.
  task automatic check_failed(input string name);
    bit d;
    errs = mon.errors;
    search(END_EDGE + 4, d);
    ok = !d && code === tc && done === 1'b0 && t_tc == END_EDGE;
    why = $sformatf("CODE=%0d DONE=%b, DONE seen %b, CODE back to TC on edge %0d (expected %0d)", code, done, d,
                    t_tc, END_EDGE);
    n_strobe = 0;
    encal = 1'b0;
    repeat (30) begin
      @(negedge tclk);
      if (code !== tc || done !== 1'b0) ok = 0;
    end
    for (int i = 1; i <= 6; i++) begin
      encal = ~encal;
      repeat (i) begin
        @(negedge tclk);
        if (code !== tc || done !== 1'b0) ok = 0;
      end
    end
    encal = 1'b1;
    repeat (2 + 16 + 3 * 16) begin  // long enough for a restart to reach code 2, were one possible
      @(negedge tclk);
      if (code !== tc || done !== 1'b0 || sample !== 1'b0) ok = 0;
    end
    if (n_strobe != 0) ok = 0;
    rep.result(name, ok && mon.errors == errs, $sformatf("%s; after ENCAL low/toggling/high CODE=%0d DONE=%b, %0d strobes; monitor %0d",
                                                       why, code, done, n_strobe, mon.errors - errs));
  endtask

  bit d;

  initial begin
    plant.peak = 3.0;
    plant.ql = 10.0;

    // ---- no tone: DETI equal at every code, so the comparator's offset decides both reads alike. (With no
    // offset at all this plant's comparator resolves the sample's settling error, under a nanovolt, and decides
    // "worse": a real comparator's offset and noise are far above that.) ----
    plant.amp = 0.0;
    plant.vos = 0.001;
    tc = 3'd5;
    check_failed("no_tone_offset_1mv");
    plant.vos = 0.005;
    tc = 3'd2;
    check_failed("no_tone_offset_pos");
    plant.vos = -0.005;
    tc = 3'd6;
    check_failed("no_tone_offset_neg");
    // ---- a tone 30 dB too weak against a 2 mV offset ----
    plant.amp = 0.15e-3;
    plant.vos = 0.002;
    tc = 3'd1;
    check_failed("tone_far_too_weak");

    // ---- then RST_N, a tone, and a search ending on the best with DONE high ----
    plant.amp = 0.15;
    plant.vos = 0.0;
    tc = 3'd5;
    errs = mon.errors;
    search(20 + 16 * 5 + 4, d);  // peak at 3: code 4 decided worse, DONE on edge 20 + 16 * 5
    rep.result("tone_after_failed_search", d && done === 1'b1 && code === 3'd3 && mon.errors == errs,
               $sformatf("DONE=%b CODE=%0d monitor %0d", done, code, mon.errors - errs));

    // ---- a decided worse at code 1 is a decision: DONE high at code 0 on code 1's slot end ----
    plant.peak = -0.5;
    tc = 3'd6;
    errs = mon.errors;
    search(20 + 16 * 2 + 4, d);
    ok = d && done === 1'b1 && code === 3'd0 && mon.errors == errs;
    rep.result("worse_at_code1_is_decided", ok, $sformatf("DONE=%b CODE=%0d monitor %0d", done, code,
                                                           mon.errors - errs));
    // Its DONE rose on edge 20 + 32: one edge earlier it was low.
    search(20 + 16 * 2 - 1, d);
    ok = !d && done === 1'b0;
    @(posedge tclk);
    #1 ok = ok && done === 1'b1;
    rep.result("worse_at_code1_done_edge", ok, $sformatf("DONE=%b on edge %0d", done, 20 + 16 * 2));
    rep.finish("tb_s7");
  end
endmodule
