// tb_encal: ENCAL sequences (review R11). After DONE, ENCAL low, high or toggling changes neither CODE nor
// DONE until RST_N. Before DONE, ENCAL low aborts to idle (CODE = TC, DONE 0, SAMPLE/SWAP/STROBE low), at every
// cycle of a search from the settling wait to the last code. ENCAL rising again with DONE low restarts from
// code 0 after the settling wait, and that search ends on the best. ENCAL falling within the synchronisers'
// two cycles before DONE comes too late to abort: the search ends and the result is frozen.
`timescale 1ns / 1ps

module tb_encal;
  localparam real TCK = 20.0;
  localparam int SETTLE = 16;
  localparam int MAX_CYCLES = 2 + SETTLE + 8 * 16 + 4;

  logic tclk = 1'b0, rst_n = 1'b1, encal = 1'b0;
  logic [2:0] tc = 3'd6, code;
  logic cmp, done, sample, swap, strobe;

  funl_trim dut (.TCLK(tclk), .RST_N(rst_n), .ENCAL(encal), .TC(tc), .CMP(cmp), .CODE(code), .DONE(done),
                 .SAMPLE(sample), .SWAP(swap), .STROBE(strobe));
  trim_plant plant (.CODE(code), .SAMPLE(sample), .SWAP(swap), .STROBE(strobe), .CMP(cmp));
  trim_monitor #(.TCK(TCK)) mon (.TCLK(tclk), .RST_N(rst_n), .ENCAL(encal), .TC(tc), .CODE(code), .DONE(done),
                                 .SAMPLE(sample), .SWAP(swap), .STROBE(strobe));
  trim_report rep ();

  always #(TCK / 2) tclk = ~tclk;

  int cycles, errs, n_abort, t_start, t_code0;
  bit ok, seen_code0, reached_done = 0;
  logic [2:0] code_done;
  string why;

  // Reset with ENCAL given, release on a falling clock edge.
  task automatic reset(input logic enc);
    rst_n = 1'b0;
    encal = enc;
    repeat (2) @(negedge tclk);
    rst_n = 1'b1;
  endtask

  // Wait for DONE (bounded); returns the cycles waited.
  task automatic wait_done(output int n);
    n = 0;
    while (done !== 1'b1 && n < MAX_CYCLES + 8) begin
      @(posedge tclk);
      n++;
    end
  endtask

  // Hold for n cycles, checking that CODE and DONE keep the given values.
  task automatic hold_check(input int n, input logic [2:0] c, input logic d, inout bit ok);
    repeat (n) begin
      @(negedge tclk);
      if (code !== c || done !== d) ok = 0;
    end
  endtask

  initial begin
    plant.peak = 4.5;  // best codes 4 and 5
    plant.ql = 10.0;
    plant.vos = 0.0;
    plant.power_up();

    // ---- 1. ENCAL low after DONE freezes CODE and DONE; toggling changes nothing; RST_N clears ----
    errs = mon.errors;
    reset(1'b1);
    wait_done(cycles);
    code_done = code;
    ok = (done === 1'b1) && (code === 3'd4 || code === 3'd5);
    why = $sformatf("DONE=%b CODE=%0d after %0d cycles", done, code, cycles);
    rep.result("search_to_done", ok, why);
    ok = 1;
    @(negedge tclk) encal = 1'b0;
    hold_check(40, code_done, 1'b1, ok);
    rep.result("encal_low_after_done_freezes", ok, $sformatf("CODE=%0d DONE=%b", code, done));
    ok = 1;
    for (int i = 1; i <= 12; i++) begin  // pulses of 1..12 cycles, high and low
      encal = ~encal;
      hold_check(i, code_done, 1'b1, ok);
    end
    encal = 1'b1;
    hold_check(2 + SETTLE + 20, code_done, 1'b1, ok);  // long enough for a restart, were one possible
    encal = 1'b0;
    hold_check(10, code_done, 1'b1, ok);
    rep.result("encal_toggle_after_done", ok && mon.errors == errs,
               $sformatf("CODE=%0d DONE=%b monitor=%0d", code, done, mon.errors - errs));
    #3 rst_n = 1'b0;
    #1 ok = (code === tc && done === 1'b0);
    @(negedge tclk) rst_n = 1'b1;
    ok = 1;
    hold_check(30, tc, 1'b0, ok);  // ENCAL still low: idle
    rep.result("reset_clears_done", ok, $sformatf("CODE=%0d DONE=%b", code, done));

    // ---- 2. ENCAL low before DONE aborts, at every cycle of the search; 3. rising again restarts ----
    n_abort = 0;
    for (int at = 1; at <= 2 + SETTLE + 8 * 16; at++) begin
      errs = mon.errors;
      reset(1'b1);
      repeat (at) @(negedge tclk);
      if (done === 1'b1) begin  // the search ended before this cycle: every abort point is covered
        reached_done = 1;
        break;
      end
      encal = 1'b0;
      ok = 1;
      repeat (4) @(negedge tclk);  // two synchroniser flops, one edge to idle, one more for CODE
      if (done === 1'b1) begin
        // ENCAL fell within the synchronisers' two cycles before DONE: the search ended first, and ENCAL
        // low after DONE freezes the result.
        code_done = code;
        hold_check(20, code_done, 1'b1, ok);
        ok = ok && (code_done === 3'd4 || code_done === 3'd5) && mon.errors == errs;
        rep.result($sformatf("late_abort_at_%0d_done_first", at), ok,
                   $sformatf("CODE=%0d DONE=%b monitor=%0d", code, done, mon.errors - errs));
        continue;
      end
      n_abort++;
      hold_check(20, tc, 1'b0, ok);
      ok = ok && sample === 1'b0 && swap === 1'b0 && strobe === 1'b0;
      why = $sformatf("abort at cycle %0d: CODE=%0d DONE=%b", at, code, done);
      // ENCAL rises with DONE low: CODE stays TC through the settling wait, then 0, then the search ends.
      encal = 1'b1;
      t_start = 0;
      t_code0 = -1;
      seen_code0 = 0;
      cycles = 0;
      while (done !== 1'b1 && cycles < MAX_CYCLES + 8) begin
        @(negedge tclk);
        cycles++;
        if (!seen_code0 && code !== tc) begin
          seen_code0 = 1;
          t_code0 = cycles;
          if (code !== 3'd0) begin
            ok  = 0;
            why = {why, $sformatf("; restart began at code %0d", code)};
          end
        end
      end
      if (t_code0 < SETTLE || t_code0 > SETTLE + 3) begin
        ok  = 0;
        why = {why, $sformatf("; code 0 came %0d cycles after ENCAL rose", t_code0)};
      end
      if (!(done === 1'b1 && (code === 3'd4 || code === 3'd5))) begin
        ok  = 0;
        why = {why, $sformatf("; restart ended DONE=%b CODE=%0d", done, code)};
      end
      if (mon.errors != errs) begin
        ok  = 0;
        why = {why, $sformatf("; %0d timing breaches", mon.errors - errs)};
      end
      if (ok) why = $sformatf("code 0 %0d cycles after ENCAL rose, DONE at code %0d", t_code0, code);
      rep.result($sformatf("abort_at_%0d_then_restart", at), ok, why);
    end
    rep.result("abort_points", reached_done && n_abort >= 2 + SETTLE + 6 * 16,
               $sformatf("%0d abort points, up to DONE: %b", n_abort, reached_done));
    rep.finish("tb_encal");
  end
endmodule
