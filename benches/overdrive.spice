* overdrive: a 20 ns burst at 24.125 GHz, then a -40 dBm probe tone

.include lna_netlist.inc
.include supply.inc
.include device_voltages.inc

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
* The diode and the clamps have their collectors on their bases, so they have no VCB.
foreach device diode qc1a qc1b qc3a qc3b
  meas tran vbe_peak_$device max v(vbe_$device) from=5n to=26n
  meas tran vce_peak_$device max v(vce_$device) from=5n to=26n
end

* worst of each limit
* Q2 and Q4 have their bases held by Cb2 and Cb4, so they have a limit of
* their own. Every other device has its base fed through a resistor or tied
* to its collector.
let vbe_peak_max = vbe_peak_diode
let vcb_peak_max = vcb_peak_q1
let vce_peak_fed_max = vce_peak_diode
foreach device q1 q2 q3 q4 ref1 ref2 qc1a qc1b qc3a qc3b
  if vbe_peak_$device > vbe_peak_max
    let vbe_peak_max = vbe_peak_$device
  end
end
foreach device q1 q2 q3 q4 ref1 ref2
  if vcb_peak_$device > vcb_peak_max
    let vcb_peak_max = vcb_peak_$device
  end
end
foreach device q1 q3 ref1 ref2 qc1a qc1b qc3a qc3b
  if vce_peak_$device > vce_peak_fed_max
    let vce_peak_fed_max = vce_peak_$device
  end
end
print vce_peak_diode vbe_peak_max vcb_peak_max vce_peak_fed_max

linearize v(src) v(rfout)
write overdrive.raw v(src) v(rfout)
.endc

.end
