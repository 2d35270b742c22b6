* Behavioural slice clock buffer
.subckt clkbuf CKIN HOLD CK CKB CKCMP VDD VSS
Bck ck0 VSS V = V(HOLD) > 0.35 ? 0 : vdd * (0.5 + 0.5 * tanh(40 * (V(CKIN) - 0.35)))
Rck ck0 CK 1k
Cck CK VSS 3f
Bckb CKB VSS V = vdd - V(CK)
Bcmp cmp0 VSS V = vdd * (0.5 - 0.5 * tanh(40 * (V(CKIN) - 0.35)))
Rcmp cmp0 CKCMP 1k
Ccmp CKCMP VSS 3f
.ends clkbuf
