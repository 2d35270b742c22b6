* Behavioural CTLE: a zero at 0.8 GHz and poles at 6 GHz, gain 0.44 at DC
.subckt ctle INP INN OUTP OUTN BOOST OFS4 OFS3 OFS2 OFS1 OFS0 NBIAS VDD VSS
Bin in VSS V = V(INP) - V(INN)
Rin in VSS 1e6
Chp in hp 200f
Rhp hp VSS 1k
Bboost k VSS V = V(BOOST) > 0.35 ? 3.5 : 1.2
Bout VSS diff I = 1m * (V(in) + V(k) * V(hp))
Rload diff VSS 440
Cload diff VSS 60f
Rp2 diff diff2 1k
Cp2 diff2 VSS 26f
Boutp OUTP VSS V = 0.45 + 0.5 * V(diff2)
Boutn OUTN VSS V = 0.45 - 0.5 * V(diff2)
.ends ctle
