* overdrive: a 20 ns burst at 24.125 GHz, then a -40 dBm probe tone

.include lna_netlist.inc
.include supply.inc

* The transient starts from the operating point.
.param powerup=0

Xlna rfin rfout vcc 0 ib1 ib2 lna

* probe and burst through 50 ohm
* The probe runs from the start, and the burst rides on it from 5 to 25 ns.
* Both envelopes rise and fall in 0.2 ns. The default level is the datasheet's
* maximum input power.
.param f0=24.125e9 pin_dbm=-18 probe_dbm=-40
.param burst_dbm={pin_dbm}
.param probe_amp={sqrt(8*50*1e-3*pow(10, probe_dbm/10))}
.param burst_amp={sqrt(8*50*1e-3*pow(10, burst_dbm/10))}
.param burst_on=5n burst_off=25n edge=0.2n
Bsrc src 0 v = ({probe_amp} * min(1, time/{edge}) + {burst_amp} * min(1, max(0, (time - {burst_on})/{edge})) * min(1, max(0, ({burst_off} - time)/{edge}))) * sin(2*3.14159265358979*{f0}*time)
Rsrc src rfin 50
Rload rfout 0 50

* device voltages
* VBE is taken as a magnitude, so the reverse swing of a cut-off emitter
* counts against the same limit, and VCB is positive in reverse.
Bvbe_q1 vbe_q1 0 v = abs(v(xlna.b1) - v(xlna.e1))
Bvce_q1 vce_q1 0 v = v(xlna.xcore.x1) - v(xlna.e1)
Bvcb_q1 vcb_q1 0 v = v(xlna.xcore.x1) - v(xlna.b1)
Bvbe_q2 vbe_q2 0 v = abs(v(xlna.xcore.xstage1_cb) - v(xlna.xcore.x1))
Bvce_q2 vce_q2 0 v = v(xlna.c1) - v(xlna.xcore.x1)
Bvcb_q2 vcb_q2 0 v = v(xlna.c1) - v(xlna.xcore.xstage1_cb)
Bvbe_q3 vbe_q3 0 v = abs(v(xlna.xcore.b3) - v(xlna.xcore.xstage2_eq))
Bvce_q3 vce_q3 0 v = v(xlna.xcore.x3) - v(xlna.xcore.xstage2_eq)
Bvcb_q3 vcb_q3 0 v = v(xlna.xcore.x3) - v(xlna.xcore.b3)
Bvbe_q4 vbe_q4 0 v = abs(v(xlna.xcore.xstage2_cb) - v(xlna.xcore.x3))
Bvce_q4 vce_q4 0 v = v(xlna.c2) - v(xlna.xcore.x3)
Bvcb_q4 vcb_q4 0 v = v(xlna.c2) - v(xlna.xcore.xstage2_cb)
Bvbe_ref1 vbe_ref1 0 v = abs(v(xlna.xcore.xmirror1_rb) - v(xlna.xcore.xmirror1_er))
Bvce_ref1 vce_ref1 0 v = v(ib1) - v(xlna.xcore.xmirror1_er)
Bvcb_ref1 vcb_ref1 0 v = v(ib1) - v(xlna.xcore.xmirror1_rb)
Bvbe_ref2 vbe_ref2 0 v = abs(v(xlna.xcore.xmirror2_rb) - v(xlna.xcore.xmirror2_er))
Bvce_ref2 vce_ref2 0 v = v(ib2) - v(xlna.xcore.xmirror2_er)
Bvcb_ref2 vcb_ref2 0 v = v(ib2) - v(xlna.xcore.xmirror2_rb)
Bvbe_diode vbe_diode 0 v = abs(v(xlna.xcore.vcb) - v(xlna.xcore.vd))

.control
set num_threads=1
set filetype=ascii
tran 1p 36n 0 1p

* stage currents before and 10 ns after the burst
meas tran stage1_quiet avg i(l.xlna.xcoils.xle1.l1) from=3n to=5n
meas tran stage2_quiet avg i(l.xlna.xcoils.xle2.l1) from=3n to=5n
meas tran stage1_after avg i(l.xlna.xcoils.xle1.l1) from=35n to=36n
meas tran stage2_after avg i(l.xlna.xcoils.xle2.l1) from=35n to=36n
let i_stage1_ma = 1e3 * stage1_quiet
let i_stage2_ma = 1e3 * stage2_quiet
let i_stage1_shift_pct = 100 * (stage1_after / stage1_quiet - 1)
let i_stage2_shift_pct = 100 * (stage2_after / stage2_quiet - 1)
print i_stage1_ma i_stage2_ma i_stage1_shift_pct i_stage2_shift_pct

* peaks during the burst
foreach device q1 q2 q3 q4 ref1 ref2
  meas tran vbe_peak_$device max v(vbe_$device) from=5n to=26n
  meas tran vce_peak_$device max v(vce_$device) from=5n to=26n
  meas tran vcb_peak_$device max v(vcb_$device) from=5n to=26n
end
* The diode's collector is its base, so its VCE is its VBE and its VCB is 0.
meas tran vbe_peak_diode max v(vbe_diode) from=5n to=26n
let vce_peak_diode = vbe_peak_diode

* worst of each limit
* Q2 and Q4 have their bases held by Cb2 and Cb4, so they have a limit of
* their own, and every other device has its base fed through a resistor.
let vbe_peak_max = vbe_peak_diode
let vcb_peak_max = vcb_peak_q1
let vce_peak_fed_max = vce_peak_diode
foreach device q1 q2 q3 q4 ref1 ref2
  if vbe_peak_$device > vbe_peak_max
    let vbe_peak_max = vbe_peak_$device
  end
  if vcb_peak_$device > vcb_peak_max
    let vcb_peak_max = vcb_peak_$device
  end
end
foreach device q1 q3 ref1 ref2
  if vce_peak_$device > vce_peak_fed_max
    let vce_peak_fed_max = vce_peak_$device
  end
end
print vce_peak_diode vbe_peak_max vcb_peak_max vce_peak_fed_max

linearize v(src) v(rfout)
write overdrive.raw v(src) v(rfout)
.endc

.end
