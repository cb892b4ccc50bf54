.subckt sample_hold inp inn outp outn track trackb vdd vss
Npass_np inp track outp vss nmos_slvt l=20n nfin=14 $ a 400 mv step settles to 2.2 mv at ss in a 35 ps window, sample_hold bench
Npass_pp inp trackb outp vdd pmos_slvt l=20n nfin=20 $ carries most of the current at 0.55 v cm
Npass_nn inn track outn vss nmos_slvt l=20n nfin=14 $ matches Npass_np
Npass_pn inn trackb outn vdd pmos_slvt l=20n nfin=20 $ matches Npass_pp
* off copies of the switches cross-coupled, so hold feedthrough of the next symbol cancels
Ndummy_np inp vss outn vss nmos_slvt l=20n nfin=14
Ndummy_pp inp vdd outn vdd pmos_slvt l=20n nfin=20
Ndummy_nn inn vss outp vss nmos_slvt l=20n nfin=14
Ndummy_pn inn vdd outp vdd pmos_slvt l=20n nfin=20
Chold_p outp vss {6f*cap_scale} $ 7.8 ff a side at ss with the integrator gate, sample_hold bench
Chold_n outn vss {6f*cap_scale} $ matches Chold_p
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends sample_hold
