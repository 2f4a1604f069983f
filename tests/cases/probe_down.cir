Probe tone through a path whose voltage gain steps from 0.5 to 0.4 at 2 ns
VSRC src 0 dc 0 sin(0 0.1 24.125e9 0)
BPATH rfout 0 v = v(src) * (time < 2n ? 0.5 : 0.4)
RL rfout 0 50

.control
set num_threads=1
set filetype=ascii
tran 1p 3.6n 0 0.5p
linearize
write probe_down.raw v(src) v(rfout)
.endc
.end
