* modes: standby, nominal, low gain and sensitivity through the reference pins

.include lna_netlist.inc
.include board.inc
.include device_voltages.inc

* The transient starts from the operating point.
.param powerup=0

* Gear integration, because the trapezoidal rule rings as Q1 turns on after
* standby and stops the run with "timestep too small" at slow_hbt_fast_res_hot.
* trtol=1 keeps the settling times within 2.5 ns of runs with a 0.5 ns step at
* tt and slow_cold, where the default of 7 was 3 ns off.
.option method=gear trtol=1

Xlna rfin rfout vcc 0 ib1 ib2 lna

* 50 ohm ports, no signal
Rsrc rfin 0 50
Rload rfout 0 50

* reference pairs in uA
.param nominal_ib1_ua=250 nominal_ib2_ua=150
.param lowgain_ib1_ua=125 lowgain_ib2_ua=215
.param sens_ib1_ua=600 sens_ib2_ua=170

* schedule
* Every state after the first is held for 2 us. That is thirty times the
* slowest settling at any corner (66 ns, stage 2 waking at
* fast_hbt_slow_rc_cold), so each step starts from rest, and it leaves room
* to read the standby current 1 us into its state.
.param lead=0.5u hold=2u edge=10n
.param standby_start={lead}
.param nominal_start={standby_start + hold}
.param lowgain_start={nominal_start + hold}
.param sensitivity_start={lowgain_start + hold}
.param return_start={sensitivity_start + hold}
.param run_end={return_start + hold}
.csparam run_end={run_end}

* pin driver
* drive_ib1 and drive_ib2 carry the source currents in uA. drive_on is 1 with
* the 200 kohm Norton resistor to vs in place and 0 with the pull-down to GND
* instead, and every change is a linear edge of both conductances. The dc
* values serve the operating points, at the pair that op_mode selects.
.param norton=200k rpull=10k
.param op_mode=0
.param op_ib1_ua={op_mode > 1.5 ? sens_ib1_ua : op_mode > 0.5 ? lowgain_ib1_ua : nominal_ib1_ua}
.param op_ib2_ua={op_mode > 1.5 ? sens_ib2_ua : op_mode > 0.5 ? lowgain_ib2_ua : nominal_ib2_ua}
Vdrive_ib1 drive_ib1 0 dc {op_ib1_ua} pwl(0 {nominal_ib1_ua}
+ {standby_start} {nominal_ib1_ua} {standby_start + edge} 0
+ {nominal_start} 0 {nominal_start + edge} {nominal_ib1_ua}
+ {lowgain_start} {nominal_ib1_ua} {lowgain_start + edge} {lowgain_ib1_ua}
+ {sensitivity_start} {lowgain_ib1_ua} {sensitivity_start + edge} {sens_ib1_ua}
+ {return_start} {sens_ib1_ua} {return_start + edge} {nominal_ib1_ua})
Vdrive_ib2 drive_ib2 0 dc {op_ib2_ua} pwl(0 {nominal_ib2_ua}
+ {standby_start} {nominal_ib2_ua} {standby_start + edge} 0
+ {nominal_start} 0 {nominal_start + edge} {nominal_ib2_ua}
+ {lowgain_start} {nominal_ib2_ua} {lowgain_start + edge} {lowgain_ib2_ua}
+ {sensitivity_start} {lowgain_ib2_ua} {sensitivity_start + edge} {sens_ib2_ua}
+ {return_start} {sens_ib2_ua} {return_start + edge} {nominal_ib2_ua})
Vdrive_on drive_on 0 dc 1 pwl(0 1 {standby_start} 1 {standby_start + edge} 0
+ {nominal_start} 0 {nominal_start + edge} 1)
Bsource1 vs ib1 i = 1e-6 * v(drive_ib1) + v(drive_on) * (v(vs) - v(ib1)) / {norton}
Bpull1 ib1 0 i = (1 - v(drive_on)) * v(ib1) / {rpull}
Bsource2 vs ib2 i = 1e-6 * v(drive_ib2) + v(drive_on) * (v(vs) - v(ib2)) / {norton}
Bpull2 ib2 0 i = (1 - v(drive_on)) * v(ib2) / {rpull}

.control
set num_threads=1
set filetype=ascii

* settled stage currents of each on-mode
let index = 0
foreach mode nominal lowgain sensitivity
  alterparam op_mode = $&index
  reset
  op
  let settled_stage1_{$mode}_ma = 1e3 * i(l.xlna.xcoils.xle1.l1)
  let settled_stage2_{$mode}_ma = 1e3 * i(l.xlna.xcoils.xle2.l1)
  print settled_stage1_{$mode}_ma settled_stage2_{$mode}_ma
  let index = index + 1
end

* mode changes
* No tmax is given, so ngspice caps its step at the 10 ns tstep and its error
* control picks every smaller step. The rawfile keeps the solver's own points.
tran 10n $&run_end
write modes.raw i(l.xlna.xcoils.xle1.l1) i(l.xlna.xcoils.xle2.l1) i(vsup)
+ v(drive_ib1) v(drive_ib2) v(drive_on)
+ v(vbe_q1) v(vce_q1) v(vcb_q1) v(vbe_q2) v(vce_q2) v(vcb_q2)
+ v(vbe_q3) v(vce_q3) v(vcb_q3) v(vbe_q4) v(vce_q4) v(vcb_q4)
+ v(vbe_ref1) v(vce_ref1) v(vcb_ref1) v(vbe_ref2) v(vce_ref2) v(vcb_ref2)
+ v(vbe_diode) v(vce_diode) v(vbe_qc1a) v(vce_qc1a) v(vbe_qc1b) v(vce_qc1b)
+ v(vbe_qc3a) v(vce_qc3a) v(vbe_qc3b) v(vce_qc3b)
.endc

.end
