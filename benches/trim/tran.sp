* trim, transient: the whole Funl circuit searching its tank code at the -30 dBm tone (transistors + logic)
* A template: funl_meas.trim_bench fills ROOT, T_OFF, T_OFF_E, TSTOP and the cosim lines, and puts the
* corner's header and the cells (signoff's $SIGNOFF_HEADER, $SIGNOFF_NETLIST) in front.
.include ROOT/spice/funl_analog.spice
.param w0 = 7.7133e9
xdut vdd_c 0 rfin rfout det iref en encal bt0 bt1 bt2 bt3 b0 b1 b2 sample swap strobe cmp funl_analog

* ---- board ----
* the -30 dBm trim tone: 20 mV peak EMF behind 50 ohm (1 uW available)
vs1 s1 0 dc 0 sin(0 20m 1.2276e9)
rs1 s1 p1 50
cdc p1 n1 100p
llg n1 n2 33n
rlg n2 n3 {w0*33n/30}
llb n3 n4 1n
rlb n4 rfin {w0*1n/30}
vs2 s2 0 dc 0
rs2 s2 p2 50
* RFOUT is DC-free behind C1; p2 is the port node.
vmo p2 rfout dc 0
vsup vdd_b 0 {vdd}
lbd vdd_b vdd_m 1n
rbd vdd_m vdd_c {w0*1n/30}
iref 0 iref 100u
rref iref 0 1meg
cdet det 0 2p
* ---- the trim logic (rtl/funl_trim.sv) in d_cosim, built by Verilator (make: build/cosim) ----
* test clock 50 MHz through 50 ohm with 0.2 ns edges; RST_N released at 40 ns; TC (stored code) = 4
vtclk tclk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rtclk tclk_s tclk 50
vrst rst_s 0 pwl(0 0 40n 0 40.2n {vdd})
rrst rst_s rst_n 50
vtc2 tc2_s 0 {vdd}
rtc2 tc2_s tc2 1k
vtc1 tc1 0 0
vtc0 tc0 0 0
* the logic's input pins (about 5 fF each)
ctclk tclk 0 5f
crst rst_n 0 5f
cenl encal 0 5f
COSIM_LINES
* static controls through 1 kohm (EN, ENCAL high; bias trim code 8; the logic's outputs parked low)
ven ven_s 0 {vdd}
ren ven_s en 1k
* ENCAL high for the search, low after DONE (at T_OFF, past the longest search) before the measurement
vencal vencal_s 0 pwl(0 {vdd} T_OFF {vdd} T_OFF_E 0)
rencal vencal_s encal 50
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 {vdd}

.save v(p2) v(done) v(b0) v(b1) v(b2) v(vdd_b) i(vsup)
.control
set num_threads=1
tran 20p TSTOP 0 25p
meas tran m_t_done when v(done)=0.9 rise=1
meas tran m_b0_end find v(b0) at=TSTOP
meas tran m_b1_end find v(b1) at=TSTOP
meas tran m_b2_end find v(b2) at=TSTOP
meas tran m_b0_off find v(b0) at=T_OFF
meas tran m_b1_off find v(b1) at=T_OFF
meas tran m_b2_off find v(b2) at=T_OFF
meas tran m_done_end find v(done) at=TSTOP
let pw = -v(vdd_b)*i(vsup)
meas tran m_p_search avg pw from=100n to=T_OFF
echo "t_done = $&m_t_done"
echo "b0_end = $&m_b0_end"
echo "b1_end = $&m_b1_end"
echo "b2_end = $&m_b2_end"
echo "b0_off = $&m_b0_off"
echo "b1_off = $&m_b1_off"
echo "b2_off = $&m_b2_off"
echo "done_end = $&m_done_end"
echo "p_search = $&m_p_search"
wrdata rfout.dat v(p2)
.endc
.end
