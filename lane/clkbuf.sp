* Slice clock buffer
.subckt clkbuf CKIN HOLD CK CKB CKCMP VDD VSS

* CK and CKCMP hold each other off: the switch clock rises only after the comparator clock has
* fallen, and the comparator clock rises only after CK itself has fallen.

* hold
Nholdp hold_b HOLD VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest
Nholdn hold_b HOLD VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ static, smallest

* switch gate, NAND of CKIN, hold_b and fire_b
Ngatep1 gate CKIN VDD VDD pmos_lvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ 3 fins: sampling edge, light on the qbuf
Ngatep2 gate hold_b VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ static input
Ngatep3 gate fire_b VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ pulls up only after the sampling edge
Ngaten1 gate CKIN stack1 VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ three in series, 4 fins each
Ngaten2 stack1 fire_b stack2 VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ three in series, 4 fins each
Ngaten3 stack2 hold_b VSS VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ three in series, 4 fins each

* CKB through two inverters
Nbp1 gate_b gate VDD VDD pmos_lvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ 3 fins, matches the pass gate
Nbn1 gate_b gate VSS VSS nmos_lvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ 3 fins, matches the pass gate
Nbp2 CKB gate_b VDD VDD pmos_lvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ 6 fins: the switch PMOS gates are 1.5 times the NMOS
Nbn2 CKB gate_b VSS VSS nmos_lvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*27e-9+88e-9} pdej={6*27e-9+88e-9} $ 6 fins: the switch PMOS gates are 1.5 times the NMOS

* CK through a pass gate and one inverter
Npassn gate_d VDD gate VSS nmos_lvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ always on, delay of one inverter
Npassp gate_d VSS gate VDD pmos_lvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ always on, delay of one inverter
Nkp2 CK gate_d VDD VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ switch NMOS gates, NOR input and wire
Nkn2 CK gate_d VSS VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ switch NMOS gates, NOR input and wire

* CK and CKB cross together
Nxp1 CK CKB VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ weak, a quarter of the drivers
Nxn1 CK CKB VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ weak, a quarter of the drivers
Nxp2 CKB CK VDD VDD pmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ weak, a quarter of the drivers
Nxn2 CKB CK VSS VSS nmos_lvt l=20n nfin=1 asej={1*1.19e-15} adej={1*1.19e-15} psej={1*27e-9+88e-9} pdej={1*27e-9+88e-9} $ weak, a quarter of the drivers

* comparator clock, NOR of CKIN and CK
Nnorp1 nor_s CKIN VDD VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 4 fins in series for a 2-fin pull-down
Nnorp2 fire CK nor_s VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 4 fins in series for a 2-fin pull-down
Nnorn1 fire CKIN VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ starts the comparator reset
Nnorn2 fire CK VSS VSS nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*27e-9+88e-9} pdej={2*27e-9+88e-9} $ starts the comparator reset
Ncp1 fire_b fire VDD VDD pmos_lvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ fan-out of 3 to the last stage
Ncn1 fire_b fire VSS VSS nmos_lvt l=20n nfin=3 asej={3*1.19e-15} adej={3*1.19e-15} psej={3*27e-9+88e-9} pdej={3*27e-9+88e-9} $ fan-out of 3 to the last stage
Ncp2 CKCMP fire_b VDD VDD pmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ seven comparator clocks, 10.5 fF
Ncn2 CKCMP fire_b VSS VSS nmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ seven comparator clocks, 10.5 fF

* wire loads
Cw_hold_b hold_b VSS {0.15f*cap_scale*wire_scale}
Cw_gate gate VSS {0.15f*cap_scale*wire_scale}
Cw_stack1 stack1 VSS {0.15f*cap_scale*wire_scale}
Cw_stack2 stack2 VSS {0.15f*cap_scale*wire_scale}
Cw_gate_b gate_b VSS {0.15f*cap_scale*wire_scale}
Cw_gate_d gate_d VSS {0.15f*cap_scale*wire_scale}
Cw_nor_s nor_s VSS {0.15f*cap_scale*wire_scale}
Cw_fire fire VSS {0.15f*cap_scale*wire_scale}
Cw_fire_b fire_b VSS {0.15f*cap_scale*wire_scale}
.ends clkbuf
