* tran: power-up, a -40 dBm tone at 24.125 GHz, then silence

.include lna_netlist.inc
.include supply.inc

Xlna rfin rfout vcc 0 ib1 ib2 lna

* tone burst through 50 ohm
* The envelope rises and falls in 0.2 ns, so the burst has real edges.
.param f0=24.125e9 pin_dbm=-40 amp={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}
.param tone_on=120n tone_off=128n edge=0.2n
Bsrc src 0 v = {amp} * min(1, max(0, (time - tone_on)/edge)) * min(1, max(0, (tone_off - time)/edge)) * sin(2*3.14159265358979*f0*(time - tone_on))
Rsrc src rfin 50
Rload rfout 0 50

* ring probes
* The probes sit on the nets where a low-frequency oscillation would show first.
Bring_c1 ring_c1 0 v = v(xlna.c1)
Bring_c2 ring_c2 0 v = v(xlna.c2)
Bring_vcc ring_vcc 0 v = v(vcc)
Bring_out ring_out 0 v = v(rfout)

.control
set num_threads=1
set filetype=ascii
* The stage currents settle within 1% by 100 ns, so the quiet window starts at 110 ns.
tran 1p 136n 108n 1p

* quiet window 110 to 120 ns
meas tran stage1_amps avg i(l.xlna.xcoils.xle1.l1) from=110n to=120n
meas tran stage2_amps avg i(l.xlna.xcoils.xle2.l1) from=110n to=120n
meas tran supply_amps avg i(vsup) from=110n to=120n
let i_stage1_ma = 1e3 * stage1_amps
let i_stage2_ma = 1e3 * stage2_amps
let supply_ua = -1e6 * supply_amps
print i_stage1_ma i_stage2_ma supply_ua

* collector swing while the tone is on
let vce_q2 = v(xlna.c1) - v(xlna.xcore.x1)
let vce_q4 = v(xlna.c2) - v(xlna.xcore.x3)
meas tran vce_q2_peak max vce_q2 from=120n to=128n
meas tran vce_q4_peak max vce_q4 from=120n to=128n

linearize v(src) v(rfout) v(vs) i(vsup) v(ring_c1) v(ring_c2) v(ring_vcc) v(ring_out)
write tran.raw v(src) v(rfout) v(vs) i(vsup) v(ring_c1) v(ring_c2) v(ring_vcc) v(ring_out)
.endc

.end
