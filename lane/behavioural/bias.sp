* Behavioural bias
.subckt bias NBIAS VDD VSS
Vnbias NBIAS VSS 0.35
.ends bias
