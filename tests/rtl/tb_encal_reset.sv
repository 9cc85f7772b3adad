// tb_encal_reset: ENCAL low at reset release, then raised (review R11), for the default settling wait and for
// a longer one (SETTLE = 40, a wider counter). Released with ENCAL low, the logic stays idle with the clock
// running (CODE = TC, DONE 0, SAMPLE/SWAP/STROBE low); ENCAL raised starts the search from code 0 after the
// settling wait; ENCAL raised for less than the wait and lowered again starts nothing; released with ENCAL
// high, the search starts by itself. Each search ends on the best code.
`timescale 1ns / 1ps

module tb_encal_reset;
  localparam real TCK = 20.0;

  trim_report rep ();

  logic tclk = 1'b0;
  always #(TCK / 2) tclk = ~tclk;

  // Two instances, one per settling wait, each with its own plant and monitor.
  logic rst_n[2] = '{1'b1, 1'b1}, encal[2] = '{1'b0, 1'b0};
  logic [2:0] tc[2] = '{3'd3, 3'd7}, code[2];
  logic cmp[2], done[2], sample[2], swap[2], strobe[2];

  funl_trim #(.SETTLE(16)) dut0 (.TCLK(tclk), .RST_N(rst_n[0]), .ENCAL(encal[0]), .TC(tc[0]), .CMP(cmp[0]),
                                 .CODE(code[0]), .DONE(done[0]), .SAMPLE(sample[0]), .SWAP(swap[0]),
                                 .STROBE(strobe[0]));
  trim_plant p0 (.CODE(code[0]), .SAMPLE(sample[0]), .SWAP(swap[0]), .STROBE(strobe[0]), .CMP(cmp[0]));
  trim_monitor #(.TCK(TCK)) m0 (.TCLK(tclk), .RST_N(rst_n[0]), .ENCAL(encal[0]), .TC(tc[0]), .CODE(code[0]),
                                .DONE(done[0]), .SAMPLE(sample[0]), .SWAP(swap[0]), .STROBE(strobe[0]));
  funl_trim #(.SETTLE(40)) dut1 (.TCLK(tclk), .RST_N(rst_n[1]), .ENCAL(encal[1]), .TC(tc[1]), .CMP(cmp[1]),
                                 .CODE(code[1]), .DONE(done[1]), .SAMPLE(sample[1]), .SWAP(swap[1]),
                                 .STROBE(strobe[1]));
  trim_plant p1 (.CODE(code[1]), .SAMPLE(sample[1]), .SWAP(swap[1]), .STROBE(strobe[1]), .CMP(cmp[1]));
  trim_monitor #(.TCK(TCK)) m1 (.TCLK(tclk), .RST_N(rst_n[1]), .ENCAL(encal[1]), .TC(tc[1]), .CODE(code[1]),
                                .DONE(done[1]), .SAMPLE(sample[1]), .SWAP(swap[1]), .STROBE(strobe[1]));

  function automatic int errors(input int u);
    return (u == 0) ? m0.errors : m1.errors;
  endfunction

  // Cycles (falling edges) until CODE leaves TC, at most n; -1 if it never does.
  task automatic cycles_to_start(input int u, input int n, output int c);
    c = -1;
    for (int i = 1; i <= n; i++) begin
      @(negedge tclk);
      if (code[u] !== tc[u]) begin
        c = i;
        break;
      end
    end
  endtask

  // Idle for n cycles: CODE = TC, DONE 0, controls low.
  task automatic idle_for(input int u, input int n, inout bit ok);
    repeat (n) begin
      @(negedge tclk);
      if (code[u] !== tc[u] || done[u] !== 1'b0 || sample[u] !== 1'b0 || swap[u] !== 1'b0 || strobe[u] !== 1'b0)
        ok = 0;
    end
  endtask

  task automatic finish_search(input int u, input logic [2:0] want, input int settle, inout bit ok, inout string why);
    int n = 0;
    while (done[u] !== 1'b1 && n < settle + 8 * 16 + 8) begin
      @(negedge tclk);
      n++;
    end
    if (done[u] !== 1'b1 || code[u] !== want) begin
      ok  = 0;
      why = {why, $sformatf("; ended DONE=%b CODE=%0d, want %0d", done[u], code[u], want)};
    end
  endtask

  task automatic run_unit(input int u);
    int settle, c, errs;
    bit ok;
    string why, tag;
    settle = (u == 0) ? 16 : 40;  // the instances' SETTLE
    tag = $sformatf("settle%0d", settle);
    // Peak at code 1 for this unit's first searches.
    if (u == 0) begin
      p0.peak = 1.0;
      p0.power_up();
    end else begin
      p1.peak = 1.0;
      p1.power_up();
    end
    errs = errors(u);

    // 1. Released with ENCAL low: idle with the clock running.
    rst_n[u] = 1'b0;
    encal[u] = 1'b0;
    repeat (3) @(negedge tclk);
    rst_n[u] = 1'b1;
    ok = 1;
    idle_for(u, 200, ok);
    rep.result({tag, "_released_encal_low_idle"}, ok, $sformatf("CODE=%0d DONE=%b", code[u], done[u]));

    // 2. ENCAL raised: code 0 after the settling wait (2 synchroniser cycles + settle + 1), then the search.
    encal[u] = 1'b1;
    cycles_to_start(u, settle + 10, c);
    ok = (c >= settle + 2 && c <= settle + 4) && code[u] === 3'd0;
    why = $sformatf("code %0d came %0d cycles after ENCAL rose", code[u], c);
    finish_search(u, 3'd1, settle, ok, why);
    rep.result({tag, "_encal_raised_searches"}, ok, why);

    // 3. Reset again with ENCAL low; ENCAL high for less than the wait, low again: nothing starts.
    rst_n[u] = 1'b0;
    encal[u] = 1'b0;
    if (u == 0) p0.peak = 6.0;
    else p1.peak = 6.0;
    repeat (3) @(negedge tclk);
    rst_n[u] = 1'b1;
    ok = 1;
    idle_for(u, 20, ok);
    encal[u] = 1'b1;
    idle_for(u, settle - 2, ok);
    encal[u] = 1'b0;
    idle_for(u, settle + 20, ok);
    rep.result({tag, "_short_encal_starts_nothing"}, ok, $sformatf("CODE=%0d DONE=%b", code[u], done[u]));
    encal[u] = 1'b1;
    cycles_to_start(u, settle + 10, c);
    ok = (c >= settle + 2 && c <= settle + 4) && code[u] === 3'd0;
    why = $sformatf("code %0d came %0d cycles after ENCAL rose", code[u], c);
    finish_search(u, 3'd6, settle, ok, why);
    rep.result({tag, "_encal_raised_again_searches"}, ok, why);

    // 4. Released with ENCAL high: code 0 after both synchronisers and the wait.
    rst_n[u] = 1'b0;
    repeat (3) @(negedge tclk);
    rst_n[u] = 1'b1;
    cycles_to_start(u, settle + 10, c);
    ok = (c >= settle + 4 && c <= settle + 6) && code[u] === 3'd0;
    why = $sformatf("code %0d came %0d cycles after RST_N rose", code[u], c);
    finish_search(u, 3'd6, settle, ok, why);
    rep.result({tag, "_released_encal_high_searches"}, ok, why);
    rep.result({tag, "_monitor"}, errors(u) == errs, $sformatf("%0d timing breaches", errors(u) - errs));
  endtask

  initial begin
    fork
      run_unit(0);
      run_unit(1);
    join
    rep.finish("tb_encal_reset");
  end
endmodule
