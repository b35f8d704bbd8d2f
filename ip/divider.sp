* TSPC clock dividers, clk2g = ck/2 and clk500 = clk2g/4
.subckt divider ck clk2g clk500 vdd vss

* input buffer
Np_ckin ck_b ck vdd vdd pmos_lvt l=20n nfin=1 $ small and fixed so ck0 sees the same load as the other phases
Nn_ckin ck_b ck vss vss nmos_lvt l=20n nfin=1
Np_ckbuf ck_int ck_b vdd vdd pmos_lvt l=20n nfin=3
Nn_ckbuf ck_int ck_b vss vss nmos_lvt l=20n nfin=2

* divide by two
* TSPC flops with two-fin devices, the output inverted
Np1_half half_pa half_n vdd vdd pmos_lvt l=20n nfin=2
Np2_half half_x ck_int half_pa vdd pmos_lvt l=20n nfin=2
Nn1_half half_x half_n vss vss nmos_lvt l=20n nfin=1
Np3_half half_y ck_int vdd vdd pmos_lvt l=20n nfin=2
Nn2_half half_y half_x half_ny vss nmos_lvt l=20n nfin=2
Nn3_half half_ny ck_int vss vss nmos_lvt l=20n nfin=2
Np4_half half_n half_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_half half_n ck_int half_nq vss nmos_lvt l=20n nfin=2
Nn5_half half_nq half_y vss vss nmos_lvt l=20n nfin=2
* The resistor gives the loop's floating node a level at the operating point, without
* which ff does not converge. Pulling it high also starts clk2g low, the state in which
* the demux output flops converge. Its time constant is near 100 ns.
Rop_half half_n vdd {100meg*resistor_scale}
Np_clk2g clk2g half_n vdd vdd pmos_lvt l=20n nfin=8 $ demux buffer, two flops, bridge and 2 fF wire
Nn_clk2g clk2g half_n vss vss nmos_lvt l=20n nfin=6

* divide by four, two-flop Johnson counter
* Every one of the four states lies on the count cycle, so no reset is needed.
Np1_qa qa_pa qb_n vdd vdd pmos_lvt l=20n nfin=2
Np2_qa qa_x clk2g qa_pa vdd pmos_lvt l=20n nfin=2
Nn1_qa qa_x qb_n vss vss nmos_lvt l=20n nfin=1
Np3_qa qa_y clk2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_qa qa_y qa_x qa_ny vss nmos_lvt l=20n nfin=2
Nn3_qa qa_ny clk2g vss vss nmos_lvt l=20n nfin=2
Np4_qa qa_n qa_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_qa qa_n clk2g qa_nq vss nmos_lvt l=20n nfin=2
Nn5_qa qa_nq qa_y vss vss nmos_lvt l=20n nfin=2
Np_qa qa qa_n vdd vdd pmos_lvt l=20n nfin=2
Nn_qa qa qa_n vss vss nmos_lvt l=20n nfin=2
Np1_qb qb_pa qa vdd vdd pmos_lvt l=20n nfin=2
Np2_qb qb_x clk2g qb_pa vdd pmos_lvt l=20n nfin=2
Nn1_qb qb_x qa vss vss nmos_lvt l=20n nfin=1
Np3_qb qb_y clk2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_qb qb_y qb_x qb_ny vss nmos_lvt l=20n nfin=2
Nn3_qb qb_ny clk2g vss vss nmos_lvt l=20n nfin=2
Np4_qb qb_n qb_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_qb qb_n clk2g qb_nq vss nmos_lvt l=20n nfin=2
Nn5_qb qb_nq qb_y vss vss nmos_lvt l=20n nfin=2
Np_clk500 clk500 qa_n vdd vdd pmos_lvt l=20n nfin=4 $ bridge and 2 fF wire
Nn_clk500 clk500 qa_n vss vss nmos_lvt l=20n nfin=3

* wire loads
Cw_ck_b ck_b vss {0.15f*capacitor_scale*wire_scale}
Cw_ck_int ck_int vss {0.15f*capacitor_scale*wire_scale}
Cw_half_n half_n vss {0.15f*capacitor_scale*wire_scale}
Cw_qa_n qa_n vss {0.15f*capacitor_scale*wire_scale}
Cw_qa qa vss {0.15f*capacitor_scale*wire_scale}
Cw_qb_n qb_n vss {0.15f*capacitor_scale*wire_scale}
Cw_half_pa half_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_half_x half_x vss {0.15f*capacitor_scale*wire_scale}
Cw_half_y half_y vss {0.15f*capacitor_scale*wire_scale}
Cw_half_ny half_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_half_nq half_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_qa_pa qa_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_qa_x qa_x vss {0.15f*capacitor_scale*wire_scale}
Cw_qa_y qa_y vss {0.15f*capacitor_scale*wire_scale}
Cw_qa_ny qa_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_qa_nq qa_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_qb_pa qb_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_qb_x qb_x vss {0.15f*capacitor_scale*wire_scale}
Cw_qb_y qb_y vss {0.15f*capacitor_scale*wire_scale}
Cw_qb_ny qb_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_qb_nq qb_nq vss {0.15f*capacitor_scale*wire_scale}
.ends divider
