Toy down-converter, noise estimate at 290 K
.include irm_noise_toy.inc
.temp 16.85
.control
set num_threads=1
set filetype=ascii
tran 10p 50n 10n 10p
linearize v(ifp) v(ifn) v(emf_amp) v(xirm.xcore.lip) v(xirm.xcore.lin) v(temp_c) v(tone_if) v(tone_rf) v(tone_lo)
let if_tone = 1e6 * v(tone_if)
let rf_tone = 1e6 * v(tone_rf)
let lo_tone = 1e6 * v(tone_lo)
let temperature = v(temp_c)
let rf_emf = v(emf_amp)
settype notype temperature rf_emf
write irm_noise_known_290k_tran.raw v(ifp) v(ifn) v(xirm.xcore.lip) v(xirm.xcore.lin) temperature rf_emf if_tone rf_tone lo_tone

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
noise v(xirm.xcore.ifip, xirm.xcore.ifin) vrf lin 2 0.9e9 1.1e9 1
setplot previous
let temperature = 0 * frequency + $state_temp
let lo_drive_i = 0 * frequency + $state_drive_i
let lo_drive_q = 0 * frequency + $state_drive_q
let lo_base_i = 0 * frequency + $state_base_i
let lo_base_q = 0 * frequency + $state_base_q
write irm_noise_known_290k_rf.raw all
noise v(ifp, ifn) vrf lin 1 100e6 100e6 1
let temperature = 0 * frequency + $state_temp
let lo_drive_i = 0 * frequency + $state_drive_i
let lo_drive_q = 0 * frequency + $state_drive_q
let lo_base_i = 0 * frequency + $state_base_i
let lo_base_q = 0 * frequency + $state_base_q
write irm_noise_known_290k_switched.raw all
noise v(rfout_alone) vsrc_alone lin 1 1.1e9 1.1e9 1
let temperature = 0 * frequency + $state_temp
write irm_noise_known_290k_lna.raw all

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
write irm_noise_known_290k_crossing.raw all
.endc
.end
