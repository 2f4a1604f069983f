Matched 3 dB pad, noise at 85 C
V1 src 0 dc 0 ac 1
RS src in 50 noisy=0
R1 in 0 292.4
R2 in out 17.61
R3 out 0 292.4
RL out 0 50 noisy=0
.temp 85
* KLU aborts .noise in ngspice 45 and leaves no noise plot
.options sparse
.control
set num_threads=1
set filetype=ascii
noise v(out) V1 lin 1 24.125e9 24.125e9 1
write pad_3db_noise_85c.raw all
.endc
.end
