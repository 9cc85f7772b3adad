* cosim_smoke: funl_trim in ngspice through d_cosim (the Verilator library build/cosim/funl_trim_cosim.so).
* A smoke test of the library and its bridges, not a bench of the macro: the comparator is a stand-in.
* Models, {vdd} and .temp come from the file that includes this one (mk/cosim.mk writes it; kit models and
* sky130_fd_sc_hd cells). Run from the project root, where the library's relative path holds.
*
* Inputs: TCLK 50 MHz through 50 ohm with 0.2 ns edges; RST_N, ENCAL, TC[2:0] static through 50 ohm;
* all into adc_bridge at vdd/2. Outputs: dac_bridge (0.1 ns edges) into sky130_fd_sc_hd__buf_2, each buffer
* loaded with 20 fF, as the analog top does (no bridge drives an analog node of the macro).
* CMP stand-in: a tank that peaks at code 3. A latch (d_dff) clocked by STROBE, 1.5 ns decision time, holds
* SWAP xor CODE[2]: codes 0-3 read better (CMP0 = 0, CMP1 = 1), codes 4-7 worse (CMP0 = 1, CMP1 = 0). It drives
* CMP through a dac_bridge and a kit buffer back into the logic's adc_bridge.
* Expected: CODE = TC = 5 in reset; the search takes codes 1, 2, 3 as better, decides code 4 worse and ends at
* the end of code 4's slot with CODE = 3 and DONE high, on TCLK's 100th rising edge after RST_N rises (2 + 2
* synchroniser edges, 16 settling, five 16-cycle slots); ENCAL low after DONE changes nothing.

vvdd vdd 0 {vdd}
vvss vss 0 0

* ---- inputs ----
vclk tclk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk tclk_s tclk 50
crst_n_pin tclk 0 5f
vrst rst_s 0 pwl(0 0 55n 0 55.2n {vdd})
rrst rst_s rst_n 50
* ENCAL high from the start, low at 2.3 us (after DONE)
venc enc_s 0 pwl(0 {vdd} 2.3u {vdd} 2.3002u 0)
renc enc_s encal 50
vtc2 tc2 0 {vdd}
vtc1 tc1 0 0
vtc0 tc0 0 {vdd}

a_in [tclk rst_n encal tc2 tc1 tc0 cmp] [d_tclk d_rst_n d_encal d_tc2 d_tc1 d_tc0 d_cmp] trim_in
.model trim_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* ---- the logic: din = {TCLK, RST_N, ENCAL, TC[2:0], CMP}, dout = {CODE[2:0], DONE, SAMPLE, SWAP, STROBE} ----
a_trim [d_tclk d_rst_n d_encal d_tc2 d_tc1 d_tc0 d_cmp]
+ [d_code2 d_code1 d_code0 d_done d_sample d_swap d_strobe] trim_logic
.model trim_logic d_cosim (simulation="build/cosim/funl_trim_cosim.so" delay=0.3n)

* ---- outputs: bridge, kit buffer, 20 fF load ----
a_out [d_code2 d_code1 d_code0 d_done d_sample d_swap d_strobe]
+ [code2_b code1_b code0_b done_b sample_b swap_b strobe_b] trim_out
.model trim_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n)
xb_code2 code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xb_code1 code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xb_code0 code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xb_done done_b vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xb_sample sample_b vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xb_swap swap_b vss vss vdd vdd swap sky130_fd_sc_hd__buf_2
xb_strobe strobe_b vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
cl_code2 code2 0 20f
cl_code1 code1 0 20f
cl_code0 code0 0 20f
cl_done done 0 20f
cl_sample sample 0 20f
cl_swap swap 0 20f
cl_strobe strobe 0 20f

* ---- CMP stand-in ----
a_cmpd [d_swap d_code2] d_cmpd cmp_xor
.model cmp_xor d_xor (rise_delay=10p fall_delay=10p)
a_cmpq d_cmpd d_strobe null null d_cmpq null cmp_latch
.model cmp_latch d_dff (clk_delay=1.5n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
a_cmpo [d_cmpq] [cmp_b] trim_out
xb_cmp cmp_b vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
cl_cmp cmp 0 5f

.save v(vdd) v(tclk) v(rst_n) v(encal) v(cmp) v(code2) v(code1) v(code0) v(done) v(sample) v(swap) v(strobe)

.control
set num_threads=1
tran 0.05n 2.6u
meas tran vdd_v find v(vdd) at=1n
let vth = 0.5 * vdd_v
* CODE during reset (TC = 5)
meas tran c2r find v(code2) at=40n
meas tran c1r find v(code1) at=40n
meas tran c0r find v(code0) at=40n
let code_reset = 4 * (c2r gt vth) + 2 * (c1r gt vth) + (c0r gt vth)
* DONE: when it rises; CODE just before ENCAL falls and at the end
meas tran t_done when v(done)=vth rise=1
meas tran c2d find v(code2) at=2.25u
meas tran c1d find v(code1) at=2.25u
meas tran c0d find v(code0) at=2.25u
meas tran c2e find v(code2) at=2.59u
meas tran c1e find v(code1) at=2.59u
meas tran c0e find v(code0) at=2.59u
meas tran done_end find v(done) at=2.59u
let code_done = 4 * (c2d gt vth) + 2 * (c1d gt vth) + (c0d gt vth)
let code_end = 4 * (c2e gt vth) + 2 * (c1e gt vth) + (c0e gt vth)
let done_us = t_done * 1e6
* TCLK rises at 10 ns + 20 ns n; RST_N rises at 55 ns, so the first edge after it is at 70 ns
let done_edge = floor((t_done - 50n) / 20n + 0.5)
* strobes: two a code for codes 1-4; the ninth must not exist
meas tran t_strobe8 when v(strobe)=vth rise=8
meas tran sample_max max v(sample)
meas tran done_max max v(done)
echo "code_reset = $&code_reset"
echo "code = $&code_done"
echo "code_after_encal_low = $&code_end"
echo "done_us = $&done_us"
echo "done_edge = $&done_edge"
echo "done_end_v = $&done_end"
echo "done_high_v = $&done_max"
echo "sample_high_v = $&sample_max"
echo "strobe8_us = $&t_strobe8"
.endc
