.subckt threshold_dac outp outn mag5 mag4 mag3 mag2 mag1 mag0 sign integ ibias vdd vss
Nfold_ref fold ibias vss vss nmos_lvt l=20n nfin=1 $ 20 ua from the bias contract
Nfold_diode fold fold vdd vdd pmos_lvt l=20n nfin=4 $ low vsg keeps the reference drain high
Nfold_copy unit fold vdd vdd pmos_lvt l=20n nfin=4 $ 20 ua into the unit diode
Nunit_diode unit unit vss vss nmos_lvt l=20n nfin=20 $ 1 ua a fin, one lsb near 3.5 mv
Nreturn_ref return ibias vss vss nmos_lvt l=20n nfin=1 $ 20 ua for the return bias
Nreturn_diode return return vdd vdd pmos_lvt l=20n nfin=40 $ 0.5 ua a fin, weak inversion saturates at low vds
* steer and return switches sit at the outputs and carry the integ gating, so no switch drop reaches a source
Nsign_nand_a sign_on sign sign_stack vss nmos_lvt l=20n nfin=1 $ nand of sign and integ
Nsign_nand_b sign_stack integ vss vss nmos_lvt l=20n nfin=1
Nsign_nand_c sign_on sign vdd vdd pmos_lvt l=20n nfin=1
Nsign_nand_d sign_on integ vdd vdd pmos_lvt l=20n nfin=1
Nsign_inv_n steer_p sign_on vss vss nmos_lvt l=20n nfin=1 $ and of sign and integ
Nsign_inv_p steer_p sign_on vdd vdd pmos_lvt l=20n nfin=1
Nsignb_inv_n signb sign vss vss nmos_lvt l=20n nfin=1 $ control inverter
Nsignb_inv_p signb sign vdd vdd pmos_lvt l=20n nfin=1
Nsignb_nand_a signb_on signb signb_stack vss nmos_lvt l=20n nfin=1 $ nand of signb and integ
Nsignb_nand_b signb_stack integ vss vss nmos_lvt l=20n nfin=1
Nsignb_nand_c signb_on signb vdd vdd pmos_lvt l=20n nfin=1
Nsignb_nand_d signb_on integ vdd vdd pmos_lvt l=20n nfin=1
Nsignb_inv2_n steer_n signb_on vss vss nmos_lvt l=20n nfin=1 $ and of signb and integ
Nsignb_inv2_p steer_n signb_on vdd vdd pmos_lvt l=20n nfin=1
Nsteer_p outp steer_p steer vss nmos_slvt l=20n nfin=4 $ sign high pulls outp
Nsteer_n outn steer_n steer vss nmos_slvt l=20n nfin=4 $ matches Nsteer_p
Nsteer_precharge steer integ vdd vdd pmos_slvt l=20n nfin=1 $ holds the shared node at the reset level, so no charge is shared at the start
* a copy of the shared node on the other side balances the output capacitance at every code
Ndummy_steer_p outp steer_n steer_dummy vss nmos_slvt l=20n nfin=4
Ndummy_steer_n outn steer_p steer_dummy vss nmos_slvt l=20n nfin=4
Ndummy_precharge steer_dummy integ vdd vdd pmos_slvt l=20n nfin=1
Ndummy_bit0 steer_dummy vss vss vss nmos_slvt l=20n nfin=1
Ndummy_bit1 steer_dummy vss vss vss nmos_slvt l=20n nfin=1
Ndummy_bit2 steer_dummy vss vss vss nmos_slvt l=20n nfin=1
Ndummy_bit3 steer_dummy vss vss vss nmos_slvt l=20n nfin=1
Ndummy_bit4 steer_dummy vss vss vss nmos_slvt l=20n nfin=2
Ndummy_bit5 steer_dummy vss vss vss nmos_slvt l=20n nfin=4
Nbit0_nand_a return_off0 mag0 bit0_stack vss nmos_lvt l=20n nfin=1 $ nand of the bit and integ
Nbit0_nand_b bit0_stack integ vss vss nmos_lvt l=20n nfin=1
Nbit0_nand_c return_off0 mag0 vdd vdd pmos_lvt l=20n nfin=1
Nbit0_nand_d return_off0 integ vdd vdd pmos_lvt l=20n nfin=1
Nbit0_source cell0 unit vss vss nmos_lvt l=20n nfin=1 $ binary weight, one lsb a fin
Nbit0_switch steer mag0 cell0 vss nmos_slvt l=20n nfin=1
Nbit0_return_p return0p return vdd vdd pmos_lvt l=20n nfin=1 $ half the bit current to each side
Nbit0_switch_p outp return_off0 return0p vdd pmos_slvt l=20n nfin=1
Nbit0_return_n return0n return vdd vdd pmos_lvt l=20n nfin=1
Nbit0_switch_n outn return_off0 return0n vdd pmos_slvt l=20n nfin=1
Nbit1_nand_a return_off1 mag1 bit1_stack vss nmos_lvt l=20n nfin=1
Nbit1_nand_b bit1_stack integ vss vss nmos_lvt l=20n nfin=1
Nbit1_nand_c return_off1 mag1 vdd vdd pmos_lvt l=20n nfin=1
Nbit1_nand_d return_off1 integ vdd vdd pmos_lvt l=20n nfin=1
Nbit1_source cell1 unit vss vss nmos_lvt l=20n nfin=2
Nbit1_switch steer mag1 cell1 vss nmos_slvt l=20n nfin=1
Nbit1_return_p return1p return vdd vdd pmos_lvt l=20n nfin=2
Nbit1_switch_p outp return_off1 return1p vdd pmos_slvt l=20n nfin=1
Nbit1_return_n return1n return vdd vdd pmos_lvt l=20n nfin=2
Nbit1_switch_n outn return_off1 return1n vdd pmos_slvt l=20n nfin=1
Nbit2_nand_a return_off2 mag2 bit2_stack vss nmos_lvt l=20n nfin=1
Nbit2_nand_b bit2_stack integ vss vss nmos_lvt l=20n nfin=1
Nbit2_nand_c return_off2 mag2 vdd vdd pmos_lvt l=20n nfin=1
Nbit2_nand_d return_off2 integ vdd vdd pmos_lvt l=20n nfin=1
Nbit2_source cell2 unit vss vss nmos_lvt l=20n nfin=4
Nbit2_switch steer mag2 cell2 vss nmos_slvt l=20n nfin=1
Nbit2_return_p return2p return vdd vdd pmos_lvt l=20n nfin=4
Nbit2_switch_p outp return_off2 return2p vdd pmos_slvt l=20n nfin=1
Nbit2_return_n return2n return vdd vdd pmos_lvt l=20n nfin=4
Nbit2_switch_n outn return_off2 return2n vdd pmos_slvt l=20n nfin=1
Nbit3_nand_a return_off3 mag3 bit3_stack vss nmos_lvt l=20n nfin=1
Nbit3_nand_b bit3_stack integ vss vss nmos_lvt l=20n nfin=1
Nbit3_nand_c return_off3 mag3 vdd vdd pmos_lvt l=20n nfin=1
Nbit3_nand_d return_off3 integ vdd vdd pmos_lvt l=20n nfin=1
Nbit3_source cell3 unit vss vss nmos_lvt l=20n nfin=8
Nbit3_switch steer mag3 cell3 vss nmos_slvt l=20n nfin=1
Nbit3_return_p return3p return vdd vdd pmos_lvt l=20n nfin=8
Nbit3_switch_p outp return_off3 return3p vdd pmos_slvt l=20n nfin=1
Nbit3_return_n return3n return vdd vdd pmos_lvt l=20n nfin=8
Nbit3_switch_n outn return_off3 return3n vdd pmos_slvt l=20n nfin=1
Nbit4_nand_a return_off4 mag4 bit4_stack vss nmos_lvt l=20n nfin=1
Nbit4_nand_b bit4_stack integ vss vss nmos_lvt l=20n nfin=1
Nbit4_nand_c return_off4 mag4 vdd vdd pmos_lvt l=20n nfin=1
Nbit4_nand_d return_off4 integ vdd vdd pmos_lvt l=20n nfin=1
Nbit4_source cell4 unit vss vss nmos_lvt l=20n nfin=16
Nbit4_switch steer mag4 cell4 vss nmos_slvt l=20n nfin=2
Nbit4_return_p return4p return vdd vdd pmos_lvt l=20n nfin=16
Nbit4_switch_p outp return_off4 return4p vdd pmos_slvt l=20n nfin=2
Nbit4_return_n return4n return vdd vdd pmos_lvt l=20n nfin=16
Nbit4_switch_n outn return_off4 return4n vdd pmos_slvt l=20n nfin=2
Nbit5_nand_a return_off5 mag5 bit5_stack vss nmos_lvt l=20n nfin=1
Nbit5_nand_b bit5_stack integ vss vss nmos_lvt l=20n nfin=1
Nbit5_nand_c return_off5 mag5 vdd vdd pmos_lvt l=20n nfin=1
Nbit5_nand_d return_off5 integ vdd vdd pmos_lvt l=20n nfin=1
Nbit5_source cell5 unit vss vss nmos_lvt l=20n nfin=32
Nbit5_switch steer mag5 cell5 vss nmos_slvt l=20n nfin=4
Nbit5_return_p return5p return vdd vdd pmos_lvt l=20n nfin=32
Nbit5_switch_p outp return_off5 return5p vdd pmos_slvt l=20n nfin=4
Nbit5_return_n return5n return vdd vdd pmos_lvt l=20n nfin=32
Nbit5_switch_n outn return_off5 return5n vdd pmos_slvt l=20n nfin=4
Cw_fold fold vss {0.15f*wire_scale}
Cw_unit unit vss {0.15f*wire_scale}
Cw_return return vss {0.15f*wire_scale}
Cw_sign_on sign_on vss {0.15f*wire_scale}
Cw_sign_stack sign_stack vss {0.15f*wire_scale}
Cw_steer_p steer_p vss {0.15f*wire_scale}
Cw_signb signb vss {0.15f*wire_scale}
Cw_signb_on signb_on vss {0.15f*wire_scale}
Cw_signb_stack signb_stack vss {0.15f*wire_scale}
Cw_steer_n steer_n vss {0.15f*wire_scale}
Cw_steer steer vss {0.15f*wire_scale}
Cw_steer_dummy steer_dummy vss {0.15f*wire_scale}
Cw_return_off0 return_off0 vss {0.15f*wire_scale}
Cw_bit0_stack bit0_stack vss {0.15f*wire_scale}
Cw_cell0 cell0 vss {0.15f*wire_scale}
Cw_return0p return0p vss {0.15f*wire_scale}
Cw_return0n return0n vss {0.15f*wire_scale}
Cw_return_off1 return_off1 vss {0.15f*wire_scale}
Cw_bit1_stack bit1_stack vss {0.15f*wire_scale}
Cw_cell1 cell1 vss {0.15f*wire_scale}
Cw_return1p return1p vss {0.15f*wire_scale}
Cw_return1n return1n vss {0.15f*wire_scale}
Cw_return_off2 return_off2 vss {0.15f*wire_scale}
Cw_bit2_stack bit2_stack vss {0.15f*wire_scale}
Cw_cell2 cell2 vss {0.15f*wire_scale}
Cw_return2p return2p vss {0.15f*wire_scale}
Cw_return2n return2n vss {0.15f*wire_scale}
Cw_return_off3 return_off3 vss {0.15f*wire_scale}
Cw_bit3_stack bit3_stack vss {0.15f*wire_scale}
Cw_cell3 cell3 vss {0.15f*wire_scale}
Cw_return3p return3p vss {0.15f*wire_scale}
Cw_return3n return3n vss {0.15f*wire_scale}
Cw_return_off4 return_off4 vss {0.15f*wire_scale}
Cw_bit4_stack bit4_stack vss {0.15f*wire_scale}
Cw_cell4 cell4 vss {0.15f*wire_scale}
Cw_return4p return4p vss {0.15f*wire_scale}
Cw_return4n return4n vss {0.15f*wire_scale}
Cw_return_off5 return_off5 vss {0.15f*wire_scale}
Cw_bit5_stack bit5_stack vss {0.15f*wire_scale}
Cw_cell5 cell5 vss {0.15f*wire_scale}
Cw_return5p return5p vss {0.15f*wire_scale}
Cw_return5n return5n vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends threshold_dac
