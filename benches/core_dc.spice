* core_dc: operating point of the core inside the LNA

.include lna_netlist.inc
.include supply.inc

Xlna rfin rfout vcc 0 pin_ib1 pin_ib2 lna

* reference current meters
Vmeter_ib1 ib1 pin_ib1 0
Vmeter_ib2 ib2 pin_ib2 0

* 50 ohm ports
Rsrc rfin 0 50
Rload rfout 0 50

.include device_voltages.inc

.control
set num_threads=1
op

* stage currents from the emitter coils
let i_stage1_ma = 1e3 * i(l.xlna.xcoils.xle1.l1)
let i_stage2_ma = 1e3 * i(l.xlna.xcoils.xle2.l1)

* collector-emitter voltages
let vce_q1 = v(xlna.xcore.x1) - v(xlna.e1)
let vce_q2 = v(xlna.c1) - v(xlna.xcore.x1)
let vce_q3 = v(xlna.xcore.x3) - v(xlna.xcore.xstage2_eq)
let vce_q4 = v(xlna.c2) - v(xlna.xcore.x3)

let supply_ma = -1e3 * i(vsup)

* reference currents into the pins, and each stage against ten times its own
let i_ref1_ua = 1e6 * i(vmeter_ib1)
let i_ref2_ua = 1e6 * i(vmeter_ib2)
print i_stage1_ma i_stage2_ma vce_q1 vce_q2 vce_q3 vce_q4 supply_ma
print i_ref1_ua i_ref2_ua

* every HBT against the model card's limits, for the standby point
let vbe_max = 0
foreach device q1 q2 q3 q4 ref1 ref2 diode qc1a qc1b qc3a qc3b
  if v(vbe_$device) > vbe_max
    let vbe_max = v(vbe_$device)
  end
end
let vcb_max = 0
foreach device q1 q2 q3 q4 ref1 ref2
  if v(vcb_$device) > vcb_max
    let vcb_max = v(vcb_$device)
  end
end
let vce_fed_max = 0
foreach device q1 q3 ref1 ref2 diode qc1a qc1b qc3a qc3b
  if v(vce_$device) > vce_fed_max
    let vce_fed_max = v(vce_$device)
  end
end
print vbe_max vcb_max vce_fed_max

* mirror ratios, only where a pin carries a reference (not in standby)
if i_ref1_ua > 1
  let ratio_stage1 = i_stage1_ma / (10e-3 * i_ref1_ua)
  print ratio_stage1
end
if i_ref2_ua > 1
  let ratio_stage2 = i_stage2_ma / (10e-3 * i_ref2_ua)
  print ratio_stage2
end
.endc

.end
