* irm_tran: power-up, LO on, three RF tones above the LO, then their three images

.include irm_netlist.inc
.include board.inc
.include irm_reference.inc

Xirm rfin loin ifp ifn vcc 0 ibm irm

* LO and RF through 50 ohm
* Each envelope rises over 0.5 ns from its start, so both sources have real
* edges. side=1 puts the tones one IF above the LO (wanted), side=-1 below it
* (image).
.param f_lo=24.025e9 lo_dbm=0 rf_dbm=-40 side=1
.param if1=70e6 if2=100e6 if3=130e6
.param lo_amp={sqrt(8*50*1e-3*pow(10, lo_dbm/10))} rf_amp={sqrt(8*50*1e-3*pow(10, rf_dbm/10))}
.param lo_start=1n rf_start=4n edge=0.5n
Blo lo_src 0 v = {lo_amp} * min(1, max(0, (time - lo_start)/edge)) * sin(2*3.14159265358979*f_lo*time)
Rlo lo_src loin 50
Brf rf_src 0 v = {rf_amp} * min(1, max(0, (time - rf_start)/edge)) * (sin(2*3.14159265358979*(f_lo + side*if1)*time)
+ + sin(2*3.14159265358979*(f_lo + side*if2)*time) + sin(2*3.14159265358979*(f_lo + side*if3)*time))
Rrf rf_src rfin 50

* IF load
Rif ifp ifn 1k

* tone frequencies in MHz and the EMF of each RF tone in mV, written beside
* the waveforms for the measurement
Btone_if1 tone_if1 0 v = {if1/1e6}
Btone_if2 tone_if2 0 v = {if2/1e6}
Btone_if3 tone_if3 0 v = {if3/1e6}
Btone_rf1 tone_rf1 0 v = {(f_lo + side*if1)/1e6}
Btone_rf2 tone_rf2 0 v = {(f_lo + side*if2)/1e6}
Btone_rf3 tone_rf3 0 v = {(f_lo + side*if3)/1e6}
Btone_lo tone_lo 0 v = {f_lo/1e6}
Bemf rf_emf_mv 0 v = {rf_amp*1e3}

.control
set num_threads=1
set filetype=ascii

* The IF chain settles within 1% by 30 ns, so the 100 ns window (7, 10 and
* 13 IF periods) starts there.
tran 4p 130n 30n 2p
linearize v(ifp) v(ifn) v(rfin) v(vs) i(vsup) v(tone_if1) v(tone_if2) v(tone_if3) v(tone_rf1) v(tone_rf2) v(tone_rf3) v(tone_lo) v(rf_emf_mv)
let if_tone_1 = 1e6 * v(tone_if1)
let if_tone_2 = 1e6 * v(tone_if2)
let if_tone_3 = 1e6 * v(tone_if3)
let rf_tone_1 = 1e6 * v(tone_rf1)
let rf_tone_2 = 1e6 * v(tone_rf2)
let rf_tone_3 = 1e6 * v(tone_rf3)
let lo_tone = 1e6 * v(tone_lo)
let rf_emf = 1e-3 * v(rf_emf_mv)
write tran_wanted.raw v(ifp) v(ifn) v(rfin) v(vs) i(vsup) if_tone_1 if_tone_2 if_tone_3 rf_tone_1 rf_tone_2 rf_tone_3 lo_tone rf_emf

alterparam side=-1
reset
tran 4p 130n 30n 2p
linearize v(ifp) v(ifn) v(rfin) v(vs) i(vsup) v(tone_if1) v(tone_if2) v(tone_if3) v(tone_rf1) v(tone_rf2) v(tone_rf3) v(tone_lo) v(rf_emf_mv)
let if_tone_1 = 1e6 * v(tone_if1)
let if_tone_2 = 1e6 * v(tone_if2)
let if_tone_3 = 1e6 * v(tone_if3)
let rf_tone_1 = 1e6 * v(tone_rf1)
let rf_tone_2 = 1e6 * v(tone_rf2)
let rf_tone_3 = 1e6 * v(tone_rf3)
let lo_tone = 1e6 * v(tone_lo)
let rf_emf = 1e-3 * v(rf_emf_mv)
write tran_image.raw v(ifp) v(ifn) v(rfin) v(vs) i(vsup) if_tone_1 if_tone_2 if_tone_3 rf_tone_1 rf_tone_2 rf_tone_3 lo_tone rf_emf
.endc

.end
