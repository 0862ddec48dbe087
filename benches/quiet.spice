* No supply ripple, and the battery resistor shorted only at start-up
vripple ripple 0 0
vrecharge recharge 0 pwl(0 1.2 3u 1.2 3.01u 0)
