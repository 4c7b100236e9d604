* Ideal receiver as in schmitt_receiver.spice, with 1 pF more on SEL, so that SEL returns about 23 ns late.
.subckt hsg_receiver HSG SEL SELB VDDH VSSH
Sup VDDH SEL HSG VSSH schmitt
Rsel SEL VSSH 10k
Sdown SELB VSSH HSG VSSH schmitt
Rselb VDDH SELB 10k
Cslow SEL VSSH 1p
.model schmitt sw vt=0.8 vh=0.2 ron=1 roff=1e12
.ends
