* Receiver that switches up at 1.0 V and never back: its falling threshold lies below 0 V.
.subckt hsg_receiver HSG SEL SELB VDDH VSSH
Sup VDDH SEL HSG VSSH latching
Rsel SEL VSSH 10k
Sdown SELB VSSH HSG VSSH latching
Rselb VDDH SELB 10k
.model latching sw vt=0 vh=1 ron=1 roff=1e12
.ends
