* Quadrature error detector: XOR products of the T/H clocks, RC averagers, level shift to the comparator
.subckt quad_detector CKI CKIB CKQ CKQB DETCAL DETFAST AVGP AVGN AVGCM VDD VSS

* The four gates are one design. Pin A always takes the earlier phase, so the A-to-B delay
* difference enters both products alike and drops out of their difference. Gates 3 and 4 only
* load Qb and the other pins, so every phase drives exactly one A and one B pin.

* product I, Q
Nia1p ab1 CKI VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: light on the CK net
Nia1n ab1 CKI VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nib1p bb1 CKQ VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ same as the A inverter
Nib1n bb1 CKQ VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ same as the A inverter
Npa1 pu1 CKI VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins: stacked pull-up near the pull-down's strength, so the average is close to VDD/2
Npb1 pu1 CKQ VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as Npa1
Npab1 X1 ab1 pu1 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as Npa1
Npbb1 X1 bb1 pu1 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as Npa1
Nna1 X1 CKI sa1 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins: two in series
Nnb1 sa1 CKQ VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins: two in series
Nnab1 X1 ab1 sb1 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as Nna1
Nnbb1 sb1 bb1 VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as Nna1

* product Q, Ib
Nia2p ab2 CKQ VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Nia2n ab2 CKQ VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Nib2p bb2 CKIB VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Nib2n bb2 CKIB VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Npa2 pu2 CKQ VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Npb2 pu2 CKIB VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Npab2 X2 ab2 pu2 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Npbb2 X2 bb2 pu2 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nna2 X2 CKQ sa2 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nnb2 sa2 CKIB VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nnab2 X2 ab2 sb2 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nnbb2 sb2 bb2 VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1

* dummy Ib, Qb
Nia3p ab3 CKIB VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Nia3n ab3 CKIB VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Nib3p bb3 CKQB VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Nib3n bb3 CKQB VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Npa3 pu3 CKIB VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Npb3 pu3 CKQB VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Npab3 X3 ab3 pu3 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Npbb3 X3 bb3 pu3 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nna3 X3 CKIB sa3 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nnb3 sa3 CKQB VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nnab3 X3 ab3 sb3 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nnbb3 sb3 bb3 VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1

* dummy Qb, I
Nia4p ab4 CKQB VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Nia4n ab4 CKQB VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Nib4p bb4 CKI VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Nib4n bb4 CKI VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as gate 1
Npa4 pu4 CKQB VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Npb4 pu4 CKI VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Npab4 X4 ab4 pu4 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Npbb4 X4 bb4 pu4 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nna4 X4 CKQB sa4 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nnb4 sa4 CKI VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nnab4 X4 ab4 sb4 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1
Nnbb4 sb4 bb4 VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as gate 1

* averagers
* Three poles of 1.3 ns, each stage three times the impedance of the one before. The differential
* ripple is the 4 GHz fundamental of both products in antiphase, and this keeps it under 0.2 mV
* peak to peak at ff_cold, where R and C are both 15 % low. The ladder alone has its slowest pole
* at 3.2 ns, but the gates' output resistance adds to the first resistor, and with ideal clocks the
* slowest pole measures about 6 ns at tt and 8 ns at ss_hot (1 % after 32 and 37 ns).
* The output common mode is about 0.324 V at tt, a little under mid-rail, because the two-stack
* pull-up of the gates is weaker than their pull-down.
R1p X1 m1p {10k*res_scale}
C1p m1p VSS {130f*cap_scale}
R2p m1p m2p {30k*res_scale}
C2p m2p VSS {43f*cap_scale}
R3p m2p m3p {90k*res_scale}
C3p m3p VSS {14.4f*cap_scale}
R1n X2 m1n {10k*res_scale}
C1n m1n VSS {130f*cap_scale}
R2n m1n m2n {30k*res_scale}
C2n m2n VSS {43f*cap_scale}
R3n m2n m3n {90k*res_scale}
C3n m3n VSS {14.4f*cap_scale}
* The dummy products see the same first stage, so all four gates have the same output load.
R1d3 X3 m13 {10k*res_scale}
C1d3 m13 VSS {130f*cap_scale}
R1d4 X4 m14 {10k*res_scale}
C1d4 m14 VSS {130f*cap_scale}

* fast averager
* With DETFAST high a transmission gate bypasses the first resistor and a gate with a resistor
* shunts each of the other two, so the capacitors stay and every charge carries over between
* the modes. The gates' own output resistance (about 15 kohm) then sets the slowest pole, 3.3 ns
* at tt and 4.2 ns at ss_hot against 6 and 8 ns quiet, and the ripple at the comparator rises to
* 2 mV peak to peak at ff_cold. The loop searches on this and tracks on the quiet averager.
Nf1pn X1 DETFAST m1p VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 4 fins: a few kohm on, well under the gate's own output resistance
Nf1pp X1 detfast_b m1p VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ as the NMOS, so the two channels' charge mostly cancels at the switch
Nf1nn X2 DETFAST m1n VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 4 fins: a few kohm on, well under the gate's own output resistance
Nf1np X2 detfast_b m1n VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ as the NMOS, so the two channels' charge mostly cancels at the switch
Rf2p m1p f2p {3k*res_scale}
Nf2pn f2p DETFAST m2p VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins with 3k: the fast stage 2 near 2.5 kohm
Nf2pp f2p detfast_b m2p VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as the NMOS, so the two channels' charge mostly cancels at the switch
Rf2n m1n f2n {3k*res_scale}
Nf2nn f2n DETFAST m2n VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins with 3k: the fast stage 2 near 2.5 kohm
Nf2np f2n detfast_b m2n VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as the NMOS, so the two channels' charge mostly cancels at the switch
Rf3p m2p f3p {15k*res_scale}
Nf3pn f3p DETFAST m3p VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin with 15k: this stage sets the fast ripple, 2 mV at ff_cold
Nf3pp f3p detfast_b m3p VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as the NMOS, so the two channels' charge mostly cancels at the switch
Rf3n m2n f3n {15k*res_scale}
Nf3nn f3n DETFAST m3n VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin with 15k: this stage sets the fast ripple, 2 mV at ff_cold
Nf3np f3n detfast_b m3n VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as the NMOS, so the two channels' charge mostly cancels at the switch
Nf1d3n X3 DETFAST m13 VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ as Nf1pn
Nf1d3p X3 detfast_b m13 VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ as Nf1pp
Nf1d4n X4 DETFAST m14 VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ as Nf1pn
Nf1d4p X4 detfast_b m14 VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ as Nf1pp
Ndfb_p detfast_b DETFAST VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static control
Ndfb_n detfast_b DETFAST VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static control

* averagers' common mode
* 10 Mohm against 130 kohm of averager costs 1.3 % of the differential gain. cmavg takes
* microseconds to settle from power-up, well inside the comparator trim that comes first.
Rcmp m3p cmavg {10meg*res_scale}
Rcmn m3n cmavg {10meg*res_scale}
Ccm cmavg VSS {100f*cap_scale}

* follower inputs
* DETCAL ties both followers' gates to cmavg, so the comparator trim sees the followers' own offset
* on top of its own and cancels both.
Ndcb_p detcal_b DETCAL VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static control
Ndcb_n detcal_b DETCAL VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static control
Nswpn fgp detcal_b m3p VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: carries no DC
Nswpp fgp DETCAL m3p VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nswnn fgn detcal_b m3n VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Nswpn
Nswnp fgn DETCAL m3n VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Nswpp
Ncalpn fgp DETCAL cmavg VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: carries no DC
Ncalpp fgp detcal_b cmavg VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Ncalnn fgn DETCAL cmavg VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Ncalpn
Ncalnp fgn detcal_b cmavg VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Ncalpp

* level shift
* A PMOS follower a side lifts the averagers from about 0.3 V to the data comparators' input common
* mode, and a matched one on cmavg drives the reference pair. The lift is a gate-source voltage that
* falls by about 0.1 V from -40 to 125 C, so a loop sets the followers' current instead.
Nfolp VSS fgp AVGP VDD pmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ 16 fins slvt: the lowest VGS, 0.14 V at about 4 uA at tt; gain 0.96
Nfoln VSS fgn AVGN VDD pmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ matches Nfolp
Nfolr VSS cmavg AVGCM VDD pmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ matches Nfolp
Nldp1 ldp1 pbias VDD VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ 8 fins slvt: pbias stays high enough for the error amplifier's pair at ss_hot
Nldp2 ldp2 pbias ldp1 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ three in series for a low gds, so the follower keeps its gain
Nldp3 AVGP pbias ldp2 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ as Nldp2
Nldn1 ldn1 pbias VDD VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ matches Nldp1
Nldn2 ldn2 pbias ldn1 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ matches Nldp2
Nldn3 AVGN pbias ldn2 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ matches Nldp3
Nldr1 ldr1 pbias VDD VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ matches Nldp1
Nldr2 ldr2 pbias ldr1 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ matches Nldp2
Nldr3 AVGCM pbias ldr2 VDD pmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ matches Nldp3

* common-mode loop
* The error amplifier holds AVGCM on a tap of the supply, 0.663 of VDD, which lies within 25 mV of
* the CTLE's output common mode at every corner and crossing. The signal followers carry the same
* current as the reference follower, so AVGP and AVGN sit there too. Cpbias makes the dominant pole,
* near 50 MHz, well below the followers' output poles.
Rtop VDD cmtarget {674k*res_scale} $ 2 Mohm in all takes 0.35 uA
Rbottom cmtarget VSS {1326k*res_scale} $ with Rtop, a tap at 0.663 of VDD
Ctarget cmtarget VSS {20f*cap_scale} $ keeps supply steps off the tap
Nerrp1 errm AVGCM erp1 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ slvt: the tail keeps 0.15 V at ss_cold
Nerrp2 erp1 AVGCM erp2 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ three in series for gain
Nerrp3 erp2 AVGCM errtail VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ as Nerrp2
Nerrn1 pbias cmtarget ern1 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nerrp1
Nerrn2 ern1 cmtarget ern2 VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nerrp2
Nerrn3 ern2 cmtarget errtail VSS nmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nerrp3
Nmird1 mrd1 errm VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin slvt at about 1 uA: errm near pbias, so little systematic offset
Nmird2 mrd2 errm mrd1 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ three in series for the amplifier's gain
Nmird3 errm errm mrd2 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ as Nmird2
Nmiro1 mro1 errm VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Nmird1
Nmiro2 mro2 errm mro1 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Nmird2
Nmiro3 pbias errm mro2 VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Nmird3
Rerrtail errtail VSS {100k*res_scale} $ about 2 uA for the amplifier
Cpbias pbias VDD {100f*cap_scale} $ dominant pole of the loop

* The comparator kicks its inputs by a few mV each decision. These capacitors take the kick.
Coutp AVGP VSS {20f*cap_scale}
Coutn AVGN VSS {20f*cap_scale}
Coutr AVGCM VSS {20f*cap_scale} $ matches Coutp

* wire loads
Cw_ab1 ab1 VSS {0.15f*cap_scale*wire_scale}
Cw_bb1 bb1 VSS {0.15f*cap_scale*wire_scale}
Cw_pu1 pu1 VSS {0.15f*cap_scale*wire_scale}
Cw_X1 X1 VSS {0.15f*cap_scale*wire_scale}
Cw_sa1 sa1 VSS {0.15f*cap_scale*wire_scale}
Cw_sb1 sb1 VSS {0.15f*cap_scale*wire_scale}
Cw_ab2 ab2 VSS {0.15f*cap_scale*wire_scale}
Cw_bb2 bb2 VSS {0.15f*cap_scale*wire_scale}
Cw_pu2 pu2 VSS {0.15f*cap_scale*wire_scale}
Cw_X2 X2 VSS {0.15f*cap_scale*wire_scale}
Cw_sa2 sa2 VSS {0.15f*cap_scale*wire_scale}
Cw_sb2 sb2 VSS {0.15f*cap_scale*wire_scale}
Cw_ab3 ab3 VSS {0.15f*cap_scale*wire_scale}
Cw_bb3 bb3 VSS {0.15f*cap_scale*wire_scale}
Cw_pu3 pu3 VSS {0.15f*cap_scale*wire_scale}
Cw_X3 X3 VSS {0.15f*cap_scale*wire_scale}
Cw_sa3 sa3 VSS {0.15f*cap_scale*wire_scale}
Cw_sb3 sb3 VSS {0.15f*cap_scale*wire_scale}
Cw_ab4 ab4 VSS {0.15f*cap_scale*wire_scale}
Cw_bb4 bb4 VSS {0.15f*cap_scale*wire_scale}
Cw_pu4 pu4 VSS {0.15f*cap_scale*wire_scale}
Cw_X4 X4 VSS {0.15f*cap_scale*wire_scale}
Cw_sa4 sa4 VSS {0.15f*cap_scale*wire_scale}
Cw_sb4 sb4 VSS {0.15f*cap_scale*wire_scale}
Cw_m1p m1p VSS {0.15f*cap_scale*wire_scale}
Cw_m2p m2p VSS {0.15f*cap_scale*wire_scale}
Cw_m3p m3p VSS {0.15f*cap_scale*wire_scale}
Cw_m1n m1n VSS {0.15f*cap_scale*wire_scale}
Cw_m2n m2n VSS {0.15f*cap_scale*wire_scale}
Cw_m3n m3n VSS {0.15f*cap_scale*wire_scale}
Cw_m13 m13 VSS {0.15f*cap_scale*wire_scale}
Cw_m14 m14 VSS {0.15f*cap_scale*wire_scale}
Cw_detcal_b detcal_b VSS {0.15f*cap_scale*wire_scale}
Cw_fgp fgp VSS {0.15f*cap_scale*wire_scale}
Cw_fgn fgn VSS {0.15f*cap_scale*wire_scale}
Cw_cmavg cmavg VSS {0.15f*cap_scale*wire_scale}
Cw_ldp1 ldp1 VSS {0.15f*cap_scale*wire_scale}
Cw_ldp2 ldp2 VSS {0.15f*cap_scale*wire_scale}
Cw_ldn1 ldn1 VSS {0.15f*cap_scale*wire_scale}
Cw_ldn2 ldn2 VSS {0.15f*cap_scale*wire_scale}
Cw_ldr1 ldr1 VSS {0.15f*cap_scale*wire_scale}
Cw_ldr2 ldr2 VSS {0.15f*cap_scale*wire_scale}
Cw_pbias pbias VSS {0.15f*cap_scale*wire_scale}
Cw_cmtarget cmtarget VSS {0.15f*cap_scale*wire_scale}
Cw_errm errm VSS {0.15f*cap_scale*wire_scale}
Cw_errtail errtail VSS {0.15f*cap_scale*wire_scale}
Cw_erp1 erp1 VSS {0.15f*cap_scale*wire_scale}
Cw_erp2 erp2 VSS {0.15f*cap_scale*wire_scale}
Cw_ern1 ern1 VSS {0.15f*cap_scale*wire_scale}
Cw_ern2 ern2 VSS {0.15f*cap_scale*wire_scale}
Cw_mrd1 mrd1 VSS {0.15f*cap_scale*wire_scale}
Cw_mrd2 mrd2 VSS {0.15f*cap_scale*wire_scale}
Cw_mro1 mro1 VSS {0.15f*cap_scale*wire_scale}
Cw_mro2 mro2 VSS {0.15f*cap_scale*wire_scale}
Cw_f2p f2p VSS {0.15f*cap_scale*wire_scale}
Cw_f2n f2n VSS {0.15f*cap_scale*wire_scale}
Cw_f3p f3p VSS {0.15f*cap_scale*wire_scale}
Cw_f3n f3n VSS {0.15f*cap_scale*wire_scale}
Cw_detfast_b detfast_b VSS {0.15f*cap_scale*wire_scale}
.ends quad_detector
