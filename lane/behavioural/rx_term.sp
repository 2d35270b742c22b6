* Behavioural termination for the first lane closure
.subckt rx_term PADP PADN VCM VDD VSS
Cpadp PADP VSS 200f
Cpadn PADN VSS 200f
Rtp PADP VCM 50
Rtn PADN VCM 50
Rtop VDD VCM 3.2k
Rbottom VCM VSS 6.8k
Cdecouple VCM VSS 20p
.ends rx_term
