* Stand-in pulldowns: 10 fF on each gate and 0.4 mA/V from each drain.
.subckt pulldown_pair GS GR DS DR VSSL
Cset GS VSSL 10f
Creset GR VSSL 10f
Gset DS VSSL GS VSSL 0.4m
Greset DR VSSL GR VSSL 0.4m
.ends
