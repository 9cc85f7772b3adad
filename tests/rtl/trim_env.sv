// Test environment for funl_trim (Icarus Verilog, iverilog -g2012): a behavioural tank, detector, sample and
// comparator (trim_plant), and a monitor of the search's timing rules and of unknown outputs (trim_monitor).
// Times in ns; TCLK is 50 MHz (20 ns).
`timescale 1ns / 1ps

// trim_plant: the analog side of the search, as equations.
//   tank:       relative power at RFOUT p(c) = 1 / (1 + (2 QL dstep (c - peak))^2), 1 at the peak code
//   detector:   DETI target = v0 - amp p(c) (more power, lower DETI); first-order filter, tau_det
//   sample:     SMP tracks DETI with tau_trk while SAMPLE is high, holds while low; starts empty (0 V)
//   comparator: on STROBE rising, + = SWAP ? SMP : DETI, - = the other; CMP = (+ - - + vos > 0), settled
//               t_dec later; held (SR latch) until the next strobe
// dstep = 0.024 is the bank's fractional step in f0 (17% over 7 codes). One detector "step" is the DETI change
// for a 1 dB gain change at the peak: amp (1 - 10^-0.1); tests set vos in such steps.
module trim_plant (
    input  logic [2:0] CODE,
    input  logic       SAMPLE,
    input  logic       SWAP,
    input  logic       STROBE,
    output logic       CMP
);
  real peak = 3.5;  // code of the tank's peak (any real number)
  real ql = 10.0;  // loaded Q
  real dstep = 0.024;  // fractional f0 step per code
  real amp = 0.15;  // DETI drop at the peak, V (about 31 mV per dB)
  real v0 = 1.2;  // DETI with no tone, V
  real vos = 0.0;  // comparator input offset, V
  real tau_det = 20.0;  // detector filter, ns (the slow end of 10-20 ns)
  real tau_trk = 12.0;  // sample tracking, ns (5 tau in 3 cycles, R6)
  real t_dec = 2.0;  // comparator decision time, ns
  real deti, smp;
  real dt = 0.25;  // integration step, ns

  function real rel_power(input real c);
    real x;
    x = 2.0 * ql * dstep * (c - peak);
    return 1.0 / (1.0 + x * x);
  endfunction

  function real gain_db(input int c);  // relative to the peak
    return 10.0 * $log10(rel_power(c));
  endfunction

  function real best_db();  // best of all eight codes
    real g;
    best_db = -1.0e9;
    for (int c = 0; c < 8; c++) begin
      g = gain_db(c);
      if (g > best_db) best_db = g;
    end
  endfunction

  function real step_v();  // DETI change for 1 dB at the peak
    return amp * (1.0 - $pow(10.0, -0.1));
  endfunction

  task power_up();  // detector idle, hold capacitor empty, latch at 0
    deti = v0;
    smp  = 0.0;
    CMP  = 1'b0;
  endtask

  initial power_up();

  always #(dt) begin
    if (!$isunknown(CODE)) deti = deti + (v0 - amp * rel_power(CODE) - deti) * (1.0 - $exp(-dt / tau_det));
    if (SAMPLE === 1'b1) smp = smp + (deti - smp) * (1.0 - $exp(-dt / tau_trk));
  end

  task automatic decide();
    real vp, vm;
    vp = (SWAP === 1'b1) ? smp : deti;
    vm = (SWAP === 1'b1) ? deti : smp;
    #(t_dec) CMP = (vp - vm + vos > 0.0);
  endtask

  always @(posedge STROBE) fork decide(); join_none
endmodule

// trim_monitor: the search's timing rules, checked on every event: CODE changes first and STROBE comes 8 or
// more cycles later; SWAP is set a cycle before a strobe and held through it; STROBE is high one cycle; SAMPLE
// is high 3 cycles or more (4 at code 0) and low before CODE changes; SAMPLE, SWAP, STROBE are low in reset,
// after DONE and with ENCAL low; CODE = TC in reset and idle; CODE steps by one during a search; DONE falls
// only in reset; no output is unknown.
// Each breach prints "MON <time>: <rule>" and counts in `errors`. Checks start when RST_N first falls.
module trim_monitor #(
    parameter real TCK = 20.0
) (
    input logic       TCLK,
    input logic       RST_N,
    input logic       ENCAL,
    input logic [2:0] TC,
    input logic [2:0] CODE,
    input logic       DONE,
    input logic       SAMPLE,
    input logic       SWAP,
    input logic       STROBE
);
  int errors = 0;
  bit armed = 0;
  realtime t_code = -1.0e6, t_swap = -1.0e6, t_str_r = -1.0e6, t_str_f = -1.0e6;
  realtime t_smp_r = -1.0e6, t_smp_f = -1.0e6, t_done_r = -1.0e6;
  int enc_low_edges = 0;  // TCLK rising edges seen with ENCAL low, since it last was high
  localparam realtime EPS = 0.01;  // timing slack, ns
  localparam realtime LATER = 0.001;  // each check runs 1 ps after its event, when every output has settled

  task fail(input string what);
    errors++;
    $display("MON %0t: %s", $realtime, what);
  endtask

  initial begin
    @(negedge RST_N);
    #0.1 armed = 1;
  end

  // ---- no unknown output, ever, once armed ----
  always #0.5
    if (armed && ((^{CODE, DONE, SAMPLE, SWAP, STROBE}) === 1'bx))
      fail($sformatf("unknown output: CODE=%b DONE=%b SAMPLE=%b SWAP=%b STROBE=%b", CODE, DONE, SAMPLE, SWAP,
                     STROBE));

  // ---- reset, done and idle states ----
  bit rst_was_low = 0;  // RST_N was low at the previous poll: it has acted
  always #0.5 begin
    if (armed) begin
      if (RST_N === 1'b0 && rst_was_low) begin
        if (CODE !== TC) fail($sformatf("in reset CODE=%0d, not TC=%0d", CODE, TC));
        if (DONE !== 1'b0) fail("in reset DONE is not 0");
        if ({SAMPLE, SWAP, STROBE} !== 3'b000) fail("in reset SAMPLE/SWAP/STROBE not low");
      end
      if (DONE === 1'b1 && {SAMPLE, SWAP, STROBE} !== 3'b000) fail("after DONE SAMPLE/SWAP/STROBE not low");
    end
    rst_was_low = (RST_N === 1'b0);
  end
  // ENCAL low before DONE: after 3 rising edges (2 synchroniser flops, 1 output flop) SAMPLE, SWAP and
  // STROBE are low (SWAP 4 if a strobe was high); after 4, CODE = TC (it leaves k a cycle after the others).
  always @(posedge TCLK) enc_low_edges = (ENCAL === 1'b0) ? enc_low_edges + 1 : 0;
  always @(negedge TCLK)
    if (armed && RST_N === 1'b1 && DONE === 1'b0) begin
      if (enc_low_edges >= 3 && {SAMPLE, STROBE} !== 2'b00) fail("ENCAL low: SAMPLE/STROBE not low");
      if (enc_low_edges >= 4 && SWAP !== 1'b0) fail("ENCAL low: SWAP not low");
      if (enc_low_edges >= 4 && CODE !== TC) fail($sformatf("ENCAL low before DONE: CODE=%0d, not TC=%0d", CODE, TC));
    end

  // ---- STROBE: one cycle high; SWAP set a cycle ahead and held; 8 cycles after CODE changed ----
  realtime ts;
  always @(STROBE)
    if (armed && !$isunknown(STROBE)) begin
      ts = $realtime;
      #(LATER);
      if (RST_N === 1'b1) begin
        if (STROBE === 1'b1) begin
          t_str_r = ts;
          if (ts - t_swap < TCK - EPS) fail($sformatf("SWAP changed %0.2f ns before STROBE rose", ts - t_swap));
          if (ts - t_code < 8.0 * TCK - EPS) fail($sformatf("STROBE rose %0.2f ns after CODE changed", ts - t_code));
          if (SAMPLE === 1'b1) fail("STROBE rose while SAMPLE high");
        end else begin
          t_str_f = ts;
          if (ts - t_str_r < TCK - EPS || ts - t_str_r > TCK + EPS)
            fail($sformatf("STROBE high %0.2f ns, not one cycle", ts - t_str_r));
        end
      end
    end

  realtime tw;
  always @(SWAP) begin
    tw = $realtime;
    t_swap = tw;
    if (armed) begin
      #(LATER);
      if (RST_N === 1'b1 && (STROBE === 1'b1 || t_str_f == tw || t_str_r == tw)) fail("SWAP changed during a strobe");
    end
  end

  // ---- SAMPLE: >= 3 cycles (>= 4 for code 0), low before CODE changes ----
  realtime tp;
  always @(SAMPLE)
    if (armed && !$isunknown(SAMPLE)) begin
      tp = $realtime;
      #(LATER);
      if (SAMPLE === 1'b1) begin
        t_smp_r = tp;
        if (tp - t_code < EPS) fail("SAMPLE rose with a CODE change");
      end else begin
        t_smp_f = tp;
        if (RST_N === 1'b1 && ENCAL === 1'b1 && tp - t_smp_r < ((CODE == 3'd0) ? 4.0 : 3.0) * TCK - EPS)
          fail($sformatf("SAMPLE high only %0.2f ns at code %0d", tp - t_smp_r, CODE));
      end
    end

  // ---- CODE: steps by one during a search; jumps only at the start (to 0), at the end (DONE rising, to the
  //      best), on abort or reset (to TC); never moves after DONE; never while SAMPLE is high ----
  logic [2:0] code_prev = 3'bxxx, c_from, c_to;
  realtime tc;
  always @(CODE) begin
    c_from = code_prev;
    c_to = CODE;
    tc = $realtime;
    code_prev = CODE;
    t_code = tc;
    if (armed && !$isunknown(c_from) && !$isunknown(c_to)) begin
      #(LATER);
      if (RST_N === 1'b1) begin
        if (SAMPLE === 1'b1 || t_smp_f == tc) fail("CODE changed while SAMPLE high");
        if (DONE === 1'b1 && t_done_r != tc) fail($sformatf("CODE changed %0d -> %0d after DONE", c_from, c_to));
        if (!(t_done_r == tc || c_to == c_from + 3'd1 || c_to == 3'd0 || c_to == TC))
          fail($sformatf("CODE jumped %0d -> %0d during the search", c_from, c_to));
      end
    end
  end

  // ---- DONE: falls only in reset ----
  always @(DONE) begin
    if (DONE === 1'b1) t_done_r = $realtime;
    if (armed && DONE === 1'b0 && RST_N !== 1'b0) fail("DONE fell without RST_N");
  end
endmodule

// trim_report: per-case bookkeeping shared by the test benches. Prints "PASS name" or "FAIL name: why" per
// case and, at the end, "RESULT bench cases=N failed=M"; the process exits 0 when M = 0 and there were cases.
module trim_report;
  int cases = 0, failed = 0;
  task automatic result(input string name, input bit ok, input string why);  // why: detail when ok
    cases++;
    if (ok && why.len() > 0) $display("PASS %s: %s", name, why);
    else if (ok) $display("PASS %s", name);
    else begin
      failed++;
      $display("FAIL %s: %s", name, why);
    end
  endtask
  task automatic finish(input string bench);
    $display("RESULT %s cases=%0d failed=%0d", bench, cases, failed);
    if (cases == 0) $finish_and_return(2);  // a check that can't run fails
    $finish_and_return(failed > 0 ? 1 : 0);
  endtask
endmodule
