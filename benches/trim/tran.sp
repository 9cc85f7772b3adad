* trim, transient: the whole Funl circuit with the -30 dBm tone (transistors + logic)
* A template: funl_meas.trim_bench fills ROOT, the sources' waveforms (EN_WAVE, RST_WAVE, ENCAL_WAVE, TC0_V ..
* TC2_V), the times T_RST, T_OFF, T_OFF_E, TSTOP, T_END (1 ns before TSTOP: a find at TSTOP itself can fail),
* SEARCH_MEAS, the cosim lines and RFOUT_DAT (the file of v(p2)), and puts the corner's header and the cells
* (signoff's $SIGNOFF_HEADER, $SIGNOFF_NETLIST) in front. A search run's SEARCH_MEAS also writes WAVE_DAT
* (NAME_wave.dat: the search's waveforms on a 1 ns grid from T_WAVE0, 40 ns before RST_N's release, to
* T_OFF_E, for the datasheet's plot). Four runs use it:
*   search:  EN and ENCAL high from the start, RST_N released at 40 ns; the search; ENCAL low at T_OFF
*   stored:  ENCAL low throughout, TC = the stored code, RST_N pulsed low from 20 to 60 ns (second review,
*            case 3): CODE must stay TC and DONE low; T_OFF is then the tone window's start
*   en-step: EN low until 20 ns, RST_N held low 10 RB Cdc = 10 us after EN (second review, case 2), TC = the
*            stored code (the wake-up is read from the hold); the search
*   mode:    as stored, with LP high from 0.3 to 3.3 us and low again to the end (the mode change)
* RIPPLE_ALTER, with a ripple on VDD (the trim bench's options), turns vkick (benches/board.spice, in series
* with the supply) into a sine before the transient; with none, the line is dropped and the deck is as before.
* MODE_ALTER and MODE_MEAS, in the mode-change run only (the plan's "Power-down and low-power modes"): vlp
* (benches/board.spice) made a PWL that toggles LP, and the bank pins' least and largest values from RST_N's
* release to the end (CODE must not move); in every other run both lines are dropped.
* TONE_AMP is the tone's EMF peak: 20m at -30 dBm, another level when the bench's option sets one.
.include ROOT/spice/funl_analog.spice
.include ROOT/benches/board.spice

* ---- board: benches/board.spice, and here the ports' sources and the controls ----
* the -30 dBm trim tone: TONE_AMP = 20 mV peak EMF behind 50 ohm (1 uW available), present from the start
* (0 in review S7's run with no tone; another level with the bench's option)
vs1 s1 0 dc 0 sin(0 TONE_AMP 1.2276e9)
rs1 s1 p1 50
vs2 s2 0 dc 0
rs2 s2 p2 50
* ---- the trim logic (rtl/funl_trim.sv) in d_cosim, built by Verilator (make: build/cosim) ----
* test clock 50 MHz through 50 ohm with 0.2 ns edges; RST_N through 50 ohm; TC (stored code) through 1 kohm
vtclk tclk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rtclk tclk_s tclk 50
vrst rst_s 0 RST_WAVE
rrst rst_s rst_n 50
vtc2 tc2_s 0 TC2_V
rtc2 tc2_s tc2 1k
vtc1 tc1_s 0 TC1_V
rtc1 tc1_s tc1 1k
vtc0 tc0_s 0 TC0_V
rtc0 tc0_s tc0 1k
* the logic's input pins (about 5 fF each)
ctclk tclk 0 5f
crst rst_n 0 5f
cenl encal 0 5f
COSIM_LINES
* EN through 1 kohm; bias trim code 8
ven ven_s 0 EN_WAVE
ren ven_s en 1k
* ENCAL: high for a search and low after DONE (at T_OFF, past the longest search) before the measurement
vencal vencal_s 0 ENCAL_WAVE
rencal vencal_s encal 50
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 {vdd}

* v(p2) and the pins for the figures; the detector's level, the held sample and the logic's pins for WAVE_DAT
.save v(p2) v(done) v(b0) v(b1) v(b2) v(vdd_b) i(vsup)
.save v(xdut.deti) v(xdut.smp) v(sample) v(swap) v(strobe) v(cmp)
.control
set num_threads=1
RIPPLE_ALTER
MODE_ALTER
tran 20p TSTOP 0 25p
SEARCH_MEAS
MODE_MEAS
meas tran m_b0_end find v(b0) at=T_END
meas tran m_b1_end find v(b1) at=T_END
meas tran m_b2_end find v(b2) at=T_END
meas tran m_b0_off find v(b0) at=T_OFF
meas tran m_b1_off find v(b1) at=T_OFF
meas tran m_b2_off find v(b2) at=T_OFF
meas tran m_done_end find v(done) at=T_END
meas tran m_done_max max v(done) from=T_RST to=T_END
echo "b0_end = $&m_b0_end"
echo "b1_end = $&m_b1_end"
echo "b2_end = $&m_b2_end"
echo "b0_off = $&m_b0_off"
echo "b1_off = $&m_b1_off"
echo "b2_off = $&m_b2_off"
echo "done_end = $&m_done_end"
echo "done_max = $&m_done_max"
wrdata RFOUT_DAT v(p2)
.endc
.end
