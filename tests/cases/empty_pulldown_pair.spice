* Empty pulldown pair: only 1 GOhm from each drain, so that no node floats.
.subckt pulldown_pair GS GR DS DR VSSL
Rset DS VSSL 1g
Rreset DR VSSL 1g
.ends
