Stepped drive through a series inductor and a 6 dB pad, with device voltage probes
* The source holds -20, -30 and -12 dBm available from 50 ohm for 1 ns each,
* with 0.1 ns ramps between. The inductor is 50 ohm at f0.
.param f0=24.125e9
Venv envelope 0 pwl(0 63.24555m 1n 63.24555m 1.1n 20m 2.1n 20m 2.2n 158.8656m 3.2n 158.8656m)
Bsrc src 0 v = v(envelope) * sin(2 * 3.14159265358979 * f0 * time)
RS src in 50
LS in pad 329.85p
R1 pad 0 150.5
R2 pad rfout 37.35
R3 rfout 0 150.5
RL rfout 0 50

* probes
* Each pair crosses over between levels, so the highest probe changes with the drive.
Bvbe_q1 vbe_q1 0 v = 0.85 + 0.5 * v(src)
Bvbe_q2 vbe_q2 0 v = 0.80 + 1.5 * v(src)
Bvce_q1 vce_q1 0 v = 1.50 - 2.0 * v(src)
Bvce_q2 vce_q2 0 v = 1.55 + 1.0 * v(src)

.control
set num_threads=1
set filetype=ascii
tran 1p 3.2n 0 0.5p
write pad_drive_solver_grid.raw v(src) v(rfout) v(vbe_q1) v(vbe_q2) v(vce_q1) v(vce_q2)
linearize
write pad_drive.raw v(src) v(rfout) v(vbe_q1) v(vbe_q2) v(vce_q1) v(vce_q2)
write pad_drive_no_vbe.raw v(src) v(rfout) v(vce_q1) v(vce_q2)
.endc
.end
