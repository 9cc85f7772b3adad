// tb_reset: the reset test (review R11). With TCLK stopped, a pulse on RST_N must put the stored code TC on
// CODE and clear DONE, from power-up (every flop unknown) and from a finished search; every output must be
// known from the moment RST_N falls.
`timescale 1ns / 1ps

module tb_reset;
  localparam real TCK = 20.0;

  trim_report rep ();

  // ---- u0: power up with TC = 5, ENCAL low, TCLK static low ----
  logic clk0 = 1'b0, rst0 = 1'b1, enc0 = 1'b0, cmp0 = 1'b0;
  logic [2:0] tc0 = 3'd5, code0;
  logic done0, smp0, swp0, str0;
  funl_trim u0 (.TCLK(clk0), .RST_N(rst0), .ENCAL(enc0), .TC(tc0), .CMP(cmp0), .CODE(code0), .DONE(done0),
                .SAMPLE(smp0), .SWAP(swp0), .STROBE(str0));
  trim_monitor #(.TCK(TCK)) m0 (.TCLK(clk0), .RST_N(rst0), .ENCAL(enc0), .TC(tc0), .CODE(code0), .DONE(done0),
                                .SAMPLE(smp0), .SWAP(swp0), .STROBE(str0));

  // ---- u1: power up with TC = 5, ENCAL high, TCLK static high: no clock, so no search ----
  logic clk1 = 1'b1, rst1 = 1'b1, enc1 = 1'b1, cmp1 = 1'b0;
  logic [2:0] tc1 = 3'd5, code1;
  logic done1, smp1, swp1, str1;
  funl_trim u1 (.TCLK(clk1), .RST_N(rst1), .ENCAL(enc1), .TC(tc1), .CMP(cmp1), .CODE(code1), .DONE(done1),
                .SAMPLE(smp1), .SWAP(swp1), .STROBE(str1));
  trim_monitor #(.TCK(TCK)) m1 (.TCLK(clk1), .RST_N(rst1), .ENCAL(enc1), .TC(tc1), .CODE(code1), .DONE(done1),
                                .SAMPLE(smp1), .SWAP(swp1), .STROBE(str1));

  // ---- u2: a search runs to DONE at a code other than TC; then TCLK stops and RST_N pulses ----
  logic clk2 = 1'b0, run2 = 1'b0, rst2 = 1'b1, enc2 = 1'b0;
  logic [2:0] tc2 = 3'd5, code2;
  logic done2, smp2, swp2, str2, cmpo2;
  funl_trim u2 (.TCLK(clk2), .RST_N(rst2), .ENCAL(enc2), .TC(tc2), .CMP(cmpo2), .CODE(code2), .DONE(done2),
                .SAMPLE(smp2), .SWAP(swp2), .STROBE(str2));
  trim_plant p2 (.CODE(code2), .SAMPLE(smp2), .SWAP(swp2), .STROBE(str2), .CMP(cmpo2));
  trim_monitor #(.TCK(TCK)) m2 (.TCLK(clk2), .RST_N(rst2), .ENCAL(enc2), .TC(tc2), .CODE(code2), .DONE(done2),
                                .SAMPLE(smp2), .SWAP(swp2), .STROBE(str2));
  always #(TCK / 2) if (run2) clk2 = ~clk2;

  function automatic bit idle_ok(input logic [2:0] code, input logic [2:0] tc, input logic done, smp, swp, str);
    return code === tc && done === 1'b0 && smp === 1'b0 && swp === 1'b0 && str === 1'b0;
  endfunction

  string why;
  bit ok;
  int t;

  initial begin
    // u0, u1: RST_N pulse at 10 ns for 20 ns, outputs checked during and after.
    #10 rst0 = 1'b0;
    rst1 = 1'b0;
    #1;
    rep.result("reset_tclk_low_during", idle_ok(code0, 3'd5, done0, smp0, swp0, str0),
               $sformatf("CODE=%b DONE=%b", code0, done0));
    rep.result("reset_tclk_high_encal_high_during", idle_ok(code1, 3'd5, done1, smp1, swp1, str1),
               $sformatf("CODE=%b DONE=%b", code1, done1));
    #19 rst0 = 1'b1;
    rst1 = 1'b1;
    ok = 1;
    for (t = 0; t < 100; t++) begin  // 1 us after release, clock still stopped
      #10;
      if (!idle_ok(code0, 3'd5, done0, smp0, swp0, str0)) ok = 0;
    end
    rep.result("reset_tclk_low_after", ok && m0.errors == 0, $sformatf("CODE=%b DONE=%b monitor=%0d", code0,
                                                                       done0, m0.errors));
    ok = 1;
    for (t = 0; t < 10; t++) begin
      #1;
      if (!idle_ok(code1, 3'd5, done1, smp1, swp1, str1)) ok = 0;
    end
    rep.result("reset_tclk_high_encal_high_after", ok && m1.errors == 0,
               $sformatf("CODE=%b DONE=%b monitor=%0d", code1, done1, m1.errors));
    // In idle CODE follows the static TC pins.
    tc0 = 3'd2;
    #1;
    rep.result("idle_code_follows_tc", idle_ok(code0, 3'd2, done0, smp0, swp0, str0), $sformatf("CODE=%b", code0));

    // u2: peak at code 2, TC = 5. Power up, reset, search with the clock running.
    p2.peak = 2.0;
    p2.vos  = 0.0;
    #10 rst2 = 1'b0;
    #40 rst2 = 1'b1;
    enc2 = 1'b1;
    run2 = 1'b1;
    t = 0;
    while (done2 !== 1'b1 && t < 400) begin
      @(posedge clk2);
      t++;
    end
    ok = (done2 === 1'b1 && code2 === 3'd2);
    rep.result("search_before_reset", ok, $sformatf("DONE=%b CODE=%b after %0d cycles", done2, code2, t));
    // Stop TCLK (low), wait, pulse RST_N: CODE must return to TC at once, DONE clear.
    repeat (5) @(posedge clk2);
    @(negedge clk2);
    run2 = 1'b0;
    #100 rst2 = 1'b0;
    #1;
    ok = idle_ok(code2, 3'd5, done2, smp2, swp2, str2);
    why = $sformatf("1 ns into reset CODE=%b DONE=%b", code2, done2);
    #29 rst2 = 1'b1;
    for (t = 0; t < 50; t++) begin
      #10;
      if (!idle_ok(code2, 3'd5, done2, smp2, swp2, str2)) begin
        ok  = 0;
        why = $sformatf("%0d ns after release CODE=%b DONE=%b", 10 * t, code2, done2);
      end
    end
    rep.result("reset_after_done_tclk_stopped", ok && m2.errors == 0, {why, $sformatf(" monitor=%0d", m2.errors)});
    // Clock again, ENCAL still high: the search runs again from code 0 and ends at the peak.
    run2 = 1'b1;
    t = 0;
    while (done2 !== 1'b1 && t < 400) begin
      @(posedge clk2);
      t++;
    end
    rep.result("search_after_reset", done2 === 1'b1 && code2 === 3'd2 && m2.errors == 0,
               $sformatf("DONE=%b CODE=%b monitor=%0d", done2, code2, m2.errors));
    // Reset in the middle of a search with the clock running: idle at once.
    rst2 = 1'b0;
    #40 rst2 = 1'b1;
    repeat (60) @(posedge clk2);  // inside code 2's slot
    #3 rst2 = 1'b0;
    #1;
    ok = idle_ok(code2, 3'd5, done2, smp2, swp2, str2);
    #40 rst2 = 1'b1;
    rep.result("reset_mid_search", ok && m2.errors == 0, $sformatf("CODE=%b DONE=%b monitor=%0d", code2, done2,
                                                                   m2.errors));
    rep.result("monitors", m0.errors + m1.errors + m2.errors == 0,
               $sformatf("%0d %0d %0d breaches", m0.errors, m1.errors, m2.errors));
    rep.finish("tb_reset");
  end
endmodule
