* rx_term: 50 ohm a side to a biased, decoupled center tap

.subckt rx_term PADP PADN VCM VDD VSS

* pad and ESD
Cpad_p PADP VSS {200f*cap_scale} $ pad and ESD
Cpad_n PADN VSS {200f*cap_scale} $ pad and ESD

* termination
Rterm_p PADP VCM {50*res_scale} $ half of the 100 ohm line
Rterm_n PADN VCM {50*res_scale} $ half of the 100 ohm line

* center tap
Rtop VDD VCM {12k*res_scale} $ VCM = 0.676 VDD, 0.47 V at tt
Rbottom VCM VSS {25k*res_scale} $ 19 uA in the divider
Cdecap VCM VSS {2p*cap_scale} $ common-mode corner near 10 MHz

.ends rx_term
