// funl_model_run: prints the model's figures for one parameter file (the model bench's runner).
//   +params=FILE  the parameters ("name = value" lines, funl_meas.model_bench writes them)
//   +code=K       the code for NF, compression and IIP3 (the best code on the transistors' S21)
//   +tank_only    print only what needs no transfer fit (S21 per code, the tank, the input): the bench's first
//                 pass, which sets the transfer deck's drain load and gate swing
// Prints "name = number" lines; $fatal (non-zero exit) on a bad file or argument.
module funl_model_run;
  import funl_model_pkg::*;
  initial begin
    string path;
    int code;
    params_t p;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "funl_model_run: +params=FILE is missing");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "funl_model_run: +code=K is missing");
    if (code < 0 || code >= NCODES) $fatal(1, "funl_model_run: code %0d is not 0..7", code);
    p = read_params(path);
    for (int k = 0; k < NCODES; k++) begin
      $display("s21_model_code%0d_db = %.6g", k, s21_db(p, k, F0));
      $display("c_tank_code%0d_f = %.6g", k, c_tank_f(p, k));
      $display("q_loaded_code%0d = %.6g", k, q_loaded(p, k));
    end
    $display("req_ohm = %.6g", req_ohm(p, F0));
    $display("leq_h = %.6g", leq_h(p, F0));
    $display("rin_ohm = %.6g", rin_ohm(p));
    $display("f_in_hz = %.6g", f_in_hz(p));
    $display("vgs_per_vs = %.6g", cabs(vgs_per_vs(p, F0)));
    $display("rd_ohm = %.6g", rd_ohm(p, code));
    $display("swing22_v = %.6g", swing_v(p, -22.0));
    if (!$test$plusargs("tank_only")) begin
      $display("nf_db = %.6g", nf_db(p, code));
      $display("ip1db_dbm = %.6g", ip1db_dbm(p, code));
      $display("iip3_dbm = %.6g", iip3_dbm(p, code));
      $display("gain_ratio_22_db = %.6g", db20(gain_ratio(p, swing_v(p, -22.0))));
    end
    $finish;
  end
endmodule
