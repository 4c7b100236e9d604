* Receiver that never switches: SEL stays at VSSH and SELB at VDDH.
.subckt hsg_receiver HSG SEL SELB VDDH VSSH
Rsel SEL VSSH 10k
Rselb VDDH SELB 10k
Rgate HSG VSSH 1meg
.ends
