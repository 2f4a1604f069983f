* irm_sparam: match of RFIN and LOIN with the LO at its DC point

.include irm_netlist.inc
.include board.inc
.include irm_reference.inc

Xirm rfin loin ifp ifn vcc 0 ibm irm

* 50 ohm ports and the IF load
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 loin 0 dc 0 ac 0 portnum 2 z0 50
Rif ifp ifn 1k

* 25 MHz steps put both port bands' edges on the grid
.control
set num_threads=1
set filetype=ascii
sp lin 63 23.3e9 24.85e9
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
