* tiny core for the device-name tests: a stage of two parallel HBTs under a top cell
.subckt names_stage B E C VCC GND
XQa C B E GND npn13G2 Nx=10
XQb C B E GND npn13G2 Nx=10
XRc VCC C GND rppd w=1e-6 l=0.8e-6 m=1 b=0
XRb B MID GND rppd w=0.5e-6 l=5e-6 m=1 b=0
XCm MID GND cap_cmim w=30e-6 l=30e-6 m=1
.ends

.subckt names_core IN OUT VCC GND
Xstage IN E OUT VCC GND names_stage
XRe E GND GND rppd w=10e-6 l=0.9e-6 m=1 b=0
XCin IN GND cap_cmim w=73u l=73u
.ends names_core
