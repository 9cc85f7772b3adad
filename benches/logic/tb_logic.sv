// tb_logic: the trim logic rtl/funl_trim.sv around the model (model/funl_model.sv, parameters at tt from
// model/params_tt.txt), a Verilator self-checking bench (built by benches/logic/run.sh with verilator --binary).
//
// The analog side, as equations:
//   tank:       the model's S21 at 1.2276 GHz for each code, with the bench's own ld_h and rld_ohm: the peak is
//               moved by setting ld_h so that 1 / (w0^2 ld_h) equals c_tank_f at a code or halfway between two
//               codes, and the loaded Q set by scaling rld_ohm (bisection on q_loaded)
//   detector:   square law, DETI = V_Q - K P_out, P_out the tone's power at the output (W); K gives a 1 dB step
//               at the best code of 35 mV at -30 dBm (typical; 19 mV in the weakest-corner cases)
//   filter:     first order, tau 15 ns, stepped on every TCLK edge (10 ns) with the code of the half cycle past
//   sample:     SMP = DETI while SAMPLE is high, held while it is low; empty (0 V) at power-up; each change of
//               SWAP while it holds moves it a fraction `drift` of (DETI - SMP) toward DETI (the comparator's
//               input gates handed between the inputs: 3.9 to 6.1% a swap on transistors, pending
//               smp_crossbar_drift; 0 unless a case sets it)
//   comparator: on STROBE rising, CMP = (V+ - V- + offset > 0), V+ = SWAP ? SMP : DETI, V- the other; held
//               until the next strobe. Equal reads at SWAP 0 and 1 are a tie: the offset's magnitude is the
//               half-width of the dead band whatever its sign.
// TCLK 50 MHz. Each case prints "PASS name[: detail]" or "FAIL name: why"; the last line is
// "RESULT tb_logic cases=N failed=M". A case checks the final CODE against the model's best code (within 1 dB of
// its S21; the best itself with no offset; within 0.5 dB in the tone-tolerance cases), DONE and the edge it
// rose on, against the search rule on settled levels (with the case's drift) wherever no comparison is within
// 0.2 mV of the offset, and the monitor's waveform rules (below).
`timescale 1ns / 1ps

module tb_logic;
  import funl_model_pkg::*;

  localparam real TH = 10.0;  // TCLK half period, ns
  localparam real TAU = 15.0;  // detector filter, ns
  localparam real VQ = 1.4;  // DETI with no tone, V
  localparam real STEP_TT = 0.035;  // V a dB at the best code, -30 dBm, typical corner
  localparam real STEP_WEAK = 0.019;  // the same at the weakest corner
  localparam real MARGIN = 0.2e-3;  // V: a comparison this close to the offset is marginal (filter residue 7 uV)
  localparam int ACT_EDGE = 20;  // rising edges from RST_N's release to act: 2 + 2 synchroniser edges, 16 settling
  localparam int END_EDGE = ACT_EDGE + 8 * 16;  // the end of code 7's slot
  localparam string MODEL_PARAMS = "model/params_tt.txt";

  // ---- the logic ----
  logic tclk = 1'b0, rst_n = 1'b1, encal = 1'b0, cmp = 1'b0;
  logic [2:0] tc = 3'd4, code;
  logic done, sample, swap, strobe;
  funl_trim dut (.TCLK(tclk), .RST_N(rst_n), .ENCAL(encal), .TC(tc), .CMP(cmp), .CODE(code), .DONE(done),
                 .SAMPLE(sample), .SWAP(swap), .STROBE(strobe));

  // ---- the analog side ----
  params_t pm;  // the model's own, at tt
  params_t p;  // the case's
  real s21[8];  // dB at F0, by code
  int best;  // the model's best code
  bit tone_on = 1'b1;
  real tone_dbm = -30.0;
  real vos = 0.0;  // comparator input offset, V
  real drift = 0.0;  // the held sample's move toward DETI at each change of SWAP, a fraction of DETI - SMP
  real kdet = 0.0;  // V/W
  real deti = VQ, smp = 0.0;
  bit clk_run = 1'b1;
  int edge_n = 0;  // TCLK rising edges since time 0

  // The model's figures called from setup's loops, each kept as one call: Verilator would otherwise inline the
  // whole model at every call site (about 50 MB of C++ and minutes of compiling).
  function automatic real s21_at(input params_t pp, input int k);
    /*verilator no_inline_task*/
    return s21_db(pp, k, F0);
  endfunction
  function automatic real q_at(input params_t pp, input int k);
    /*verilator no_inline_task*/
    return q_loaded(pp, k);
  endfunction
  function automatic real ct_at(input params_t pp, input int k);
    /*verilator no_inline_task*/
    return c_tank_f(pp, k);
  endfunction

  function automatic real rabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real p_out_w(input int c);
    return tone_on ? 1.0e-3 * $pow(10.0, (tone_dbm + s21[c]) / 10.0) : 0.0;
  endfunction

  function automatic real level(input int c);  // settled DETI at code c
    return VQ - kdet * p_out_w(c);
  endfunction

  // One clock process: every 10 ns the filter steps with the code of the half cycle past, the sample tracks,
  // then TCLK toggles (unless stopped), so the logic's flops see the analog state of the edge.
  initial
    forever begin
      #(TH);
      deti = deti + (level(int'(code)) - deti) * (1.0 - $exp(-TH / TAU));
      if (sample) smp = deti;
      if (clk_run) tclk = ~tclk;
    end

  always @(posedge tclk) edge_n++;

  always @(posedge strobe) cmp <= ((swap ? smp : deti) - (swap ? deti : smp) + vos) > 0.0;

  always @(swap) if (!sample) smp = smp + drift * (deti - smp);

  task automatic power_up();  // detector settled at the stored code, hold capacitor empty, latch at 0
    deti = level(int'(tc));
    smp  = 0.0;
    cmp  = 1'b0;
  endtask

  // ---- the monitor: waveform rules, checked 1 ns after every TCLK rising edge ----
  //   in reset CODE = TC, DONE low, SAMPLE/SWAP/STROBE low; DONE falls only in reset; after DONE SAMPLE, SWAP,
  //   STROBE low and CODE fixed; CODE steps by one, or jumps to 0 (start), to TC (abort, failed search, idle)
  //   or to the best as DONE rises; SAMPLE low on the cycle before CODE changes and not rising with it;
  //   STROBE 8 or more cycles after CODE changed, high one cycle, with SWAP set at least a cycle before and
  //   unchanged while it is high; SAMPLE high 3 cycles or more (4 at code 0) unless ENCAL fell; with ENCAL low
  //   for 3 edges before DONE, SAMPLE and STROBE low, and for 4, SWAP low and CODE = TC.
  int mon_err = 0;
  bit mon_on = 1'b0;
  bit rst_hit = 1'b0;  // RST_N was low since the last check
  logic [2:0] m_code;
  logic m_done, m_smp, m_swp, m_str;
  int since_code = 0, smp_len = 0, enc_low = 0;

  task automatic mfail(input string what);
    mon_err++;
    $display("MON %0t: %s", $realtime, what);
  endtask

  always @(negedge rst_n) rst_hit = 1'b1;

  always @(posedge tclk) begin
    #1;
    enc_low = encal ? 0 : enc_low + 1;
    if (mon_on) begin
      if (!rst_n || rst_hit) begin
        if (!rst_n && (code != tc || done || sample || swap || strobe)) mfail("in reset: CODE not TC or an output high");
        since_code = 100;
        smp_len = 0;
      end else begin
        if (m_done && !done) mfail("DONE fell without RST_N");
        if (done && (sample || swap || strobe)) mfail("after DONE SAMPLE/SWAP/STROBE not low");
        if (code != m_code) begin
          if (m_done) mfail($sformatf("CODE moved %0d -> %0d after DONE", m_code, code));
          if (!(done && !m_done) && code != m_code + 3'd1 && code != 3'd0 && code != tc)
            mfail($sformatf("CODE jumped %0d -> %0d", m_code, code));
          if (m_smp || sample) mfail("CODE changed with SAMPLE high");
          since_code = 0;
        end else since_code++;
        if (strobe && !m_str) begin
          if (since_code < 8) mfail($sformatf("STROBE rose %0d cycles after CODE changed", since_code));
          if (swap != m_swp) mfail("SWAP changed with STROBE's rise");
          if (sample) mfail("STROBE rose with SAMPLE high");
        end
        if (strobe && m_str) mfail("STROBE high more than one cycle");
        if (swap != m_swp && m_str) mfail("SWAP changed while STROBE was high");
        if (m_smp && !sample && enc_low == 0 && smp_len < ((m_code == 3'd0) ? 4 : 3))
          mfail($sformatf("SAMPLE high only %0d cycles at code %0d", smp_len, m_code));
        if (!done && enc_low >= 3 && (sample || strobe)) mfail("ENCAL low: SAMPLE/STROBE not low");
        if (!done && enc_low >= 4 && (swap || code != tc)) mfail("ENCAL low before DONE: SWAP high or CODE not TC");
      end
      smp_len = sample ? smp_len + 1 : 0;
    end
    rst_hit = 1'b0;
    {m_code, m_done, m_smp, m_swp, m_str} = {code, done, sample, swap, strobe};
  end

  // ---- bookkeeping ----
  int n_cases = 0, n_failed = 0;
  task automatic result(input string name, input bit ok, input string why);
    n_cases++;
    if (ok) $display("PASS %s: %s", name, why);
    else begin
      n_failed++;
      $display("FAIL %s: %s", name, why);
    end
  endtask

  // ---- case set-up: the model's tank moved and its Q set by the bench ----
  // peak2: twice the peak's position in codes (0..14), or -1 for the model's own tank; q: loaded Q, 0 for
  // the model's own. Returns 0 with a reason when the set-up can't be made.
  function automatic bit setup(input int peak2, input real q, input real tone, input bit on, input real off_steps,
                               input real step, output string why, input real drift_frac = 0.0);
    real w0, c, lo, hi, mid, ql, p_best;
    int qc;
    why = "";
    p = pm;
    w0 = 2.0 * 3.141592653589793 * F0;
    if (peak2 >= 0) begin
      c = (peak2 % 2 == 0) ? ct_at(p, peak2 / 2)
                           : 0.5 * (ct_at(p, peak2 / 2) + ct_at(p, peak2 / 2 + 1));
      p.ld_h = 1.0 / (w0 * w0 * c);
    end
    best = 0;
    for (int k = 0; k < 8; k++) begin
      s21[k] = s21_at(p, k);
      if (s21[k] > s21[best]) best = k;
    end
    if (q > 0.0) begin
      qc = (peak2 >= 0) ? peak2 / 2 : best;
      lo = pm.rld_ohm * 1.0e-3;
      // Q falls as the coil's series loss r rises only while r < w0 Ld: the parallel loss r / (r^2 + (w0 Ld)^2)
      // peaks at r = w0 Ld. The search stays on that side (at r = w0 Ld / 2 the coil's own Q is 2).
      hi = 0.5 * w0 * p.ld_h;
      p.rld_ohm = lo;
      ql = q_at(p, qc);
      p.rld_ohm = hi;
      if (!(ql > q && q_at(p, qc) < q)) begin
        why = $sformatf("loaded Q %0.1f not reached by rld_ohm %g to %g (Q %0.2f to %0.2f)", q, lo, hi, ql,
                        q_at(p, qc));
        return 0;
      end
      for (int i = 0; i < 100; i++) begin  // Q falls as the coil's loss rises
        mid = $sqrt(lo * hi);
        p.rld_ohm = mid;
        if (q_at(p, qc) > q) lo = mid;
        else hi = mid;
      end
      ql = q_at(p, qc);
      if (rabs(ql - q) > 0.01 * q) begin
        why = $sformatf("loaded Q %0.3f after bisection, not %0.1f", ql, q);
        return 0;
      end
      best = 0;
      for (int k = 0; k < 8; k++) begin
        s21[k] = s21_at(p, k);
        if (s21[k] > s21[best]) best = k;
      end
    end
    for (int k = 0; k < 8; k++)
      if (s21[k] != s21[k] || s21[k] > 100.0 || s21[k] < -100.0) begin
        why = $sformatf("the model's S21 at code %0d is %g dB", k, s21[k]);
        return 0;
      end
    p_best = 1.0e-3 * $pow(10.0, (-30.0 + s21[best]) / 10.0);
    kdet = step / (p_best * (1.0 - $pow(10.0, -0.1)));
    tone_dbm = tone;
    tone_on = on;
    vos = off_steps * step;
    drift = drift_frac;
    return 1;
  endfunction

  // The search rule on settled levels: code 0 is the first best and is sampled; code k = 1..7 against the held
  // sample s of the best: CMP0 = (vos - (s - L(k)) > 0) with DETI on +; then SWAP rises and s moves by drift
  // toward L(k); CMP1 = ((s - L(k)) + vos > 0) with SMP on +; better (0, 1) takes k and samples it, worse (1, 0)
  // ends, a tie keeps the best (and SWAP's fall moves s again). The stored code is the middle of the run from
  // the last code decided better to the run's last code (the code before the one decided worse, or code 7),
  // rounded down. rcode: that code; last: the last code tried; ref_best, ref_hi, ref_stop: the run's ends and
  // whether a decided worse ended it; dec: some comparison was decided; clear: none within MARGIN of the
  // offset (an exact tie of equal levels and no offset is clear too).
  int ref_best, ref_hi;
  bit ref_stop;
  task automatic reference(output int rcode, output int last, output bit dec, output bit clear);
    real d0, d1, sm;
    bit c0, c1;
    ref_best = 0;
    ref_stop = 0;
    sm = level(0);
    dec = 0;
    clear = 1;
    for (last = 1; last <= 7; last++) begin
      d0 = sm - level(last);
      sm = sm + drift * (level(last) - sm);
      d1 = sm - level(last);
      if (!(d0 == 0.0 && vos == 0.0) && rabs(rabs(d0) - rabs(vos)) < MARGIN) clear = 0;
      if (!(d1 == 0.0 && vos == 0.0) && rabs(rabs(d1) - rabs(vos)) < MARGIN) clear = 0;
      c0 = (vos - d0 > 0.0);
      c1 = (d1 + vos > 0.0);
      if (c0 != c1) dec = 1;
      if (!c0 && c1) begin
        ref_best = last;
        sm = level(last);
      end else sm = sm + drift * (level(last) - sm);
      if (c0 && !c1) begin
        ref_stop = 1;
        break;
      end
    end
    if (last > 7) last = 7;
    ref_hi = ref_stop ? last - 1 : 7;
    rcode = (ref_best + ref_hi) / 2;
  endtask

  // Reset with ENCAL given and TC given, analog powered up; release on a falling edge. rel: edge_n then.
  int rel;
  task automatic reset_release(input logic [2:0] tcv, input logic enc);
    @(negedge tclk);  // off the monitor's check time, 1 ns after a rising edge
    rst_n = 1'b0;
    encal = enc;
    tc = tcv;
    power_up();
    repeat (2) @(negedge tclk);
    rst_n = 1'b1;
    rel = edge_n;
  endtask

  // Run until `n` rising edges after `from`; t_done: relative edge of DONE's first rise (-1: none); t_tc: the
  // last relative edge on which CODE changed to TC's value (-1: none).
  int t_done, t_tc;
  task automatic run_to(input int from, input int n);
    logic [2:0] prev;
    prev = code;
    t_done = -1;
    t_tc = -1;
    while (edge_n - from < n) begin
      @(posedge tclk);
      #1;
      if (done && t_done < 0) t_done = edge_n - from;
      if (code == tc && prev != tc) t_tc = edge_n - from;
      prev = code;
    end
  endtask

  // Hold for n cycles: CODE and DONE keep their values and SAMPLE, SWAP, STROBE stay low; counts strobes.
  task automatic hold(input int n, input logic [2:0] c, input logic d, inout bit ok);
    repeat (n) begin
      @(negedge tclk);
      if (code != c || done != d || sample || swap || strobe) ok = 0;
    end
  endtask

  // The outcome of a search that started `act_edge` edges after `from`, against the model and the rule; aim:
  // the most that the stored code may lie below the model's best code, in dB (the search row's 1 dB, or less).
  function automatic bit judge(input int act_edge, input real off_steps, input int rbest, input int last,
                               input bit dec, input bit clear, output string why, input real aim = 1.0);
    real loss;
    bit ok;
    ok = 1;
    why = "";
    if (!dec) begin  // S7: no decided comparison: CODE = TC, DONE low, from code 7's slot end
      if (!clear) begin
        why = "the rule's ties are marginal: the case can't be judged";
        return 0;
      end
      if (done || code != tc || t_done >= 0 || t_tc != act_edge + 8 * 16) begin
        ok  = 0;
        why = $sformatf("no decided comparison, yet DONE=%b CODE=%0d (TC %0d), CODE to TC on edge %0d, not %0d",
                        done, code, tc, t_tc, act_edge + 8 * 16);
      end else why = $sformatf("no decided comparison: CODE = TC = %0d, DONE low from edge %0d", tc, t_tc);
      return ok;
    end
    loss = s21[best] - s21[code];
    if (!done || t_done < 0) begin
      ok  = 0;
      why = {why, $sformatf("DONE not high after %0d edges; ", act_edge + 8 * 16 + 8)};
    end else if (t_done < act_edge + 32 || (t_done - act_edge) % 16 != 0) begin
      ok  = 0;
      why = {why, $sformatf("DONE rose on edge %0d, not at a slot's end; ", t_done)};
    end
    if (loss > 1.0 || loss > aim) begin
      ok  = 0;
      why = {why, $sformatf("code %0d is %0.3f dB below the model's best code %0d (at most %0.2f dB); ", code,
                            loss, best, (aim < 1.0) ? aim : 1.0)};
    end
    if (off_steps == 0.0 && loss > 0.01) begin
      ok  = 0;
      why = {why, $sformatf("no offset, yet code %0d is %0.3f dB below the best code %0d; ", code, loss, best)};
    end
    if (clear && (code != 3'(rbest) || t_done != act_edge + 16 * (last + 1))) begin
      ok  = 0;
      why = {why, $sformatf("the rule gives code %0d with DONE on edge %0d, not %0d on %0d; ", rbest,
                            act_edge + 16 * (last + 1), code, t_done)};
    end
    if (ok) begin
      why = $sformatf("code %0d (best %0d, %0.3f dB below), DONE on edge %0d", code, best, loss, t_done);
      if (clear) why = {why, ", as the rule"};
      else why = {why, ", a marginal comparison"};
    end
    return ok;
  endfunction

  // ---- a search case: set up, reset with ENCAL high, run to past code 7's slot end, judge, hold ----
  // aim: the loss allowed (dB); drift_frac: the held sample's drift a swap; run_end: the run of ties the case
  // is meant to show, checked on the rule's levels: 1 a run from code 0 (no code decided better) past code 1,
  // 2 a run that reaches code 7 with no code decided worse, from a code below 7 (0: no check).
  task automatic search_case(input string name, input int peak2, input real q, input real tone, input bit on,
                             input real off_steps, input real step, input logic [2:0] tcv, input real aim = 1.0,
                             input real drift_frac = 0.0, input int run_end = 0);
    string why, w2;
    int rbest, last, errs;
    bit dec, clear, ok;
    logic [2:0] c_end;
    logic d_end;
    errs = mon_err;
    if (!setup(peak2, q, tone, on, off_steps, step, why, drift_frac)) begin
      result(name, 0, why);
      return;
    end
    reference(rbest, last, dec, clear);
    if ((run_end == 1 && !(ref_best == 0 && ref_hi >= 2 && dec))
        || (run_end == 2 && !(!ref_stop && ref_best < 7 && dec))) begin
      result(name, 0, $sformatf("the case shows no run of ties at the bank's %s end (run %0d .. %0d, %s)",
                                (run_end == 1) ? "low" : "high", ref_best, ref_hi,
                                ref_stop ? "a decided worse" : "no decided worse"));
      return;
    end
    reset_release(tcv, 1'b1);
    run_to(rel, END_EDGE + 8);
    ok = judge(ACT_EDGE, off_steps, rbest, last, dec, clear, why, aim);
    why = {why, $sformatf(" [run %0d .. %0d]", ref_best, ref_hi)};
    c_end = code;
    d_end = done;
    w2 = "";
    hold(20, c_end, d_end, ok);
    if (code != c_end || done != d_end) w2 = "; CODE or DONE moved after the end";
    if (mon_err != errs) begin
      ok = 0;
      w2 = {w2, $sformatf("; %0d waveform rule breaches", mon_err - errs)};
    end
    result(name, ok, {why, w2});
  endtask

  // ---- cases with ENCAL, RST_N and TC sequences, on the model's own tank at -30 dBm, no offset ----
  task automatic nominal(output int rbest, output int last);
    string why;
    bit dec, clear;
    void'(setup(-1, 0.0, -30.0, 1'b1, 0.0, STEP_TT, why));
    reference(rbest, last, dec, clear);
  endtask

  task automatic case_encal_fall_mid();
    int rbest, last, errs, t_abort;
    bit ok;
    string why;
    errs = mon_err;
    nominal(rbest, last);
    reset_release(3'd6, 1'b1);
    run_to(rel, ACT_EDGE + 2 * 16 + 5);  // inside code 2's slot, SAMPLE low, before its strobes
    @(negedge tclk) encal = 1'b0;
    t_abort = edge_n;
    run_to(t_abort, 4);
    ok = (code == tc && !done && !sample && !swap && !strobe);
    why = $sformatf("4 edges after ENCAL fell CODE=%0d DONE=%b", code, done);
    hold(200, tc, 1'b0, ok);
    ok = ok && mon_err == errs;
    result("encal_fall_mid_search", ok, $sformatf("%s; then idle for 200 cycles; monitor %0d", why, mon_err - errs));
    // ---- and rising again: a new search from code 0 after the settling wait, to the best ----
    errs = mon_err;
    @(negedge tclk) encal = 1'b1;
    t_abort = edge_n;
    run_to(t_abort, 2 + 16 + 8 * 16 + 8);
    ok = judge(2 + 16, 0.0, rbest, last, 1'b1, 1'b1, why) && mon_err == errs;
    result("encal_rise_again", ok, $sformatf("%s; monitor %0d", why, mon_err - errs));
  endtask

  task automatic case_encal_after_done();
    int rbest, last, errs;
    bit ok;
    string why;
    logic [2:0] c;
    errs = mon_err;
    nominal(rbest, last);
    reset_release(3'd6, 1'b1);
    run_to(rel, END_EDGE + 8);
    c = code;
    ok = done && code == 3'(rbest);
    why = $sformatf("DONE=%b CODE=%0d (rule %0d)", done, code, rbest);
    @(negedge tclk) encal = 1'b0;
    hold(60, c, 1'b1, ok);
    for (int i = 1; i <= 10; i++) begin
      encal = ~encal;
      hold(i, c, 1'b1, ok);
    end
    encal = 1'b0;
    hold(10, c, 1'b1, ok);
    ok = ok && mon_err == errs;
    result("encal_fall_after_done", ok, $sformatf("%s; after ENCAL low and toggling CODE=%0d DONE=%b; monitor %0d",
                                                  why, code, done, mon_err - errs));
    // ---- ENCAL rising again after DONE: no new search ----
    errs = mon_err;
    ok = 1;
    @(negedge tclk) encal = 1'b1;
    hold(2 + 16 + 3 * 16, c, 1'b1, ok);  // long enough for a restart to reach code 2
    ok = ok && mon_err == errs;
    result("encal_rise_after_done", ok, $sformatf("CODE=%0d DONE=%b held; monitor %0d", code, done,
                                                  mon_err - errs));
  endtask

  task automatic case_rst_mid();
    int rbest, last, errs, t0;
    bit ok;
    string why, w;
    errs = mon_err;
    nominal(rbest, last);
    reset_release(3'd5, 1'b1);
    run_to(rel, ACT_EDGE + 16 + 9);  // code 1's slot, between its strobes
    #3 rst_n = 1'b0;  // off the clock edge
    #1 ok = (code == tc && !done && !sample && !swap && !strobe);
    why = $sformatf("1 ns into reset CODE=%0d DONE=%b", code, done);
    #36 rst_n = 1'b1;
    t0 = edge_n;
    run_to(t0, END_EDGE + 8);
    ok = judge(ACT_EDGE, 0.0, rbest, last, 1'b1, 1'b1, w) && ok && mon_err == errs;
    result("rst_pulse_mid_search", ok, $sformatf("%s; after release %s; monitor %0d", why, w, mon_err - errs));
  endtask

  task automatic case_tc_stopped();
    int rbest, last, errs;
    bit ok;
    string why;
    errs = mon_err;
    nominal(rbest, last);
    reset_release(3'(rbest ^ 3'd5), 1'b1);  // TC other than the best
    run_to(rel, END_EDGE + 8);
    ok = done && code == 3'(rbest);
    why = $sformatf("search DONE=%b CODE=%0d", done, code);
    @(negedge tclk) clk_run = 1'b0;  // TCLK stops low
    #200 tc = 3'(rbest ^ 3'd2);
    #50 rst_n = 1'b0;
    #1 if (code != tc || done || sample || swap || strobe) ok = 0;
    #40 rst_n = 1'b1;
    repeat (100) begin  // 2 us with TCLK stopped
      #20;
      if (code != tc || done || sample || swap || strobe) ok = 0;
    end
    tc = 3'd7;  // idle: CODE follows the static pins
    #5 if (code != 3'd7) ok = 0;
    encal = 1'b0;
    clk_run = 1'b1;  // clock again, ENCAL low: idle
    hold(40, 3'd7, 1'b0, ok);
    ok = ok && mon_err == errs;
    result("tc_load_tclk_stopped", ok, $sformatf("%s; after RST_N with TCLK stopped CODE=%0d = TC, DONE=%b; monitor %0d",
                                                 why, code, done, mon_err - errs));
  endtask

  // S7 and what follows a failed search: frozen through ENCAL low, toggling and high; RST_N then clears it.
  task automatic case_no_tone(input string name, input real off_steps, input real tone, input bit on);
    string why;
    int rbest, last, errs;
    bit dec, clear, ok;
    errs = mon_err;
    if (!setup(-1, 0.0, tone, on, off_steps, STEP_TT, why)) begin
      result(name, 0, why);
      return;
    end
    reference(rbest, last, dec, clear);
    reset_release(3'd6, 1'b1);
    run_to(rel, END_EDGE + 8);
    if (dec) ok = 0;
    else ok = judge(ACT_EDGE, off_steps, rbest, last, dec, clear, why);
    if (dec) why = "the case's tone gives a decided comparison: not a failed search";
    encal = 1'b0;
    hold(30, tc, 1'b0, ok);
    for (int i = 1; i <= 6; i++) begin
      encal = ~encal;
      hold(i, tc, 1'b0, ok);
    end
    encal = 1'b1;
    hold(2 + 16 + 3 * 16, tc, 1'b0, ok);  // a restart would show code 0 and strobes by now
    ok = ok && mon_err == errs;
    result(name, ok, $sformatf("%s; then frozen through ENCAL low/toggling/high: CODE=%0d DONE=%b; monitor %0d",
                               why, code, done, mon_err - errs));
  endtask

  string nm;
  initial begin
    pm = read_params(MODEL_PARAMS);
    void'(setup(-1, 0.0, -30.0, 1'b1, 0.0, STEP_TT, nm));
    $display("INFO model at tt: best code %0d, S21 by code %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f dB, loaded Q %0.2f",
             best, s21[0], s21[1], s21[2], s21[3], s21[4], s21[5], s21[6], s21[7], q_loaded(pm, best));
    #1 mon_on = 1'b1;

    // the model's own tank at tt, and the tone and offset (steps of 35 mV a dB at -30 dBm)
    search_case("tt_nominal", -1, 0.0, -30.0, 1'b1, 0.0, STEP_TT, 3'd6);
    search_case("tone_m33", -1, 0.0, -33.0, 1'b1, 0.0, STEP_TT, 3'd6);
    search_case("tone_m27", -1, 0.0, -27.0, 1'b1, 0.0, STEP_TT, 3'd6);
    search_case("offset_p1", -1, 0.0, -30.0, 1'b1, 1.0, STEP_TT, 3'd6);
    search_case("offset_m1", -1, 0.0, -30.0, 1'b1, -1.0, STEP_TT, 3'd6);
    search_case("q8", -1, 8.0, -30.0, 1'b1, 0.0, STEP_TT, 3'd6);
    search_case("q10", -1, 10.0, -30.0, 1'b1, 0.0, STEP_TT, 3'd6);
    // the peak at every code and half-code, with a stored code away from it
    for (int h = 0; h <= 14; h++)
      search_case($sformatf("peak_%0d_%0d", h / 2, (h % 2) * 5), h, 0.0, -30.0, 1'b1, 0.0, STEP_TT, 3'((h / 2 + 4) % 8));
    // review R8: loaded Q 8, an offset of one step, the peak at code 3, the tone 1 dB weak, at the weakest
    // corner's step (19 mV a dB at -30 dBm) and at typical, both signs of the offset
    search_case("r8_q8_off_p1_peak3_tone_m31_weak", 6, 8.0, -31.0, 1'b1, 1.0, STEP_WEAK, 3'd4);
    search_case("r8_q8_off_m1_peak3_tone_m31_weak", 6, 8.0, -31.0, 1'b1, -1.0, STEP_WEAK, 3'd4);
    search_case("r8_q8_off_p1_peak3_tone_m31_tt", 6, 8.0, -31.0, 1'b1, 1.0, STEP_TT, 3'd4);
    search_case("r8_q8_off_p1_peak3_5_tone_m31_weak", 7, 8.0, -31.0, 1'b1, 1.0, STEP_WEAK, 3'd4);
    // reviews T1 and C4: the tone at -32 and -28 dBm (the ends of the tolerance) at the weakest corner's step (19
    // mV a dB at -30 dBm, so 12 mV at -32 dBm), a dead band of 0.7 of that step of either sign (ss_hot's designed
    // offset and 3 sigma of mismatch: 12.7 mV over 18.5 mV a dB), the held sample drifting 6% toward DETI a swap;
    // the model's own loaded Q and Q 10; the peak at every code and half-code: the stored code within 0.5 dB of
    // the best
    for (int iq = 0; iq < 2; iq++)
      for (int h = 0; h <= 14; h++)
        for (int t = 0; t < 2; t++)
          for (int sg = 0; sg < 2; sg++)
            search_case($sformatf("tol_%s_tone_m%0d_off_%s07_peak_%0d_%0d", (iq == 0) ? "qmodel" : "q10",
                                  (t == 0) ? 32 : 28, (sg == 0) ? "p" : "m", h / 2, (h % 2) * 5), h,
                        (iq == 0) ? 0.0 : 10.0, (t == 0) ? -32.0 : -28.0, 1'b1, (sg == 0) ? 0.7 : -0.7, STEP_WEAK,
                        3'((h / 2 + 3) % 8), 0.5, 0.06);
    // runs of ties that reach an end of the bank (the same conditions, -32 dBm): from code 0, which no comparison
    // decided better, and up to code 7 with no code decided worse; the stored code is still the run's middle
    search_case("run_low_end_off_p07", 2, 0.0, -32.0, 1'b1, 0.7, STEP_WEAK, 3'd5, 0.5, 0.06, 1);
    search_case("run_low_end_off_m07", 2, 0.0, -32.0, 1'b1, -0.7, STEP_WEAK, 3'd5, 0.5, 0.06, 1);
    search_case("run_high_end_off_p07", 12, 0.0, -32.0, 1'b1, 0.7, STEP_WEAK, 3'd2, 0.5, 0.06, 2);
    search_case("run_high_end_off_m07", 12, 0.0, -32.0, 1'b1, -0.7, STEP_WEAK, 3'd2, 0.5, 0.06, 2);
    // review S7: no tone, or one far too weak: CODE = TC, DONE low, frozen until RST_N
    case_no_tone("s7_no_tone", 0.0, -30.0, 1'b0);
    case_no_tone("s7_no_tone_off_p1", 1.0, -30.0, 1'b0);
    case_no_tone("s7_no_tone_off_m1", -1.0, -30.0, 1'b0);
    case_no_tone("s7_tone_m60_off_p1", 1.0, -60.0, 1'b1);
    // review R11: ENCAL, RST_N and TC
    case_encal_fall_mid();
    case_encal_after_done();
    case_rst_mid();
    case_tc_stopped();

    result("monitor_total", mon_err == 0, $sformatf("%0d waveform rule breaches in all", mon_err));
    $display("RESULT tb_logic cases=%0d failed=%0d", n_cases, n_failed);
    $finish;
  end
endmodule
