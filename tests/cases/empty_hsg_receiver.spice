* Empty receiver: only 1 GOhm from each output, so that no node floats.
.subckt hsg_receiver HSG SEL SELB VDDH VSSH
Rsel SEL VSSH 1g
Rselb VDDH SELB 1g
.ends
