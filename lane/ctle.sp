* ctle: degenerated NMOS pair with two boost settings and an output offset DAC

.subckt ctle INP INN OUTP OUTN BOOST OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 NBIAS VDD VSS

* loads
Rload_p VDD OUTP {270*res_scale} $ 0.24 V drop at 0.87 mA, output common mode 0.46 V
Rload_n VDD OUTN {270*res_scale} $ matches Rload_p

* input pair
Nin_p OUTN INP source_p VSS nmos_slvt l=20n nfin=10 m=24 asej={10*1.19e-15} adej={10*1.19e-15} psej={10*27e-9+88e-9} pdej={10*27e-9+88e-9} $ slvt for the lowest VGS, gm RL near 2.5
Nin_n OUTP INN source_n VSS nmos_slvt l=20n nfin=10 m=24 asej={10*1.19e-15} adej={10*1.19e-15} psej={10*27e-9+88e-9} pdej={10*27e-9+88e-9} $ matches Nin_p

* tails
* The 80 ohm under each tail cuts its gm by half, so a tail's threshold mismatch moves the
* output about half as much. It costs 70 mV of the 0.2 V the tails have.
Ntail_p source_p NBIAS tail_p VSS nmos_lvt l=20n nfin=10 m=34 asej={10*1.19e-15} adej={10*1.19e-15} psej={10*27e-9+88e-9} pdej={10*27e-9+88e-9} $ 340 fins, 42x the bias diode
Ntail_n source_n NBIAS tail_n VSS nmos_lvt l=20n nfin=10 m=34 asej={10*1.19e-15} adej={10*1.19e-15} psej={10*27e-9+88e-9} pdej={10*27e-9+88e-9} $ matches Ntail_p
Rtail_p tail_p VSS {80*res_scale} $ 70 mV at 0.87 mA
Rtail_n tail_n VSS {80*res_scale} $ matches Rtail_p

* degeneration
* One resistor serves both boosts. Its DC gain near 0.56 puts the main cursor at the hold node
* near 100 mV in long mode (high boost) and in short mode (low boost).
Rdegen source_p source_n {950*res_scale} $ DC gain 0.56 at either boost
Cdegen source_p source_n {85f*cap_scale} $ low-boost zero near 2 GHz

* high boost capacitors
* Each side is switched to VSS, not across the pair, because the switch then has the full VDD of gate drive.
Cboost_p source_p boost_cap_p {400f*cap_scale} $ with Cdegen, zero near 0.6 GHz
Nboost_cap_p boost_cap_p BOOST VSS VSS nmos_lvt l=20n nfin=10 m=16 asej={10*1.19e-15} adej={10*1.19e-15} psej={10*27e-9+88e-9} pdej={10*27e-9+88e-9} $ 160 fins, about 20 ohm, pole above 10 GHz
Cboost_n source_n boost_cap_n {400f*cap_scale} $ matches Cboost_p
Nboost_cap_n boost_cap_n BOOST VSS VSS nmos_lvt l=20n nfin=10 m=16 asej={10*1.19e-15} adej={10*1.19e-15} psej={10*27e-9+88e-9} pdej={10*27e-9+88e-9} $ matches Nboost_cap_p

* A switched-off capacitor node floats and stalled the operating point at ff_cold,
* so at low boost each one is tied to its source node.
Nboost_short_p boost_cap_p boost_b source_p VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ only holds DC
Nboost_short_n boost_cap_n boost_b source_n VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ only holds DC

* boost inverter
Nboost_inv_n boost_b BOOST VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nboost_inv_p boost_b BOOST VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic

* offset DAC references
* Units are pushed into one output and pulled from the other, so the DAC leaves the common mode
* where the ladder replica expects it. One unit is about 8 uA, a 4.0 mV step at tt.
* Each bit is built from 2-fin unit devices, one instance a unit, as the unit-cell array would be
* drawn. A bit's current then carries the threshold draws of all its units, not one draw scaled by
* its weight, and the steps at the major carries stay near one LSB.
Ndac_ref dac_pgate NBIAS dac_low VSS nmos_lvt l=20n nfin=21 asej={21*1.19e-15} adej={21*1.19e-15} psej={21*27e-9+88e-9} pdej={21*27e-9+88e-9} $ 21 fins at the tail density, 54 uA
Rdac_ref dac_low VSS {1.3k*res_scale} $ 80 ohm x 340/21
* The push units see about 0.15 V across them against 0.36 V on their diode, and with the short
* devices' output conductance they came out 20 % weaker than the pull units, which dragged the
* common mode down 8 mV at full scale. The 12:11:13 diodes give the push side 8 % more current and
* the pull side 8 % less.
Ndac_diode dac_pgate dac_pgate VDD VDD pmos_lvt l=20n nfin=12 asej={12*1.19e-15} adej={12*1.19e-15} psej={12*27e-9+88e-9} pdej={12*27e-9+88e-9} $ push unit gets 2/12 of the reference
Ndac_mirror dac_ngate dac_pgate VDD VDD pmos_lvt l=20n nfin=11 asej={11*1.19e-15} adej={11*1.19e-15} psej={11*27e-9+88e-9} pdej={11*27e-9+88e-9} $ 11/12 of the reference
Ndac_ndiode dac_ngate dac_ngate VSS VSS nmos_lvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ pull unit gets 2/13 of that

* sign, 1 lowers OUTP - OUTN
Nsign_inv_n sign_b OFS5 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nsign_inv_p sign_b OFS5 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic

* bit 0
Nbit0_inv_n ofs0_b OFS0 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nbit0_inv_p ofs0_b OFS0 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Npull0_0 pull0_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull0_on pull0 OFS0 pull0_low VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull0_to_p OUTP OFS5 pull0 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull0_to_n OUTN sign_b pull0 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush0_0 push0_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush0_on push0 ofs0_b push0_high VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush0_to_p OUTP OFS5 push0 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush0_to_n OUTN sign_b push0 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}

* bit 1
Nbit1_inv_n ofs1_b OFS1 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nbit1_inv_p ofs1_b OFS1 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Npull1_0 pull1_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull1_1 pull1_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull1_on pull1 OFS1 pull1_low VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9}
Npull1_to_p OUTP OFS5 pull1 VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9}
Npull1_to_n OUTN sign_b pull1 VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9}
Npush1_0 push1_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush1_1 push1_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush1_on push1 ofs1_b push1_high VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9}
Npush1_to_p OUTP OFS5 push1 VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9}
Npush1_to_n OUTN sign_b push1 VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9}

* bit 2
Nbit2_inv_n ofs2_b OFS2 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nbit2_inv_p ofs2_b OFS2 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Npull2_0 pull2_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull2_1 pull2_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull2_2 pull2_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull2_3 pull2_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull2_on pull2 OFS2 pull2_low VSS nmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9}
Npull2_to_p OUTP OFS5 pull2 VSS nmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9}
Npull2_to_n OUTN sign_b pull2 VSS nmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9}
Npush2_0 push2_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush2_1 push2_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush2_2 push2_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush2_3 push2_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush2_on push2 ofs2_b push2_high VDD pmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9}
Npush2_to_p OUTP OFS5 push2 VDD pmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9}
Npush2_to_n OUTN sign_b push2 VDD pmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9}

* bit 3
Nbit3_inv_n ofs3_b OFS3 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nbit3_inv_p ofs3_b OFS3 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Npull3_0 pull3_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull3_1 pull3_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull3_2 pull3_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull3_3 pull3_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull3_4 pull3_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull3_5 pull3_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull3_6 pull3_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull3_7 pull3_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull3_on pull3 OFS3 pull3_low VSS nmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9}
Npull3_to_p OUTP OFS5 pull3 VSS nmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9}
Npull3_to_n OUTN sign_b pull3 VSS nmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9}
Npush3_0 push3_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush3_1 push3_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush3_2 push3_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush3_3 push3_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush3_4 push3_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush3_5 push3_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush3_6 push3_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush3_7 push3_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush3_on push3 ofs3_b push3_high VDD pmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9}
Npush3_to_p OUTP OFS5 push3 VDD pmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9}
Npush3_to_n OUTN sign_b push3 VDD pmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9}

* bit 4
Nbit4_inv_n ofs4_b OFS4 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nbit4_inv_p ofs4_b OFS4 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Npull4_0 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_1 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_2 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_3 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_4 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_5 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_6 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_7 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_8 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_9 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_10 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_11 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_12 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_13 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_14 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_15 pull4_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npull4_on pull4 OFS4 pull4_low VSS nmos_lvt l=20n nfin=32 asej={32*1.19e-15} adej={32*1.19e-15} psej={32*27e-9+88e-9} pdej={32*27e-9+88e-9}
Npull4_to_p OUTP OFS5 pull4 VSS nmos_lvt l=20n nfin=32 asej={32*1.19e-15} adej={32*1.19e-15} psej={32*27e-9+88e-9} pdej={32*27e-9+88e-9}
Npull4_to_n OUTN sign_b pull4 VSS nmos_lvt l=20n nfin=32 asej={32*1.19e-15} adej={32*1.19e-15} psej={32*27e-9+88e-9} pdej={32*27e-9+88e-9}
Npush4_0 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_1 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_2 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_3 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_4 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_5 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_6 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_7 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_8 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_9 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_10 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_11 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_12 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_13 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_14 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_15 push4_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9}
Npush4_on push4 ofs4_b push4_high VDD pmos_lvt l=20n nfin=32 asej={32*1.19e-15} adej={32*1.19e-15} psej={32*27e-9+88e-9} pdej={32*27e-9+88e-9}
Npush4_to_p OUTP OFS5 push4 VDD pmos_lvt l=20n nfin=32 asej={32*1.19e-15} adej={32*1.19e-15} psej={32*27e-9+88e-9} pdej={32*27e-9+88e-9}
Npush4_to_n OUTN sign_b push4 VDD pmos_lvt l=20n nfin=32 asej={32*1.19e-15} adej={32*1.19e-15} psej={32*27e-9+88e-9} pdej={32*27e-9+88e-9}

* wire load
Cw_source_p source_p VSS {0.15f*cap_scale*wire_scale}
Cw_source_n source_n VSS {0.15f*cap_scale*wire_scale}
Cw_tail_p tail_p VSS {0.15f*cap_scale*wire_scale}
Cw_tail_n tail_n VSS {0.15f*cap_scale*wire_scale}
Cw_boost_cap_p boost_cap_p VSS {0.15f*cap_scale*wire_scale}
Cw_boost_cap_n boost_cap_n VSS {0.15f*cap_scale*wire_scale}
Cw_boost_b boost_b VSS {0.15f*cap_scale*wire_scale}
Cw_dac_low dac_low VSS {0.15f*cap_scale*wire_scale}
Cw_dac_pgate dac_pgate VSS {0.15f*cap_scale*wire_scale}
Cw_dac_ngate dac_ngate VSS {0.15f*cap_scale*wire_scale}
Cw_sign_b sign_b VSS {0.15f*cap_scale*wire_scale}
Cw_ofs0_b ofs0_b VSS {0.15f*cap_scale*wire_scale}
Cw_pull0_low pull0_low VSS {0.15f*cap_scale*wire_scale}
Cw_pull0 pull0 VSS {0.15f*cap_scale*wire_scale}
Cw_push0_high push0_high VSS {0.15f*cap_scale*wire_scale}
Cw_push0 push0 VSS {0.15f*cap_scale*wire_scale}
Cw_ofs1_b ofs1_b VSS {0.15f*cap_scale*wire_scale}
Cw_pull1_low pull1_low VSS {0.15f*cap_scale*wire_scale}
Cw_pull1 pull1 VSS {0.15f*cap_scale*wire_scale}
Cw_push1_high push1_high VSS {0.15f*cap_scale*wire_scale}
Cw_push1 push1 VSS {0.15f*cap_scale*wire_scale}
Cw_ofs2_b ofs2_b VSS {0.15f*cap_scale*wire_scale}
Cw_pull2_low pull2_low VSS {0.15f*cap_scale*wire_scale}
Cw_pull2 pull2 VSS {0.15f*cap_scale*wire_scale}
Cw_push2_high push2_high VSS {0.15f*cap_scale*wire_scale}
Cw_push2 push2 VSS {0.15f*cap_scale*wire_scale}
Cw_ofs3_b ofs3_b VSS {0.15f*cap_scale*wire_scale}
Cw_pull3_low pull3_low VSS {0.15f*cap_scale*wire_scale}
Cw_pull3 pull3 VSS {0.15f*cap_scale*wire_scale}
Cw_push3_high push3_high VSS {0.15f*cap_scale*wire_scale}
Cw_push3 push3 VSS {0.15f*cap_scale*wire_scale}
Cw_ofs4_b ofs4_b VSS {0.15f*cap_scale*wire_scale}
Cw_pull4_low pull4_low VSS {0.15f*cap_scale*wire_scale}
Cw_pull4 pull4 VSS {0.15f*cap_scale*wire_scale}
Cw_push4_high push4_high VSS {0.15f*cap_scale*wire_scale}
Cw_push4 push4 VSS {0.15f*cap_scale*wire_scale}

.ends ctle
