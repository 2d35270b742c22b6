* strongarm: four-input StrongARM comparator with SR latch, capacitive offset trim and CAL switches
.subckt strongarm INP INN REFP REFN CLK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDD VSS

* clocked tail and input pairs
Ntail TAIL CLK VSS VSS nmos_slvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ 16 fins: keeps TAIL near ground so the inputs keep their overdrive
Nsp DP INP TAIL VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 4 fins slvt: overdrive at 0.42 V common mode keeps the trim linear
Nrn DP REFN TAIL VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ same device as Nsp, so both pairs have equal gain
Nsn DN INN TAIL VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ matches Nsp
Nrp DN REFP TAIL VSS nmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ matches Nrn

* regenerative latch
Nlatp XN XP DP VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 4 fins: latch gm sets the regeneration time
Nlatn XP XN DN VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ matches Nlatp
Nlatpp XN XP VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins: restores the winning side to VDD
Nlatpn XP XN VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nlatpp

* precharge
Nrstxp XP CLK VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins: full reset well inside the 250 ps low phase
Nrstxn XN CLK VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nrstxp
Nrstdp DP CLK VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins: recharges the integration node and its trim load
Nrstdn DN CLK VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nrstdp
* At ss_hot the two reset devices leave DP and DN 30 mV short of VDD, and up to 12 mV apart in the
* direction of the last decision. The SAR trim and the servo then found sticky thresholds, so the
* pair is shorted during reset. Larger reset devices did the same but pushed the delay to 150 ps.
Nrsteq DP CLK DN VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: equalizes well inside the low phase

* Buffer XP and XN before the SR latch. Loading them with the SR gates directly made their
* capacitance depend on the held state and gave about 7 mV of hysteresis.
Nbufxpp SETN XP VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: light load on XP
Nbufxpn SETN XP VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nbufxnp SETP XN VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Nbufxpp
Nbufxnn SETP XN VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Nbufxpn

* NOR SR latch, holds through precharge
Nnorp1 MP SETN VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins: stacked pull-up, twice the NMOS
Nnorp2 OUTP OUTN MP VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins
Nnorn1 OUTP SETN VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nnorn2 OUTP OUTN VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nnorp3 MN SETP VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nnorp1
Nnorp4 OUTN OUTP MN VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nnorp2
Nnorn3 OUTN SETP VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Nnorn1
Nnorn4 OUTN OUTP VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Nnorn2

* calibration switches
Ncalbp CALB CAL VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: static control
Ncalbn CALB CAL VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Ncalnp INP CAL REFP VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: trim allows ns to settle, small junction on the hold node
Ncalpp INP CALB REFP VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Ncalnn INN CAL REFN VSS nmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Ncalnp
Ncalpn INN CALB REFN VDD pmos_slvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ matches Ncalpp

* integration node baseline
Cfixp DP VSS {2f*cap_scale} $ keeps the trim step under 3 mV at ss_hot
Cfixn DN VSS {2f*cap_scale} $ matches Cfixp

* Trim. Each bit has a home capacitor on both integration nodes and an extra one on each side. A set
* bit grounds the extra capacitor of the sign's side and floats the home capacitor of the other, so the
* total load barely moves and the threshold steps evenly. TRIM5 = 1 loads DP and raises the threshold.
* The switches tie bottom plates to VDD, where a PMOS is fully on. A floated plate leaves its wire and
* junction load in series with the capacitor, so the values are not binary. Every plate and sign node
* also has 1 Gohm to VDD. Without it the operating point failed at ff_cold, where leakage is too small
* to hold a floating node. The time constant is microseconds and does not touch a decision.
Nsignbp SIGNB TRIM5 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: static control
Nsignbn SIGNB TRIM5 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nsignp SIGN SIGNB VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: both sides see the same driver
Nsignn SIGN SIGNB VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
* The sign lines are buffered and decoupled inside the cell. With TRIM5 straight from the pin on one
* side and a weak inverter on the other, switch kickback made code +31 reach 3 mV less than -31.
Cdec_sign SIGN VSS {4f*cap_scale}
Cdec_signb SIGNB VSS {4f*cap_scale}

* trim bit 0
Nbit0p B0B TRIM0 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: static control
Nbit0n B0B TRIM0 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nextp0 XBP0 B0B GP0 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins: small, its drain stays on the floating plate
Nsgp0 GP0 SIGNB VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ 3 fins: one sign switch a bit, a shared one coupled the bits
Nextn0 XBN0 B0B GN0 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nextp0
Nsgn0 GN0 SIGN VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ matches Nsgp0
Cextp0 DP XBP0 {0.1738f*cap_scale}
Cextn0 DN XBN0 {0.1738f*cap_scale}
Nhomep0a HBP0 TRIM0 VDD VDD pmos_slvt l=20n nfin=9 asej={9*1.19e-15} adej={9*1.19e-15} psej={9*27e-9+88e-9} pdej={9*27e-9+88e-9} $ 9 fins: one or two of the pair conduct, so both must be stiff
Nhomep0b HBP0 SIGNB VDD VDD pmos_slvt l=20n nfin=9 asej={9*1.19e-15} adej={9*1.19e-15} psej={9*27e-9+88e-9} pdej={9*27e-9+88e-9} $ matches Nhomep0a
Nhomen0a HBN0 TRIM0 VDD VDD pmos_slvt l=20n nfin=9 asej={9*1.19e-15} adej={9*1.19e-15} psej={9*27e-9+88e-9} pdej={9*27e-9+88e-9} $ matches Nhomep0a
Nhomen0b HBN0 SIGN VDD VDD pmos_slvt l=20n nfin=9 asej={9*1.19e-15} adej={9*1.19e-15} psej={9*27e-9+88e-9} pdej={9*27e-9+88e-9} $ matches Nhomep0a
Chomep0 DP HBP0 {0.252f*cap_scale}
Chomen0 DN HBN0 {0.252f*cap_scale}
Rkeep_xbp0 XBP0 VDD {1g*res_scale} $ DC path for a floating plate
Rkeep_xbn0 XBN0 VDD {1g*res_scale}
Rkeep_gp0 GP0 VDD {1g*res_scale}
Rkeep_gn0 GN0 VDD {1g*res_scale}
Rkeep_hbp0 HBP0 VDD {1g*res_scale}
Rkeep_hbn0 HBN0 VDD {1g*res_scale}

* trim bit 1
Nbit1p B1B TRIM1 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: static control
Nbit1n B1B TRIM1 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nextp1 XBP1 B1B GP1 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ 2 fins: scaled with the capacitor
Nsgp1 GP1 SIGNB VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 4 fins: scaled with the capacitor
Nextn1 XBN1 B1B GN1 VDD pmos_slvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ matches Nextp1
Nsgn1 GN1 SIGN VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ matches Nsgp1
Cextp1 DP XBP1 {0.2856f*cap_scale}
Cextn1 DN XBN1 {0.2856f*cap_scale}
Nhomep1a HBP1 TRIM1 VDD VDD pmos_slvt l=20n nfin=12 asej={12*1.19e-15} adej={12*1.19e-15} psej={12*27e-9+88e-9} pdej={12*27e-9+88e-9} $ 12 fins: scaled with the capacitor
Nhomep1b HBP1 SIGNB VDD VDD pmos_slvt l=20n nfin=12 asej={12*1.19e-15} adej={12*1.19e-15} psej={12*27e-9+88e-9} pdej={12*27e-9+88e-9} $ matches Nhomep1a
Nhomen1a HBN1 TRIM1 VDD VDD pmos_slvt l=20n nfin=12 asej={12*1.19e-15} adej={12*1.19e-15} psej={12*27e-9+88e-9} pdej={12*27e-9+88e-9} $ matches Nhomep1a
Nhomen1b HBN1 SIGN VDD VDD pmos_slvt l=20n nfin=12 asej={12*1.19e-15} adej={12*1.19e-15} psej={12*27e-9+88e-9} pdej={12*27e-9+88e-9} $ matches Nhomep1a
Chomep1 DP HBP1 {0.4141f*cap_scale}
Chomen1 DN HBN1 {0.4141f*cap_scale}
Rkeep_xbp1 XBP1 VDD {1g*res_scale}
Rkeep_xbn1 XBN1 VDD {1g*res_scale}
Rkeep_gp1 GP1 VDD {1g*res_scale}
Rkeep_gn1 GN1 VDD {1g*res_scale}
Rkeep_hbp1 HBP1 VDD {1g*res_scale}
Rkeep_hbn1 HBN1 VDD {1g*res_scale}

* trim bit 2
Nbit2p B2B TRIM2 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: static control
Nbit2n B2B TRIM2 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nextp2 XBP2 B2B GP2 VDD pmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ 3 fins: scaled with the capacitor
Nsgp2 GP2 SIGNB VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ 6 fins: scaled with the capacitor
Nextn2 XBN2 B2B GN2 VDD pmos_slvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ matches Nextp2
Nsgn2 GN2 SIGN VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ matches Nsgp2
Cextp2 DP XBP2 {0.4743f*cap_scale}
Cextn2 DN XBN2 {0.4743f*cap_scale}
Nhomep2a HBP2 TRIM2 VDD VDD pmos_slvt l=20n nfin=18 asej={18*1.19e-15} adej={18*1.19e-15} psej={18*27e-9+88e-9} pdej={18*27e-9+88e-9} $ 18 fins: scaled with the capacitor
Nhomep2b HBP2 SIGNB VDD VDD pmos_slvt l=20n nfin=18 asej={18*1.19e-15} adej={18*1.19e-15} psej={18*27e-9+88e-9} pdej={18*27e-9+88e-9} $ matches Nhomep2a
Nhomen2a HBN2 TRIM2 VDD VDD pmos_slvt l=20n nfin=18 asej={18*1.19e-15} adej={18*1.19e-15} psej={18*27e-9+88e-9} pdej={18*27e-9+88e-9} $ matches Nhomep2a
Nhomen2b HBN2 SIGN VDD VDD pmos_slvt l=20n nfin=18 asej={18*1.19e-15} adej={18*1.19e-15} psej={18*27e-9+88e-9} pdej={18*27e-9+88e-9} $ matches Nhomep2a
Chomep2 DP HBP2 {0.6877f*cap_scale}
Chomen2 DN HBN2 {0.6877f*cap_scale}
Rkeep_xbp2 XBP2 VDD {1g*res_scale}
Rkeep_xbn2 XBN2 VDD {1g*res_scale}
Rkeep_gp2 GP2 VDD {1g*res_scale}
Rkeep_gn2 GN2 VDD {1g*res_scale}
Rkeep_hbp2 HBP2 VDD {1g*res_scale}
Rkeep_hbn2 HBN2 VDD {1g*res_scale}

* trim bit 3
Nbit3p B3B TRIM3 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: static control
Nbit3n B3B TRIM3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nextp3 XBP3 B3B GP3 VDD pmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ 6 fins: scaled with the capacitor
Nsgp3 GP3 SIGNB VDD VDD pmos_slvt l=20n nfin=11 asej={11*1.19e-15} adej={11*1.19e-15} psej={11*27e-9+88e-9} pdej={11*27e-9+88e-9} $ 11 fins: scaled with the capacitor
Nextn3 XBN3 B3B GN3 VDD pmos_slvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ matches Nextp3
Nsgn3 GN3 SIGN VDD VDD pmos_slvt l=20n nfin=11 asej={11*1.19e-15} adej={11*1.19e-15} psej={11*27e-9+88e-9} pdej={11*27e-9+88e-9} $ matches Nsgp3
Cextp3 DP XBP3 {0.8505f*cap_scale}
Cextn3 DN XBN3 {0.8505f*cap_scale}
Nhomep3a HBP3 TRIM3 VDD VDD pmos_slvt l=20n nfin=33 asej={33*1.19e-15} adej={33*1.19e-15} psej={33*27e-9+88e-9} pdej={33*27e-9+88e-9} $ 33 fins: scaled with the capacitor
Nhomep3b HBP3 SIGNB VDD VDD pmos_slvt l=20n nfin=33 asej={33*1.19e-15} adej={33*1.19e-15} psej={33*27e-9+88e-9} pdej={33*27e-9+88e-9} $ matches Nhomep3a
Nhomen3a HBN3 TRIM3 VDD VDD pmos_slvt l=20n nfin=33 asej={33*1.19e-15} adej={33*1.19e-15} psej={33*27e-9+88e-9} pdej={33*27e-9+88e-9} $ matches Nhomep3a
Nhomen3b HBN3 SIGN VDD VDD pmos_slvt l=20n nfin=33 asej={33*1.19e-15} adej={33*1.19e-15} psej={33*27e-9+88e-9} pdej={33*27e-9+88e-9} $ matches Nhomep3a
Chomep3 DP HBP3 {1.233f*cap_scale}
Chomen3 DN HBN3 {1.233f*cap_scale}
Rkeep_xbp3 XBP3 VDD {1g*res_scale}
Rkeep_xbn3 XBN3 VDD {1g*res_scale}
Rkeep_gp3 GP3 VDD {1g*res_scale}
Rkeep_gn3 GN3 VDD {1g*res_scale}
Rkeep_hbp3 HBP3 VDD {1g*res_scale}
Rkeep_hbn3 HBN3 VDD {1g*res_scale}

* trim bit 4
Nbit4p B4B TRIM4 VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin: static control
Nbit4n B4B TRIM4 VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ 1 fin
Nextp4 XBP4 B4B GP4 VDD pmos_slvt l=20n nfin=11 asej={11*1.19e-15} adej={11*1.19e-15} psej={11*27e-9+88e-9} pdej={11*27e-9+88e-9} $ 11 fins: scaled with the capacitor
Nsgp4 GP4 SIGNB VDD VDD pmos_slvt l=20n nfin=21 asej={21*1.19e-15} adej={21*1.19e-15} psej={21*27e-9+88e-9} pdej={21*27e-9+88e-9} $ 21 fins: scaled with the capacitor
Nextn4 XBN4 B4B GN4 VDD pmos_slvt l=20n nfin=11 asej={11*1.19e-15} adej={11*1.19e-15} psej={11*27e-9+88e-9} pdej={11*27e-9+88e-9} $ matches Nextp4
Nsgn4 GN4 SIGN VDD VDD pmos_slvt l=20n nfin=21 asej={21*1.19e-15} adej={21*1.19e-15} psej={21*27e-9+88e-9} pdej={21*27e-9+88e-9} $ matches Nsgp4
Cextp4 DP XBP4 {1.595f*cap_scale}
Cextn4 DN XBN4 {1.595f*cap_scale}
Nhomep4a HBP4 TRIM4 VDD VDD pmos_slvt l=20n nfin=63 asej={63*1.19e-15} adej={63*1.19e-15} psej={63*27e-9+88e-9} pdej={63*27e-9+88e-9} $ 63 fins: scaled with the capacitor
Nhomep4b HBP4 SIGNB VDD VDD pmos_slvt l=20n nfin=63 asej={63*1.19e-15} adej={63*1.19e-15} psej={63*27e-9+88e-9} pdej={63*27e-9+88e-9} $ matches Nhomep4a
Nhomen4a HBN4 TRIM4 VDD VDD pmos_slvt l=20n nfin=63 asej={63*1.19e-15} adej={63*1.19e-15} psej={63*27e-9+88e-9} pdej={63*27e-9+88e-9} $ matches Nhomep4a
Nhomen4b HBN4 SIGN VDD VDD pmos_slvt l=20n nfin=63 asej={63*1.19e-15} adej={63*1.19e-15} psej={63*27e-9+88e-9} pdej={63*27e-9+88e-9} $ matches Nhomep4a
Chomep4 DP HBP4 {2.313f*cap_scale}
Chomen4 DN HBN4 {2.313f*cap_scale}
Rkeep_xbp4 XBP4 VDD {1g*res_scale}
Rkeep_xbn4 XBN4 VDD {1g*res_scale}
Rkeep_gp4 GP4 VDD {1g*res_scale}
Rkeep_gn4 GN4 VDD {1g*res_scale}
Rkeep_hbp4 HBP4 VDD {1g*res_scale}
Rkeep_hbn4 HBN4 VDD {1g*res_scale}

* wire load
Cw_tail TAIL VSS {0.15f*cap_scale*wire_scale}
Cw_dp DP VSS {0.15f*cap_scale*wire_scale}
Cw_dn DN VSS {0.15f*cap_scale*wire_scale}
Cw_xp XP VSS {0.15f*cap_scale*wire_scale}
Cw_xn XN VSS {0.15f*cap_scale*wire_scale}
Cw_setp SETP VSS {0.15f*cap_scale*wire_scale}
Cw_setn SETN VSS {0.15f*cap_scale*wire_scale}
Cw_mp MP VSS {0.15f*cap_scale*wire_scale}
Cw_mn MN VSS {0.15f*cap_scale*wire_scale}
Cw_calb CALB VSS {0.15f*cap_scale*wire_scale}
Cw_signb SIGNB VSS {0.15f*cap_scale*wire_scale}
Cw_sign SIGN VSS {0.15f*cap_scale*wire_scale}
Cw_b0b B0B VSS {0.15f*cap_scale*wire_scale}
Cw_xbp0 XBP0 VSS {0.15f*cap_scale*wire_scale}
Cw_xbn0 XBN0 VSS {0.15f*cap_scale*wire_scale}
Cw_gp0 GP0 VSS {0.15f*cap_scale*wire_scale}
Cw_gn0 GN0 VSS {0.15f*cap_scale*wire_scale}
Cw_hbp0 HBP0 VSS {0.15f*cap_scale*wire_scale}
Cw_hbn0 HBN0 VSS {0.15f*cap_scale*wire_scale}
Cw_b1b B1B VSS {0.15f*cap_scale*wire_scale}
Cw_xbp1 XBP1 VSS {0.15f*cap_scale*wire_scale}
Cw_xbn1 XBN1 VSS {0.15f*cap_scale*wire_scale}
Cw_gp1 GP1 VSS {0.15f*cap_scale*wire_scale}
Cw_gn1 GN1 VSS {0.15f*cap_scale*wire_scale}
Cw_hbp1 HBP1 VSS {0.15f*cap_scale*wire_scale}
Cw_hbn1 HBN1 VSS {0.15f*cap_scale*wire_scale}
Cw_b2b B2B VSS {0.15f*cap_scale*wire_scale}
Cw_xbp2 XBP2 VSS {0.15f*cap_scale*wire_scale}
Cw_xbn2 XBN2 VSS {0.15f*cap_scale*wire_scale}
Cw_gp2 GP2 VSS {0.15f*cap_scale*wire_scale}
Cw_gn2 GN2 VSS {0.15f*cap_scale*wire_scale}
Cw_hbp2 HBP2 VSS {0.15f*cap_scale*wire_scale}
Cw_hbn2 HBN2 VSS {0.15f*cap_scale*wire_scale}
Cw_b3b B3B VSS {0.15f*cap_scale*wire_scale}
Cw_xbp3 XBP3 VSS {0.15f*cap_scale*wire_scale}
Cw_xbn3 XBN3 VSS {0.15f*cap_scale*wire_scale}
Cw_gp3 GP3 VSS {0.15f*cap_scale*wire_scale}
Cw_gn3 GN3 VSS {0.15f*cap_scale*wire_scale}
Cw_hbp3 HBP3 VSS {0.15f*cap_scale*wire_scale}
Cw_hbn3 HBN3 VSS {0.15f*cap_scale*wire_scale}
Cw_b4b B4B VSS {0.15f*cap_scale*wire_scale}
Cw_xbp4 XBP4 VSS {0.15f*cap_scale*wire_scale}
Cw_xbn4 XBN4 VSS {0.15f*cap_scale*wire_scale}
Cw_gp4 GP4 VSS {0.15f*cap_scale*wire_scale}
Cw_gn4 GN4 VSS {0.15f*cap_scale*wire_scale}
Cw_hbp4 HBP4 VSS {0.15f*cap_scale*wire_scale}
Cw_hbn4 HBN4 VSS {0.15f*cap_scale*wire_scale}
.ends strongarm
