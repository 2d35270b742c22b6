* Behavioural track-and-hold: ideal switch and 10 fF
.model thsw sw vt=0.35 vh=0.01 ron=200 roff=1e12
.subckt track_hold INP INN HOLDP HOLDN CK CKB VDD VSS
Sp INP HOLDP CK VSS thsw
Sn INN HOLDN CK VSS thsw
Cp HOLDP VSS 10f
Cn HOLDN VSS 10f
.ends track_hold
