* irm_tran_edge: one tone at IF 100 MHz, wanted then image, or one large-signal or quiet run

.include irm_netlist.inc
.include board.inc
.include irm_reference.inc

Xirm rfin loin ifp ifn vcc 0 ibm irm

* What the run does
* run=0: the wanted tone and then its image (conversion gain, IRR, LO at RFIN)
* run=1: the wanted tone alone, for the device limits at a large LO and RF
* run=2: the supply ramp with LO and RF off, for a quiet IF
.param run=0
.csparam run={run}

* LO and RF through 50 ohm
* The LO tracks the RF tone 100 MHz below it. Each envelope rises over 0.5 ns.
* The parameters that rows set are each named once in braces, as signoff
* needs, and the rest derive from those copies.
.param f_rf=24.125e9 f_if=100e6 lo_dbm=0 rf_dbm=-40 side=1
.param f_tone={f_rf} lo_level={lo_dbm} rf_level={rf_dbm} mode={run}
.param f_lo={f_tone - f_if}
.param lo_amp={mode == 2 ? 0 : sqrt(8*50*1e-3*pow(10, lo_level/10))}
.param rf_amp={mode == 2 ? 0 : sqrt(8*50*1e-3*pow(10, rf_level/10))}
.param lo_start=1n rf_start=4n edge=0.5n
Blo lo_src 0 v = {lo_amp} * min(1, max(0, (time - lo_start)/edge)) * sin(2*3.14159265358979*f_lo*time)
Rlo lo_src loin 50
Brf rf_src 0 v = {rf_amp} * min(1, max(0, (time - rf_start)/edge)) * sin(2*3.14159265358979*(f_lo + side*f_if)*time)
Rrf rf_src rfin 50

* IF load
Rif ifp ifn 1k

* tone frequencies in MHz and the RF EMF in mV, written beside the waveforms
Btone_if1 tone_if1 0 v = {f_if/1e6}
Btone_rf1 tone_rf1 0 v = {(f_lo + side*f_if)/1e6}
Btone_lo tone_lo 0 v = {f_lo/1e6}
Bemf rf_emf_mv 0 v = {rf_amp*1e3}

* Every HBT is held to the model card's vbe_max, vbc_max and vce_max, and
* ngspice names each excursion in the log.
.options warn=1 maxwarns=100000

.control
set num_threads=1
set filetype=ascii

* The IF settles within 1% by 30 ns, so the 40 ns window (four IF periods)
* starts there. The large-signal run stopped on "timestep too small" at the
* quads with the trapezoidal rule, and with gear at a 2 ps step, at five of
* eight corners, so it integrates with gear at a 1 ps step.
if run = 1
  option method=gear
  tran 4p 70n 30n 1p
else
  tran 4p 70n 30n 2p
end
linearize v(ifp) v(ifn) v(rfin) v(vs) i(vsup) v(tone_if1) v(tone_rf1) v(tone_lo) v(rf_emf_mv)
let if_tone_1 = 1e6 * v(tone_if1)
let rf_tone_1 = 1e6 * v(tone_rf1)
let lo_tone = 1e6 * v(tone_lo)
let rf_emf = 1e-3 * v(rf_emf_mv)
if run = 2
  write quiet.raw v(ifp) v(ifn)
else
  write tran_wanted.raw v(ifp) v(ifn) v(rfin) v(vs) i(vsup) if_tone_1 rf_tone_1 lo_tone rf_emf
end

if run = 0
  alterparam side=-1
  reset
  tran 4p 70n 30n 2p
  linearize v(ifp) v(ifn) v(rfin) v(vs) i(vsup) v(tone_if1) v(tone_rf1) v(tone_lo) v(rf_emf_mv)
  let if_tone_1 = 1e6 * v(tone_if1)
  let rf_tone_1 = 1e6 * v(tone_rf1)
  let lo_tone = 1e6 * v(tone_lo)
  let rf_emf = 1e-3 * v(rf_emf_mv)
  write tran_image.raw v(ifp) v(ifn) v(rfin) v(vs) i(vsup) if_tone_1 rf_tone_1 lo_tone rf_emf
end
.endc

.end
