* bias: NBIAS for the CTLE tails, offset DAC and ladder replica

.subckt bias NBIAS VDD VSS

* constant-gm core, K = 4
Nref core core VSS VSS nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ unit side of the K = 4 pair
Nwide pgate core degen VSS nmos_lvt l=20n nfin=16 asej={16*1.19e-15} adej={16*1.19e-15} psej={16*27e-9+88e-9} pdej={16*27e-9+88e-9} $ 4x Nref
Rdegen degen VSS {16k*res_scale} $ about 5 uA in each core branch
Nsource core pgate VDD VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ 1:1 mirror, leaves 0.2 V on Nwide at ss_hot
Ndiode pgate pgate VDD VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ matches Nsource

* output diode
* Rsupply adds a share that grows with VDD - NBIAS. Most of the 22 uA comes from it, which holds
* the CTLE output common mode within 0.43 to 0.49 V, where the core alone let it spread over 0.14 V.
Nout NBIAS pgate VDD VDD pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*27e-9+88e-9} pdej={4*27e-9+88e-9} $ copies the core current
Rsupply VDD NBIAS {18k*res_scale}
Nout_diode NBIAS NBIAS diode_low VSS nmos_lvt l=20n nfin=8 asej={8*1.19e-15} adej={8*1.19e-15} psej={8*27e-9+88e-9} pdej={8*27e-9+88e-9} $ same density as the CTLE tails
Rout_diode diode_low VSS {3.4k*res_scale} $ 80 ohm x 340/8, the tails' degeneration scaled
Cnbias NBIAS VSS {200f*cap_scale} $ keeps tail kickback off NBIAS

* start-up
* Rstart feeds the core diode a fraction of a microamp, so the zero-current state cannot hold.
* A switched kick device did the same job but stalled Newton at ff_cold.
Rstart VDD core {1meg*res_scale}

Cw_core core VSS {0.15f*cap_scale*wire_scale}
Cw_pgate pgate VSS {0.15f*cap_scale*wire_scale}
Cw_degen degen VSS {0.15f*cap_scale*wire_scale}
Cw_diode_low diode_low VSS {0.15f*cap_scale*wire_scale}

.ends bias
