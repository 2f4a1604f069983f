* bias reference of the down-converter's benches
* IBM takes 100 uA from a 200 kohm Norton source on the board supply, and
* ramps with it.
.param ibm_ua=100
Iibm vs ibm dc {ibm_ua*1e-6} pwl(0 {ibm_ua*1e-6*(1-powerup)} {ramp} {ibm_ua*1e-6})
Ribm vs ibm 200k
