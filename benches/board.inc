* board supply and bond wire of every bench
* Vsup ramps from zero in a transient, or starts at its DC value with
* powerup=0 (a transient from the operating point). DC analyses take the dc
* value.
.param vdd=2.0 ramp=2n powerup=1
Vsup vs 0 dc {vdd} pwl(0 {vdd*(1-powerup)} {ramp} {vdd})
Cboard vs 0 100p
Lbond vs bond 1n
Rbond bond vcc 0.2
