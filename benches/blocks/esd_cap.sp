* esd_cap: funl_esd alone: PAD's capacitance at f0 at the bias point, and the clamps' on-resistance in DC
* Run by signoff (signoff/funl_esd.toml), which supplies the kit models, the corner ({vdd}, temperature) and the
* cell (extracted from build/layout/funl_esd.gds, or its schematic with --schematic).
* xesd: PAD held at the gate bias (0.93 V, VG of funl_bias at tt; 0.91 to 0.98 V over the corners) with a 1 V AC test signal, VDD at the corner's supply,
*   both grounds at 0. C = Im(I_pad) / (w0 V) at f0 = 1.2276 GHz, everything PAD sees to the three AC grounds.
* xzp: a zap on PAD with the macro unpowered (VDD, VSSI, VSS at 0): a DC current swept from -200 to +200 mA;
*   +I returns through MP1 to VDD, -I through MN1 from VSSI (MN1's snapback is not in the kit's model, so a
*   positive zap to VSSI is not shown). Ron is the slope between 50 and 100 mA.
* xzg: a current between the ground pins (VSS driven, VSSI, PAD and VDD at 0): +I through MN3, -I through MN2
*   and the VSS-side junctions to the VSSI substrate; since the snubber, +I also through DD. VSS is swept in
*   voltage and read at the currents: a current sweep fails its DC points through DD at -40 C (ngspice's HSPICE
*   mode falls back to a transient operating point at each one).
* xsn: the impedance between the ground pins at the bias point (VSS driven with 1 V AC, VSSI at 0, PAD at 0.93 V,
*   VDD at the supply): Z = 1 / I at 10 GHz, where the bonds' resonance sits that CD and RD damp, and at f0.
vpad pad 0 dc 0.93 ac 1
vdd vdd 0 {vdd}
xesd pad vdd 0 0 funl_esd
izp 0 zp dc 0
xzp zp 0 0 0 funl_esd
vzg zg 0 dc 0
xzg 0 0 0 zg funl_esd
vpsn psn 0 dc 0.93
vsn sn 0 dc 0 ac 1
xsn psn vdd 0 sn funl_esd
.control
set num_threads=1
ac lin 1 1.2276e9 1.2276e9
let cff = imag(-i(vpad)) / (2 * pi * 1.2276e9) * 1e15
echo "pad_cap_ff = $&cff"
let zf0 = -1 / i(vsn)
let zf0re = real(zf0)
let zf0im = imag(zf0)
echo "gnd_z_f0_re_ohm = $&zf0re"
echo "gnd_z_f0_im_ohm = $&zf0im"
ac lin 1 10e9 10e9
let z10 = -1 / i(vsn)
let z10re = real(z10)
let z10im = imag(z10)
echo "gnd_z_10g_re_ohm = $&z10re"
echo "gnd_z_10g_im_ohm = $&z10im"
dc izp -0.2 0.2 1m
meas dc vp50 find v(zp) at=0.05
meas dc vp100 find v(zp) at=0.1
meas dc vn50 find v(zp) at=-0.05
meas dc vn100 find v(zp) at=-0.1
let rp = (vp100 - vp50) / 0.05
let rn = (vn50 - vn100) / 0.05
echo "zap_pos_v100ma = $&vp100"
echo "zap_pos_ron_ohm = $&rp"
echo "zap_neg_v100ma = $&vn100"
echo "zap_neg_ron_ohm = $&rn"
dc vzg -1.8 1.8 1m
let ig = -i(vzg)
meas dc gp50 find v(zg) when ig=0.05
meas dc gp100 find v(zg) when ig=0.1
meas dc gn50 find v(zg) when ig=-0.05
meas dc gn100 find v(zg) when ig=-0.1
let gp = (gp100 - gp50) / 0.05
let gn = (gn50 - gn100) / 0.05
echo "gnd_pos_v100ma = $&gp100"
echo "gnd_pos_ron_ohm = $&gp"
echo "gnd_neg_v100ma = $&gn100"
echo "gnd_neg_ron_ohm = $&gn"
.endc
.end
