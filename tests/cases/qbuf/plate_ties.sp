* three bank cells: tied, untied, tied from the wrong gate
.subckt cells tune FINE1 fine1_b FINE2 fine2_b FINE3 fine3_b VDD VSS
Na1n tune FINE1 plate1 VSS nmos_slvt l=20n nfin=1
Na1p tune fine1_b plate1 VDD pmos_slvt l=20n nfin=1
Na1r plate1 fine1_b VSS VSS nmos_lvt l=20n nfin=1
Ca1 plate1 VSS 1f
Na2n tune FINE2 plate2 VSS nmos_slvt l=20n nfin=1
Na2p tune fine2_b plate2 VDD pmos_slvt l=20n nfin=1
Ca2 plate2 VSS 1f
Na3n tune FINE3 plate3 VSS nmos_slvt l=20n nfin=1
Na3p tune fine3_b plate3 VDD pmos_slvt l=20n nfin=1
Na3r plate3 FINE3 VSS VSS nmos_lvt l=20n nfin=1
Ca3 plate3 VSS 1f
.ends cells
