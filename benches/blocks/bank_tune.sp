* bank_tune: funl_bank in the drain tank it sits in: f0 at each of the eight codes and the tuning range
* Signoff's deck for the bank's own row (signoff/funl_bank.toml): tune_pct = f0(code 0) / f0(code 7) - 1, in %.
* The tank at D, as in spice/funl_analog.spice:
*  - Ld 1.75 nH at Q 12 (1.12 ohm at 27 C, with the thick metal's temperature coefficient) and the 0.1 nH,
*    0.05 ohm strap to funl_decap in series, D to VDD: 1.85 nH, as in spice/funl_analog.spice.
*  - The rest of the tank at D: funl_core's output divider, C1 (5 x 30.6 x 30.6 um MIM) from D to OUT and C2
*    (12 x 30.6 x 30.6 um) from OUT to VSS, with the 50 ohm RF port on OUT: 6.69 pF at f0 (tt). These are kit
*    MIMs here so that they follow the cap corner with the bank. Plus CREST 0.17 pF: M2's drain and the
*    detector's Cc behind OUT (0.09 pF: the AC admittance at D of funl_analog with the bank and Ld taken out,
*    schematic, tt, is 6.80 pF at f0, of which the divider alone is 6.69 pF, less its 20 fF route estimate), and
*    the drawn core's wiring at D to N1, VSSI and VCAS (81 fF, extracted: the design notes, funl_core drawn).
*    The divider's own extra in the extraction (D to OUT, 466 fF) is Magic's count over the MIM plates (the
*    pending list's tool note), which kit MIMs here leave out.
* f0 is the resonance of the whole tank: where the phase of Z(D) crosses zero (Im Y(D) = 0), found on a 0.5 MHz
* grid from 1.0 to 1.6 GHz. The parallel load does not move that frequency, so only the capacitance matters.
* Ld sets where the codes sit, not the ratio of two of them, which is the row.
* Also printed: the bank's capacitance at each code at 1.2276 GHz (c_codeK_pf), f0 at each code (f0_codeK_ghz),
* the bank's Q at code 7 (every switch on: the switch path's Q, q_sw) and at code 0 (q_off).
* The gates are driven static from {vdd} or 0 through 1 kohm (the kit buffers in funl_analog are static too).
.param w0 = 7.7133e9
vsup vdd 0 {vdd}
xbank dbk b0 b1 b2 vdd 0 funl_bank
* zero-volt probe: the bank's own current
vbk d dbk dc 0
lld vdd d_l 1.85n
rld d_l d 1.17 tc1=3.5e-3 tc2=-7.5e-7
xc1 d out sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6 MF=5 m=5
xc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6 MF=12 m=12
rport out 0 50
crest d 0 0.17p
* 1 A AC into D: v(d) is Z(D)
iin 0 d dc 0 ac 1
vb0 b0s 0 0
rb0 b0s b0 1k
vb1 b1s 0 0
rb1 b1s b1 1k
vb2 b2s 0 0
rb2 b2s b2 1k

.control
set num_threads=1
op
let vhi = v(vdd)
set vh = $&vhi
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4*$b2 + 2*$b1 + $b0
      set k = $&code
      alter vb0 dc = $b0 * $vh
      alter vb1 dc = $b1 * $vh
      alter vb2 dc = $b2 * $vh
      ac lin 1201 1.0e9 1.6e9
      let phz = ph(v(d))
      meas ac f0_hz when phz=0
      let f0g = f0_hz / 1e9
      echo "f0_code{$k}_ghz = $&f0g"
      if $k = 0
        set f0lo = $&f0g
      end
      if $k = 7
        set f0hi = $&f0g
      end
      destroy
      ac lin 1 1.2276e9 1.2276e9
      let ybk = i(vbk) / v(d)
      let cbk = imag(ybk) / (2 * pi * 1.2276e9) * 1e12
      let qbk = imag(ybk) / real(ybk)
      echo "c_code{$k}_pf = $&cbk"
      if $k = 0
        echo "q_off = $&qbk"
      end
      if $k = 7
        echo "q_sw = $&qbk"
      end
      destroy
    end
  end
end
let tune = ($f0lo / $f0hi - 1) * 100
echo "tune_pct = $&tune"
.endc
.end
