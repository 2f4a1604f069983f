* irm: the 24 GHz image-reject down-converter macro, core plus coils and their leads

* The coil model and the global coil_q, coil_dc, coil_cself and coil_recentre
* come from the LNA's netlist, so that one setting moves every coil of the
* channel. A bench that also includes lna.spice gets a harmless warning for
* each subcircuit defined twice.
.include lna.spice

* Each coil NAME (irm_lb, irm_le) has NAME_q, NAME_dc, NAME_cself and
* NAME_scale (its inductance over nominal), as the LNA's coils do.
.param irm_lb_q={coil_q} irm_lb_dc={coil_dc} irm_lb_cself={coil_cself} irm_lb_scale=1
.param irm_le_q={coil_q} irm_le_dc={coil_dc} irm_le_cself={coil_cself} irm_le_scale=1

* wound inductance; Lb has both ends live and is never re-centred
.param irm_lb_l={irm_lb_scale*0.55n}
.param irm_le_l={irm_le_scale*0.1n / (1 + coil_pull*irm_le_scale*0.1n*irm_le_cself)}

* coils of the RF input
* Lb (0.55 nH) tunes out the input capacitance of the two T1s at RFX. Le
* (0.1 nH, shared by both T1s) gives the 50 ohm real part as wT Le, and it
* degenerates the transconductors without the noise that a resistor of the
* same linearity would add. The two coils are the whole allowance of the
* down-converter.
.subckt irm_coils BX RFX ERF GND
XLb BX RFX GND coil inductance={irm_lb_l} quality={irm_lb_q} dc={irm_lb_dc} cself={irm_lb_cself}
XLe ERF GND GND coil inductance={irm_le_l} quality={irm_le_q} dc={irm_le_dc} cself={irm_le_cself}
.ends irm_coils

* coil leads outside the core
* 40 um of 6 um TopMetal2 from each coil to its pin, about 4 fF, as for the
* LNA's coils.
.subckt irm_leads BX RFX ERF GND
Clead_bx BX GND 4f
Clead_rfx RFX GND 4f
Clead_erf ERF GND 4f
.ends irm_leads

.subckt irm RFIN LOIN IFP IFN VCC GND IBM
Xcore RFIN LOIN IFP IFN VCC GND IBM BX RFX ERF irm_core
Xcoils BX RFX ERF GND irm_coils
Xleads BX RFX ERF GND irm_leads
.ends irm
