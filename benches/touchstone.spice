* touchstone: S-parameters and noise parameters of the LNA for its Touchstone file

.include lna_netlist.inc
.include supply.inc

Xlna rfin rfout vcc 0 ib1 ib2 lna

* 50 ohm ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* KLU gives wrong sp noise (NFmin 0.95 dB, Rn 12 kohm at typical)
.options sparse

.control
set num_threads=1
set filetype=ascii
* the sparam bench's grid, then 18 to 30 GHz with noise, 24.125 GHz on both
sp lin 593 1e9 75e9
write touchstone_sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
sp lin 97 18e9 30e9 1
write touchstone_noise.raw S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin SOpt Rn
.endc

.end
