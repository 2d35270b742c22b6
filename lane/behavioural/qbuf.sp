* Behavioural clock buffer with 10 ps edges; the codes are ignored
.subckt qbuf INP INN OUTP OUTN FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 COARSE7 COARSE6 COARSE5 COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 VDD VSS
Bsharp sharp VSS V = vdd * (0.5 + 0.5 * tanh(40 * (V(INP) - V(INN))))
Rd sharp slow 1k
Cd slow VSS 5f
Boutp OUTP VSS V = V(slow)
Boutn OUTN VSS V = vdd - V(slow)
.ends qbuf
