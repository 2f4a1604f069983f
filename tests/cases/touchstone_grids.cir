Matched 3 dB pad on grids that the Touchstone writer must refuse
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in 0 292.4
R2 in out 17.61
R3 out 0 292.4
.temp 16.85
* KLU gives wrong sp noise on the amplifier in ngspice 45, so every sp deck uses sparse
.options sparse
.control
set num_threads=1
set filetype=ascii
* 1 to 20 GHz, below most of the noise grid
sp lin 153 1e9 20e9
write touchstone_grids_sparam_to_20ghz.raw S_1_1 S_2_1 S_1_2 S_2_2
* ends on 24.125 GHz, the only noise point
sp lin 186 1e9 24.125e9
write touchstone_grids_sparam_to_spot.raw S_1_1 S_2_1 S_1_2 S_2_2
sp lin 1 24.125e9 24.125e9 1
write touchstone_grids_noise_spot_only.raw NFmin SOpt Rn NF
* 1.2 GHz steps miss 24.125 GHz
sp lin 11 18e9 30e9 1
write touchstone_grids_noise_off_spot.raw NFmin SOpt Rn NF
sp lin 97 18e9 30e9 1
write touchstone_grids_noise_no_nfmin.raw SOpt Rn NF
.endc
.end
