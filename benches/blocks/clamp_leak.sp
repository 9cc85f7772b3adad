* clamp_leak: funl_clamp alone: the current it draws from VDD once the supply has settled
* Run by signoff (signoff/funl_clamp.toml), which supplies the kit models, the corner ({vdd}, temperature) and the
* cell (extracted from build/layout/funl_clamp.gds, or its schematic with --schematic).
* VDD ramps from 0 to the corner's supply in 10 us, a power-up far slower than a strike (RT CT is about 1 us), and
* holds. leak_ua: the current into the clamp's VDD pin at 40 us, 30 us (about 30 RT CT) after the ramp's end, in uA.
* ramp_peak_ua: the largest current during the run (the trigger's lag at power-up, xschem/funl_clamp.sch's MPA/MNA).
* Both from the transient: a failed DC operating point becomes a transient one in ngspice without a word.
vdd vdd 0 pwl(0 0 10u {vdd})
xclamp vdd 0 funl_clamp
.control
set num_threads=1
tran 10n 40u
meas tran ivdd find i(vdd) at=40u
meas tran ipk min i(vdd) from=0 to=40u
let leak = -ivdd * 1e6
let pk = -ipk * 1e6
echo "leak_ua = $&leak"
echo "ramp_peak_ua = $&pk"
.endc
.end
