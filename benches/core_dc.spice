* core_dc: operating point of the core inside the LNA

.include lna_netlist.inc
.include supply.inc

Xlna rfin rfout vcc 0 ib1 ib2 lna

* 50 ohm ports
Rsrc rfin 0 50
Rload rfout 0 50

.control
set num_threads=1
op

* stage currents from the emitter coils
let i_stage1_ma = 1e3 * i(l.xlna.xcoils.xle1.l1)
let i_stage2_ma = 1e3 * i(l.xlna.xcoils.xle2.l1)

* collector-emitter voltages
let vce_q1 = v(xlna.xcore.x1) - v(xlna.e1)
let vce_q2 = v(xlna.c1) - v(xlna.xcore.x1)
let vce_q3 = v(xlna.xcore.x3) - v(xlna.e3)
let vce_q4 = v(xlna.c2) - v(xlna.xcore.x3)

let supply_ma = -1e3 * i(vsup)
print i_stage1_ma i_stage2_ma vce_q1 vce_q2 vce_q3 vce_q4 supply_ma
.endc

.end
