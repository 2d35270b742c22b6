* Load-tuned quadrature clock buffer
.subckt qbuf INP INN OUTP OUTN FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 COARSE7 COARSE6 COARSE5 COARSE4
+ COARSE3 COARSE2 COARSE1 COARSE0 DUTY5 DUTY4 DUTY3 DUTY2 DUTY1 DUTY0 VDD VSS

* control complements
Nbfine5p fine5_b FINE5 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine5n fine5_b FINE5 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine4p fine4_b FINE4 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine4n fine4_b FINE4 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine3p fine3_b FINE3 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine3n fine3_b FINE3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine2p fine2_b FINE2 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine2n fine2_b FINE2 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine1p fine1_b FINE1 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine1n fine1_b FINE1 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine0p fine0_b FINE0 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbfine0n fine0_b FINE0 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse7p coarse7_b COARSE7 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse7n coarse7_b COARSE7 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse6p coarse6_b COARSE6 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse6n coarse6_b COARSE6 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse5p coarse5_b COARSE5 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse5n coarse5_b COARSE5 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse4p coarse4_b COARSE4 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse4n coarse4_b COARSE4 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse3p coarse3_b COARSE3 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse3n coarse3_b COARSE3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse2p coarse2_b COARSE2 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse2n coarse2_b COARSE2 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse1p coarse1_b COARSE1 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse1n coarse1_b COARSE1 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse0p coarse0_b COARSE0 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbcoarse0n coarse0_b COARSE0 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest

Nbduty5p duty5_b DUTY5 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty5n duty5_b DUTY5 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty4p duty4_b DUTY4 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty4n duty4_b DUTY4 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty3p duty3_b DUTY3 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty3n duty3_b DUTY3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty2p duty2_b DUTY2 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty2n duty2_b DUTY2 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty1p duty1_b DUTY1 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty1n duty1_b DUTY1 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty0p duty0_b DUTY0 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nbduty0n duty0_b DUTY0 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
* chain P
* Each clock edge falls on one tuned node and rises on the other, so the n/p drive ratio,
* which moves with temperature, tunes rising and falling edges alike.
Nd1pp tune1p INP VDD VDD pmos_lvt l=20n nfin=64 asej={64*1.19e-15} adej={64*1.19e-15} psej={64*27e-9+88e-9} pdej={64*27e-9+88e-9} $ 57/64 fins: 0.21 ps a fine step at ss_hot
Nd1pn tune1p INP VSS VSS nmos_lvt l=20n nfin=57 asej={57*1.19e-15} adej={57*1.19e-15} psej={57*27e-9+88e-9} pdej={57*27e-9+88e-9} $ 57/64 fins: 0.21 ps a fine step at ss_hot
Nd2pp tune2p tune1p VDD VDD pmos_lvt l=20n nfin=64 asej={64*1.19e-15} adej={64*1.19e-15} psej={64*27e-9+88e-9} pdej={64*27e-9+88e-9} $ same as the first driver
Nd2pn tune2p tune1p VSS VSS nmos_lvt l=20n nfin=57 asej={57*1.19e-15} adej={57*1.19e-15} psej={57*27e-9+88e-9} pdej={57*27e-9+88e-9} $ same as the first driver
Nrpp midp tune2p VDD VDD pmos_lvt l=20n nfin=7 asej={7*1.19e-15} adej={7*1.19e-15} psej={7*27e-9+88e-9} pdej={7*27e-9+88e-9} $ 6/7 fins: sharpens the slow tuned edge, light on the node
Nrpn midp tune2p VSS VSS nmos_lvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ 6/7 fins: sharpens the slow tuned edge, light on the node
Nopp OUTP midp VDD VDD pmos_lvt l=20n nfin=7 asej={7*1.19e-15} adej={7*1.19e-15} psej={7*27e-9+88e-9} pdej={7*27e-9+88e-9} $ 7/7 fins: one clkbuf, a detector input and wire, fall as fast as rise
Nopn OUTP midp VSS VSS nmos_lvt l=20n nfin=7 asej={7*1.19e-15} adej={7*1.19e-15} psej={7*27e-9+88e-9} pdej={7*27e-9+88e-9} $ 7/7 fins: one clkbuf, a detector input and wire, fall as fast as rise

* bank at tune1p
* Every switch has one fin for 0.8 fF of load, so all cells see the same RC and the
* same edge-rate loss. A capacitor is its share of the weight less the 0.15 fF
* switch-node wire and the switch's own load, trimmed at ss_hot from the block run.
* Bit 0 sits on the second node only, since half a unit on each node would need a
* switch smaller than one fin.
Nf1p5n tune1p FINE5 s1p_f5 VSS nmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ bit 5, 16 fins, one fin for 0.8 fF
Nf1p5p tune1p fine5_b s1p_f5 VDD pmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ bit 5, 16 fins, one fin for 0.8 fF
Cf1p5 s1p_f5 VSS {7.45f*cap_scale}
Nf1p4n tune1p FINE4 s1p_f4 VSS nmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ bit 4, 8 fins, one fin for 0.8 fF
Nf1p4p tune1p fine4_b s1p_f4 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ bit 4, 8 fins, one fin for 0.8 fF
Cf1p4 s1p_f4 VSS {3.63f*cap_scale}
Nf1p3n tune1p FINE3 s1p_f3 VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ bit 3, 4 fins, one fin for 0.8 fF
Nf1p3p tune1p fine3_b s1p_f3 VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ bit 3, 4 fins, one fin for 0.8 fF
Cf1p3 s1p_f3 VSS {1.69f*cap_scale}
Nf1p2n tune1p FINE2 s1p_f2 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 2, 2 fins, one fin for 0.8 fF
Nf1p2p tune1p fine2_b s1p_f2 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 2, 2 fins, one fin for 0.8 fF
Cf1p2 s1p_f2 VSS {0.73f*cap_scale}
Nf1p1n tune1p FINE1 s1p_f1 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 1, 1 fin, one fin for 0.8 fF
Nf1p1p tune1p fine1_b s1p_f1 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 1, 1 fin, one fin for 0.8 fF
Cf1p1 s1p_f1 VSS {0.25f*cap_scale}
Nc1p7n tune1p COARSE7 s1p_c7 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1p7p tune1p coarse7_b s1p_c7 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1p7 s1p_c7 VSS {5.05f*cap_scale}
Nc1p6n tune1p COARSE6 s1p_c6 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1p6p tune1p coarse6_b s1p_c6 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1p6 s1p_c6 VSS {5.05f*cap_scale}
Nc1p5n tune1p COARSE5 s1p_c5 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1p5p tune1p coarse5_b s1p_c5 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1p5 s1p_c5 VSS {5.05f*cap_scale}
Nc1p4n tune1p COARSE4 s1p_c4 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1p4p tune1p coarse4_b s1p_c4 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1p4 s1p_c4 VSS {5.05f*cap_scale}
Nc1p3n tune1p COARSE3 s1p_c3 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1p3p tune1p coarse3_b s1p_c3 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1p3 s1p_c3 VSS {5.05f*cap_scale}
Nc1p2n tune1p COARSE2 s1p_c2 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1p2p tune1p coarse2_b s1p_c2 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1p2 s1p_c2 VSS {5.05f*cap_scale}
Nc1p1n tune1p COARSE1 s1p_c1 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1p1p tune1p coarse1_b s1p_c1 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1p1 s1p_c1 VSS {5.05f*cap_scale}
Nc1p0n tune1p COARSE0 s1p_c0 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1p0p tune1p coarse0_b s1p_c0 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1p0 s1p_c0 VSS {5.05f*cap_scale}

* bank at tune2p
Nf2p5n tune2p FINE5 s2p_f5 VSS nmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ bit 5, 16 fins, one fin for 0.8 fF
Nf2p5p tune2p fine5_b s2p_f5 VDD pmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ bit 5, 16 fins, one fin for 0.8 fF
Cf2p5 s2p_f5 VSS {7.45f*cap_scale}
Nf2p4n tune2p FINE4 s2p_f4 VSS nmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ bit 4, 8 fins, one fin for 0.8 fF
Nf2p4p tune2p fine4_b s2p_f4 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ bit 4, 8 fins, one fin for 0.8 fF
Cf2p4 s2p_f4 VSS {3.63f*cap_scale}
Nf2p3n tune2p FINE3 s2p_f3 VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ bit 3, 4 fins, one fin for 0.8 fF
Nf2p3p tune2p fine3_b s2p_f3 VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ bit 3, 4 fins, one fin for 0.8 fF
Cf2p3 s2p_f3 VSS {1.69f*cap_scale}
Nf2p2n tune2p FINE2 s2p_f2 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 2, 2 fins, one fin for 0.8 fF
Nf2p2p tune2p fine2_b s2p_f2 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 2, 2 fins, one fin for 0.8 fF
Cf2p2 s2p_f2 VSS {0.73f*cap_scale}
Nf2p1n tune2p FINE1 s2p_f1 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 1, 1 fin, one fin for 0.8 fF
Nf2p1p tune2p fine1_b s2p_f1 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 1, 1 fin, one fin for 0.8 fF
Cf2p1 s2p_f1 VSS {0.25f*cap_scale}
Nf2p0n tune2p FINE0 s2p_f0 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin, smallest
Nf2p0p tune2p fine0_b s2p_f0 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin, smallest
Cf2p0 s2p_f0 VSS {0.25f*cap_scale}
Nc2p7n tune2p COARSE7 s2p_c7 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2p7p tune2p coarse7_b s2p_c7 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2p7 s2p_c7 VSS {5.05f*cap_scale}
Nc2p6n tune2p COARSE6 s2p_c6 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2p6p tune2p coarse6_b s2p_c6 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2p6 s2p_c6 VSS {5.05f*cap_scale}
Nc2p5n tune2p COARSE5 s2p_c5 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2p5p tune2p coarse5_b s2p_c5 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2p5 s2p_c5 VSS {5.05f*cap_scale}
Nc2p4n tune2p COARSE4 s2p_c4 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2p4p tune2p coarse4_b s2p_c4 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2p4 s2p_c4 VSS {5.05f*cap_scale}
Nc2p3n tune2p COARSE3 s2p_c3 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2p3p tune2p coarse3_b s2p_c3 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2p3 s2p_c3 VSS {5.05f*cap_scale}
Nc2p2n tune2p COARSE2 s2p_c2 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2p2p tune2p coarse2_b s2p_c2 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2p2 s2p_c2 VSS {5.05f*cap_scale}
Nc2p1n tune2p COARSE1 s2p_c1 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2p1p tune2p coarse1_b s2p_c1 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2p1 s2p_c1 VSS {5.05f*cap_scale}
Nc2p0n tune2p COARSE0 s2p_c0 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2p0p tune2p coarse0_b s2p_c0 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2p0 s2p_c0 VSS {5.05f*cap_scale}

* chain N
Nd1np tune1n INN VDD VDD pmos_lvt l=20n nfin=64 asej={64*1.19e-15} adej={64*1.19e-15} psej={64*27e-9+88e-9} pdej={64*27e-9+88e-9} $ 57/64 fins: 0.21 ps a fine step at ss_hot
Nd1nn tune1n INN VSS VSS nmos_lvt l=20n nfin=57 asej={57*1.19e-15} adej={57*1.19e-15} psej={57*27e-9+88e-9} pdej={57*27e-9+88e-9} $ 57/64 fins: 0.21 ps a fine step at ss_hot
Nd2np tune2n tune1n VDD VDD pmos_lvt l=20n nfin=64 asej={64*1.19e-15} adej={64*1.19e-15} psej={64*27e-9+88e-9} pdej={64*27e-9+88e-9} $ same as the first driver
Nd2nn tune2n tune1n VSS VSS nmos_lvt l=20n nfin=57 asej={57*1.19e-15} adej={57*1.19e-15} psej={57*27e-9+88e-9} pdej={57*27e-9+88e-9} $ same as the first driver
Nrnp midn tune2n VDD VDD pmos_lvt l=20n nfin=7 asej={7*1.19e-15} adej={7*1.19e-15} psej={7*27e-9+88e-9} pdej={7*27e-9+88e-9} $ 6/7 fins: sharpens the slow tuned edge, light on the node
Nrnn midn tune2n VSS VSS nmos_lvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ 6/7 fins: sharpens the slow tuned edge, light on the node
Nonp OUTN midn VDD VDD pmos_lvt l=20n nfin=7 asej={7*1.19e-15} adej={7*1.19e-15} psej={7*27e-9+88e-9} pdej={7*27e-9+88e-9} $ 7/7 fins: one clkbuf, a detector input and wire, fall as fast as rise
Nonn OUTN midn VSS VSS nmos_lvt l=20n nfin=7 asej={7*1.19e-15} adej={7*1.19e-15} psej={7*27e-9+88e-9} pdej={7*27e-9+88e-9} $ 7/7 fins: one clkbuf, a detector input and wire, fall as fast as rise

* bank at tune1n
Nf1n5n tune1n FINE5 s1n_f5 VSS nmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ bit 5, 16 fins, one fin for 0.8 fF
Nf1n5p tune1n fine5_b s1n_f5 VDD pmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ bit 5, 16 fins, one fin for 0.8 fF
Cf1n5 s1n_f5 VSS {7.45f*cap_scale}
Nf1n4n tune1n FINE4 s1n_f4 VSS nmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ bit 4, 8 fins, one fin for 0.8 fF
Nf1n4p tune1n fine4_b s1n_f4 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ bit 4, 8 fins, one fin for 0.8 fF
Cf1n4 s1n_f4 VSS {3.63f*cap_scale}
Nf1n3n tune1n FINE3 s1n_f3 VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ bit 3, 4 fins, one fin for 0.8 fF
Nf1n3p tune1n fine3_b s1n_f3 VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ bit 3, 4 fins, one fin for 0.8 fF
Cf1n3 s1n_f3 VSS {1.69f*cap_scale}
Nf1n2n tune1n FINE2 s1n_f2 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 2, 2 fins, one fin for 0.8 fF
Nf1n2p tune1n fine2_b s1n_f2 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 2, 2 fins, one fin for 0.8 fF
Cf1n2 s1n_f2 VSS {0.73f*cap_scale}
Nf1n1n tune1n FINE1 s1n_f1 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 1, 1 fin, one fin for 0.8 fF
Nf1n1p tune1n fine1_b s1n_f1 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 1, 1 fin, one fin for 0.8 fF
Cf1n1 s1n_f1 VSS {0.25f*cap_scale}
Nc1n7n tune1n COARSE7 s1n_c7 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1n7p tune1n coarse7_b s1n_c7 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1n7 s1n_c7 VSS {5.05f*cap_scale}
Nc1n6n tune1n COARSE6 s1n_c6 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1n6p tune1n coarse6_b s1n_c6 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1n6 s1n_c6 VSS {5.05f*cap_scale}
Nc1n5n tune1n COARSE5 s1n_c5 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1n5p tune1n coarse5_b s1n_c5 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1n5 s1n_c5 VSS {5.05f*cap_scale}
Nc1n4n tune1n COARSE4 s1n_c4 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1n4p tune1n coarse4_b s1n_c4 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1n4 s1n_c4 VSS {5.05f*cap_scale}
Nc1n3n tune1n COARSE3 s1n_c3 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1n3p tune1n coarse3_b s1n_c3 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1n3 s1n_c3 VSS {5.05f*cap_scale}
Nc1n2n tune1n COARSE2 s1n_c2 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1n2p tune1n coarse2_b s1n_c2 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1n2 s1n_c2 VSS {5.05f*cap_scale}
Nc1n1n tune1n COARSE1 s1n_c1 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1n1p tune1n coarse1_b s1n_c1 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1n1 s1n_c1 VSS {5.05f*cap_scale}
Nc1n0n tune1n COARSE0 s1n_c0 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc1n0p tune1n coarse0_b s1n_c0 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc1n0 s1n_c0 VSS {5.05f*cap_scale}

* bank at tune2n
Nf2n5n tune2n FINE5 s2n_f5 VSS nmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ bit 5, 16 fins, one fin for 0.8 fF
Nf2n5p tune2n fine5_b s2n_f5 VDD pmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ bit 5, 16 fins, one fin for 0.8 fF
Cf2n5 s2n_f5 VSS {7.45f*cap_scale}
Nf2n4n tune2n FINE4 s2n_f4 VSS nmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ bit 4, 8 fins, one fin for 0.8 fF
Nf2n4p tune2n fine4_b s2n_f4 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ bit 4, 8 fins, one fin for 0.8 fF
Cf2n4 s2n_f4 VSS {3.63f*cap_scale}
Nf2n3n tune2n FINE3 s2n_f3 VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ bit 3, 4 fins, one fin for 0.8 fF
Nf2n3p tune2n fine3_b s2n_f3 VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ bit 3, 4 fins, one fin for 0.8 fF
Cf2n3 s2n_f3 VSS {1.69f*cap_scale}
Nf2n2n tune2n FINE2 s2n_f2 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 2, 2 fins, one fin for 0.8 fF
Nf2n2p tune2n fine2_b s2n_f2 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 2, 2 fins, one fin for 0.8 fF
Cf2n2 s2n_f2 VSS {0.73f*cap_scale}
Nf2n1n tune2n FINE1 s2n_f1 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 1, 1 fin, one fin for 0.8 fF
Nf2n1p tune2n fine1_b s2n_f1 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 1, 1 fin, one fin for 0.8 fF
Cf2n1 s2n_f1 VSS {0.25f*cap_scale}
Nf2n0n tune2n FINE0 s2n_f0 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin, smallest
Nf2n0p tune2n fine0_b s2n_f0 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin, smallest
Cf2n0 s2n_f0 VSS {0.25f*cap_scale}
Nc2n7n tune2n COARSE7 s2n_c7 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2n7p tune2n coarse7_b s2n_c7 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2n7 s2n_c7 VSS {5.05f*cap_scale}
Nc2n6n tune2n COARSE6 s2n_c6 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2n6p tune2n coarse6_b s2n_c6 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2n6 s2n_c6 VSS {5.05f*cap_scale}
Nc2n5n tune2n COARSE5 s2n_c5 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2n5p tune2n coarse5_b s2n_c5 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2n5 s2n_c5 VSS {5.05f*cap_scale}
Nc2n4n tune2n COARSE4 s2n_c4 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2n4p tune2n coarse4_b s2n_c4 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2n4 s2n_c4 VSS {5.05f*cap_scale}
Nc2n3n tune2n COARSE3 s2n_c3 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2n3p tune2n coarse3_b s2n_c3 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2n3 s2n_c3 VSS {5.05f*cap_scale}
Nc2n2n tune2n COARSE2 s2n_c2 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2n2p tune2n coarse2_b s2n_c2 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2n2 s2n_c2 VSS {5.05f*cap_scale}
Nc2n1n tune2n COARSE1 s2n_c1 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2n1p tune2n coarse1_b s2n_c1 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2n1 s2n_c1 VSS {5.05f*cap_scale}
Nc2n0n tune2n COARSE0 s2n_c0 VSS nmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Nc2n0p tune2n coarse0_b s2n_c0 VDD pmos_slvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 27 units, 14 fins, one fin for 0.8 fF
Cc2n0 s2n_c0 VSS {5.05f*cap_scale}

* duty trim at tune1p
Nt1p5n tune1p DUTY5 s1p_d5 VSS nmos_slvt l=20n nfin=26 asej={26*1.19e-15} adej={26*1.19e-15} psej={26*27e-9+88e-9} pdej={26*27e-9+88e-9} $ bit 5, 26 fins
Nt1p5p tune1p duty5_b s1p_d5 VDD pmos_slvt l=20n nfin=26 asej={26*1.19e-15} adej={26*1.19e-15} psej={26*27e-9+88e-9} pdej={26*27e-9+88e-9} $ bit 5, 26 fins
Nt1p5r s1p_d5 duty5_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1p5 s1p_d5 VSS {12.05f*cap_scale}
Nt1p4n tune1p DUTY4 s1p_d4 VSS nmos_slvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ bit 4, 13 fins
Nt1p4p tune1p duty4_b s1p_d4 VDD pmos_slvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ bit 4, 13 fins
Nt1p4r s1p_d4 duty4_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1p4 s1p_d4 VSS {5.80f*cap_scale}
Nt1p3n tune1p DUTY3 s1p_d3 VSS nmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ bit 3, 6 fins
Nt1p3p tune1p duty3_b s1p_d3 VDD pmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ bit 3, 6 fins
Nt1p3r s1p_d3 duty3_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1p3 s1p_d3 VSS {2.85f*cap_scale}
Nt1p2n tune1p DUTY2 s1p_d2 VSS nmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ bit 2, 3 fins
Nt1p2p tune1p duty2_b s1p_d2 VDD pmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ bit 2, 3 fins
Nt1p2r s1p_d2 duty2_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1p2 s1p_d2 VSS {1.50f*cap_scale}
Nt1p1n tune1p DUTY1 s1p_d1 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 1, 2 fins
Nt1p1p tune1p duty1_b s1p_d1 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 1, 2 fins
Nt1p1r s1p_d1 duty1_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1p1 s1p_d1 VSS {0.41f*cap_scale}
Nt1p0n tune1p DUTY0 s1p_d0 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin
Nt1p0p tune1p duty0_b s1p_d0 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin
Nt1p0r s1p_d0 duty0_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1p0 s1p_d0 VSS {0.09f*cap_scale}

* duty trim at tune2p
Nt2p5n tune2p DUTY5 s2p_d5 VSS nmos_slvt l=20n nfin=26 asej={26*1.19e-15} adej={26*1.19e-15} psej={26*27e-9+88e-9} pdej={26*27e-9+88e-9} $ bit 5, 26 fins
Nt2p5p tune2p duty5_b s2p_d5 VDD pmos_slvt l=20n nfin=26 asej={26*1.19e-15} adej={26*1.19e-15} psej={26*27e-9+88e-9} pdej={26*27e-9+88e-9} $ bit 5, 26 fins
Nt2p5r s2p_d5 duty5_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2p5 s2p_d5 VSS {12.05f*cap_scale}
Nt2p4n tune2p DUTY4 s2p_d4 VSS nmos_slvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ bit 4, 13 fins
Nt2p4p tune2p duty4_b s2p_d4 VDD pmos_slvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ bit 4, 13 fins
Nt2p4r s2p_d4 duty4_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2p4 s2p_d4 VSS {5.80f*cap_scale}
Nt2p3n tune2p DUTY3 s2p_d3 VSS nmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ bit 3, 6 fins
Nt2p3p tune2p duty3_b s2p_d3 VDD pmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ bit 3, 6 fins
Nt2p3r s2p_d3 duty3_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2p3 s2p_d3 VSS {2.85f*cap_scale}
Nt2p2n tune2p DUTY2 s2p_d2 VSS nmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ bit 2, 3 fins
Nt2p2p tune2p duty2_b s2p_d2 VDD pmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ bit 2, 3 fins
Nt2p2r s2p_d2 duty2_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2p2 s2p_d2 VSS {1.50f*cap_scale}
Nt2p1n tune2p DUTY1 s2p_d1 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 1, 2 fins
Nt2p1p tune2p duty1_b s2p_d1 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 1, 2 fins
Nt2p1r s2p_d1 duty1_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2p1 s2p_d1 VSS {0.41f*cap_scale}
Nt2p0n tune2p DUTY0 s2p_d0 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin
Nt2p0p tune2p duty0_b s2p_d0 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin
Nt2p0r s2p_d0 duty0_b VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2p0 s2p_d0 VSS {0.09f*cap_scale}

* duty trim at tune1n
Nt1n5n tune1n duty5_b s1n_d5 VSS nmos_slvt l=20n nfin=26 asej={26*1.19e-15} adej={26*1.19e-15} psej={26*27e-9+88e-9} pdej={26*27e-9+88e-9} $ bit 5, 26 fins
Nt1n5p tune1n DUTY5 s1n_d5 VDD pmos_slvt l=20n nfin=26 asej={26*1.19e-15} adej={26*1.19e-15} psej={26*27e-9+88e-9} pdej={26*27e-9+88e-9} $ bit 5, 26 fins
Nt1n5r s1n_d5 DUTY5 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1n5 s1n_d5 VSS {12.05f*cap_scale}
Nt1n4n tune1n duty4_b s1n_d4 VSS nmos_slvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ bit 4, 13 fins
Nt1n4p tune1n DUTY4 s1n_d4 VDD pmos_slvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ bit 4, 13 fins
Nt1n4r s1n_d4 DUTY4 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1n4 s1n_d4 VSS {5.80f*cap_scale}
Nt1n3n tune1n duty3_b s1n_d3 VSS nmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ bit 3, 6 fins
Nt1n3p tune1n DUTY3 s1n_d3 VDD pmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ bit 3, 6 fins
Nt1n3r s1n_d3 DUTY3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1n3 s1n_d3 VSS {2.85f*cap_scale}
Nt1n2n tune1n duty2_b s1n_d2 VSS nmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ bit 2, 3 fins
Nt1n2p tune1n DUTY2 s1n_d2 VDD pmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ bit 2, 3 fins
Nt1n2r s1n_d2 DUTY2 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1n2 s1n_d2 VSS {1.50f*cap_scale}
Nt1n1n tune1n duty1_b s1n_d1 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 1, 2 fins
Nt1n1p tune1n DUTY1 s1n_d1 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 1, 2 fins
Nt1n1r s1n_d1 DUTY1 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1n1 s1n_d1 VSS {0.41f*cap_scale}
Nt1n0n tune1n duty0_b s1n_d0 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin
Nt1n0p tune1n DUTY0 s1n_d0 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin
Nt1n0r s1n_d0 DUTY0 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct1n0 s1n_d0 VSS {0.09f*cap_scale}

* duty trim at tune2n
Nt2n5n tune2n duty5_b s2n_d5 VSS nmos_slvt l=20n nfin=26 asej={26*1.19e-15} adej={26*1.19e-15} psej={26*27e-9+88e-9} pdej={26*27e-9+88e-9} $ bit 5, 26 fins
Nt2n5p tune2n DUTY5 s2n_d5 VDD pmos_slvt l=20n nfin=26 asej={26*1.19e-15} adej={26*1.19e-15} psej={26*27e-9+88e-9} pdej={26*27e-9+88e-9} $ bit 5, 26 fins
Nt2n5r s2n_d5 DUTY5 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2n5 s2n_d5 VSS {12.05f*cap_scale}
Nt2n4n tune2n duty4_b s2n_d4 VSS nmos_slvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ bit 4, 13 fins
Nt2n4p tune2n DUTY4 s2n_d4 VDD pmos_slvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ bit 4, 13 fins
Nt2n4r s2n_d4 DUTY4 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2n4 s2n_d4 VSS {5.80f*cap_scale}
Nt2n3n tune2n duty3_b s2n_d3 VSS nmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ bit 3, 6 fins
Nt2n3p tune2n DUTY3 s2n_d3 VDD pmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ bit 3, 6 fins
Nt2n3r s2n_d3 DUTY3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2n3 s2n_d3 VSS {2.85f*cap_scale}
Nt2n2n tune2n duty2_b s2n_d2 VSS nmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ bit 2, 3 fins
Nt2n2p tune2n DUTY2 s2n_d2 VDD pmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ bit 2, 3 fins
Nt2n2r s2n_d2 DUTY2 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2n2 s2n_d2 VSS {1.50f*cap_scale}
Nt2n1n tune2n duty1_b s2n_d1 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 1, 2 fins
Nt2n1p tune2n DUTY1 s2n_d1 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ bit 1, 2 fins
Nt2n1r s2n_d1 DUTY1 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2n1 s2n_d1 VSS {0.41f*cap_scale}
Nt2n0n tune2n duty0_b s2n_d0 VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin
Nt2n0p tune2n DUTY0 s2n_d0 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ bit 0, 1 fin
Nt2n0r s2n_d0 DUTY0 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ holds the open plate at VSS
Ct2n0 s2n_d0 VSS {0.09f*cap_scale}

* keepers
Nkpp midp midn VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins, a third of the restoring stage
Nkpn midp midn VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins, a third of the restoring stage
Nknp midn midp VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins, a third of the restoring stage
Nknn midn midp VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins, a third of the restoring stage

* wire loads
Cw_fine5_b fine5_b VSS {0.15f*cap_scale*wire_scale}
Cw_fine4_b fine4_b VSS {0.15f*cap_scale*wire_scale}
Cw_fine3_b fine3_b VSS {0.15f*cap_scale*wire_scale}
Cw_fine2_b fine2_b VSS {0.15f*cap_scale*wire_scale}
Cw_fine1_b fine1_b VSS {0.15f*cap_scale*wire_scale}
Cw_fine0_b fine0_b VSS {0.15f*cap_scale*wire_scale}
Cw_coarse7_b coarse7_b VSS {0.15f*cap_scale*wire_scale}
Cw_coarse6_b coarse6_b VSS {0.15f*cap_scale*wire_scale}
Cw_coarse5_b coarse5_b VSS {0.15f*cap_scale*wire_scale}
Cw_coarse4_b coarse4_b VSS {0.15f*cap_scale*wire_scale}
Cw_coarse3_b coarse3_b VSS {0.15f*cap_scale*wire_scale}
Cw_coarse2_b coarse2_b VSS {0.15f*cap_scale*wire_scale}
Cw_coarse1_b coarse1_b VSS {0.15f*cap_scale*wire_scale}
Cw_coarse0_b coarse0_b VSS {0.15f*cap_scale*wire_scale}
Cw_tune1p tune1p VSS {0.15f*cap_scale*wire_scale}
Cw_tune2p tune2p VSS {0.15f*cap_scale*wire_scale}
Cw_midp midp VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_f5 s1p_f5 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_f4 s1p_f4 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_f3 s1p_f3 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_f2 s1p_f2 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_f1 s1p_f1 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_c7 s1p_c7 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_c6 s1p_c6 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_c5 s1p_c5 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_c4 s1p_c4 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_c3 s1p_c3 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_c2 s1p_c2 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_c1 s1p_c1 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_c0 s1p_c0 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_f5 s2p_f5 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_f4 s2p_f4 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_f3 s2p_f3 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_f2 s2p_f2 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_f1 s2p_f1 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_f0 s2p_f0 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_c7 s2p_c7 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_c6 s2p_c6 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_c5 s2p_c5 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_c4 s2p_c4 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_c3 s2p_c3 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_c2 s2p_c2 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_c1 s2p_c1 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_c0 s2p_c0 VSS {0.15f*cap_scale*wire_scale}
Cw_tune1n tune1n VSS {0.15f*cap_scale*wire_scale}
Cw_tune2n tune2n VSS {0.15f*cap_scale*wire_scale}
Cw_midn midn VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_f5 s1n_f5 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_f4 s1n_f4 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_f3 s1n_f3 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_f2 s1n_f2 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_f1 s1n_f1 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_c7 s1n_c7 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_c6 s1n_c6 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_c5 s1n_c5 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_c4 s1n_c4 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_c3 s1n_c3 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_c2 s1n_c2 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_c1 s1n_c1 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_c0 s1n_c0 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_f5 s2n_f5 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_f4 s2n_f4 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_f3 s2n_f3 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_f2 s2n_f2 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_f1 s2n_f1 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_f0 s2n_f0 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_c7 s2n_c7 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_c6 s2n_c6 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_c5 s2n_c5 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_c4 s2n_c4 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_c3 s2n_c3 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_c2 s2n_c2 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_c1 s2n_c1 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_c0 s2n_c0 VSS {0.15f*cap_scale*wire_scale}
Cw_duty5_b duty5_b VSS {0.15f*cap_scale*wire_scale}
Cw_duty4_b duty4_b VSS {0.15f*cap_scale*wire_scale}
Cw_duty3_b duty3_b VSS {0.15f*cap_scale*wire_scale}
Cw_duty2_b duty2_b VSS {0.15f*cap_scale*wire_scale}
Cw_duty1_b duty1_b VSS {0.15f*cap_scale*wire_scale}
Cw_duty0_b duty0_b VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_d5 s1p_d5 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_d4 s1p_d4 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_d3 s1p_d3 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_d2 s1p_d2 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_d1 s1p_d1 VSS {0.15f*cap_scale*wire_scale}
Cw_s1p_d0 s1p_d0 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_d5 s2p_d5 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_d4 s2p_d4 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_d3 s2p_d3 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_d2 s2p_d2 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_d1 s2p_d1 VSS {0.15f*cap_scale*wire_scale}
Cw_s2p_d0 s2p_d0 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_d5 s1n_d5 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_d4 s1n_d4 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_d3 s1n_d3 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_d2 s1n_d2 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_d1 s1n_d1 VSS {0.15f*cap_scale*wire_scale}
Cw_s1n_d0 s1n_d0 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_d5 s2n_d5 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_d4 s2n_d4 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_d3 s2n_d3 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_d2 s2n_d2 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_d1 s2n_d1 VSS {0.15f*cap_scale*wire_scale}
Cw_s2n_d0 s2n_d0 VSS {0.15f*cap_scale*wire_scale}
.ends qbuf
