* track_hold: slvt transmission gate and hold capacitor a side
.subckt track_hold INP INN HOLDP HOLDN CK CKB VDD VSS

* positive side
Nswnp HOLDP CK INP VSS nmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ 8 fins: the NMOS has only 0.2 V of overdrive at a 0.45 V common mode
Nswpp HOLDP CKB INP VDD pmos_slvt l=20n nfin=12 asej={12*1.19e-15} adej={12*1.19e-15} psej={12*27e-9+88e-9} pdej={12*27e-9+88e-9} $ 12 fins: carries most of the current, gate pair below 950 ohm at ss_hot
Chp HOLDP VSS {10f*cap_scale} $ 10 fF plus seven comparator inputs: kT/C under 1 mV rms differential at 125 C

* negative side
Nswnn HOLDN CK INN VSS nmos_slvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ matches the positive side
Nswpn HOLDN CKB INN VDD pmos_slvt l=20n nfin=12 asej={12*1.19e-15} adej={12*1.19e-15} psej={12*27e-9+88e-9} pdej={12*27e-9+88e-9} $ matches the positive side
Chn HOLDN VSS {10f*cap_scale} $ matches the positive side
.ends track_hold
