* HBT terminal voltages for the device-limit rows, as vbe_*, vce_* and vcb_*
* VBE is taken as a magnitude, so the reverse swing of a cut-off emitter
* counts against the same limit, and VCB is positive in reverse. The deck
* must name the reference pins ib1 and ib2.

* signal path
Bvbe_q1 vbe_q1 0 v = abs(v(xlna.b1) - v(xlna.e1))
Bvce_q1 vce_q1 0 v = v(xlna.xcore.x1) - v(xlna.e1)
Bvcb_q1 vcb_q1 0 v = v(xlna.xcore.x1) - v(xlna.b1)
Bvbe_q2 vbe_q2 0 v = abs(v(xlna.xcore.xstage1_cb) - v(xlna.xcore.x1))
Bvce_q2 vce_q2 0 v = v(xlna.c1) - v(xlna.xcore.x1)
Bvcb_q2 vcb_q2 0 v = v(xlna.c1) - v(xlna.xcore.xstage1_cb)
Bvbe_q3 vbe_q3 0 v = abs(v(xlna.xcore.b3) - v(xlna.xcore.xstage2_eq))
Bvce_q3 vce_q3 0 v = v(xlna.xcore.x3) - v(xlna.xcore.xstage2_eq)
Bvcb_q3 vcb_q3 0 v = v(xlna.xcore.x3) - v(xlna.xcore.b3)
Bvbe_q4 vbe_q4 0 v = abs(v(xlna.xcore.xstage2_cb) - v(xlna.xcore.x3))
Bvce_q4 vce_q4 0 v = v(xlna.c2) - v(xlna.xcore.x3)
Bvcb_q4 vcb_q4 0 v = v(xlna.c2) - v(xlna.xcore.xstage2_cb)

* mirror references
Bvbe_ref1 vbe_ref1 0 v = abs(v(xlna.xcore.xmirror1_rb) - v(xlna.xcore.xmirror1_er))
Bvce_ref1 vce_ref1 0 v = v(ib1) - v(xlna.xcore.xmirror1_er)
Bvcb_ref1 vcb_ref1 0 v = v(ib1) - v(xlna.xcore.xmirror1_rb)
Bvbe_ref2 vbe_ref2 0 v = abs(v(xlna.xcore.xmirror2_rb) - v(xlna.xcore.xmirror2_er))
Bvce_ref2 vce_ref2 0 v = v(ib2) - v(xlna.xcore.xmirror2_er)
Bvcb_ref2 vcb_ref2 0 v = v(ib2) - v(xlna.xcore.xmirror2_rb)

* cascode-bias diode and standby clamps
* Each has its collector on its base, so its VCE is its VBE and its VCB is 0.
Bvbe_diode vbe_diode 0 v = abs(v(xlna.xcore.vcb) - v(xlna.xcore.vd))
Bvce_diode vce_diode 0 v = v(xlna.xcore.vcb) - v(xlna.xcore.vd)
Bvbe_qc1a vbe_qc1a 0 v = abs(v(xlna.xcore.x1) - v(xlna.xcore.xstage1_xc))
Bvce_qc1a vce_qc1a 0 v = v(xlna.xcore.x1) - v(xlna.xcore.xstage1_xc)
Bvbe_qc1b vbe_qc1b 0 v = abs(v(xlna.xcore.xstage1_xc))
Bvce_qc1b vce_qc1b 0 v = v(xlna.xcore.xstage1_xc)
Bvbe_qc3a vbe_qc3a 0 v = abs(v(xlna.xcore.x3) - v(xlna.xcore.xstage2_xc))
Bvce_qc3a vce_qc3a 0 v = v(xlna.xcore.x3) - v(xlna.xcore.xstage2_xc)
Bvbe_qc3b vbe_qc3b 0 v = abs(v(xlna.xcore.xstage2_xc))
Bvce_qc3b vce_qc3b 0 v = v(xlna.xcore.xstage2_xc)
