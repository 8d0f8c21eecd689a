# The load step is mostly static regulation

The loadstep bench's droop (`vpre - vmin`) reads 13.0 mV at a 2.0 V store and 11.5 mV at
3.3 V (tt). Its curve (doc/plots/loadstep.png) shows no undershoot: at 10 uA VOUT settles
that much lower and stays there. The figure is therefore the load regulation of a loop
whose error amplifier has a gain of about 50 and whose pass gate must move about 0.4 V
across the 20 kohm start-up degeneration for 10 uA. The plan's budget expected about 4 mV.
The row (at most 40 mV) is met; a higher loop gain would bring the figure down if the
margin is ever needed.
