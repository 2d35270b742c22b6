* ctle: degenerated NMOS pair with two boost settings and an output offset DAC

.subckt ctle INP INN OUTP OUTN BOOST OFS4 OFS3 OFS2 OFS1 OFS0 NBIAS VDD VSS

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
Rdegen source_p source_n {650*res_scale} $ DC gain 0.73 at high boost
Cdegen source_p source_n {240f*cap_scale} $ sets the low-boost zero with the shunt

* high boost capacitors
* Each side is switched to VSS, not across the pair, because the switch then has the full VDD of gate drive.
Cboost_p source_p boost_cap_p {640f*cap_scale} $ with Cdegen, zero near 0.6 GHz
Nboost_cap_p boost_cap_p BOOST VSS VSS nmos_lvt l=20n nfin=10 m=16 asej={10*1.19e-15} adej={10*1.19e-15} psej={10*27e-9+88e-9} pdej={10*27e-9+88e-9} $ 160 fins, about 20 ohm, pole above 10 GHz
Cboost_n source_n boost_cap_n {640f*cap_scale} $ matches Cboost_p
Nboost_cap_n boost_cap_n BOOST VSS VSS nmos_lvt l=20n nfin=10 m=16 asej={10*1.19e-15} adej={10*1.19e-15} psej={10*27e-9+88e-9} pdej={10*27e-9+88e-9} $ matches Nboost_cap_p

* A switched-off capacitor node floats and stalled the operating point at ff_cold,
* so at low boost each one is tied to its source node.
Nboost_short_p boost_cap_p boost_b source_p VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ only holds DC
Nboost_short_n boost_cap_n boost_b source_n VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ only holds DC

* low boost shunt
Rshunt_p source_p shunt_p {245*res_scale} $ with the switch, 650 ohm becomes about 290 ohm
Nshunt shunt_p boost_b shunt_n VSS nmos_lvt l=20n nfin=8 m=2 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ about 120 ohm at the 0.2 V source level
Rshunt_n shunt_n source_n {245*res_scale} $ matches Rshunt_p
Nboost_inv_n boost_b BOOST VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nboost_inv_p boost_b BOOST VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic

* offset DAC references
* Units are pushed into one output and pulled from the other, so the DAC leaves the common mode
* where the ladder replica expects it. One unit is about 5.5 uA, a 3.0 mV step at tt.
Ndac_ref dac_pgate NBIAS dac_low VSS nmos_lvt l=20n nfin=14 asej={14*1.19e-15} adej={14*1.19e-15} psej={14*27e-9+88e-9} pdej={14*27e-9+88e-9} $ 14 fins at the tail density, 36 uA
Rdac_ref dac_low VSS {1.94k*res_scale} $ 80 ohm x 340/14
Ndac_diode dac_pgate dac_pgate VDD VDD pmos_lvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ 14/13 of a tail-density fin in each PMOS fin
Ndac_mirror dac_ngate dac_pgate VDD VDD pmos_lvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ copies Ndac_diode
Ndac_ndiode dac_ngate dac_ngate VSS VSS nmos_lvt l=20n nfin=13 asej={13*1.19e-15} adej={13*1.19e-15} psej={13*27e-9+88e-9} pdej={13*27e-9+88e-9} $ the same unit for the NMOS side

* sign, 1 lowers OUTP - OUTN
Nsign_inv_n sign_b OFS4 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nsign_inv_p sign_b OFS4 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic

* bit 0
Nbit0_inv_n ofs0_b OFS0 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nbit0_inv_p ofs0_b OFS0 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Npull0 pull0_low dac_ngate VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ one unit, 2 fins
Npull0_on pull0 OFS0 pull0_low VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ switch scaled with the current
Npull0_to_p OUTP OFS4 pull0 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ steering
Npull0_to_n OUTN sign_b pull0 VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ steering
Npush0 push0_high dac_pgate VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ one unit, 2 fins
Npush0_on push0 ofs0_b push0_high VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ switch scaled with the current
Npush0_to_p OUTP OFS4 push0 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ steering
Npush0_to_n OUTN sign_b push0 VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ steering

* bit 1
Nbit1_inv_n ofs1_b OFS1 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nbit1_inv_p ofs1_b OFS1 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Npull1 pull1_low dac_ngate VSS VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 2 units
Npull1_on pull1 OFS1 pull1_low VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ switch scaled with the current
Npull1_to_p OUTP OFS4 pull1 VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ steering
Npull1_to_n OUTN sign_b pull1 VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ steering
Npush1 push1_high dac_pgate VDD VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 2 units
Npush1_on push1 ofs1_b push1_high VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ switch scaled with the current
Npush1_to_p OUTP OFS4 push1 VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ steering
Npush1_to_n OUTN sign_b push1 VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ steering

* bit 2
Nbit2_inv_n ofs2_b OFS2 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nbit2_inv_p ofs2_b OFS2 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Npull2 pull2_low dac_ngate VSS VSS nmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ 4 units
Npull2_on pull2 OFS2 pull2_low VSS nmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ switch scaled with the current
Npull2_to_p OUTP OFS4 pull2 VSS nmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ steering
Npull2_to_n OUTN sign_b pull2 VSS nmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ steering
Npush2 push2_high dac_pgate VDD VDD pmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ 4 units
Npush2_on push2 ofs2_b push2_high VDD pmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ switch scaled with the current
Npush2_to_p OUTP OFS4 push2 VDD pmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ steering
Npush2_to_n OUTN sign_b push2 VDD pmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ steering

* bit 3
Nbit3_inv_n ofs3_b OFS3 VSS VSS nmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Nbit3_inv_p ofs3_b OFS3 VDD VDD pmos_rvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ logic
Npull3 pull3_low dac_ngate VSS VSS nmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ 8 units
Npull3_on pull3 OFS3 pull3_low VSS nmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ switch scaled with the current
Npull3_to_p OUTP OFS4 pull3 VSS nmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ steering
Npull3_to_n OUTN sign_b pull3 VSS nmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ steering
Npush3 push3_high dac_pgate VDD VDD pmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ 8 units
Npush3_on push3 ofs3_b push3_high VDD pmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ switch scaled with the current
Npush3_to_p OUTP OFS4 push3 VDD pmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ steering
Npush3_to_n OUTN sign_b push3 VDD pmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ steering
* wire load
Cw_source_p source_p VSS {0.15f*cap_scale*wire_scale}
Cw_source_n source_n VSS {0.15f*cap_scale*wire_scale}
Cw_tail_p tail_p VSS {0.15f*cap_scale*wire_scale}
Cw_tail_n tail_n VSS {0.15f*cap_scale*wire_scale}
Cw_boost_cap_p boost_cap_p VSS {0.15f*cap_scale*wire_scale}
Cw_boost_cap_n boost_cap_n VSS {0.15f*cap_scale*wire_scale}
Cw_shunt_p shunt_p VSS {0.15f*cap_scale*wire_scale}
Cw_shunt_n shunt_n VSS {0.15f*cap_scale*wire_scale}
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

.ends ctle
