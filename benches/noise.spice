* noise: noise figure of the LNA at 24.125 GHz

.include lna_netlist.inc
.include supply.inc

Xlna rfin rfout vcc 0 ib1 ib2 lna

* noiseless 50 ohm source and load
* F then follows the standard definition with T0 = 290 K at every temperature.
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Rload rfout 0 50 noisy=0

* KLU gives wrong .noise results
.options sparse

.control
set num_threads=1
set filetype=ascii
* 0.125 GHz steps put 24.125 GHz on the grid
noise v(rfout) Vsrc lin 11 23.5e9 24.75e9 1
setplot noise1
write noise.raw all
.endc

.end
