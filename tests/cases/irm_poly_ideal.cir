Ideal three-stage RC polyphase, zeros at 60, 94 and 148 MHz, both sequences
* Ideal EMFs drive the inputs through 300 ohm, so the rejected sequence leaks
* by exactly the product of (1 - f/fz) / (1 + f/fz) over the three zeros.
Veip eip 0 dc 0 ac 1 0
Veqp eqp 0 dc 0 ac 1 90
Vein ein 0 dc 0 ac 1 180
Veqn eqn 0 dc 0 ac 1 270
Rsip eip ip 300
Rsqp eqp qp 300
Rsin ein in 300
Rsqn eqn qn 300

R1ip ip a0 1k
R1qp qp a1 1k
R1in in a2 1k
R1qn qn a3 1k
C1ip qn a0 {1 / (2 * 3.141592653589793 * 60e6 * 1e3)}
C1qp ip a1 {1 / (2 * 3.141592653589793 * 60e6 * 1e3)}
C1in qp a2 {1 / (2 * 3.141592653589793 * 60e6 * 1e3)}
C1qn in a3 {1 / (2 * 3.141592653589793 * 60e6 * 1e3)}

R2ip a0 b0 2k
R2qp a1 b1 2k
R2in a2 b2 2k
R2qn a3 b3 2k
C2ip a3 b0 {1 / (2 * 3.141592653589793 * 94e6 * 2e3)}
C2qp a0 b1 {1 / (2 * 3.141592653589793 * 94e6 * 2e3)}
C2in a1 b2 {1 / (2 * 3.141592653589793 * 94e6 * 2e3)}
C2qn a2 b3 {1 / (2 * 3.141592653589793 * 94e6 * 2e3)}

R3ip b0 op 4k
R3qp b1 oqp 4k
R3in b2 on 4k
R3qn b3 oqn 4k
C3ip b3 op {1 / (2 * 3.141592653589793 * 148e6 * 4e3)}
C3qp b0 oqp {1 / (2 * 3.141592653589793 * 148e6 * 4e3)}
C3in b1 on {1 / (2 * 3.141592653589793 * 148e6 * 4e3)}
C3qn b2 oqn {1 / (2 * 3.141592653589793 * 148e6 * 4e3)}

.control
set num_threads=1
set filetype=ascii
ac lin 61 70e6 130e6
write irm_poly_ideal_passed.raw v(eip) v(ein) v(eqp) v(eqn) v(op) v(on)
alter @veqp[acphase] = -90
alter @veqn[acphase] = 90
ac lin 61 70e6 130e6
write irm_poly_ideal_rejected.raw v(eip) v(ein) v(eqp) v(eqn) v(op) v(on)
.endc
.end
