// tb_search: the search against a behavioural tank and detector (trim_plant), for the peak at each code and
// half-code (and half a code past each end), loaded Q 8 and 10, tone -31, -30 and -29 dBm, and comparator
// offset -1, 0 and +1 detector steps of that tone (review R8). Each case: DONE rises in time, the stored code
// is within 1 dB of the best of all eight codes, and with no offset it is the best (within 0.01 dB); where no
// comparison is marginal, the code and DONE's cycle are exactly those of the search rule (reference below);
// the monitor's timing rules hold throughout.
`timescale 1ns / 1ps

module tb_search;
  localparam real TCK = 20.0;
  localparam int MAX_CYCLES = 2 + 2 + 16 + 8 * 16 + 4;  // synchronisers, settling, eight slots, margin

  logic tclk = 1'b0, rst_n = 1'b1, encal = 1'b0;
  logic [2:0] tc = 3'd4, code;
  logic cmp, done, sample, swap, strobe;

  funl_trim dut (.TCLK(tclk), .RST_N(rst_n), .ENCAL(encal), .TC(tc), .CMP(cmp), .CODE(code), .DONE(done),
                 .SAMPLE(sample), .SWAP(swap), .STROBE(strobe));
  trim_plant plant (.CODE(code), .SAMPLE(sample), .SWAP(swap), .STROBE(strobe), .CMP(cmp));
  trim_monitor #(.TCK(TCK)) mon (.TCLK(tclk), .RST_N(rst_n), .ENCAL(encal), .TC(tc), .CODE(code), .DONE(done),
                                 .SAMPLE(sample), .SWAP(swap), .STROBE(strobe));
  trim_report rep ();

  always #(TCK / 2) tclk = ~tclk;

  real peaks[$];
  real qls[2] = '{8.0, 10.0};
  real tones[3] = '{-1.0, 0.0, 1.0};  // dB from -30 dBm
  real offs[3] = '{-1.0, 0.0, 1.0};  // detector steps
  real loss, worst_loss = 0.0;
  int cycles, errs, exp_code, exp_last, n_exact = 0;
  bit ok, clear;
  string name, why, info;

  // The search rule on ideal detector levels: code 0 is the first best; code k = 1..7 against the held best:
  // d = SMP - DETI = L(best) - L(k); CMP0 = (vos - d > 0) with DETI on +; CMP1 = (d + vos > 0) with SMP on +;
  // better (0, 1) takes k, worse (1, 0) ends, a tie keeps the best. The stored code is the middle of the run
  // from the best to the run's last code (the code before the one decided worse, or code 7), rounded down.
  // Returns the stored code and the last code tried; clear = 0 when some |d| lies within `margin` of |vos|,
  // where the sample's settling error (under 1 mV here) could flip a decision.
  task automatic reference(input real margin, output int code, output int last, output bit clear);
    real d, lb, lk;
    bit c0, c1, stop;
    int best;
    best  = 0;
    clear = 1;
    stop  = 0;
    for (last = 1; last <= 7; last++) begin
      lb = plant.v0 - plant.amp * plant.rel_power(best);
      lk = plant.v0 - plant.amp * plant.rel_power(last);
      d  = lb - lk;
      if ($abs($abs(d) - $abs(plant.vos)) < margin) clear = 0;
      c0 = (plant.vos - d > 0.0);
      c1 = (d + plant.vos > 0.0);
      if (!c0 && c1) best = last;
      if (c0 && !c1) begin
        stop = 1;
        break;
      end
    end
    if (last > 7) last = 7;
    code = (best + last - int'(stop)) / 2;
  endtask

  initial begin
    for (int i = -1; i <= 15; i++) peaks.push_back(0.5 * i);
    foreach (peaks[ip])
      foreach (qls[iq])
        foreach (tones[it])
          foreach (offs[io]) begin
            // Power up: hold capacitor empty, then reset with ENCAL high.
            rst_n = 1'b0;
            encal = 1'b1;
            plant.peak = peaks[ip];
            plant.ql = qls[iq];
            plant.amp = 0.15 * $pow(10.0, tones[it] / 10.0);
            plant.vos = offs[io] * plant.step_v();
            plant.power_up();
            tc = 3'(ip);  // a different stored code each peak
            errs = mon.errors;
            repeat (3) @(negedge tclk);
            rst_n = 1'b1;
            cycles = 0;
            while (done !== 1'b1 && cycles < MAX_CYCLES) begin
              @(posedge tclk);
              cycles++;
            end
            repeat (3) @(posedge tclk);  // DONE and CODE hold
            name = $sformatf("peak%0.1f_q%0.0f_tone%+0.0f_off%+0.0f", peaks[ip], qls[iq], tones[it], offs[io]);
            loss = plant.best_db() - plant.gain_db(code);
            ok = 1;
            why = "";
            info = $sformatf("code %0d, %0.3f dB below the best, DONE after %0d cycles", code, loss, cycles);
            if (done !== 1'b1) begin
              ok  = 0;
              why = $sformatf("DONE not high after %0d cycles; ", cycles);
            end
            if ($isunknown(code) || loss > 1.0) begin
              ok  = 0;
              why = {why, $sformatf("code %0d is %0.3f dB below the best; ", code, loss)};
            end
            if (offs[io] == 0.0 && loss > 0.01) begin
              ok  = 0;
              why = {why, $sformatf("no offset, yet code %0d is %0.3f dB below the best; ", code, loss)};
            end
            // Where no decision is marginal, the code and the time of DONE follow the rule exactly: DONE rises at
            // the end of the last code's slot, on rising edge 2 + 2 (synchronisers) + 16 (settling) + 16 a code
            // after release; the loop above counts one edge more.
            reference(0.001, exp_code, exp_last, clear);
            if (clear) begin
              n_exact++;
              if (code !== 3'(exp_code) || cycles != 21 + 16 * (exp_last + 1)) begin
                ok  = 0;
                why = {why, $sformatf("the rule gives code %0d with DONE after %0d cycles, not %0d after %0d; ",
                                      exp_code, 21 + 16 * (exp_last + 1), code, cycles)};
              end
            end
            if (mon.errors != errs) begin
              ok  = 0;
              why = {why, $sformatf("%0d timing breaches", mon.errors - errs)};
            end
            if (loss > worst_loss) worst_loss = loss;
            if (ok) why = info;
            rep.result(name, ok, why);
          end
    $display("INFO tb_search worst loss %0.3f dB; %0d cases checked exactly against the rule", worst_loss, n_exact);
    rep.result("exact_cases", n_exact >= 200, $sformatf("%0d of the cases had no marginal decision", n_exact));
    rep.finish("tb_search");
  end
endmodule
