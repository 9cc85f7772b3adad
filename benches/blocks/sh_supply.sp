* sh_supply: the held comparison's supply error, DETI - SMP moved by a sine on VDD while the sample holds (block bench)
* Not run by signoff: `make sh-supply` (mk/blocks.mk) writes one copy a corner with the kit's .lib section, the
* supply and the temperature in place of the three lines marked CORNER, and runs the four locked corners.
* funl_det on a stand-in tone (25 ohm source, AMP peak: RFOUT at tt's best code with the -30 dBm tone, 10 mV x
* |S21| 7.29 in run C12; the same AMP at every corner, where RFOUT's peak is 58 to 94 mV), funl_sh
* on DETI, funl_cmp's inputs on DETI and SMP (ENCAL high, STROBE and SWAP low: its input load, idle) and the
* top's wire loads on DETI, SMP and DETR (10, 5 and 10 fF to VSS). Everything, the kit buffers that drive SAMPLE included,
* runs from one VDD. SAMPLE is high 60 to 320 ns (the first sample); from 400 ns VDD carries
* AR sin(2 pi FR (t - 400 ns)), SMP holding.
* One run with no ripple is the reference; each run with ripple is taken from it on a common 5 ps grid (the carrier
* and the hold's droop cancel), so that err(t) = (DETI - SMP) - (DETI - SMP)_ref is the supply's part of the
* difference the comparator reads:
*   sup_err_100k_mv   err at the ripple's first peak (2.5 us after its start), 0.1 MHz: quasi-static
*   sup_err_1m_mv     largest |err| over the ripple's first whole period at 1 MHz
*   sup_err_5m_mv     largest |err| over the ripple's first whole period at 5 MHz
* each for AR = 20 mV peak; sup_err_max_mv is the largest of the three. The detector step at the same corner
* (det_levels, detcomp) is the scale: a part of a step is a part of a dB.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt   $ CORNER
.param vdd=1.8   $ CORNER
.temp 27   $ CORNER
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/funl_det.spice
.include ../../build/xschem/funl_sh.spice
.include ../../build/xschem/funl_cmp.spice
.param amp = 73m
.param f0 = 1.2276e9
.param ar = 0 fr = 1e6 tr = 400n
bvdd vdd 0 v = vdd + (time > tr ? ar*sin(2*3.14159265358979*fr*(time - tr)) : 0)
* VBD: the diode replica that funl_bias carries (nfet_01v8 W 32 L 0.5 at 5 uA), its feed a current from VDD
iref vdd vbd 5u
xrep vbd vbd 0 0 sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=2.32 as=2.9 pd=24.64 ps=30.8
btone src 0 v = amp*sin(2*3.14159265358979*f0*time)
rsrc src in 25
xdet in vbd vdd deti det detr vdd 0 funl_det
cdet det 0 2p
vs s_s 0 pwl(0 0 60n 0 60.2n {vdd} 320n {vdd} 320.2n 0)
rs s_s s_in 50
xbs s_in 0 0 vdd vdd sa sky130_fd_sc_hd__buf_2
xis s_in 0 0 vdd vdd sb sky130_fd_sc_hd__inv_2
xsh deti sa sb smp detr vdd 0 funl_sh
.ic v(smp)=0
xcmp deti smp 0 0 vdd cmp vdd 0 funl_cmp
cw_deti deti 0 10f
cw_smp smp 0 5f
cw_detr detr 0 10f
.save v(deti) v(smp)
.control
set num_threads=1
* the reference: no ripple, to 2.9 us
alterparam ar=0
reset
tran 5p 2.9u 0 20p
linearize v(deti) v(smp)
let eref = v(deti) - v(smp)
set pref = $curplot
* 0.1 MHz: err at the ripple's first peak (2.9 us), the mean over the last 5 carrier cycles (4.07 ns)
alterparam ar=20m
alterparam fr=0.1e6
reset
tran 5p 2.9u 0 20p
linearize v(deti) v(smp)
let err = (v(deti) - v(smp)) - {$pref}.eref
let n = length(err)
let e = mean(err[n-815,n-1])*1e3
echo "sup_err_100k_mv = $&e"
let ea = abs(e)
set e1 = "$&ea"
* 1 MHz and 5 MHz: the largest |err| over the ripple's first whole period (from 400 ns, grid point 80000)
alterparam fr=1e6
reset
tran 5p 1.4u 0 20p
linearize v(deti) v(smp)
let n = length(v(deti))
let er = {$pref}.eref
let err = (v(deti) - v(smp)) - er[0,n-1]
let e = vecmax(abs(err[80000,n-1]))*1e3
echo "sup_err_1m_mv = $&e"
set e2 = "$&e"
alterparam fr=5e6
reset
tran 5p 0.6u 0 20p
linearize v(deti) v(smp)
let n = length(v(deti))
let er = {$pref}.eref
let err = (v(deti) - v(smp)) - er[0,n-1]
let e = vecmax(abs(err[80000,n-1]))*1e3
echo "sup_err_5m_mv = $&e"
let emax = $e1
if $e2 > emax
  let emax = $e2
end
if e > emax
  let emax = e
end
echo "sup_err_max_mv = $&emax"
.endc
.end
