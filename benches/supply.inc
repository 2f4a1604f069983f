* supply feed and bias references of every bench

.include board.inc

* references from the board supply
* Each is a 200 kohm Norton source, so it loads the pin as a real one would.
* The nominal pair is the default, and an operating mode sets its own. The
* references ramp with the supply in a transient, like Vsup.
* In standby the driver pulls both pins to GND through rpull instead, with the
* Norton source off and its resistor disconnected, because even at zero
* current that resistor would feed a few microamps into each pin.
.param ib1_ua=250 ib2_ua=150 standby=0 rpull=10k
.param ref1={ib1_ua*1e-6} ref2={ib2_ua*1e-6}
.param norton={standby > 0.5 ? 1e15 : 200k} pulldown={standby > 0.5 ? rpull : 1e15}
.param on={standby > 0.5 ? 0 : 1}
Iref1 vs ib1 dc {on*ref1} pwl(0 {on*ref1*(1-powerup)} {ramp} {on*ref1})
Rref1 vs ib1 {norton}
Rpull1 ib1 0 {pulldown}
Iref2 vs ib2 dc {on*ref2} pwl(0 {on*ref2*(1-powerup)} {ramp} {on*ref2})
Rref2 vs ib2 {norton}
Rpull2 ib2 0 {pulldown}
