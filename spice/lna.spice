* lna: the 24 GHz LNA macro, core plus coils and their leads

* coil properties, one set for every coil unless a coil's own is set
* coil_q         Q at 24.125 GHz, at the temperature of the run
* coil_dc        DC resistance as a share of the coil's loss resistance at
*                Q = 15 and 24.125 GHz (2 pi f0 L / 15); the datasheet allows
*                0 to 0.5, and the default is the middle of that range
* coil_cself     the spiral's own capacitance, to GND at each terminal
* coil_recentre  1: Le1, Lc1, Le2 and Lc2 are re-centred for their own
*                capacitance, L' = L / (1 + w0^2 L C), which keeps the impedance
*                at the hot terminal when the far end is at RF ground
* Each coil NAME (lb, le1, lc1, le2, lc2) has NAME_q, NAME_dc, NAME_cself and
* NAME_scale (its inductance over nominal).
.param coil_q=15 coil_dc=0.25 coil_cself=0 coil_recentre=0
.param lb_q={coil_q} lb_dc={coil_dc} lb_cself={coil_cself} lb_scale=1
.param le1_q={coil_q} le1_dc={coil_dc} le1_cself={coil_cself} le1_scale=1
.param lc1_q={coil_q} lc1_dc={coil_dc} lc1_cself={coil_cself} lc1_scale=1
.param le2_q={coil_q} le2_dc={coil_dc} le2_cself={coil_cself} le2_scale=1
.param lc2_q={coil_q} lc2_dc={coil_dc} lc2_cself={coil_cself} lc2_scale=1

* a spiral coil: inductance, DC resistance, RF loss and its own capacitance
* The RF loss is Rrf across Lrf, with its corner at f0 = 24.125 GHz: at f0 it
* adds rac in series and rac / w0 of inductance, so the coil is L with
* 2 pi f0 L / Q of loss there. Below f0 that loss falls as f^2 and the DC
* resistance is left, so the coil is never lossier than a spiral, whose loss
* falls as about the root of f. Left out: the substrate's loss and
* capacitance, the change of Q with temperature (a run states Q at its own
* temperature), and the coupling between coils.
.subckt coil A B GND inductance=1n quality=15 dc=1 cself=0
.param w0={2*3.14159265358979*24.125e9}
.param rdc={dc*w0*inductance/15}
* the part of the loss that only AC sees; a DC resistance above the whole loss
* is no coil, and the nan stops the run
.param rac={w0*inductance/quality - rdc}
L1 A MID {inductance - max(rac, 1e-6)/w0}
Rdc MID DC {max(rdc, 1e-6)}
Rrf DC B {rac >= 0 ? 2*max(rac, 1e-6) : sqrt(-1)}
Lrf DC B {2*max(rac, 1e-6)/w0}
Cself_a A GND {cself}
Cself_b B GND {cself}
.ends coil

* the inductance that each coil is wound to, from its nominal, scale and own
* capacitance; Lb is never re-centred
.param coil_pull={coil_recentre*(2*3.14159265358979*24.125e9)**2}
.param lb_l={lb_scale*0.36n}
.param le1_l={le1_scale*90p / (1 + coil_pull*le1_scale*90p*le1_cself)}
.param lc1_l={lc1_scale*0.45n / (1 + coil_pull*lc1_scale*0.45n*lc1_cself)}
.param le2_l={le2_scale*1.05n / (1 + coil_pull*le2_scale*1.05n*le2_cself)}
.param lc2_l={lc2_scale*0.43n / (1 + coil_pull*lc2_scale*0.43n*lc2_cself)}

* coils of the two stages and both matches
* Lc1 and Lc2 are set on the extracted core, whose routing put the band peak near
* 22.5 GHz with the schematic values. Le2 is 1.05 nH rather than 1.15 nH, so
* that with the 30 ohm ballast in series stage 2 keeps its gain. Lb has both ends live and is not
* re-centred; the datasheet states the impedance that Cin and Lb present at B1.
.subckt lna_coils BX B1 E1 C1 S1 E3 C2 S2 GND
XLb BX B1 GND coil inductance={lb_l} quality={lb_q} dc={lb_dc} cself={lb_cself}
XLe1 E1 GND GND coil inductance={le1_l} quality={le1_q} dc={le1_dc} cself={le1_cself}
XLc1 C1 S1 GND coil inductance={lc1_l} quality={lc1_q} dc={lc1_dc} cself={lc1_cself}
XLe2 E3 GND GND coil inductance={le2_l} quality={le2_q} dc={le2_dc} cself={le2_cself}
XLc2 C2 S2 GND coil inductance={lc2_l} quality={lc2_q} dc={lc2_dc} cself={lc2_cself}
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
