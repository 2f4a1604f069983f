* lna: the 24 GHz LNA macro, core plus coils and their leads

* coil with Q = 15 at 24.125 GHz
* The series resistor is constant and noisy at the circuit temperature, so the
* coil is lossier than a spiral below the band and less lossy above it.
.subckt coil A B inductance=1n
.param quality=15 centre=24.125e9 pi=3.14159265358979
L1 A MID {inductance}
R1 MID B {2*pi*centre*inductance/quality}
.ends coil

* coils of the two stages and both matches
* Lc1 and Lc2 are set on the extracted core, whose routing put the band peak near
* 22.5 GHz with the schematic values.
.subckt lna_coils BX B1 E1 C1 S1 E3 C2 S2 GND
XLb BX B1 coil inductance=0.36n
XLe1 E1 GND coil inductance=90p
XLc1 C1 S1 coil inductance=0.45n
XLe2 E3 GND coil inductance=1.15n
XLc2 C2 S2 coil inductance=0.43n
.ends lna_coils

* coil leads outside the core
* Each coil sits at the core edge and joins its pin through about 40 um of
* 6 um TopMetal2. The kit's extraction rules give 3.2 aF/um2 and 31 aF/um of
* edge, so each lead is about 4 fF. The core's own wiring comes from extraction.
.subckt lna_leads BX B1 E1 C1 S1 E3 C2 S2 GND
Clead_bx BX GND 4f
Clead_b1 B1 GND 4f
Clead_e1 E1 GND 4f
Clead_c1 C1 GND 4f
Clead_s1 S1 GND 4f
Clead_e3 E3 GND 4f
Clead_c2 C2 GND 4f
Clead_s2 S2 GND 4f
.ends lna_leads

.subckt lna RFIN RFOUT VCC GND IB1 IB2
Xcore RFIN RFOUT VCC GND IB1 IB2 BX B1 E1 C1 S1 E3 C2 S2 lna_core
Xcoils BX B1 E1 C1 S1 E3 C2 S2 GND lna_coils
Xleads BX B1 E1 C1 S1 E3 C2 S2 GND lna_leads
.ends lna
