Matched 6 dB pad, transient with a tone burst, supply load and ring probes
* The second source cancels the tone exactly 48 periods after it starts.
VSRC src mid dc 0 sin(0 0.1 24.125e9 0.3n)
VOFF mid 0 dc 0 sin(0 -0.1 24.125e9 {0.3n + 48 / 24.125e9})
RS src in 50
R1 in 0 150.5
R2 in rfout 37.35
R3 rfout 0 150.5
RL rfout 0 50

VSUP vs 0 dc 2.0
RSUP vs 0 1k

VRINGA ring_test 0 dc 0 sin(0 3m 5e9 2.4n)
VRINGB ring_small 0 dc 0 sin(0 1m 5e9 2.4n)

.control
set num_threads=1
set filetype=ascii
* linearize takes its grid from the tran step (1 ps)
tran 1p 3.6n 0 0.5p
write pad_6db_tran_solver_grid.raw v(src) v(rfout) v(vs) i(vsup) v(ring_test) v(ring_small)
linearize
write pad_6db_tran.raw v(src) v(rfout) v(vs) i(vsup) v(ring_test) v(ring_small)
write pad_6db_tran_rings_swapped.raw v(src) v(rfout) v(vs) i(vsup) v(ring_small) v(ring_test)
.endc
.end
