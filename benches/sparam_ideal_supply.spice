* sparam_ideal_supply: sparam with ideal AC grounds on the supply nodes

.include lna_netlist.inc
.include supply.inc

* lna with 1 uF on S1 and S2, then on VCC alone
* With S1 and S2 ideal, a difference to sparam is the bypass reactance in the
* tanks plus any coupling through the supply. With VCC ideal, only coupling
* through the bond wire and bulk bank is left.
.param coil_ground=1u vcc_ground=1e-18
Xcore rfin rfout vcc 0 ib1 ib2 bx b1 e1 c1 s1 e3 c2 s2 lna_core
Xcoils bx b1 e1 c1 s1 e3 c2 s2 0 lna_coils
Xwires rfin rfout bx b1 e1 c1 e3 c2 0 lna_wires
Cideal_s1 s1 0 {coil_ground}
Cideal_s2 s2 0 {coil_ground}
Cideal_vcc vcc 0 {vcc_ground}

* 50 ohm ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set filetype=ascii
sp lin 593 1e9 75e9
write ideal_coil_supply.raw S_1_1 S_2_1 S_1_2 S_2_2
alterparam coil_ground=1e-18
alterparam vcc_ground=1u
reset
sp lin 593 1e9 75e9
write ideal_vcc.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
