Matched 3 dB pad, S-parameters and noise parameters at 85 C
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in 0 292.4
R2 in out 17.61
R3 out 0 292.4
.temp 85
* KLU gives wrong sp noise on the amplifier in ngspice 45, so every sp deck uses sparse
.options sparse
.control
set num_threads=1
set filetype=ascii
sp lin 593 1e9 75e9
write touchstone_pad_85c_sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
* 0.125 GHz steps put 24.125 GHz on the grid
sp lin 97 18e9 30e9 1
write touchstone_pad_85c_noise.raw NFmin SOpt Rn NF
.endc
.end
