* cmp_speed: funl_cmp decision time and a clean CMP at small inputs (block bench)
* Not run by signoff: a plain ngspice deck that takes the kit models from build/dev/header_ss_cold.spice (the
* corner of the <= 2 ns decision; change the header line for another corner). Run from this folder:
* cd benches/blocks && ngspice -b cmp_speed.sp
* INA alternates between VCM - D/2 and VCM + D/2 every 40 ns (changing while STROBE is low), INB holds VCM on 2 pF;
* both through 6.8 kohm (the DETI follower). STROBE at 50 MHz through a kit buf_2; CMP loads a kit buf_2.
* Decision time: STROBE (buffered) at VDD/2 to CMP at VDD/2. CMP must change once per input change, no glitch.
.include ../../build/dev/header_ss_cold.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/funl_cmp.spice
.param vcm = 1.0
.param d = 2m
vdd vdd 0 {vdd}
vck ck_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
rck ck_s ck_in 50
xbs ck_in 0 0 vdd vdd str sky130_fd_sc_hd__buf_2
vsw sw_in 0 0
xbw sw_in 0 0 vdd vdd swa sky130_fd_sc_hd__buf_2
va va 0 pulse({vcm-d/2} {vcm+d/2} 16n 0.5n 0.5n 19.5n 40n)
vb vb 0 {vcm}
ra va ina 6.8k
rb vb inb 6.8k
cb inb 0 2p
xc ina inb swa str vdd cmp vdd 0 funl_cmp
xbo cmp 0 0 vdd vdd cmpo sky130_fd_sc_hd__buf_2
.ic v(cmp)=0
.save v(str) v(cmp) v(vdd) i(vdd)
.control
set num_threads=1
tran 10p 190n 0 10p
let hvv = v(vdd)[0]/2
set hv = $&hvv
* strobes rise at 5, 25, 45, ... ns; INA > INB at the strobes of 25, 65, 105, 145 ns
meas tran ts1 when v(str)=$hv rise=4
meas tran tc1 when v(cmp)=$hv rise=2
meas tran ts2 when v(str)=$hv rise=5
meas tran tc2 when v(cmp)=$hv fall=2
meas tran nr when v(cmp)=$hv rise=4
meas tran idd avg i(vdd) from=100n to=180n
let dr = (tc1 - ts1)*1e9
let df = (tc2 - ts2)*1e9
let iu = -idd*1e6
let nrn = nr*1e9
echo "decision_rise_ns = $&dr"
echo "decision_fall_ns = $&df"
echo "fourth_rise_ns = $&nrn"
echo "idd_ua = $&iu"
.endc
.end
