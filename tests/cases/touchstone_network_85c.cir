Lossy reactive network, S-parameters and noise parameters at 85 C
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
RA p1 a 10
LA a b 0.2n
CB b 0 0.1p
RC b p2 20
.temp 85
* KLU gives wrong sp noise on the amplifier in ngspice 45, so every sp deck uses sparse
.options sparse
.control
set num_threads=1
set filetype=ascii
sp lin 593 1e9 75e9
write touchstone_network_85c_sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
sp lin 97 18e9 30e9 1
write touchstone_network_85c_noise.raw NFmin SOpt Rn NF
.endc
.end
