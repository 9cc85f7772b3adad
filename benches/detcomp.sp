* detcomp: detector step at the best tank code, and the comparator's input offset (one mismatch sample a run)
* Part 1, the whole macro (spice/funl_analog.spice) on the sp bench's board: .ac of the eight tank codes at f0,
* the code of highest |S21| set, then a transient with the -30 dBm tone (20 mV peak EMF behind 50 ohm) and, from
* T1 = 300 ns on, -31 dBm (17.83 mV). DETI is averaged over 40 whole carrier cycles before T1 and before 600 ns;
* det_step_mv = DETI(-31 dBm) - DETI(-30 dBm) (more power gives a lower DETI, so the step is positive).
* Part 2, a second funl_cmp with its own mismatch draw: INB is the SMP of a second funl_sh that samples the part-1
* DETI level (through 6.8 kohm, about the DETI follower's 5 to 7 kohm) and then holds; INA is that level plus a
* ramp from -24 to +24 mV (0.4 mV a strobe), through 6.8 kohm; SWAP = 0; STROBE at 50 MHz from a 50 ohm source
* with 0.2 ns edges through a kit buf_2, as in the macro. offset_mv = v(INA) - v(SMP) just before the strobe
* whose decision first sets CMP (signed: CMP = 1 when INA > INB + offset).
* The two parts stay apart: the fixture has its own ideal supply, and its SAMPLE and STROBE stay low while the
* tone is on (ton = 1), so it neither loads the macro's supply nor sets part 1's time steps; in part 2 the macro
* is idle. Part 2's largest step is 400 ps (the strobe's edges are breakpoints; the ramp moves 8 uV in a step).
* Prints det_step_mv, offset_mv, offset_steps = offset_mv / det_step_mv. Any failed measure stops the run
* (quit 1) before a figure is printed.
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice
.param f0 = 1.2276e9
* ton: tone on (part 1) or off (part 2); vlev: part 2's input level, set from part 1's DETI
.param ton = 1
.param vlev = 1.3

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
vsample sample 0 0
vswap swap 0 0
vstrobe strobe 0 0

* ---- part 2: a separate sample and comparator, a test fixture on its own ideal supply and the board's ground
* (the offset measured is the comparator's own; its switching currents stay out of the macro's supply and ground
* bondwires) ----
vddf vdd_f 0 {vdd}
vlev lev 0 {vlev}
* ramp: -24 mV until 195 ns, then +20 uV/ns (0.4 mV a strobe period) to +24 mV at 2595 ns; +/-24 mV holds
* funl_cmp's designed offset (4.8 to 7.6 mV, review S7) with 5 sigma of the random one
vramp ina_s lev pwl(0 -24m 195n -24m 2595n 24m)
rina ina_s ina2 6.8k
cina ina2 0 10f
rinb lev inb_s 6.8k
cinb inb_s 0 10f
* SAMPLE high from 10 ns to 150 ns (a kit buf_2 and inv_2 as in the macro), then the sample holds; low in part 1
vsmp2 smp2_s 0 pwl(0 0 10n 0 10.2n {vdd*(1-ton)} 150n {vdd*(1-ton)} 150.2n 0)
rsmp2 smp2_s smp2_in 50
xbs2 smp2_in 0 0 vdd_f vdd_f sa2 sky130_fd_sc_hd__buf_2
xis2 smp2_in 0 0 vdd_f vdd_f sb2 sky130_fd_sc_hd__inv_2
xsh2 inb_s sa2 sb2 smp2 vdd_f 0 funl_sh
* SWAP = 0 and STROBE (50 MHz, first rising edge at 205 ns) through kit buf_2s; STROBE low in part 1
vsw2 sw2_in 0 0
xbw2 sw2_in 0 0 vdd_f vdd_f swp2 sky130_fd_sc_hd__buf_2
vst2 st2_s 0 pulse(0 {vdd*(1-ton)} 205n 0.2n 0.2n 9.8n 20n)
rst2 st2_s st2_in 50
xbt2 st2_in 0 0 vdd_f vdd_f stb2 sky130_fd_sc_hd__buf_2
xcmp2 ina2 smp2 swp2 stb2 vdd_f cmp2 vdd_f 0 funl_cmp
xbc2 cmp2 0 0 vdd_f vdd_f cmpo2 sky130_fd_sc_hd__buf_2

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
save v(xdut.deti) v(det)
tran 10p 600n 0 20p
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
if d30 lt 0 or d31 lt 0 or d30e lt 0 or d31e lt 0 or dt30 lt 0
  echo "detcomp: a DETI measure failed"
  quit 1
end
let vd30 = d30
let vd31 = d31
let step = (d31 - d30)*1e3
let drift = max(abs(d30 - d30e), abs(d31 - d31e))*1e3
set deti30 = $&vd30
set step_mv = $&step
set drift_mv = $&drift
echo "DETI at -30 dBm = $deti30 V, DET = $&dt30 V, drift over the last 80 cycles = $drift_mv mV"
if $step_mv le 0
  echo "detcomp: the detector step is not positive ($step_mv mV)"
  quit 1
end
if $drift_mv gt 0.3
  echo "detcomp: DETI not settled ($drift_mv mV between the last two windows)"
  quit 1
end
destroy $curplot
* ---- part 2: tone off, the part-2 level at DETI(-30 dBm), comparator ramp ----
alterparam ton = 0
alterparam vlev = $deti30
reset
save v(ina2) v(smp2) v(cmpo2) v(stb2)
tran 20p 2600n 0 400p
let c0 = -1
let tflip = -1
let vin_a = -1
let vin_b = -1
meas tran c0 find v(cmpo2) at=224n
if c0 lt -0.5
  echo "detcomp: CMP not measured at the first strobe"
  quit 1
end
if c0 gt 0.5*$vh
  echo "detcomp: the comparator decided INA > INB at the first strobe (offset below -24 mV)"
  quit 1
end
meas tran tflip when v(cmpo2)=0.5*$vh rise=1 td=224n
if tflip lt 0
  echo "detcomp: CMP never rose (offset above +24 mV)"
  quit 1
end
let tstb = floor((tflip - 205n)/20n)*20n + 205n
let tbefore = tstb - 0.1n
meas tran vin_a find v(ina2) at=tbefore
meas tran vin_b find v(smp2) at=tbefore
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
