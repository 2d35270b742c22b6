* Behavioural comparator: decides at the rising clock edge and holds for a whole cycle
.model cmpsw sw vt=0.35 vh=0.01 ron=100 roff=1e12
.subckt strongarm INP INN REFP REFN CLK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDD VSS
Bdecide decide VSS V = (V(INP) - V(INN) - V(REFP) + V(REFN)) > 0 ? vdd : 0
Bclkb clkb VSS V = vdd - V(CLK)
Smaster decide master clkb VSS cmpsw
Cmaster master VSS 5f
Bmaster masterbuf VSS V = V(master)
Sslave masterbuf slave CLK VSS cmpsw
Cslave slave VSS 5f
Boutp OUTP VSS V = V(slave)
Boutn OUTN VSS V = vdd - V(slave)
.ends strongarm
