* sparam_ideal_vcc: sparam with VCC held at AC ground

.include lna_netlist.inc
.include supply.inc

Xlna rfin rfout vcc 0 ib1 ib2 lna

* 1 uF on VCC leaves only the stages' own supply paths (Rs1, S1, S2), so a
* difference to sparam is coupling through the bond wire and the bulk bank.
Cideal_vcc vcc 0 1u

* 50 ohm ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set filetype=ascii
sp lin 593 1e9 75e9
write sparam_ideal_vcc.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
