* irm_core_dc: operating point of the down-converter, every HBT and the Gilbert stack

.include irm_netlist.inc
.include board.inc
.include irm_reference.inc

Xirm rfin loin ifp ifn vcc 0 ibm irm

* 50 ohm sources and the IF load
Rrf rfin 0 50
Rlo loin 0 50
Rif ifp ifn 1k

.control
set num_threads=1
set filetype=ascii
op

* Gilbert stack of the I mixer, term by term from GND to VCC
let stack_degeneration = v(xirm.xcore.xmixer_i.et1)
let stack_vce_t1 = v(xirm.xcore.xmixer_i.x1) - v(xirm.xcore.xmixer_i.et1)
let stack_vce_quad = v(xirm.xcore.ifip) - v(xirm.xcore.xmixer_i.x1)
let stack_load = v(vcc) - v(xirm.xcore.ifip)
let stack_sum = stack_degeneration + stack_vce_t1 + stack_vce_quad + stack_load
print stack_degeneration stack_vce_t1 stack_vce_quad stack_load stack_sum

* base-collector of every quad device, forward positive
let quad_vbc_max = max(v(xirm.xcore.lip) - v(xirm.xcore.ifip), v(xirm.xcore.lin) - v(xirm.xcore.ifin))
let quad_vbc_max = max(quad_vbc_max, max(v(xirm.xcore.lin) - v(xirm.xcore.ifip), v(xirm.xcore.lip) - v(xirm.xcore.ifin)))
let quad_vbc_max = max(quad_vbc_max, max(v(xirm.xcore.lqp) - v(xirm.xcore.ifqp), v(xirm.xcore.lqn) - v(xirm.xcore.ifqn)))
let quad_vbc_max = max(quad_vbc_max, max(v(xirm.xcore.lqn) - v(xirm.xcore.ifqp), v(xirm.xcore.lqp) - v(xirm.xcore.ifqn)))
print quad_vbc_max

* currents, the reference pin and the IF level
let supply_ma = -1e3 * i(vsup)
let i_t1_ma = 1e3 * @q.xirm.xcore.xmixer_i.xt1.qnpn13g2[ic]
let i_t2_ma = 1e3 * @q.xirm.xcore.xmixer_i.xt2.qnpn13g2[ic]
let ibm_v = v(ibm)
let ibm_headroom_v = v(vcc) - v(ibm)
let if_dc_v = v(ifp)
print supply_ma i_t1_ma i_t2_ma ibm_v ibm_headroom_v if_dc_v

* every HBT by its nets, for the post
listing e
write core_dc.raw all
.endc
.endc

.end
