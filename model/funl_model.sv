// verilator lint_off DECLFILENAME
// (the file is named after the model, its package funl_model_pkg after the convention for packages)
// funl_model_pkg: the real-number model of the Funl LNA (gain, noise figure, compression against tank code).
// It reads like the equations of P. Leroux, J. Janssens and M. Steyaert, "A 0.8-dB NF ESD-protected 9-mW CMOS
// LNA operating at 1.23 GHz", IEEE J. Solid-State Circuits, 2002, section III: the source seen at the gate plane
// through the pad's parallel capacitance ((1), (2)), the input loop and its real part Rin = wT Ls + 1/(kappa gm)
// ((8)), the drain current, the drain tank and the capacitive divider into the 50 ohm port, the noise factor
// ((10), with the coils' and resistors' losses as their own terms) and compression from the core's polynomial
// transfer with the drain's headroom ((11)).
// Every parameter comes from block runs at the corner (python3 -m funl_meas.model_bench, benches/model/) or from
// the element values of the hand-written top and board; params_t says which, with its unit.
// The two modes are two parameter sets of the same equations: the low-power mode (LP high: funl_bias's replica
// ratio halved, so M1's current, gm, Cgs and the drain's headroom move) is the set from block runs with LP high
// at the corner (the model bench with SIGNOFF_LP = 1); nothing in the equations depends on the mode.
// Complex small-signal arithmetic is done on cpx_t (Verilator 5.046 returns unpacked structs from functions).
package funl_model_pkg;
  localparam real F0 = 1.2276e9;
  localparam real PI = 3.14159265358979;
  localparam real KB = 1.380649e-23;      // Boltzmann's constant (J/K)
  localparam real T0 = 290.0;             // noise figure's reference temperature (K)
  localparam int  NCODES = 8;

  typedef struct {
    // corner
    real temp_c;     // temperature (C)
    real vdd_v;      // supply (V)
    // board and hand-written top (spice/funl_analog.spice, benches/board.spice), as written there
    real rs_ohm;     // antenna source resistance (ohm)
    real lg_h;       // off-chip gate coil plus RFIN's bondwire (H)
    real rlg_ohm;    // their series loss, Q 30 at f0 (ohm)
    real cdc_f;      // DC block in the antenna path (F)
    real rb_ohm;     // RB, the gate's bias feed from VG (ohm)
    real rg_ohm;     // RG, M1's gate resistance estimate between RFIN and G (ohm)
    real rl_ohm;     // RF port's load (ohm)
    // funl_esd in place at the gate bias (core.sp, 2.)
    real cp_f;       // Cp: pad and clamps' capacitance at RFIN (F)
    real gp_s;       // Gp: their loss (S)
    // funl_core at the bias point, S grounded (core.sp, 1.)
    real vg_v;       // gate bias VG from funl_bias (V)
    real id_a;       // M1's drain current at VG (A)
    real gm_s;       // transconductance at f0, |I_D / V_G| (S)
    real cgs_f;      // M1's and MCX's gate-source capacitance (F)
    real cgd_f;      // the rest of the gate's capacitance to AC ground: Cgd with its Miller share, Cgb (F)
    real kappa;      // the non-quasi-static factor of (8): 1/(kappa gm) is the gate's series loss
    real idn2_a2hz;  // drain noise current at f0 (M1 and M2, A^2/Hz)
    // the degeneration the gate sees in place: the on-chip Ls, VSSI's bondwires, the ground bounce (core.sp, 2.)
    real ls_h;       // Ls (H)
    real rls_ohm;    // its series loss (ohm)
    // drain tank (core.sp, 3. and 4.)
    real ld_h;       // drain coil with its strap (H), with funl_decap at its return and the VDD bondwire
    real rld_ohm;    // its series loss at the corner (ohm): Q 12 at 27 C with the thick metal's tc, strap, decap
    real c1_f;       // C1, D to OUT (F)
    real c2_f;       // C2, OUT to VSS, with OUT's own load (detector, route) (F)
    real g2_s;       // OUT's own loss to ground, the detector's (S)
    real cd_f;       // everything else at D at code 0 (the bank's off branches, M2's drain, wiring) (F)
    real gd_s;       // its conductance (the cascode's output conductance, the bank's off loss) (S)
    real cbank_f[8];   // the bank's measured capacitance at D at each code, over code 0's (F); [0] = 0
    real gbank_s[8];   // its conductance over code 0's (the switches' loss) (S); [0] = 0
    real bounce_re[8]; // VSS's bounce against D at each code, V_VSS / V_D (real part): C2 returns to VSS
    real bounce_im[8]; // (imaginary part)
    // the core's large-signal transfer (transfer.sp): i_D - I_D0 = a1 v + a2 v^2 + ... + a5 v^5, v the gate's
    // swing, fitted over |v| <= fit_v with the drain fed through the tank's load at the best code
    real a1_s;       // (A/V)
    real a2_a_v2;    // (A/V^2)
    real a3_a_v3;    // (A/V^3)
    real a4_a_v4;    // (A/V^4)
    real a5_a_v5;    // (A/V^5)
    real fit_v;      // half-width of the fit window (V)
  } params_t;

  // ---- complex numbers ----
  typedef struct { real re; real im; } cpx_t;
  function automatic cpx_t cx(input real re, input real im);
    cpx_t r; r.re = re; r.im = im; return r;
  endfunction
  function automatic cpx_t cadd(input cpx_t a, input cpx_t b);
    return cx(a.re + b.re, a.im + b.im);
  endfunction
  function automatic cpx_t csub(input cpx_t a, input cpx_t b);
    return cx(a.re - b.re, a.im - b.im);
  endfunction
  function automatic cpx_t cmul(input cpx_t a, input cpx_t b);
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction
  function automatic cpx_t cdiv(input cpx_t a, input cpx_t b);
    real d = b.re * b.re + b.im * b.im;
    if (d == 0.0) $fatal(1, "funl_model: division by a complex zero");
    return cx((a.re * b.re + a.im * b.im) / d, (a.im * b.re - a.re * b.im) / d);
  endfunction
  function automatic cpx_t cinv(input cpx_t a);
    return cdiv(cx(1.0, 0.0), a);
  endfunction
  function automatic cpx_t cpar(input cpx_t a, input cpx_t b);   // a || b
    return cdiv(cmul(a, b), cadd(a, b));
  endfunction
  function automatic real cabs2(input cpx_t a);
    return a.re * a.re + a.im * a.im;
  endfunction
  function automatic real cabs(input cpx_t a);
    return $sqrt(cabs2(a));
  endfunction
  function automatic real db20(input real x);
    return 20.0 * $log10(x);
  endfunction

  // ---- reading the parameters ----
  localparam int NPAR = 63;      // the names in the file: params_t's scalars and its tables' entries
  function automatic params_t read_params(input string path);
    params_t p;
    int fd, n, lineno;
    string line, name, eq, val, rest;
    real v;
    int seen[string];
    p.cbank_f[0] = 0.0;
    p.gbank_s[0] = 0.0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "funl_model: cannot open the parameter file %s", path);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      // $sscanf returns -1 in this simulator when the line ends before every conversion is made, so the words are
      // counted by what was assigned.
      name = ""; eq = ""; val = ""; rest = "";
      void'($sscanf(line, "%s %s %s %s", name, eq, val, rest));
      if (name.len() == 0 || name.substr(0, 0) == "#") continue;              // blank line or comment
      if (eq != "=" || val.len() == 0 || rest.len() != 0)
        $fatal(1, "funl_model: %s:%0d: not a line 'name = number': %s", path, lineno, line);
      rest = "";
      n = $sscanf(val, "%g%s", v, rest);
      if (n == 0 || rest.len() != 0 || v != v || v > 1e300 || v < -1e300)
        $fatal(1, "funl_model: %s:%0d: %s is not a finite number", path, lineno, val);
      if (seen.exists(name)) $fatal(1, "funl_model: %s:%0d: %s given twice", path, lineno, name);
      seen[name] = 1;
      case (name)
        "temp_c": p.temp_c = v;      "vdd_v": p.vdd_v = v;
        "rs_ohm": p.rs_ohm = v;      "lg_h": p.lg_h = v;          "rlg_ohm": p.rlg_ohm = v;
        "cdc_f": p.cdc_f = v;        "rb_ohm": p.rb_ohm = v;      "rg_ohm": p.rg_ohm = v;
        "rl_ohm": p.rl_ohm = v;      "cp_f": p.cp_f = v;          "gp_s": p.gp_s = v;
        "vg_v": p.vg_v = v;          "id_a": p.id_a = v;          "gm_s": p.gm_s = v;
        "cgs_f": p.cgs_f = v;        "cgd_f": p.cgd_f = v;        "kappa": p.kappa = v;
        "idn2_a2hz": p.idn2_a2hz = v; "ls_h": p.ls_h = v;         "rls_ohm": p.rls_ohm = v;
        "ld_h": p.ld_h = v;          "rld_ohm": p.rld_ohm = v;    "c1_f": p.c1_f = v;
        "c2_f": p.c2_f = v;          "g2_s": p.g2_s = v;          "cd_f": p.cd_f = v;
        "gd_s": p.gd_s = v;          "a1_s": p.a1_s = v;          "a2_a_v2": p.a2_a_v2 = v;
        "a3_a_v3": p.a3_a_v3 = v;    "a4_a_v4": p.a4_a_v4 = v;    "a5_a_v5": p.a5_a_v5 = v;
        "fit_v": p.fit_v = v;
        "bounce0_re": p.bounce_re[0] = v;  "bounce0_im": p.bounce_im[0] = v;
        "cbank1_f": p.cbank_f[1] = v;  "gbank1_s": p.gbank_s[1] = v;
        "bounce1_re": p.bounce_re[1] = v;  "bounce1_im": p.bounce_im[1] = v;
        "cbank2_f": p.cbank_f[2] = v;  "gbank2_s": p.gbank_s[2] = v;
        "bounce2_re": p.bounce_re[2] = v;  "bounce2_im": p.bounce_im[2] = v;
        "cbank3_f": p.cbank_f[3] = v;  "gbank3_s": p.gbank_s[3] = v;
        "bounce3_re": p.bounce_re[3] = v;  "bounce3_im": p.bounce_im[3] = v;
        "cbank4_f": p.cbank_f[4] = v;  "gbank4_s": p.gbank_s[4] = v;
        "bounce4_re": p.bounce_re[4] = v;  "bounce4_im": p.bounce_im[4] = v;
        "cbank5_f": p.cbank_f[5] = v;  "gbank5_s": p.gbank_s[5] = v;
        "bounce5_re": p.bounce_re[5] = v;  "bounce5_im": p.bounce_im[5] = v;
        "cbank6_f": p.cbank_f[6] = v;  "gbank6_s": p.gbank_s[6] = v;
        "bounce6_re": p.bounce_re[6] = v;  "bounce6_im": p.bounce_im[6] = v;
        "cbank7_f": p.cbank_f[7] = v;  "gbank7_s": p.gbank_s[7] = v;
        "bounce7_re": p.bounce_re[7] = v;  "bounce7_im": p.bounce_im[7] = v;
        default: $fatal(1, "funl_model: %s:%0d: unknown name %s", path, lineno, name);
      endcase
    end
    $fclose(fd);
    if (seen.num() != NPAR)
      $fatal(1, "funl_model: %s: %0d of the %0d parameters given", path, seen.num(), NPAR);
    return p;
  endfunction

  // ---- the input: source, pad and gate loop ----
  function automatic real w_of(input real f_hz);
    return 2.0 * PI * f_hz;
  endfunction

  // The source branch seen from RFIN: RS, the coils' loss, the coils (33 nH + 1 nH bond) and the DC block.
  function automatic cpx_t z_src(input params_t p, input real w);
    return cx(p.rs_ohm + p.rlg_ohm, w * p.lg_h - 1.0 / (w * p.cdc_f));
  endfunction
  // What sits across RFIN beside the gate: Cp with its loss, and RB to VG (an AC ground).
  function automatic cpx_t y_pad(input params_t p, input real w);
    return cx(p.gp_s + 1.0 / p.rb_ohm, w * p.cp_f);
  endfunction

  // (1), (2): the source transformed by the parallel capacitance to a series Req + j w Leq at the gate plane,
  // Req = Rs / ((1 - w^2 Lg Cp)^2 + (w Rs Cp)^2), Leq = (Lg (1 - w^2 Lg Cp) - Rs^2 Cp) / (same);
  // here with Rs the whole source branch's resistance and Lg its net reactance over w.
  function automatic real req_ohm(input params_t p, input real f_hz);
    real w = w_of(f_hz);
    cpx_t zs = z_src(p, w);
    real lg = zs.im / w, rs = zs.re, cp = p.cp_f;
    return rs / ((1.0 - w * w * lg * cp) ** 2 + (w * rs * cp) ** 2);
  endfunction
  function automatic real leq_h(input params_t p, input real f_hz);
    real w = w_of(f_hz);
    cpx_t zs = z_src(p, w);
    real lg = zs.im / w, rs = zs.re, cp = p.cp_f;
    return (lg * (1.0 - w * w * lg * cp) - rs * rs * cp) / ((1.0 - w * w * lg * cp) ** 2 + (w * rs * cp) ** 2);
  endfunction

  // (8): the gate's series branch, 1/(jw Cgs) + Zls + gm Zls / (jw Cgs) + 1/(kappa gm), whose real part is
  // Rin = wT Ls + 1/(kappa gm) (wT = gm / Cgs) and whose zero imaginary part is the input resonance.
  function automatic cpx_t z_ls(input params_t p, input real w);
    return cx(p.rls_ohm, w * p.ls_h);
  endfunction
  function automatic cpx_t z_gate_series(input params_t p, input real w);
    cpx_t zcgs = cx(0.0, -1.0 / (w * p.cgs_f));
    cpx_t zls = z_ls(p, w);
    cpx_t gz = cmul(cx(p.gm_s, 0.0), cdiv(zls, cx(0.0, w * p.cgs_f)));
    return cadd(cadd(cadd(zcgs, zls), gz), cx(1.0 / (p.kappa * p.gm_s), 0.0));
  endfunction
  function automatic real rin_ohm(input params_t p);       // Rin of (8) at f0
    return p.gm_s / p.cgs_f * p.ls_h + 1.0 / (p.kappa * p.gm_s);
  endfunction
  function automatic real f_in_hz(input params_t p);       // the input resonance: Leq + Ls with Cgs at f0
    return 1.0 / (2.0 * PI * $sqrt((leq_h(p, F0) + p.ls_h) * p.cgs_f));
  endfunction

  // The gate loop: Thevenin of the source at G (through Cp, RB, RG and the gate's shunt Cgd), and
  // Vgs = Veq / (jw Cgs Z_loop). Returns Vgs per volt of source EMF (complex).
  function automatic cpx_t vgs_per_vs(input params_t p, input real f_hz);
    real w = w_of(f_hz);
    cpx_t zs = z_src(p, w);
    cpx_t zsh = cinv(y_pad(p, w));
    cpx_t h_pad = cdiv(zsh, cadd(zs, zsh));             // EMF to RFIN's open-circuit voltage
    cpx_t z_rfin = cpar(zs, zsh);                       // (1), (2): Req + j w Leq (with RB)
    cpx_t z1 = cadd(z_rfin, cx(p.rg_ohm, 0.0));
    cpx_t zcgd = cx(0.0, -1.0 / (w * p.cgd_f));
    cpx_t h_g = cmul(h_pad, cdiv(zcgd, cadd(z1, zcgd)));
    cpx_t zg = cpar(z1, zcgd);
    cpx_t loop = cadd(zg, z_gate_series(p, w));         // the whole input loop
    return cdiv(h_g, cmul(cx(0.0, w * p.cgs_f), loop));
  endfunction

  // ---- the drain tank ----
  function automatic int bit_of(input int code, input int b);
    if (code < 0 || code >= NCODES) $fatal(1, "funl_model: code %0d is not 0..7", code);
    return (code >> b) & 1;
  endfunction
  // The bank at D at a code: code 0's is in cd/gd; each code adds its measured step (the three bits' branches
  // share VSS's return, so their steps do not quite add: up to 0.2 dB at code 7 at ss_hot).
  function automatic cpx_t y_bank(input params_t p, input int code, input real w);
    void'(bit_of(code, 0));
    return cx(p.gbank_s[code], w * p.cbank_f[code]);
  endfunction
  // The divider: C1 into OUT, where C2, OUT's own loss and the port's load sit.
  function automatic cpx_t z_out(input params_t p, input real w);
    return cinv(cx(p.g2_s + 1.0 / p.rl_ohm, w * p.c2_f));
  endfunction
  function automatic cpx_t y_div(input params_t p, input real w);
    return cinv(cadd(cx(0.0, -1.0 / (w * p.c1_f)), z_out(p, w)));
  endfunction
  // Ld with its series loss, as an admittance at D.
  function automatic cpx_t y_ld(input params_t p, input real w);
    return cinv(cx(p.rld_ohm, w * p.ld_h));
  endfunction
  // Everything at D but Ld.
  function automatic cpx_t y_cap(input params_t p, input int code, input real w);
    return cadd(cadd(y_div(p, w), cx(p.gd_s, w * p.cd_f)), y_bank(p, code, w));
  endfunction
  function automatic cpx_t y_d(input params_t p, input int code, input real w);
    return cadd(y_ld(p, w), y_cap(p, code, w));
  endfunction

  // All capacitance at D at a code (F), at f0: the divider as it loads D, the fixed part and the bank.
  function automatic real c_tank_f(input params_t p, input int code);
    real w = w_of(F0);
    cpx_t y = y_cap(p, code, w);
    return y.im / w;
  endfunction
  // The tank's loaded Q at f0: Rp / (w0 Ld), Rp the parallel resistance of everything at D (Ld's loss, the
  // bank, the divider with the port, the cascode).
  function automatic real q_loaded(input params_t p, input int code);
    real w = w_of(F0);
    cpx_t y = y_d(p, code, w);
    return 1.0 / (y.re * w * p.ld_h);
  endfunction
  // The load that the drain current sees at f0 (ohm).
  function automatic real rd_ohm(input params_t p, input int code);
    return 1.0 / cabs(y_d(p, code, w_of(F0)));
  endfunction

  // The divider's transfer to OUT: C1 from D and C2 from VSS into OUT's node, where OUT's own loss and the
  // port's load go to the board's ground: V_OUT = (jw C1 V_D + jw C2 V_VSS) / (jw (C1 + C2) + g2 + 1/RL),
  // V_VSS = bounce V_D.
  function automatic cpx_t h_div(input params_t p, input int code, input real w);
    cpx_t b, num;
    void'(bit_of(code, 0));                                   // 0..7 or $fatal
    b = cx(p.bounce_re[code], p.bounce_im[code]);
    num = cadd(cx(0.0, w * p.c1_f), cmul(cx(0.0, w * p.c2_f), b));
    return cdiv(num, cx(p.g2_s + 1.0 / p.rl_ohm, w * (p.c1_f + p.c2_f)));
  endfunction

  // ---- S21 ----
  // i_d = gm Vgs (the drain current with D held, a Norton source); V_D = i_d / Y_D; V_OUT = h_div V_D;
  // S21 = 2 V_OUT / V_S.
  function automatic real s21_db(input params_t p, input int code, input real f_hz);
    real w = w_of(f_hz);
    cpx_t id = cmul(cx(p.gm_s, 0.0), vgs_per_vs(p, f_hz));
    cpx_t vd = cdiv(id, y_d(p, code, w));
    return db20(2.0 * cabs(cmul(vd, h_div(p, code, w))));
  endfunction

  // ---- noise figure ((10), with each lossy element as its own term) ----
  // Every source is carried to the drain current at f0 and compared with the antenna resistance's own (at T0):
  // series voltages in the source branch (RS, the coils' loss) reach the gate as the EMF does; the current
  // noise of RB and Cp's loss at RFIN through the source branch in parallel; RG's voltage through the gate's
  // shunt; Ls's loss inside the loop; the drain's own noise less what Ls feeds back
  // (i_out = i_n (1 - gm Zls / D), D = jw Cgs Z_loop); and the losses at D (Ld, the bank, the cascode) as
  // currents beside the signal. Resistors sit at the corner's temperature; the port's load is noiseless.
  function automatic real nf_db(input params_t p, input int code);
    real w = w_of(F0);
    real t = p.temp_c + 273.15;
    cpx_t zs = z_src(p, w);
    cpx_t zsh = cinv(y_pad(p, w));
    cpx_t z_rfin = cpar(zs, zsh);
    cpx_t z1 = cadd(z_rfin, cx(p.rg_ohm, 0.0));
    cpx_t zcgd = cx(0.0, -1.0 / (w * p.cgd_f));
    cpx_t h_c = cdiv(zcgd, cadd(z1, zcgd));                   // a voltage at RFIN's Thevenin to G
    cpx_t h_s = cmul(cdiv(zsh, cadd(zs, zsh)), h_c);          // a series voltage in the source branch to G
    cpx_t zg = cpar(z1, zcgd);
    cpx_t dn = cmul(cx(0.0, w * p.cgs_f), cadd(zg, z_gate_series(p, w)));
    cpx_t gmd = cdiv(cx(p.gm_s, 0.0), dn);                     // drain current per volt at G's Thevenin
    cpx_t fb = csub(cx(1.0, 0.0), cdiv(cmul(cx(p.gm_s, 0.0), z_ls(p, w)), dn));
    cpx_t yd = y_d(p, code, w);
    real src, n_coil, n_rb, n_rg, n_ls, n_d, n_tank, g_tank;
    src = 4.0 * KB * T0 * p.rs_ohm * cabs2(h_s) * cabs2(gmd);
    n_coil = 4.0 * KB * t * p.rlg_ohm * cabs2(h_s) * cabs2(gmd);
    n_rb = 4.0 * KB * t * (p.gp_s + 1.0 / p.rb_ohm) * cabs2(cmul(z_rfin, h_c)) * cabs2(gmd);
    n_rg = 4.0 * KB * t * p.rg_ohm * cabs2(h_c) * cabs2(gmd);
    n_ls = 4.0 * KB * t * (p.rls_ohm > 0.0 ? p.rls_ohm : 0.0) * cabs2(gmd);
    n_d = p.idn2_a2hz * cabs2(fb);
    // the tank's own losses, less the port's share (the load is noiseless): Ld, bank, cascode, detector
    g_tank = yd.re - y_div(p, w).re;
    n_tank = 4.0 * KB * t * (g_tank > 0.0 ? g_tank : 0.0);
    return 10.0 * $log10((src + n_coil + n_rb + n_rg + n_ls + n_d + n_tank) / src);
  endfunction

  // ---- compression and intercept ((11)) ----
  // The fundamental of the polynomial for a gate swing A cos(wt): a1 A + 3/4 a3 A^3 + 5/8 a5 A^5 (the even
  // terms make no fundamental); the gain against a1's.
  function automatic real gain_ratio(input params_t p, input real a);
    return 1.0 + (0.75 * p.a3_a_v3 * a * a + 0.625 * p.a5_a_v5 * a * a * a * a) / p.a1_s;
  endfunction
  // Available input power (dBm) for a gate swing of peak A: the EMF is A / |Vgs/Vs|, P = Vs^2 / (8 Rs).
  function automatic real pin_dbm(input params_t p, input real a);
    real vs = a / cabs(vgs_per_vs(p, F0));
    return 10.0 * $log10(vs * vs / (8.0 * p.rs_ohm) / 1e-3);
  endfunction
  // The gate swing (peak) at an available input power (dBm).
  function automatic real swing_v(input params_t p, input real dbm);
    return $sqrt(8.0 * p.rs_ohm * 1e-3 * (10.0 ** (dbm / 10.0))) * cabs(vgs_per_vs(p, F0));
  endfunction
  // Input 1-dB compression: the swing where the fundamental's gain falls 1 dB, found by bisection inside the
  // fit window; a curve that has not fallen 1 dB at the window's edge gives the edge (a lower bound).
  // The code enters through the transfer, whose drain load is the tank's at the best code (model_bench).
  function automatic real ip1db_dbm(input params_t p, input int code);
    real lo = 0.0, hi = p.fit_v, mid;
    void'(bit_of(code, 0));
    if (db20(gain_ratio(p, hi)) > -1.0) return pin_dbm(p, hi);
    for (int k = 0; k < 60; k++) begin
      mid = 0.5 * (lo + hi);
      if (db20(gain_ratio(p, mid)) > -1.0) lo = mid; else hi = mid;
    end
    return pin_dbm(p, 0.5 * (lo + hi));
  endfunction
  // IIP3: the swing where the third-order term equals the fundamental's line, A = sqrt(4/3 |a1/a3|).
  function automatic real iip3_dbm(input params_t p, input int code);
    void'(bit_of(code, 0));
    if (p.a3_a_v3 == 0.0) $fatal(1, "funl_model: a3 is 0: no third-order term fitted");
    return pin_dbm(p, $sqrt(4.0 / 3.0 * ((p.a1_s / p.a3_a_v3) < 0.0 ? -(p.a1_s / p.a3_a_v3) : (p.a1_s / p.a3_a_v3))));
  endfunction
endpackage
