* toy down-converter for the noise estimate
* RF part: a matched 3 dB pad into a noiseless 50 ohm, seen at the I mixer's
* output with a gain of 2. IF part: 50 ohm open at NN, reaching the IF with a
* gain of 2 while the LO buffers are driven and 4 at the crossing. Each output
* also carries the other part's noise, which the estimate must leave out. The
* IF tone is made directly, with a conversion gain of 2 (|V_IF| / |EMF|).
* The LO at the quads' bases carries an offset after 1 ns, so it lies off
* centre in the transient and at the centre in the operating points.

.param f_lo=1e9 f_if=100e6 rf_dbm=-40 lo_peak=0.2 lo_offset=0.08 conversion=2
.param rf_amp={sqrt(8*50*1e-3*pow(10, rf_dbm/10))}

.subckt toy_pad IN OUT
R1 IN 0 292.4
R2 IN OUT 17.61
R3 OUT 0 292.4
.ends toy_pad

.subckt toy_resistor NN
R1 NN 0 50
.ends toy_resistor

.subckt toy_core RFIN IFP IFN
Xrf_in RFIN RFX toy_pad
Rterm RFX 0 50 noisy=0
Xif_buf NN toy_resistor

* LO buffers' inputs and the quads' bases
Rpoi POIP POIN 1k noisy=0
Rpoi_gnd POIN 0 1k noisy=0
Rpoq POQP POQN 1k noisy=0
Rpoq_gnd POQN 0 1k noisy=0
Blip LIP 0 v = v(POIP) - v(POIN) + (time > 1e-9 ? lo_offset : 0) + lo_peak * sin(2*pi*f_lo*time)
Vlin LIN 0 0
Blqp LQP 0 v = v(POQP) - v(POQN)
Vlqn LQN 0 0

* I mixer output and IF output
Bifip IFIP 0 v = 2*v(RFX) + 0.5*v(NN)
Vifin IFIN 0 0
Bifp IFP 0 v = conversion*rf_amp*cos(2*pi*f_if*time) + 0.3*v(RFX)
+ + (v(POIP) - v(POIN) > 0.15 ? 2 : 4)*v(NN)
Vifn IFN 0 0
.ends toy_core

.subckt toy_irm RFIN IFP IFN
Xcore RFIN IFP IFN toy_core
.ends toy_irm

Xirm rfin ifp ifn toy_irm

* RF source, IF load and the drive of the LO buffers
Brf emf 0 v = rf_amp * sin(2*pi*(f_lo + f_if)*time)
Vrf emf rf_src dc 0 ac 1
Rrf rf_src rfin 50
Rif ifp ifn 1k noisy=0
Idrive_i xirm.xcore.poin xirm.xcore.poip dc 0
Idrive_q xirm.xcore.poqn xirm.xcore.poqp dc 0

* LNA alone: a second pad between a noiseless source and load
Xlna_alone rfin_alone rfout_alone toy_pad
Vsrc_alone src_alone 0 dc 0 ac 1
Rsrc_alone src_alone rfin_alone 50 noisy=0
Rload_alone rfout_alone 0 50 noisy=0

Btemp temp_c 0 v = temper
Bemf emf_amp 0 v = rf_amp
Btone_if tone_if 0 v = f_if/1e6
Btone_rf tone_rf 0 v = (f_lo + f_if)/1e6
Btone_lo tone_lo 0 v = f_lo/1e6

.options sparse
