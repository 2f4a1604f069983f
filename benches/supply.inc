* supply feed and bias references of every bench

* board supply, bond wire
* Vsup and the references ramp from zero in a transient, or start at their DC
* values with powerup=0 (a transient from the operating point). DC analyses
* take the dc value.
.param vdd=2.0 ramp=2n powerup=1
Vsup vs 0 dc {vdd} pwl(0 {vdd*(1-powerup)} {ramp} {vdd})
Cboard vs 0 100p
Lbond vs bond 1n
Rbond bond vcc 0.2

* references from the board supply
* Each is a 200 kohm Norton source, so it loads the pin as a real one would.
* The nominal pair is the default, and an operating mode sets its own.
.param ib1_ua=250 ib2_ua=150
.param ref1={ib1_ua*1e-6} ref2={ib2_ua*1e-6}
Iref1 vs ib1 dc {ref1} pwl(0 {ref1*(1-powerup)} {ramp} {ref1})
Rref1 vs ib1 200k
Iref2 vs ib2 dc {ref2} pwl(0 {ref2*(1-powerup)} {ramp} {ref2})
Rref2 vs ib2 200k
