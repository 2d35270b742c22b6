thalweg-rx differential return loss at the pad
.param wire_scale=1

* bench transmitter
* The 50 ohm a side is the reference impedance, so it is not scaled with res_scale.
Vtx_p tx_p 0 dc 0 ac 0.5
Vtx_n tx_n 0 dc 0 ac 0.5 180
Rtx_p tx_p tx_out_p 50
Rtx_n tx_n tx_out_n 50
Cblock_p tx_out_p padp 100n
Cblock_n tx_out_n padn 100n

* receiver front end, long-channel mode
Vsupply vdd 0 {vdd}
Xterm padp padn vcm vdd 0 rx_term
Xbias nbias vdd 0 bias
Xctle padp padn outp outn vdd 0 0 0 0 0 0 nbias vdd 0 ctle
Cload_p outp 0 30f
Cload_n outn 0 30f
Cw_padp padp 0 {0.15f*cap_scale*wire_scale}
Cw_padn padn 0 {0.15f*cap_scale*wire_scale}
Cw_vcm vcm 0 {0.15f*cap_scale*wire_scale}
Cw_nbias nbias 0 {0.15f*cap_scale*wire_scale}
Cw_outp outp 0 {0.15f*cap_scale*wire_scale}
Cw_outn outn 0 {0.15f*cap_scale*wire_scale}

* reflection coefficient
* With a 1 V differential source behind 100 ohm, 2 V(pad) - V(source) is the reflection coefficient.
Ereflect gamma source_term padp padn 2
Esource source_term 0 tx_n tx_p 1

.ac dec 100 10meg 4g
.save v(gamma)
.meas ac gamma_db max vdb(gamma) from=10meg to=4g
.meas ac worst_db param='-gamma_db'

.end
