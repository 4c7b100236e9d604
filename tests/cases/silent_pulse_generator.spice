* Pulse generator that never pulses: GS and GR stay at VSSL.
.subckt pulse_generator VIN GS GR VDDL VSSL
Rset GS VSSL 1k
Rreset GR VSSL 1k
Rinput VIN VSSL 1meg
.ends
