* rx: the receive channel, LNA into the down-converter, wanted, image and a large wanted tone

.include lna_netlist.inc
.include irm_cells.inc
.include supply.inc
.include irm_reference.inc

Xlna rfin rfx vcc 0 ib1 ib2 lna
Xirm rfx loin ifp ifn vcc 0 ibm irm

* LO and RF through 50 ohm
* One tone at IF 100 MHz. The large run puts it at -25 dBm, the channel's
* rated input P1dB, to read its compression there.
.param f_rf=24.125e9 f_if=100e6 lo_dbm=0 rf_dbm=-40 side=1
.param f_lo={f_rf - f_if}
.param lo_amp={sqrt(8*50*1e-3*pow(10, lo_dbm/10))}
.param rf_amp={sqrt(8*50*1e-3*pow(10, rf_dbm/10))}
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

.control
set num_threads=1
set filetype=ascii

* wanted, image and large wanted, each settled by 30 ns with a 40 ns window
tran 4p 70n 30n 2p
linearize v(ifp) v(ifn) v(rfin) v(vs) i(vsup) v(tone_if1) v(tone_rf1) v(tone_lo) v(rf_emf_mv)
let if_tone_1 = 1e6 * v(tone_if1)
let rf_tone_1 = 1e6 * v(tone_rf1)
let lo_tone = 1e6 * v(tone_lo)
let rf_emf = 1e-3 * v(rf_emf_mv)
write rx_wanted.raw v(ifp) v(ifn) v(rfin) v(vs) i(vsup) if_tone_1 rf_tone_1 lo_tone rf_emf

alterparam side=-1
reset
tran 4p 70n 30n 2p
linearize v(ifp) v(ifn) v(rfin) v(vs) i(vsup) v(tone_if1) v(tone_rf1) v(tone_lo) v(rf_emf_mv)
let if_tone_1 = 1e6 * v(tone_if1)
let rf_tone_1 = 1e6 * v(tone_rf1)
let lo_tone = 1e6 * v(tone_lo)
let rf_emf = 1e-3 * v(rf_emf_mv)
write rx_image.raw v(ifp) v(ifn) v(rfin) v(vs) i(vsup) if_tone_1 rf_tone_1 lo_tone rf_emf

alterparam side=1
alterparam rf_dbm=-25
reset
tran 4p 70n 30n 2p
linearize v(ifp) v(ifn) v(rfin) v(vs) i(vsup) v(tone_if1) v(tone_rf1) v(tone_lo) v(rf_emf_mv)
let if_tone_1 = 1e6 * v(tone_if1)
let rf_tone_1 = 1e6 * v(tone_rf1)
let lo_tone = 1e6 * v(tone_lo)
let rf_emf = 1e-3 * v(rf_emf_mv)
write rx_large.raw v(ifp) v(ifn) v(rfin) v(vs) i(vsup) if_tone_1 rf_tone_1 lo_tone rf_emf
.endc

.end
