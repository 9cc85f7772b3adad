* sh_track: funl_sh fed by funl_det's DETI follower, tracking error, hold step, droop, swap sharing (block bench)
* Not run by signoff: a plain ngspice deck that takes the kit models from build/dev/header_ss_cold.spice (the
* slow-cold crossing of review R7; change the header line for another corner). Run from this folder:
* cd benches/blocks && ngspice -b sh_track.sp
* The detector sees a stand-in tone (25 ohm source, AMP peak, -1 dB from 400 ns, AMP again from 700 ns). SAMPLE (kit buf_2 and inv_2 from a
* 50 ohm source, 0.2 ns edges) is high 60 to 320 ns (first sample, C_H starting empty at 0 V) and 580 to 640 ns
* (a 60 ns sample, as the trim logic gives a better code). A funl_cmp on DETI and SMP has SWAP toggling every
* 20 ns from 900 ns with its STROBE clocked, to show how much the crossbar moves the held SMP toward DETI (one
* 1 dB step apart from 700 ns on).
.include ../../build/dev/header_ss_cold.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/funl_det.spice
.include ../../build/xschem/funl_sh.spice
.include ../../build/xschem/funl_cmp.spice
* AMP: RFOUT's peak at ss_cold's best code with the -30 dBm tone, 10 mV x |S21| (sp, run C12: 9.04); the crossings
* record sets its own
.param amp = 90m
.param f0 = 1.2276e9
vdd vdd 0 {vdd}
iref vdd vbd 5u
xrep vbd vbd 0 0 sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=2.32 as=2.9 pd=24.64 ps=30.8
btone src 0 v = (time < 400n ? amp : (time < 700n ? amp*0.891251 : amp)) * sin(2*3.14159265358979*f0*time)
rsrc src in 25
xdet in vbd vdd deti det detr vdd 0 funl_det
cdet det 0 2p
vs s_s 0 pwl(0 0 60n 0 60.2n {vdd} 320n {vdd} 320.2n 0 580n 0 580.2n {vdd} 640n {vdd} 640.2n 0)
rs s_s s_in 50
xbs s_in 0 0 vdd vdd sa sky130_fd_sc_hd__buf_2
xis s_in 0 0 vdd vdd sb sky130_fd_sc_hd__inv_2
xsh deti sa sb smp detr vdd 0 funl_sh
.ic v(smp)=0
vsw sw_s 0 pulse(0 {vdd} 900n 0.2n 0.2n 19.8n 40n)
rsw sw_s sw_in 50
xbw sw_in 0 0 vdd vdd swa sky130_fd_sc_hd__buf_2
vst st_s 0 pulse(0 {vdd} 905n 0.2n 0.2n 9.8n 20n)
rst st_s st_in 50
xbt st_in 0 0 vdd vdd sta sky130_fd_sc_hd__buf_2
xcmp deti smp swa sta vdd cmp vdd 0 funl_cmp
xbc cmp 0 0 vdd vdd cmpo sky130_fd_sc_hd__buf_2
.save v(deti) v(smp) v(sa)
.control
set num_threads=1
tran 5p 1200n 0 10p
* DETI over 5 carrier cycles ending where SAMPLE falls (320 ns, 640 ns); SMP just before and 50 ns after;
* the swaps' effect: SMP from 898 to 1198 ns against DETI - SMP
meas tran da avg v(deti) from=315.927n to=320n
meas tran sa1 find v(smp) at=320n
meas tran sh1 find v(smp) at=370n
meas tran db avg v(deti) from=635.927n to=640n
meas tran sb1 find v(smp) at=640n
meas tran sh2 find v(smp) at=690n
meas tran sd2 find v(smp) at=898n
meas tran sw2 find v(smp) at=1198n
meas tran dc avg v(deti) from=893.9n to=898n
let e1 = (sa1 - da)*1e3
let e2 = (sb1 - db)*1e3
let h2 = (sh2 - sb1)*1e3
let dr = (sd2 - sh2)*1e3
let swm = (sw2 - sd2)*1e3
let dd = (dc - sd2)*1e3
let frac = swm/dd
echo "deti_v = $&db"
echo "track_err_first_mv = $&e1"
echo "track_err_60ns_mv = $&e2"
echo "hold_step_mv = $&h2"
echo "droop_690_898ns_mv = $&dr"
echo "smp_move_15_swaps_mv = $&swm"
echo "deti_minus_smp_mv = $&dd"
echo "move_over_difference = $&frac"
.endc
.end
