Matched 3 dB pad, S-parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in 0 292.4
R2 in out 17.61
R3 out 0 292.4
.control
set num_threads=1
set filetype=ascii
sp lin 593 1e9 75e9
write pad_3db_sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
