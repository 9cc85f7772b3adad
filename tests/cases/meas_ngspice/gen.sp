* Funl measurement tests: small ngspice outputs with known answers (project-written). tests/test_meas.py
* runs "ngspice -b gen.sp" in a scratch folder and reads what it writes there.
* 1. sp_band_0.dat: a passive two-port, R1 25 ohm in series then R2 100 ohm || C1 1 pF to ground, in the sp
*    bench's scheme (EMF 2 V behind 50 ohm at one port, 50 ohm at the other); v1f v2f v1r v2r.
* 2. nf_full.dat: .noise of a divider, source 50 ohm, R1 25 ohm series, R2 100 ohm shunt, everything at 290 K:
*    at the output, source 4kT*50*(4/7)^2, R1 4kT*25*(4/7)^2, R2 4kT*100*(3/7)^2: F = 2100/800, NF 4.1913 dB.
*    nf.dat: the same divider with its source resistor noiseless (noisy=0), as the nf bench writes it.
* nf_code.dat: the line "3", as the nf bench says which code it measured.
* 3. tran.dat: v = 0.9 + 0.3 sin(w t + 40 deg) + 0.1 sin(2 w t), f0 = 1.2276 GHz, from ngspice's own steps.
.subckt tp a b
r1 a b 25
r2 b 0 100
c1 b 0 1p
.ends
* forward: port 1 driven
vsf nf1 0 dc 0 ac 2
rsf nf1 a1 50
xf a1 a2 tp
rlf a2 0 50
* reverse: port 2 driven
rlr b1 0 50
xr b1 b2 tp
rsr nr2 b2 50
vsr nr2 0 dc 0 ac 2
* noise: a resistive divider
vn n0 0 dc 0 ac 1
rn0 n0 n1 50
rn1 n1 n2 25
rn2 n2 0 100
* the same divider, source resistor noiseless
vm m0 0 dc 0 ac 1
rm0 m0 m1 50 noisy=0
rm1 m1 m2 25
rm2 m2 0 100
* tone
vt1 t1 0 dc 0 sin(0.9 0.3 1.2276e9 0 0 40)
vt2 tt t1 dc 0 sin(0 0.1 2.4552e9 0 0 0)
rt tt 0 1k
* the whole deck at 290 K by .temp: an instance temp= on a resistor gave its noise at temp + 300.15 K here
.temp 16.85
.control
set num_threads=1
ac lin 5 1.1876e9 1.2676e9
let v1f = v(a1)
let v2f = v(a2)
let v1r = v(b1)
let v2r = v(b2)
wrdata sp_band_0.dat v1f v2f v1r v2r
noise v(n2) vn lin 1 1.2276e9 1.2276e9
wrdata nf_full.dat inoise_spectrum onoise_spectrum
noise v(m2) vm lin 1 1.2276e9 1.2276e9
wrdata nf.dat inoise_spectrum onoise_spectrum
echo 3 > nf_code.dat
tran 10p 10n 0 25p
wrdata tran.dat v(tt)
.endc
.end
