* detcomp: detector step at the best tank code, and the comparator's input offset (one mismatch sample a run)
* Part 1, the whole macro (spice/funl_analog.spice) on the sp bench's board: .ac of the eight tank codes at f0,
* the code of highest |S21| set, then a transient with the -30 dBm tone (20 mV peak EMF behind 50 ohm) and, from
* T1 = 300 ns on, -31 dBm (17.83 mV). DETI is averaged over 40 whole carrier cycles before T1 and before 600 ns;
* det_step_mv = DETI(-31 dBm) - DETI(-30 dBm) (more power gives a lower DETI, so the step is positive).
* Part 2, the macro's own sample and comparator in place, with the same mismatch draw as part 1 (`reset` re-reads
* the deck with the same seed), so the trim bench on this sample's header meets this comparator (review R8's
* record). The tone is off; the detector's filter node F (xdut.xdet.f, the gate of the DETI and DET followers) is
* driven through 1 kohm (against about 180 kohm of R2 from the detector's drain) at its part-1 level at -30 dBm,
* so DETI comes out of its own follower at about its part-1 level. SAMPLE (the macro's pin) is high from 10 to
* 150 ns, and SMP holds that level; then F steps 26 mV down and ramps to 26 mV up (about 0.43 mV a strobe);
* SWAP = 0; STROBE at 50 MHz with 0.2 ns edges from 205 ns, through the macro's own buffers. offset_mv =
* v(DETI) - v(SMP) just before the strobe whose decision first sets CMP (CMP = 1 when DETI > SMP + offset), read
* at the nodes, so the follower's gain and the 1 kohm's drop do not enter. Part 2's largest step is 400 ps (the
* strobe's edges are breakpoints; the ramp moves 9 uV in a step).
* Prints det_step_mv, offset_mv, offset_steps = offset_mv / det_step_mv. Any failed measure stops the run
* (quit 1) before a figure is printed.
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice
.param f0 = 1.2276e9
* ton: tone on (part 1) or off (part 2); flev: part 2's level at F, set from part 1's F at -30 dBm
.param ton = 1
.param flev = 1.0

* ---- board: benches/board.spice, and here the ports' sources and the controls ----
* the tone: -30 dBm until T1 = 300 ns, then -31 dBm (EMF peak 20 mV, 17.83 mV); AC 2 V for the code scan
btone s0 0 v = ton * (time < 300n ? 20m : 17.83m) * sin(2*3.14159265358979*f0*time)
vs1 s1 s0 dc 0 ac 2
rs1 s1 p1 50
vs2 s2 0 dc 0
rs2 s2 p2 50
* static controls through 1 kohm (EN, ENCAL high; bias trim code 8; the logic's outputs parked low)
ven ven_s 0 {vdd}
ren ven_s en 1k
vencal vencal_s 0 {vdd}
rencal vencal_s encal 1k
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vswap swap 0 0
* SAMPLE high from 10 ns to 150 ns, then the sample holds; STROBE at 50 MHz, first rising edge at 205 ns; both
* low in part 1
vsample sample 0 pwl(0 0 10n 0 10.2n {vdd*(1-ton)} 150n {vdd*(1-ton)} 150.2n 0)
vstrobe strobe 0 pulse(0 {vdd*(1-ton)} 205n 0.2n 0.2n 9.8n 20n)

* ---- part 2: F driven through 1 kohm (1 Tohm, nothing, in part 1): flev until 155 ns, then 26 mV down at
* 160 ns, and from 195 ns +21.7 uV/ns to 26 mV up at 2595 ns; +/-26 mV at F (about +/-24 mV at DETI) holds
* funl_cmp's designed offset (4.0 to 7.6 mV with nominal devices, make cmp-offset; review S7) with 5 sigma of the random one ----
vf fsrc 0 pwl(0 {flev} 155n {flev} 160n {flev-26m} 195n {flev-26m} 2595n {flev+26m})
rf fsrc xdut.xdet.f {ton > 0.5 ? 1e12 : 1e3}

.control
set num_threads=1
* ---- part 1a: |S21| at f0 for the eight codes; the best is the highest ----
op
let vhi = v(vdd_b)
set vh = $&vhi
set best = -1
set gbest = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alter vb0 dc = $b0 * $vh
      alter vb1 dc = $b1 * $vh
      alter vb2 dc = $b2 * $vh
      ac lin 1 1.2276e9 1.2276e9
      let g = mag(v(p2))
      let code = 4*$b2 + 2*$b1 + $b0
      set gk = $&g
      set k = $&code
      if $gk gt $gbest
        set gbest = $gk
        set best = $k
        set bb0 = $b0
        set bb1 = $b1
        set bb2 = $b2
      end
      destroy $curplot
    end
  end
end
if $best lt 0
  echo "detcomp: no tank code had a gain"
  quit 1
end
echo "best tank code $best, |S21| at f0 = $gbest"
alter vb0 dc = $bb0 * $vh
alter vb1 dc = $bb1 * $vh
alter vb2 dc = $bb2 * $vh
* ---- part 1b: the tone at -30 dBm, then -31 dBm from T1 = 300 ns; DETI over 40 carrier cycles ----
save v(xdut.deti) v(det) v(xdut.xdet.f)
* Gear integration at a 20 ps step at most. Trapezoidal at 20 ps: with funl_clamp in the macro, 7 of the 120
* mismatch runs stopped (time step too small, run C13); at 10 ps all 120 ran (run C14), but each run took about
* 95 s against 58 s, and detcomp's 120 runs were CI's longest path. det_step_mv of one deck (tt sample 1's, run in
* ngspice outside signoff, which drew other mismatch) read 40.1 (trapezoidal, 10 ps), 45.5 (5 ps), 41.8 (15 ps), 42.3 (20 ps), 40.4 (Gear, 10 ps) and 42.0 mV
* (Gear, 20 ps): a spread of about 10% over the integration; offset_mv 4.70 mV in all but the 5 ps run (4.32 mV).
* With Gear at 20 ps the 120 runs took 16 min on 8 cores and the row detector_step read 0.74 of a step at ss_hot,
* its largest (signoff sim signoff/funl.toml detcomp --samples 30, 2026-12-25), and the offsets' means and sigmas
* were those of run C14 to 0.1 mV.
option method=gear
tran 10p 600n 0 20p
option method=trap
let d30 = -1
let d30e = -1
let d31 = -1
let d31e = -1
let dt30 = -1
meas tran d30 avg v(xdut.deti) from=267.416n to=300n
meas tran d30e avg v(xdut.deti) from=234.832n to=267.416n
meas tran d31 avg v(xdut.deti) from=567.416n to=600n
meas tran d31e avg v(xdut.deti) from=534.832n to=567.416n
meas tran dt30 avg v(det) from=267.416n to=300n
let f30 = -1
meas tran f30 avg v(xdut.xdet.f) from=267.416n to=300n
if d30 lt 0 or d31 lt 0 or d30e lt 0 or d31e lt 0 or dt30 lt 0 or f30 lt 0
  echo "detcomp: a DETI measure failed"
  quit 1
end
let vd30 = d30
let vd31 = d31
let step = (d31 - d30)*1e3
let drift = max(abs(d30 - d30e), abs(d31 - d31e))*1e3
set deti30 = $&vd30
let vf30 = f30
set fl30 = $&vf30
set step_mv = $&step
set drift_mv = $&drift
echo "DETI at -30 dBm = $deti30 V, DET = $&dt30 V, F = $fl30 V, drift over the last 80 cycles = $drift_mv mV"
if $step_mv le 0
  echo "detcomp: the detector step is not positive ($step_mv mV)"
  quit 1
end
if $drift_mv gt 0.3
  echo "detcomp: DETI not settled ($drift_mv mV between the last two windows)"
  quit 1
end
destroy $curplot
* ---- part 2: tone off, F at its -30 dBm level, then the ramp; the macro's own comparator ----
alterparam ton = 0
alterparam flev = $fl30
reset
save v(xdut.deti) v(xdut.smp) v(cmp)
* the run stops once CMP has risen past 0.9 VDD after the first strobe: nothing after the flip is read, and the
* 2600 ns end is kept for an offset near the ramp's top (a tt run: part 2 took 18.5 of the run's 62 s, CMP rose
* at about 1.8 us)
let vstop = 0.9*$vh
stop when v(cmp) > $&vstop when time > 225n
tran 20p 2600n 0 400p
let c0 = -1
let tflip = -1
let vin_a = -1
let vin_b = -1
meas tran c0 find v(cmp) at=224n
if c0 lt -0.5
  echo "detcomp: CMP not measured at the first strobe"
  quit 1
end
if c0 gt 0.5*$vh
  echo "detcomp: the comparator decided INA > INB at the first strobe (offset below about -24 mV)"
  quit 1
end
meas tran tflip when v(cmp)=0.5*$vh rise=1 td=224n
if tflip lt 0
  echo "detcomp: CMP never rose (offset above about +24 mV)"
  quit 1
end
let tstb = floor((tflip - 205n)/20n)*20n + 205n
let tbefore = tstb - 0.1n
meas tran vin_a find v(xdut.deti) at=tbefore
meas tran vin_b find v(xdut.smp) at=tbefore
if vin_a lt 0 or vin_b lt 0
  echo "detcomp: input levels not measured"
  quit 1
end
let off = (vin_a - vin_b)*1e3
set offset_mv = $&off
let ost = off/$step_mv
set offset_steps = $&ost
echo "det_step_mv = $step_mv"
echo "offset_mv = $offset_mv"
echo "offset_steps = $offset_steps"
.endc
.end
