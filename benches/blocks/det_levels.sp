* det_levels: funl_det alone, DETI level, 1 dB step, settling, ripple and supply current (block bench)
* Not run by signoff: a plain ngspice deck that takes the kit models from build/dev/header_tt.spice (change
* the header line for ss_hot, ss_cold or ff_cold). Run from this folder: cd benches/blocks && ngspice -b det_levels.sp
* The tone is a stand-in for RFOUT: a 25 ohm source (the 50 ohm load parallel to the output match) with AMP peak
* until 400 ns and AMP - 1 dB after; VBD comes from a diode nfet_01v8 W 32 L 0.5 fed with 5 uA, the replica that
* funl_bias must carry. 2 pF on DET. ENCAL falls at 800 ns to show the off current.
.include ../../build/dev/header_tt.spice
.include ../../build/xschem/funl_det.spice
* AMP: RFOUT's peak at the best code, |S21| x 10 mV from the sp bench (run C12): 73 mV tt, 58 ss_hot, 90 ss_cold,
* 94 ff_cold (the crossings record sets its own from its sp run)
.param amp = 73m
.param f0 = 1.2276e9
vdd vdd 0 {vdd}
iref vdd vbd 5u
xrep vbd vbd 0 0 sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=2.32 as=2.9 pd=24.64 ps=30.8
ven en_s 0 pwl(0 {vdd} 800n {vdd} 800.2n 0)
ren en_s en 50
btone src 0 v = (time < 400n ? amp : amp*0.891251) * sin(2*3.14159265358979*f0*time)
rsrc src in 25
xdet in vbd en deti det detr vdd 0 funl_det
cdet det 0 2p
.save v(deti) v(det) i(vdd)
.control
set num_threads=1
tran 5p 900n 0 10p
* means over 40 whole carrier cycles (32.58 ns)
meas tran d30 avg v(deti) from=367.42n to=400n
meas tran d31 avg v(deti) from=767.42n to=800n
meas tran det30 avg v(det) from=367.42n to=400n
meas tran idd avg i(vdd) from=367.42n to=400n
meas tran ioff avg i(vdd) from=880n to=900n
meas tran rip pp v(deti) from=767.42n to=800n
let step = (d31 - d30)*1e3
let iu = -idd*1e6 - 5
let iou = -ioff*1e6 - 5
let rpp = rip*1e3
* settling after the 1 dB step at 400 ns: DETI's mean over 5 cycles, 120 ns and 160 ns later, against the final
meas tran d120 avg v(deti) from=520n to=524.073n
meas tran d160 avg v(deti) from=560n to=564.073n
let e120 = (d120 - d31)*1e3
let e160 = (d160 - d31)*1e3
echo "deti_v = $&d30"
echo "det_v = $&det30"
echo "step_mv = $&step"
echo "ripple_pp_mv = $&rpp"
echo "err_120ns_mv = $&e120"
echo "err_160ns_mv = $&e160"
echo "idd_ua = $&iu"
echo "idd_off_ua = $&iou"
.endc
.end
