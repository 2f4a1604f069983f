* lna: the 24 GHz LNA macro, core plus coils and wire loads

* coil with Q = 15 at 24.125 GHz
* The series resistor is constant and noisy at the circuit temperature, so the
* coil is lossier than a spiral below the band and less lossy above it.
.subckt coil A B inductance=1n
.param quality=15 centre=24.125e9 pi=3.14159265358979
L1 A MID {inductance}
R1 MID B {2*pi*centre*inductance/quality}
.ends coil

* coils of the two stages and both matches
.subckt lna_coils BX B1 E1 C1 S1 E3 C2 S2 GND
XLb BX B1 coil inductance=0.36n
XLe1 E1 GND coil inductance=90p
XLc1 C1 S1 coil inductance=0.5n
XLe2 E3 GND coil inductance=1.15n
XLc2 C2 S2 coil inductance=0.46n
.ends lna_coils

* estimated wire loads of the schematic core
* Each is TopMetal2 from the pin at the core edge (about 50 um by 6 um) plus the
* via stack and lower metal to the devices. Drop them once the core is extracted.
.subckt lna_wires RFIN RFOUT BX B1 E1 C1 E3 C2 GND
Cw_rfin RFIN GND 10f
Cw_bx BX GND 8f
* strap to both Q1 bases
Cw_b1 B1 GND 12f
* wide emitter strap to both Q1 devices
Cw_e1 E1 GND 10f
* Q2 collectors, Cc and the coil lead
Cw_c1 C1 GND 12f
Cw_e3 E3 GND 8f
Cw_c2 C2 GND 10f
Cw_rfout RFOUT GND 10f
.ends lna_wires

.subckt lna RFIN RFOUT VCC GND IB1 IB2
Xcore RFIN RFOUT VCC GND IB1 IB2 BX B1 E1 C1 S1 E3 C2 S2 lna_core
Xcoils BX B1 E1 C1 S1 E3 C2 S2 GND lna_coils
Xwires RFIN RFOUT BX B1 E1 C1 E3 C2 GND lna_wires
.ends lna
