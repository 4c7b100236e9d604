* Ideal receiver: SEL rises at HSG - VSSH = 1.0 V and falls at 0.6 V.
.subckt hsg_receiver HSG SEL SELB VDDH VSSH
Sup VDDH SEL HSG VSSH schmitt
Rsel SEL VSSH 10k
Sdown SELB VSSH HSG VSSH schmitt
Rselb VDDH SELB 10k
.model schmitt sw vt=0.8 vh=0.2 ron=1 roff=1e12
.ends
