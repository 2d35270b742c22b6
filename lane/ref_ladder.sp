* ref_ladder: string hung from a quarter-scale CTLE branch, 20 mV taps

.subckt ref_ladder NBIAS VCM REFM3 REFM2 REFM1 REF0 REFP1 REFP2 REFP3 VDD VSS

* string
* The string carries the replica current, so REF0 sits 4 x 270 ohm times a quarter of the
* tail current below VDD, like the CTLE outputs.
Rhead VDD REFP3 {808*res_scale} $ 1080 ohm to REF0 less three steps
Rstep_p3 REFP3 REFP2 {90.7*res_scale} $ 20 mV at the 221 uA replica current
Rstep_p2 REFP2 REFP1 {90.7*res_scale} $ 20 mV step
Rstep_p1 REFP1 REF0 {90.7*res_scale} $ 20 mV step
Rstep_m1 REF0 REFM1 {90.7*res_scale} $ 20 mV step
Rstep_m2 REFM1 REFM2 {90.7*res_scale} $ 20 mV step
Rstep_m3 REFM2 REFM3 {90.7*res_scale} $ 20 mV step

* replica branch
Nreplica REFM3 VCM source VSS nmos_slvt l=20n nfin=10 m=6 asej={10*1.19e-15} adej={10*1.19e-15} psej={10*27e-9+88e-9} pdej={10*27e-9+88e-9} $ a quarter of Nin_p, same VGS
Ntail source NBIAS tail_low VSS nmos_lvt l=20n nfin=5 m=17 asej={5*1.19e-15} adej={5*1.19e-15} psej={5*27e-9+88e-9} pdej={5*27e-9+88e-9} $ a quarter of Ntail_p at the same VDS
Rtail tail_low VSS {320*res_scale} $ 4 x the 80 ohm tail degeneration

* tap decoupling
* 1 pF a tap keeps a 2 fC kick under 2 mV, and the string shares it out within about 100 ps.
Cdecap_p3 REFP3 VSS {1p*cap_scale}
Cdecap_p2 REFP2 VSS {1p*cap_scale}
Cdecap_p1 REFP1 VSS {1p*cap_scale}
Cdecap_0 REF0 VSS {1p*cap_scale}
Cdecap_m1 REFM1 VSS {1p*cap_scale}
Cdecap_m2 REFM2 VSS {1p*cap_scale}
Cdecap_m3 REFM3 VSS {1p*cap_scale}

Cw_source source VSS {0.15f*cap_scale*wire_scale}
Cw_tail_low tail_low VSS {0.15f*cap_scale*wire_scale}

.ends ref_ladder
