* Behavioural reference ladder, centred on the behavioural CTLE output common mode
.subckt ref_ladder NBIAS VCM REFM3 REFM2 REFM1 REF0 REFP1 REFP2 REFP3 VDD VSS
Vm3 REFM3 VSS 0.39
Vm2 REFM2 VSS 0.41
Vm1 REFM1 VSS 0.43
V0 REF0 VSS 0.45
Vp1 REFP1 VSS 0.47
Vp2 REFP2 VSS 0.49
Vp3 REFP3 VSS 0.51
.ends ref_ladder
