* irm_core: the drawn core of the 24 GHz image-reject down-converter, coils outside

.subckt irm_core RFIN LOIN IFP IFN VCC GND IBM BX RFX ERF

* RF input and the two mixers
* Both transconductor inputs hang on RFX behind Lb, and both T1 emitters share
* Le at ERF. The two T1s are driven in phase, so the shared coil acts as one
* coil of twice the inductance on each and keeps I and Q identical. T2's
* emitters go straight to GND.
Xrf_in RFIN BX VTM GND irm_rf_in
Xmixer_i RFX LIP LIN IFIP IFIN ERF GND VTM VCC GND irm_mixer
Xmixer_q RFX LQP LQN IFQP IFQN ERF GND VTM VCC GND irm_mixer

* LO chain
Xlo_in LOIN LOP LON VT VCC GND irm_lo_in
Xlo_poly LOP LON POIP POIN POQP POQN GND irm_lo_poly
Xlo_buf_i POIP POIN LIP LIN VT VCC GND irm_lo_buf
Xlo_buf_q POQP POQN LQP LQN VT VCC GND irm_lo_buf

* IF combining and output
* OQP and OQN, the polyphase's second output pair, are not used.
Xif_poly IFIP IFIN IFQP IFQN OP ON OQP OQN GND irm_if_poly
Xif_buf OP ON IFP IFN VT VCC GND irm_if_buf

* bias
Xbias IBM VT VTM VCC GND irm_bias

* wire loads until the core is drawn
* Each is a 3 um line (ERF 6 um) at 3.2 aF/um2 and 31 aF/um of edge, the
* figures of the LNA's coil leads, over the length that the floor plan leaves
* (I and Q mirrored about the LO chain, RF input and IF output at opposite ends).
* RFX runs 150 um from the Lb pin to both T1 bases
Cwire_rfx RFX GND 11f
* ERF runs 100 um, 6 um wide, from both T1 ballasts to the Le pin
Cwire_erf ERF GND 8f
* each buffer output runs 100 um to its quad, the same on I and Q
Cwire_lip LIP GND 7f
Cwire_lin LIN GND 7f
Cwire_lqp LQP GND 7f
Cwire_lqn LQN GND 7f
* each polyphase output runs 80 um to its buffer
Cwire_poip POIP GND 6f
Cwire_poin POIN GND 6f
Cwire_poqp POQP GND 6f
Cwire_poqn POQN GND 6f
* each mixer output runs 100 um to the IF polyphase
Cwire_ifip IFIP GND 7f
Cwire_ifin IFIN GND 7f
Cwire_ifqp IFQP GND 7f
Cwire_ifqn IFQN GND 7f

* bulk decoupling, 32 pF
* Damped with sqrt(1 nH / 32 pF), about 5.6 ohm, against the bond wire's
* resonance, as the LNA's bank is.
XCbulk1 VCC DAMP cap_cmim w=73u l=73u
XCbulk2 VCC DAMP cap_cmim w=73u l=73u
XCbulk3 VCC DAMP cap_cmim w=73u l=73u
XCbulk4 VCC DAMP cap_cmim w=73u l=73u
XRdamp DAMP GND GND rppd w=50u l=1u m=1 b=0

.ends irm_core
