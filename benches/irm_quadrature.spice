* irm_quadrature: LO quadrature at the quads' bases, and the IF polyphase's image residue

.include irm_netlist.inc
.include board.inc
.include irm_reference.inc

* LO chain in place, linearised at its DC point
Xirm rfin loin ifp ifn vcc 0 ibm irm
Vlo lo_src 0 dc 0 ac 1
Rlo lo_src loin 50
Rrf rfin 0 50
Rif ifp ifn 1k

* quad bases, I and Q
Eip ip 0 xirm.xcore.lip 0 1
Ein in 0 xirm.xcore.lin 0 1
Eqp qp 0 xirm.xcore.lqp 0 1
Eqn qn 0 xirm.xcore.lqn 0 1

* IF polyphase alone, each input behind the mixer's own load and IF capacitor
* The sources start as the passed sequence (Q leading I) and are turned to
* the rejected one below.
Veip eip 0 dc 0 ac 1 0
Veqp eqp 0 dc 0 ac 1 90
Vein ein 0 dc 0 ac 1 180
Veqn eqn 0 dc 0 ac 1 270
XRip eip pip 0 rppd w=5e-6 l=2.95e-6 m=1 b=0
XRqp eqp pqp 0 rppd w=5e-6 l=2.95e-6 m=1 b=0
XRin ein pin 0 rppd w=5e-6 l=2.95e-6 m=1 b=0
XRqn eqn pqn 0 rppd w=5e-6 l=2.95e-6 m=1 b=0
XCip pip 0 cap_cmim w=18e-6 l=18e-6 m=1
XCqp pqp 0 cap_cmim w=18e-6 l=18e-6 m=1
XCin pin 0 cap_cmim w=18e-6 l=18e-6 m=1
XCqn pqn 0 cap_cmim w=18e-6 l=18e-6 m=1
Xpoly pip pin pqp pqn op on oqp oqn 0 irm_if_poly

.control
set num_threads=1
set filetype=ascii

* 25 MHz steps put 23.4 and 24.65 GHz on the grid
ac lin 51 23.4e9 24.65e9
write quadrature.raw v(ip) v(in) v(qp) v(qn)

* 1 MHz steps from 60 to 140 MHz
ac lin 81 60e6 140e6
write residue_passed.raw v(eip) v(ein) v(eqp) v(eqn) v(op) v(on)
alter @veqp[acphase] = -90
alter @veqn[acphase] = 90
ac lin 81 60e6 140e6
write residue_rejected.raw v(eip) v(ein) v(eqp) v(eqn) v(op) v(on)
.endc

.end
