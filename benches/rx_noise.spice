* rx_noise: SSB noise figure estimate of the receive channel, LNA into the down-converter

.include lna_netlist.inc
.include irm_cells.inc
.include supply.inc
.include irm_reference.inc

Xlna rfin lnaout vcc 0 ib1 ib2 lna
Xirm lnaout loin ifp ifn vcc 0 ibm irm

* LO and RF through 50 ohm
* Vrf is the input of the noise runs and carries nothing in the transient.
* Rrf is the only noisy part of the source.
.param f_lo=24.025e9 f_if=100e6 lo_dbm=0 rf_dbm=-40
.param lo_amp={sqrt(8*50*1e-3*pow(10, lo_dbm/10))} rf_amp={sqrt(8*50*1e-3*pow(10, rf_dbm/10))}
.param lo_start=1n rf_start=4n edge=0.5n
Blo lo_src 0 v = {lo_amp} * min(1, max(0, (time - lo_start)/edge)) * sin(2*3.14159265358979*f_lo*time)
Rlo lo_src loin 50
Brf emf 0 v = {rf_amp} * min(1, max(0, (time - rf_start)/edge)) * sin(2*3.14159265358979*(f_lo + f_if)*time)
Vrf emf rf_src dc 0 ac 1
Rrf rf_src rfin 50

* IF load, noiseless
Rif ifp ifn 1k noisy=0

* LO buffers held switched
* Both are off in the transient and the crossing state. The control block
* sets 0.5 mA, which puts about 0.7 V across each buffer's input.
Idrive_i xirm.xcore.poin xirm.xcore.poip dc 0
Idrive_q xirm.xcore.poqn xirm.xcore.poqp dc 0

* LNA alone, for its own noise figure
* A second LNA with a noiseless 50 ohm source and load, as in the LNA's noise
* bench. It has its own bond wire and references from the board supply, so
* none of its noise reaches the channel. Its element names start with
* "alone" because a noise source named like another one plus an underscore
* (rbond_alone) would read as a part of it.
Xalone_lna rfin_alone rfout_alone vcc_alone 0 ib1_alone ib2_alone lna
Lalone_bond vs bond_alone 1n
Ralone_bond bond_alone vcc_alone 0.2
Ialone_ref1 vs ib1_alone dc {on*ref1} pwl(0 {on*ref1*(1-powerup)} {ramp} {on*ref1})
Ralone_ref1 vs ib1_alone {norton}
Ialone_ref2 vs ib2_alone dc {on*ref2} pwl(0 {on*ref2*(1-powerup)} {ramp} {on*ref2})
Ralone_ref2 vs ib2_alone {norton}
Valone_source source_alone 0 dc 0 ac 1
Ralone_source source_alone rfin_alone 50 noisy=0
Ralone_load rfout_alone 0 50 noisy=0

* circuit temperature in C, EMF amplitude, and the tone frequencies in MHz
Btemp temp_c 0 v = temper
Bemf emf_amp 0 v = {rf_amp}
Btone_if tone_if 0 v = {f_if/1e6}
Btone_rf tone_rf 0 v = {(f_lo + f_if)/1e6}
Btone_lo tone_lo 0 v = {f_lo/1e6}

* KLU gives wrong .noise results
.options sparse

.control
set num_threads=1
set filetype=ascii

* gain and LO swing
* The IF chain has settled by 30 ns. The window holds 4 IF periods and 961
* LO periods.
save v(ifp) v(ifn) v(emf_amp) v(xirm.xcore.lip) v(xirm.xcore.lin) v(temp_c) v(tone_if) v(tone_rf) v(tone_lo)
tran 1p 70n 30n 2p
linearize v(ifp) v(ifn) v(emf_amp) v(xirm.xcore.lip) v(xirm.xcore.lin) v(temp_c) v(tone_if) v(tone_rf) v(tone_lo)
let if_tone = 1e6 * v(tone_if)
let rf_tone = 1e6 * v(tone_rf)
let lo_tone = 1e6 * v(tone_lo)
let temperature = v(temp_c)
let rf_emf = v(emf_amp)
settype notype temperature rf_emf
write rx_noise_tran.raw v(ifp) v(ifn) v(xirm.xcore.lip) v(xirm.xcore.lin) temperature rf_emf if_tone rf_tone lo_tone

* Each noise plot carries its LO state from the operating point: the
* buffers' input and the quads' bases, I and Q, and the temperature.
save all

* switched: RF path at the signal and the image, IF path at the IF
alter idrive_i dc = 0.5e-3
alter idrive_q dc = 0.5e-3
op
let state = v(temp_c)
set state_temp = "$&state"
let state = v(xirm.xcore.poip) - v(xirm.xcore.poin)
set state_drive_i = "$&state"
let state = v(xirm.xcore.poqp) - v(xirm.xcore.poqn)
set state_drive_q = "$&state"
let state = v(xirm.xcore.lip) - v(xirm.xcore.lin)
set state_base_i = "$&state"
let state = v(xirm.xcore.lqp) - v(xirm.xcore.lqn)
set state_base_q = "$&state"

* A sweep of two points leaves its integrated plot current, one point only the
* spectrum.
noise v(xirm.xcore.ifip, xirm.xcore.ifin) vrf lin 2 23.925e9 24.125e9 1
setplot previous
let temperature = 0 * frequency + $state_temp
let lo_drive_i = 0 * frequency + $state_drive_i
let lo_drive_q = 0 * frequency + $state_drive_q
let lo_base_i = 0 * frequency + $state_base_i
let lo_base_q = 0 * frequency + $state_base_q
write rx_noise_rf.raw all

noise v(ifp, ifn) vrf lin 1 100e6 100e6 1
let temperature = 0 * frequency + $state_temp
let lo_drive_i = 0 * frequency + $state_drive_i
let lo_drive_q = 0 * frequency + $state_drive_q
let lo_base_i = 0 * frequency + $state_base_i
let lo_base_q = 0 * frequency + $state_base_q
write rx_noise_switched.raw all

* LNA alone at the signal
noise v(rfout_alone) valone_source lin 1 24.125e9 24.125e9 1
let temperature = 0 * frequency + $state_temp
write rx_noise_lna.raw all

* crossing: no drive, every quad balanced
alter idrive_i dc = 0
alter idrive_q dc = 0
op
let state = v(temp_c)
set state_temp = "$&state"
let state = v(xirm.xcore.poip) - v(xirm.xcore.poin)
set state_drive_i = "$&state"
let state = v(xirm.xcore.poqp) - v(xirm.xcore.poqn)
set state_drive_q = "$&state"
let state = v(xirm.xcore.lip) - v(xirm.xcore.lin)
set state_base_i = "$&state"
let state = v(xirm.xcore.lqp) - v(xirm.xcore.lqn)
set state_base_q = "$&state"

noise v(ifp, ifn) vrf lin 1 100e6 100e6 1
let temperature = 0 * frequency + $state_temp
let lo_drive_i = 0 * frequency + $state_drive_i
let lo_drive_q = 0 * frequency + $state_drive_q
let lo_base_i = 0 * frequency + $state_base_i
let lo_base_q = 0 * frequency + $state_base_q
write rx_noise_crossing.raw all
.endc

.end
