* sparam: S-parameters of the LNA, 1 to 75 GHz

.include lna_netlist.inc
.include supply.inc

Xlna rfin rfout vcc 0 ib1 ib2 lna

* 50 ohm ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* 0.125 GHz steps put 23.5, 24.125 and 24.75 GHz on the grid
.control
set num_threads=1
set filetype=ascii
sp lin 593 1e9 75e9
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
