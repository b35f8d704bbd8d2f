* Quarter-rate decisions to 16 bits at 2 GHz
.subckt demux12 d3 d2 d1 d0 e3 e2 e1 e0 ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 clk2g
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout7 eout6 eout5 eout4 eout3 eout2 eout1 eout0 vdd vss

* Every flop is a TSPC flop with an inverted output (suffix _n). Two-fin devices
* close the 31 ps merge paths (ck3 to ck4, ck7 to ck0) at ss.

* phase buffers
* Every phase sees the same first inverter, so the ring outputs stay equally loaded.
Np_ckin0 ckb0 ck0 vdd vdd pmos_lvt l=20n nfin=1
Nn_ckin0 ckb0 ck0 vss vss nmos_lvt l=20n nfin=1
Np_ckbuf0 c0 ckb0 vdd vdd pmos_lvt l=20n nfin=4 $ 5 flops
Nn_ckbuf0 c0 ckb0 vss vss nmos_lvt l=20n nfin=3
Np_ckin1 ckb1 ck1 vdd vdd pmos_lvt l=20n nfin=1
Nn_ckin1 ckb1 ck1 vss vss nmos_lvt l=20n nfin=1
Np_ckbuf1 c1 ckb1 vdd vdd pmos_lvt l=20n nfin=2
Nn_ckbuf1 c1 ckb1 vss vss nmos_lvt l=20n nfin=2
Np_ckin2 ckb2 ck2 vdd vdd pmos_lvt l=20n nfin=1
Nn_ckin2 ckb2 ck2 vss vss nmos_lvt l=20n nfin=1
Np_ckbuf2 c2 ckb2 vdd vdd pmos_lvt l=20n nfin=2
Nn_ckbuf2 c2 ckb2 vss vss nmos_lvt l=20n nfin=2
Np_ckin3 ckb3 ck3 vdd vdd pmos_lvt l=20n nfin=1
Nn_ckin3 ckb3 ck3 vss vss nmos_lvt l=20n nfin=1
Np_ckbuf3 c3 ckb3 vdd vdd pmos_lvt l=20n nfin=2
Nn_ckbuf3 c3 ckb3 vss vss nmos_lvt l=20n nfin=2
Np_ckin4 ckb4 ck4 vdd vdd pmos_lvt l=20n nfin=1
Nn_ckin4 ckb4 ck4 vss vss nmos_lvt l=20n nfin=1
Np_ckbuf4 c4 ckb4 vdd vdd pmos_lvt l=20n nfin=8 $ 16 flops
Nn_ckbuf4 c4 ckb4 vss vss nmos_lvt l=20n nfin=6
Np_ckin5 ckb5 ck5 vdd vdd pmos_lvt l=20n nfin=1
Nn_ckin5 ckb5 ck5 vss vss nmos_lvt l=20n nfin=1
Np_ckbuf5 c5 ckb5 vdd vdd pmos_lvt l=20n nfin=2
Nn_ckbuf5 c5 ckb5 vss vss nmos_lvt l=20n nfin=2
Np_ckin6 ckb6 ck6 vdd vdd pmos_lvt l=20n nfin=1
Nn_ckin6 ckb6 ck6 vss vss nmos_lvt l=20n nfin=1
Np_ckbuf6 c6 ckb6 vdd vdd pmos_lvt l=20n nfin=2
Nn_ckbuf6 c6 ckb6 vss vss nmos_lvt l=20n nfin=2
Np_ckin7 ckb7 ck7 vdd vdd pmos_lvt l=20n nfin=1
Nn_ckin7 ckb7 ck7 vss vss nmos_lvt l=20n nfin=1
Np_ckbuf7 c7 ckb7 vdd vdd pmos_lvt l=20n nfin=2
Nn_ckbuf7 c7 ckb7 vss vss nmos_lvt l=20n nfin=2
Np_clk2gin clk2g_b clk2g vdd vdd pmos_lvt l=20n nfin=1
Nn_clk2gin clk2g_b clk2g vss vss nmos_lvt l=20n nfin=1
Np_clk2gbuf c2g clk2g_b vdd vdd pmos_lvt l=20n nfin=8 $ 16 flops
Nn_clk2gbuf c2g clk2g_b vss vss nmos_lvt l=20n nfin=6

* retime five phases after the decision
Np1_rt_d0 rt_d0_pa d0 vdd vdd pmos_lvt l=20n nfin=2
Np2_rt_d0 rt_d0_x c5 rt_d0_pa vdd pmos_lvt l=20n nfin=2
Nn1_rt_d0 rt_d0_x d0 vss vss nmos_lvt l=20n nfin=1
Np3_rt_d0 rt_d0_y c5 vdd vdd pmos_lvt l=20n nfin=2
Nn2_rt_d0 rt_d0_y rt_d0_x rt_d0_ny vss nmos_lvt l=20n nfin=2
Nn3_rt_d0 rt_d0_ny c5 vss vss nmos_lvt l=20n nfin=2
Np4_rt_d0 rt_d0_n rt_d0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_rt_d0 rt_d0_n c5 rt_d0_nq vss nmos_lvt l=20n nfin=2
Nn5_rt_d0 rt_d0_nq rt_d0_y vss vss nmos_lvt l=20n nfin=2
Np1_rt_d1 rt_d1_pa d1 vdd vdd pmos_lvt l=20n nfin=2
Np2_rt_d1 rt_d1_x c7 rt_d1_pa vdd pmos_lvt l=20n nfin=2
Nn1_rt_d1 rt_d1_x d1 vss vss nmos_lvt l=20n nfin=1
Np3_rt_d1 rt_d1_y c7 vdd vdd pmos_lvt l=20n nfin=2
Nn2_rt_d1 rt_d1_y rt_d1_x rt_d1_ny vss nmos_lvt l=20n nfin=2
Nn3_rt_d1 rt_d1_ny c7 vss vss nmos_lvt l=20n nfin=2
Np4_rt_d1 rt_d1_n rt_d1_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_rt_d1 rt_d1_n c7 rt_d1_nq vss nmos_lvt l=20n nfin=2
Nn5_rt_d1 rt_d1_nq rt_d1_y vss vss nmos_lvt l=20n nfin=2
Np1_rt_d2 rt_d2_pa d2 vdd vdd pmos_lvt l=20n nfin=2
Np2_rt_d2 rt_d2_x c1 rt_d2_pa vdd pmos_lvt l=20n nfin=2
Nn1_rt_d2 rt_d2_x d2 vss vss nmos_lvt l=20n nfin=1
Np3_rt_d2 rt_d2_y c1 vdd vdd pmos_lvt l=20n nfin=2
Nn2_rt_d2 rt_d2_y rt_d2_x rt_d2_ny vss nmos_lvt l=20n nfin=2
Nn3_rt_d2 rt_d2_ny c1 vss vss nmos_lvt l=20n nfin=2
Np4_rt_d2 rt_d2_n rt_d2_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_rt_d2 rt_d2_n c1 rt_d2_nq vss nmos_lvt l=20n nfin=2
Nn5_rt_d2 rt_d2_nq rt_d2_y vss vss nmos_lvt l=20n nfin=2
Np1_rt_d3 rt_d3_pa d3 vdd vdd pmos_lvt l=20n nfin=2
Np2_rt_d3 rt_d3_x c3 rt_d3_pa vdd pmos_lvt l=20n nfin=2
Nn1_rt_d3 rt_d3_x d3 vss vss nmos_lvt l=20n nfin=1
Np3_rt_d3 rt_d3_y c3 vdd vdd pmos_lvt l=20n nfin=2
Nn2_rt_d3 rt_d3_y rt_d3_x rt_d3_ny vss nmos_lvt l=20n nfin=2
Nn3_rt_d3 rt_d3_ny c3 vss vss nmos_lvt l=20n nfin=2
Np4_rt_d3 rt_d3_n rt_d3_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_rt_d3 rt_d3_n c3 rt_d3_nq vss nmos_lvt l=20n nfin=2
Nn5_rt_d3 rt_d3_nq rt_d3_y vss vss nmos_lvt l=20n nfin=2
Np1_rt_e0 rt_e0_pa e0 vdd vdd pmos_lvt l=20n nfin=2
Np2_rt_e0 rt_e0_x c6 rt_e0_pa vdd pmos_lvt l=20n nfin=2
Nn1_rt_e0 rt_e0_x e0 vss vss nmos_lvt l=20n nfin=1
Np3_rt_e0 rt_e0_y c6 vdd vdd pmos_lvt l=20n nfin=2
Nn2_rt_e0 rt_e0_y rt_e0_x rt_e0_ny vss nmos_lvt l=20n nfin=2
Nn3_rt_e0 rt_e0_ny c6 vss vss nmos_lvt l=20n nfin=2
Np4_rt_e0 rt_e0_n rt_e0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_rt_e0 rt_e0_n c6 rt_e0_nq vss nmos_lvt l=20n nfin=2
Nn5_rt_e0 rt_e0_nq rt_e0_y vss vss nmos_lvt l=20n nfin=2
Np1_rt_e1 rt_e1_pa e1 vdd vdd pmos_lvt l=20n nfin=2
Np2_rt_e1 rt_e1_x c0 rt_e1_pa vdd pmos_lvt l=20n nfin=2
Nn1_rt_e1 rt_e1_x e1 vss vss nmos_lvt l=20n nfin=1
Np3_rt_e1 rt_e1_y c0 vdd vdd pmos_lvt l=20n nfin=2
Nn2_rt_e1 rt_e1_y rt_e1_x rt_e1_ny vss nmos_lvt l=20n nfin=2
Nn3_rt_e1 rt_e1_ny c0 vss vss nmos_lvt l=20n nfin=2
Np4_rt_e1 rt_e1_n rt_e1_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_rt_e1 rt_e1_n c0 rt_e1_nq vss nmos_lvt l=20n nfin=2
Nn5_rt_e1 rt_e1_nq rt_e1_y vss vss nmos_lvt l=20n nfin=2
Np1_rt_e2 rt_e2_pa e2 vdd vdd pmos_lvt l=20n nfin=2
Np2_rt_e2 rt_e2_x c2 rt_e2_pa vdd pmos_lvt l=20n nfin=2
Nn1_rt_e2 rt_e2_x e2 vss vss nmos_lvt l=20n nfin=1
Np3_rt_e2 rt_e2_y c2 vdd vdd pmos_lvt l=20n nfin=2
Nn2_rt_e2 rt_e2_y rt_e2_x rt_e2_ny vss nmos_lvt l=20n nfin=2
Nn3_rt_e2 rt_e2_ny c2 vss vss nmos_lvt l=20n nfin=2
Np4_rt_e2 rt_e2_n rt_e2_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_rt_e2 rt_e2_n c2 rt_e2_nq vss nmos_lvt l=20n nfin=2
Nn5_rt_e2 rt_e2_nq rt_e2_y vss vss nmos_lvt l=20n nfin=2
Np1_rt_e3 rt_e3_pa e3 vdd vdd pmos_lvt l=20n nfin=2
Np2_rt_e3 rt_e3_x c4 rt_e3_pa vdd pmos_lvt l=20n nfin=2
Nn1_rt_e3 rt_e3_x e3 vss vss nmos_lvt l=20n nfin=1
Np3_rt_e3 rt_e3_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_rt_e3 rt_e3_y rt_e3_x rt_e3_ny vss nmos_lvt l=20n nfin=2
Nn3_rt_e3 rt_e3_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_rt_e3 rt_e3_n rt_e3_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_rt_e3 rt_e3_n c4 rt_e3_nq vss nmos_lvt l=20n nfin=2
Nn5_rt_e3 rt_e3_nq rt_e3_y vss vss nmos_lvt l=20n nfin=2

* merge ck0 to ck3 onto ck4
Np1_mg_d2 mg_d2_pa rt_d2_n vdd vdd pmos_lvt l=20n nfin=2
Np2_mg_d2 mg_d2_x c4 mg_d2_pa vdd pmos_lvt l=20n nfin=2
Nn1_mg_d2 mg_d2_x rt_d2_n vss vss nmos_lvt l=20n nfin=1
Np3_mg_d2 mg_d2_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_mg_d2 mg_d2_y mg_d2_x mg_d2_ny vss nmos_lvt l=20n nfin=2
Nn3_mg_d2 mg_d2_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_mg_d2 cur_d2 mg_d2_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_mg_d2 cur_d2 c4 mg_d2_nq vss nmos_lvt l=20n nfin=2
Nn5_mg_d2 mg_d2_nq mg_d2_y vss vss nmos_lvt l=20n nfin=2
Np1_mg_d3 mg_d3_pa rt_d3_n vdd vdd pmos_lvt l=20n nfin=2
Np2_mg_d3 mg_d3_x c4 mg_d3_pa vdd pmos_lvt l=20n nfin=2
Nn1_mg_d3 mg_d3_x rt_d3_n vss vss nmos_lvt l=20n nfin=1
Np3_mg_d3 mg_d3_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_mg_d3 mg_d3_y mg_d3_x mg_d3_ny vss nmos_lvt l=20n nfin=2
Nn3_mg_d3 mg_d3_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_mg_d3 cur_d3 mg_d3_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_mg_d3 cur_d3 c4 mg_d3_nq vss nmos_lvt l=20n nfin=2
Nn5_mg_d3 mg_d3_nq mg_d3_y vss vss nmos_lvt l=20n nfin=2
Np1_mg_e1 mg_e1_pa rt_e1_n vdd vdd pmos_lvt l=20n nfin=2
Np2_mg_e1 mg_e1_x c4 mg_e1_pa vdd pmos_lvt l=20n nfin=2
Nn1_mg_e1 mg_e1_x rt_e1_n vss vss nmos_lvt l=20n nfin=1
Np3_mg_e1 mg_e1_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_mg_e1 mg_e1_y mg_e1_x mg_e1_ny vss nmos_lvt l=20n nfin=2
Nn3_mg_e1 mg_e1_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_mg_e1 cur_e1 mg_e1_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_mg_e1 cur_e1 c4 mg_e1_nq vss nmos_lvt l=20n nfin=2
Nn5_mg_e1 mg_e1_nq mg_e1_y vss vss nmos_lvt l=20n nfin=2
Np1_mg_e2 mg_e2_pa rt_e2_n vdd vdd pmos_lvt l=20n nfin=2
Np2_mg_e2 mg_e2_x c4 mg_e2_pa vdd pmos_lvt l=20n nfin=2
Nn1_mg_e2 mg_e2_x rt_e2_n vss vss nmos_lvt l=20n nfin=1
Np3_mg_e2 mg_e2_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_mg_e2 mg_e2_y mg_e2_x mg_e2_ny vss nmos_lvt l=20n nfin=2
Nn3_mg_e2 mg_e2_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_mg_e2 cur_e2 mg_e2_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_mg_e2 cur_e2 c4 mg_e2_nq vss nmos_lvt l=20n nfin=2
Nn5_mg_e2 mg_e2_nq mg_e2_y vss vss nmos_lvt l=20n nfin=2

* merge ck4 to ck7 onto ck0
Np1_mg_d0 mg_d0_pa rt_d0_n vdd vdd pmos_lvt l=20n nfin=2
Np2_mg_d0 mg_d0_x c0 mg_d0_pa vdd pmos_lvt l=20n nfin=2
Nn1_mg_d0 mg_d0_x rt_d0_n vss vss nmos_lvt l=20n nfin=1
Np3_mg_d0 mg_d0_y c0 vdd vdd pmos_lvt l=20n nfin=2
Nn2_mg_d0 mg_d0_y mg_d0_x mg_d0_ny vss nmos_lvt l=20n nfin=2
Nn3_mg_d0 mg_d0_ny c0 vss vss nmos_lvt l=20n nfin=2
Np4_mg_d0 mg_d0_p mg_d0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_mg_d0 mg_d0_p c0 mg_d0_nq vss nmos_lvt l=20n nfin=2
Nn5_mg_d0 mg_d0_nq mg_d0_y vss vss nmos_lvt l=20n nfin=2
Np1_mg_d1 mg_d1_pa rt_d1_n vdd vdd pmos_lvt l=20n nfin=2
Np2_mg_d1 mg_d1_x c0 mg_d1_pa vdd pmos_lvt l=20n nfin=2
Nn1_mg_d1 mg_d1_x rt_d1_n vss vss nmos_lvt l=20n nfin=1
Np3_mg_d1 mg_d1_y c0 vdd vdd pmos_lvt l=20n nfin=2
Nn2_mg_d1 mg_d1_y mg_d1_x mg_d1_ny vss nmos_lvt l=20n nfin=2
Nn3_mg_d1 mg_d1_ny c0 vss vss nmos_lvt l=20n nfin=2
Np4_mg_d1 mg_d1_p mg_d1_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_mg_d1 mg_d1_p c0 mg_d1_nq vss nmos_lvt l=20n nfin=2
Nn5_mg_d1 mg_d1_nq mg_d1_y vss vss nmos_lvt l=20n nfin=2
Np1_mg_e0 mg_e0_pa rt_e0_n vdd vdd pmos_lvt l=20n nfin=2
Np2_mg_e0 mg_e0_x c0 mg_e0_pa vdd pmos_lvt l=20n nfin=2
Nn1_mg_e0 mg_e0_x rt_e0_n vss vss nmos_lvt l=20n nfin=1
Np3_mg_e0 mg_e0_y c0 vdd vdd pmos_lvt l=20n nfin=2
Nn2_mg_e0 mg_e0_y mg_e0_x mg_e0_ny vss nmos_lvt l=20n nfin=2
Nn3_mg_e0 mg_e0_ny c0 vss vss nmos_lvt l=20n nfin=2
Np4_mg_e0 mg_e0_p mg_e0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_mg_e0 mg_e0_p c0 mg_e0_nq vss nmos_lvt l=20n nfin=2
Nn5_mg_e0 mg_e0_nq mg_e0_y vss vss nmos_lvt l=20n nfin=2
Np1_mg_e3 mg_e3_pa rt_e3_n vdd vdd pmos_lvt l=20n nfin=2
Np2_mg_e3 mg_e3_x c0 mg_e3_pa vdd pmos_lvt l=20n nfin=2
Nn1_mg_e3 mg_e3_x rt_e3_n vss vss nmos_lvt l=20n nfin=1
Np3_mg_e3 mg_e3_y c0 vdd vdd pmos_lvt l=20n nfin=2
Nn2_mg_e3 mg_e3_y mg_e3_x mg_e3_ny vss nmos_lvt l=20n nfin=2
Nn3_mg_e3 mg_e3_ny c0 vss vss nmos_lvt l=20n nfin=2
Np4_mg_e3 mg_e3_p mg_e3_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_mg_e3 mg_e3_p c0 mg_e3_nq vss nmos_lvt l=20n nfin=2
Nn5_mg_e3 mg_e3_nq mg_e3_y vss vss nmos_lvt l=20n nfin=2
* clk2g rises one divider delay after ck0, so the ck0 group moves to ck4 before the split.
Np1_al_d0 al_d0_pa mg_d0_p vdd vdd pmos_lvt l=20n nfin=2
Np2_al_d0 al_d0_x c4 al_d0_pa vdd pmos_lvt l=20n nfin=2
Nn1_al_d0 al_d0_x mg_d0_p vss vss nmos_lvt l=20n nfin=1
Np3_al_d0 al_d0_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_al_d0 al_d0_y al_d0_x al_d0_ny vss nmos_lvt l=20n nfin=2
Nn3_al_d0 al_d0_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_al_d0 al_d0_n al_d0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_al_d0 al_d0_n c4 al_d0_nq vss nmos_lvt l=20n nfin=2
Nn5_al_d0 al_d0_nq al_d0_y vss vss nmos_lvt l=20n nfin=2
Np_al_d0 cur_d0 al_d0_n vdd vdd pmos_lvt l=20n nfin=1
Nn_al_d0 cur_d0 al_d0_n vss vss nmos_lvt l=20n nfin=1
Np1_al_d1 al_d1_pa mg_d1_p vdd vdd pmos_lvt l=20n nfin=2
Np2_al_d1 al_d1_x c4 al_d1_pa vdd pmos_lvt l=20n nfin=2
Nn1_al_d1 al_d1_x mg_d1_p vss vss nmos_lvt l=20n nfin=1
Np3_al_d1 al_d1_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_al_d1 al_d1_y al_d1_x al_d1_ny vss nmos_lvt l=20n nfin=2
Nn3_al_d1 al_d1_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_al_d1 al_d1_n al_d1_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_al_d1 al_d1_n c4 al_d1_nq vss nmos_lvt l=20n nfin=2
Nn5_al_d1 al_d1_nq al_d1_y vss vss nmos_lvt l=20n nfin=2
Np_al_d1 cur_d1 al_d1_n vdd vdd pmos_lvt l=20n nfin=1
Nn_al_d1 cur_d1 al_d1_n vss vss nmos_lvt l=20n nfin=1
Np1_al_e0 al_e0_pa mg_e0_p vdd vdd pmos_lvt l=20n nfin=2
Np2_al_e0 al_e0_x c4 al_e0_pa vdd pmos_lvt l=20n nfin=2
Nn1_al_e0 al_e0_x mg_e0_p vss vss nmos_lvt l=20n nfin=1
Np3_al_e0 al_e0_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_al_e0 al_e0_y al_e0_x al_e0_ny vss nmos_lvt l=20n nfin=2
Nn3_al_e0 al_e0_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_al_e0 al_e0_n al_e0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_al_e0 al_e0_n c4 al_e0_nq vss nmos_lvt l=20n nfin=2
Nn5_al_e0 al_e0_nq al_e0_y vss vss nmos_lvt l=20n nfin=2
Np_al_e0 cur_e0 al_e0_n vdd vdd pmos_lvt l=20n nfin=1
Nn_al_e0 cur_e0 al_e0_n vss vss nmos_lvt l=20n nfin=1
Np1_al_e3 al_e3_pa mg_e3_p vdd vdd pmos_lvt l=20n nfin=2
Np2_al_e3 al_e3_x c4 al_e3_pa vdd pmos_lvt l=20n nfin=2
Nn1_al_e3 al_e3_x mg_e3_p vss vss nmos_lvt l=20n nfin=1
Np3_al_e3 al_e3_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_al_e3 al_e3_y al_e3_x al_e3_ny vss nmos_lvt l=20n nfin=2
Nn3_al_e3 al_e3_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_al_e3 al_e3_n al_e3_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_al_e3 al_e3_n c4 al_e3_nq vss nmos_lvt l=20n nfin=2
Nn5_al_e3 al_e3_nq al_e3_y vss vss nmos_lvt l=20n nfin=2
Np_al_e3 cur_e3 al_e3_n vdd vdd pmos_lvt l=20n nfin=1
Nn_al_e3 cur_e3 al_e3_n vss vss nmos_lvt l=20n nfin=1

* previous cycle
Np1_hd_d0 hd_d0_pa al_d0_n vdd vdd pmos_lvt l=20n nfin=2
Np2_hd_d0 hd_d0_x c4 hd_d0_pa vdd pmos_lvt l=20n nfin=2
Nn1_hd_d0 hd_d0_x al_d0_n vss vss nmos_lvt l=20n nfin=1
Np3_hd_d0 hd_d0_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_hd_d0 hd_d0_y hd_d0_x hd_d0_ny vss nmos_lvt l=20n nfin=2
Nn3_hd_d0 hd_d0_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_hd_d0 prev_d0 hd_d0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_hd_d0 prev_d0 c4 hd_d0_nq vss nmos_lvt l=20n nfin=2
Nn5_hd_d0 hd_d0_nq hd_d0_y vss vss nmos_lvt l=20n nfin=2
Np1_hd_d1 hd_d1_pa al_d1_n vdd vdd pmos_lvt l=20n nfin=2
Np2_hd_d1 hd_d1_x c4 hd_d1_pa vdd pmos_lvt l=20n nfin=2
Nn1_hd_d1 hd_d1_x al_d1_n vss vss nmos_lvt l=20n nfin=1
Np3_hd_d1 hd_d1_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_hd_d1 hd_d1_y hd_d1_x hd_d1_ny vss nmos_lvt l=20n nfin=2
Nn3_hd_d1 hd_d1_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_hd_d1 prev_d1 hd_d1_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_hd_d1 prev_d1 c4 hd_d1_nq vss nmos_lvt l=20n nfin=2
Nn5_hd_d1 hd_d1_nq hd_d1_y vss vss nmos_lvt l=20n nfin=2
Np1_hd_e0 hd_e0_pa al_e0_n vdd vdd pmos_lvt l=20n nfin=2
Np2_hd_e0 hd_e0_x c4 hd_e0_pa vdd pmos_lvt l=20n nfin=2
Nn1_hd_e0 hd_e0_x al_e0_n vss vss nmos_lvt l=20n nfin=1
Np3_hd_e0 hd_e0_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_hd_e0 hd_e0_y hd_e0_x hd_e0_ny vss nmos_lvt l=20n nfin=2
Nn3_hd_e0 hd_e0_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_hd_e0 prev_e0 hd_e0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_hd_e0 prev_e0 c4 hd_e0_nq vss nmos_lvt l=20n nfin=2
Nn5_hd_e0 hd_e0_nq hd_e0_y vss vss nmos_lvt l=20n nfin=2
Np1_hd_d2 hd_d2_pa cur_d2 vdd vdd pmos_lvt l=20n nfin=2
Np2_hd_d2 hd_d2_x c4 hd_d2_pa vdd pmos_lvt l=20n nfin=2
Nn1_hd_d2 hd_d2_x cur_d2 vss vss nmos_lvt l=20n nfin=1
Np3_hd_d2 hd_d2_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_hd_d2 hd_d2_y hd_d2_x hd_d2_ny vss nmos_lvt l=20n nfin=2
Nn3_hd_d2 hd_d2_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_hd_d2 hd_d2_n hd_d2_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_hd_d2 hd_d2_n c4 hd_d2_nq vss nmos_lvt l=20n nfin=2
Nn5_hd_d2 hd_d2_nq hd_d2_y vss vss nmos_lvt l=20n nfin=2
Np_hd_d2 prev_d2 hd_d2_n vdd vdd pmos_lvt l=20n nfin=1
Nn_hd_d2 prev_d2 hd_d2_n vss vss nmos_lvt l=20n nfin=1
Np1_hd_d3 hd_d3_pa cur_d3 vdd vdd pmos_lvt l=20n nfin=2
Np2_hd_d3 hd_d3_x c4 hd_d3_pa vdd pmos_lvt l=20n nfin=2
Nn1_hd_d3 hd_d3_x cur_d3 vss vss nmos_lvt l=20n nfin=1
Np3_hd_d3 hd_d3_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_hd_d3 hd_d3_y hd_d3_x hd_d3_ny vss nmos_lvt l=20n nfin=2
Nn3_hd_d3 hd_d3_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_hd_d3 hd_d3_n hd_d3_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_hd_d3 hd_d3_n c4 hd_d3_nq vss nmos_lvt l=20n nfin=2
Nn5_hd_d3 hd_d3_nq hd_d3_y vss vss nmos_lvt l=20n nfin=2
Np_hd_d3 prev_d3 hd_d3_n vdd vdd pmos_lvt l=20n nfin=1
Nn_hd_d3 prev_d3 hd_d3_n vss vss nmos_lvt l=20n nfin=1
Np1_hd_e1 hd_e1_pa cur_e1 vdd vdd pmos_lvt l=20n nfin=2
Np2_hd_e1 hd_e1_x c4 hd_e1_pa vdd pmos_lvt l=20n nfin=2
Nn1_hd_e1 hd_e1_x cur_e1 vss vss nmos_lvt l=20n nfin=1
Np3_hd_e1 hd_e1_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_hd_e1 hd_e1_y hd_e1_x hd_e1_ny vss nmos_lvt l=20n nfin=2
Nn3_hd_e1 hd_e1_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_hd_e1 hd_e1_n hd_e1_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_hd_e1 hd_e1_n c4 hd_e1_nq vss nmos_lvt l=20n nfin=2
Nn5_hd_e1 hd_e1_nq hd_e1_y vss vss nmos_lvt l=20n nfin=2
Np_hd_e1 prev_e1 hd_e1_n vdd vdd pmos_lvt l=20n nfin=1
Nn_hd_e1 prev_e1 hd_e1_n vss vss nmos_lvt l=20n nfin=1
Np1_hd_e2 hd_e2_pa cur_e2 vdd vdd pmos_lvt l=20n nfin=2
Np2_hd_e2 hd_e2_x c4 hd_e2_pa vdd pmos_lvt l=20n nfin=2
Nn1_hd_e2 hd_e2_x cur_e2 vss vss nmos_lvt l=20n nfin=1
Np3_hd_e2 hd_e2_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nn2_hd_e2 hd_e2_y hd_e2_x hd_e2_ny vss nmos_lvt l=20n nfin=2
Nn3_hd_e2 hd_e2_ny c4 vss vss nmos_lvt l=20n nfin=2
Np4_hd_e2 hd_e2_n hd_e2_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_hd_e2 hd_e2_n c4 hd_e2_nq vss nmos_lvt l=20n nfin=2
Nn5_hd_e2 hd_e2_nq hd_e2_y vss vss nmos_lvt l=20n nfin=2
Np_hd_e2 prev_e2 hd_e2_n vdd vdd pmos_lvt l=20n nfin=1
Nn_hd_e2 prev_e2 hd_e2_n vss vss nmos_lvt l=20n nfin=1
Np_rt_e3 next_e3 rt_e3_n vdd vdd pmos_lvt l=20n nfin=1
Nn_rt_e3 next_e3 rt_e3_n vss vss nmos_lvt l=20n nfin=1

* split 1:2 on clk2g
* clk2g rises one divider delay after a ck0 rise. The words then hold the cycle that
* started three ck0 rises back in dout0..3 and the one two rises back in dout4..7.
Np1_out_dout0 out_dout0_pa prev_d0 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_dout0 out_dout0_x c2g out_dout0_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_dout0 out_dout0_x prev_d0 vss vss nmos_lvt l=20n nfin=1
Np3_out_dout0 out_dout0_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_dout0 out_dout0_y out_dout0_x out_dout0_ny vss nmos_lvt l=20n nfin=2
Nn3_out_dout0 out_dout0_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_dout0 dout0_n out_dout0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_dout0 dout0_n c2g out_dout0_nq vss nmos_lvt l=20n nfin=2
Nn5_out_dout0 out_dout0_nq out_dout0_y vss vss nmos_lvt l=20n nfin=2
Np_out_dout0 dout0 dout0_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_dout0 dout0 dout0_n vss vss nmos_lvt l=20n nfin=2
Np1_out_dout1 out_dout1_pa prev_d1 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_dout1 out_dout1_x c2g out_dout1_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_dout1 out_dout1_x prev_d1 vss vss nmos_lvt l=20n nfin=1
Np3_out_dout1 out_dout1_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_dout1 out_dout1_y out_dout1_x out_dout1_ny vss nmos_lvt l=20n nfin=2
Nn3_out_dout1 out_dout1_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_dout1 dout1_n out_dout1_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_dout1 dout1_n c2g out_dout1_nq vss nmos_lvt l=20n nfin=2
Nn5_out_dout1 out_dout1_nq out_dout1_y vss vss nmos_lvt l=20n nfin=2
Np_out_dout1 dout1 dout1_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_dout1 dout1 dout1_n vss vss nmos_lvt l=20n nfin=2
Np1_out_dout2 out_dout2_pa prev_d2 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_dout2 out_dout2_x c2g out_dout2_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_dout2 out_dout2_x prev_d2 vss vss nmos_lvt l=20n nfin=1
Np3_out_dout2 out_dout2_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_dout2 out_dout2_y out_dout2_x out_dout2_ny vss nmos_lvt l=20n nfin=2
Nn3_out_dout2 out_dout2_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_dout2 dout2_n out_dout2_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_dout2 dout2_n c2g out_dout2_nq vss nmos_lvt l=20n nfin=2
Nn5_out_dout2 out_dout2_nq out_dout2_y vss vss nmos_lvt l=20n nfin=2
Np_out_dout2 dout2 dout2_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_dout2 dout2 dout2_n vss vss nmos_lvt l=20n nfin=2
Np1_out_dout3 out_dout3_pa prev_d3 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_dout3 out_dout3_x c2g out_dout3_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_dout3 out_dout3_x prev_d3 vss vss nmos_lvt l=20n nfin=1
Np3_out_dout3 out_dout3_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_dout3 out_dout3_y out_dout3_x out_dout3_ny vss nmos_lvt l=20n nfin=2
Nn3_out_dout3 out_dout3_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_dout3 dout3_n out_dout3_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_dout3 dout3_n c2g out_dout3_nq vss nmos_lvt l=20n nfin=2
Nn5_out_dout3 out_dout3_nq out_dout3_y vss vss nmos_lvt l=20n nfin=2
Np_out_dout3 dout3 dout3_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_dout3 dout3 dout3_n vss vss nmos_lvt l=20n nfin=2
Np1_out_dout4 out_dout4_pa cur_d0 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_dout4 out_dout4_x c2g out_dout4_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_dout4 out_dout4_x cur_d0 vss vss nmos_lvt l=20n nfin=1
Np3_out_dout4 out_dout4_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_dout4 out_dout4_y out_dout4_x out_dout4_ny vss nmos_lvt l=20n nfin=2
Nn3_out_dout4 out_dout4_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_dout4 dout4_n out_dout4_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_dout4 dout4_n c2g out_dout4_nq vss nmos_lvt l=20n nfin=2
Nn5_out_dout4 out_dout4_nq out_dout4_y vss vss nmos_lvt l=20n nfin=2
Np_out_dout4 dout4 dout4_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_dout4 dout4 dout4_n vss vss nmos_lvt l=20n nfin=2
Np1_out_dout5 out_dout5_pa cur_d1 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_dout5 out_dout5_x c2g out_dout5_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_dout5 out_dout5_x cur_d1 vss vss nmos_lvt l=20n nfin=1
Np3_out_dout5 out_dout5_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_dout5 out_dout5_y out_dout5_x out_dout5_ny vss nmos_lvt l=20n nfin=2
Nn3_out_dout5 out_dout5_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_dout5 dout5_n out_dout5_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_dout5 dout5_n c2g out_dout5_nq vss nmos_lvt l=20n nfin=2
Nn5_out_dout5 out_dout5_nq out_dout5_y vss vss nmos_lvt l=20n nfin=2
Np_out_dout5 dout5 dout5_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_dout5 dout5 dout5_n vss vss nmos_lvt l=20n nfin=2
Np1_out_dout6 out_dout6_pa cur_d2 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_dout6 out_dout6_x c2g out_dout6_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_dout6 out_dout6_x cur_d2 vss vss nmos_lvt l=20n nfin=1
Np3_out_dout6 out_dout6_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_dout6 out_dout6_y out_dout6_x out_dout6_ny vss nmos_lvt l=20n nfin=2
Nn3_out_dout6 out_dout6_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_dout6 dout6_n out_dout6_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_dout6 dout6_n c2g out_dout6_nq vss nmos_lvt l=20n nfin=2
Nn5_out_dout6 out_dout6_nq out_dout6_y vss vss nmos_lvt l=20n nfin=2
Np_out_dout6 dout6 dout6_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_dout6 dout6 dout6_n vss vss nmos_lvt l=20n nfin=2
Np1_out_dout7 out_dout7_pa cur_d3 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_dout7 out_dout7_x c2g out_dout7_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_dout7 out_dout7_x cur_d3 vss vss nmos_lvt l=20n nfin=1
Np3_out_dout7 out_dout7_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_dout7 out_dout7_y out_dout7_x out_dout7_ny vss nmos_lvt l=20n nfin=2
Nn3_out_dout7 out_dout7_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_dout7 dout7_n out_dout7_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_dout7 dout7_n c2g out_dout7_nq vss nmos_lvt l=20n nfin=2
Nn5_out_dout7 out_dout7_nq out_dout7_y vss vss nmos_lvt l=20n nfin=2
Np_out_dout7 dout7 dout7_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_dout7 dout7 dout7_n vss vss nmos_lvt l=20n nfin=2
Np1_out_eout0 out_eout0_pa prev_e0 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_eout0 out_eout0_x c2g out_eout0_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_eout0 out_eout0_x prev_e0 vss vss nmos_lvt l=20n nfin=1
Np3_out_eout0 out_eout0_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_eout0 out_eout0_y out_eout0_x out_eout0_ny vss nmos_lvt l=20n nfin=2
Nn3_out_eout0 out_eout0_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_eout0 eout0_n out_eout0_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_eout0 eout0_n c2g out_eout0_nq vss nmos_lvt l=20n nfin=2
Nn5_out_eout0 out_eout0_nq out_eout0_y vss vss nmos_lvt l=20n nfin=2
Np_out_eout0 eout0 eout0_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_eout0 eout0 eout0_n vss vss nmos_lvt l=20n nfin=2
Np1_out_eout1 out_eout1_pa prev_e1 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_eout1 out_eout1_x c2g out_eout1_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_eout1 out_eout1_x prev_e1 vss vss nmos_lvt l=20n nfin=1
Np3_out_eout1 out_eout1_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_eout1 out_eout1_y out_eout1_x out_eout1_ny vss nmos_lvt l=20n nfin=2
Nn3_out_eout1 out_eout1_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_eout1 eout1_n out_eout1_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_eout1 eout1_n c2g out_eout1_nq vss nmos_lvt l=20n nfin=2
Nn5_out_eout1 out_eout1_nq out_eout1_y vss vss nmos_lvt l=20n nfin=2
Np_out_eout1 eout1 eout1_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_eout1 eout1 eout1_n vss vss nmos_lvt l=20n nfin=2
Np1_out_eout2 out_eout2_pa prev_e2 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_eout2 out_eout2_x c2g out_eout2_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_eout2 out_eout2_x prev_e2 vss vss nmos_lvt l=20n nfin=1
Np3_out_eout2 out_eout2_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_eout2 out_eout2_y out_eout2_x out_eout2_ny vss nmos_lvt l=20n nfin=2
Nn3_out_eout2 out_eout2_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_eout2 eout2_n out_eout2_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_eout2 eout2_n c2g out_eout2_nq vss nmos_lvt l=20n nfin=2
Nn5_out_eout2 out_eout2_nq out_eout2_y vss vss nmos_lvt l=20n nfin=2
Np_out_eout2 eout2 eout2_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_eout2 eout2 eout2_n vss vss nmos_lvt l=20n nfin=2
Np1_out_eout3 out_eout3_pa cur_e3 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_eout3 out_eout3_x c2g out_eout3_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_eout3 out_eout3_x cur_e3 vss vss nmos_lvt l=20n nfin=1
Np3_out_eout3 out_eout3_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_eout3 out_eout3_y out_eout3_x out_eout3_ny vss nmos_lvt l=20n nfin=2
Nn3_out_eout3 out_eout3_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_eout3 eout3_n out_eout3_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_eout3 eout3_n c2g out_eout3_nq vss nmos_lvt l=20n nfin=2
Nn5_out_eout3 out_eout3_nq out_eout3_y vss vss nmos_lvt l=20n nfin=2
Np_out_eout3 eout3 eout3_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_eout3 eout3 eout3_n vss vss nmos_lvt l=20n nfin=2
Np1_out_eout4 out_eout4_pa cur_e0 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_eout4 out_eout4_x c2g out_eout4_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_eout4 out_eout4_x cur_e0 vss vss nmos_lvt l=20n nfin=1
Np3_out_eout4 out_eout4_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_eout4 out_eout4_y out_eout4_x out_eout4_ny vss nmos_lvt l=20n nfin=2
Nn3_out_eout4 out_eout4_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_eout4 eout4_n out_eout4_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_eout4 eout4_n c2g out_eout4_nq vss nmos_lvt l=20n nfin=2
Nn5_out_eout4 out_eout4_nq out_eout4_y vss vss nmos_lvt l=20n nfin=2
Np_out_eout4 eout4 eout4_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_eout4 eout4 eout4_n vss vss nmos_lvt l=20n nfin=2
Np1_out_eout5 out_eout5_pa cur_e1 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_eout5 out_eout5_x c2g out_eout5_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_eout5 out_eout5_x cur_e1 vss vss nmos_lvt l=20n nfin=1
Np3_out_eout5 out_eout5_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_eout5 out_eout5_y out_eout5_x out_eout5_ny vss nmos_lvt l=20n nfin=2
Nn3_out_eout5 out_eout5_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_eout5 eout5_n out_eout5_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_eout5 eout5_n c2g out_eout5_nq vss nmos_lvt l=20n nfin=2
Nn5_out_eout5 out_eout5_nq out_eout5_y vss vss nmos_lvt l=20n nfin=2
Np_out_eout5 eout5 eout5_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_eout5 eout5 eout5_n vss vss nmos_lvt l=20n nfin=2
Np1_out_eout6 out_eout6_pa cur_e2 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_eout6 out_eout6_x c2g out_eout6_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_eout6 out_eout6_x cur_e2 vss vss nmos_lvt l=20n nfin=1
Np3_out_eout6 out_eout6_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_eout6 out_eout6_y out_eout6_x out_eout6_ny vss nmos_lvt l=20n nfin=2
Nn3_out_eout6 out_eout6_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_eout6 eout6_n out_eout6_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_eout6 eout6_n c2g out_eout6_nq vss nmos_lvt l=20n nfin=2
Nn5_out_eout6 out_eout6_nq out_eout6_y vss vss nmos_lvt l=20n nfin=2
Np_out_eout6 eout6 eout6_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_eout6 eout6 eout6_n vss vss nmos_lvt l=20n nfin=2
Np1_out_eout7 out_eout7_pa next_e3 vdd vdd pmos_lvt l=20n nfin=2
Np2_out_eout7 out_eout7_x c2g out_eout7_pa vdd pmos_lvt l=20n nfin=2
Nn1_out_eout7 out_eout7_x next_e3 vss vss nmos_lvt l=20n nfin=1
Np3_out_eout7 out_eout7_y c2g vdd vdd pmos_lvt l=20n nfin=2
Nn2_out_eout7 out_eout7_y out_eout7_x out_eout7_ny vss nmos_lvt l=20n nfin=2
Nn3_out_eout7 out_eout7_ny c2g vss vss nmos_lvt l=20n nfin=2
Np4_out_eout7 eout7_n out_eout7_y vdd vdd pmos_lvt l=20n nfin=2
Nn4_out_eout7 eout7_n c2g out_eout7_nq vss nmos_lvt l=20n nfin=2
Nn5_out_eout7 out_eout7_nq out_eout7_y vss vss nmos_lvt l=20n nfin=2
Np_out_eout7 eout7 eout7_n vdd vdd pmos_lvt l=20n nfin=2
Nn_out_eout7 eout7 eout7_n vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_ckb0 ckb0 vss {0.15f*capacitor_scale*wire_scale}
Cw_c0 c0 vss {0.15f*capacitor_scale*wire_scale}
Cw_ckb1 ckb1 vss {0.15f*capacitor_scale*wire_scale}
Cw_c1 c1 vss {0.15f*capacitor_scale*wire_scale}
Cw_ckb2 ckb2 vss {0.15f*capacitor_scale*wire_scale}
Cw_c2 c2 vss {0.15f*capacitor_scale*wire_scale}
Cw_ckb3 ckb3 vss {0.15f*capacitor_scale*wire_scale}
Cw_c3 c3 vss {0.15f*capacitor_scale*wire_scale}
Cw_ckb4 ckb4 vss {0.15f*capacitor_scale*wire_scale}
Cw_c4 c4 vss {0.15f*capacitor_scale*wire_scale}
Cw_ckb5 ckb5 vss {0.15f*capacitor_scale*wire_scale}
Cw_c5 c5 vss {0.15f*capacitor_scale*wire_scale}
Cw_ckb6 ckb6 vss {0.15f*capacitor_scale*wire_scale}
Cw_c6 c6 vss {0.15f*capacitor_scale*wire_scale}
Cw_ckb7 ckb7 vss {0.15f*capacitor_scale*wire_scale}
Cw_c7 c7 vss {0.15f*capacitor_scale*wire_scale}
Cw_clk2g_b clk2g_b vss {0.15f*capacitor_scale*wire_scale}
Cw_c2g c2g vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d0_n rt_d0_n vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d1_n rt_d1_n vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d2_n rt_d2_n vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d3_n rt_d3_n vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e0_n rt_e0_n vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e1_n rt_e1_n vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e2_n rt_e2_n vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e3_n rt_e3_n vss {0.15f*capacitor_scale*wire_scale}
Cw_cur_d2 cur_d2 vss {0.15f*capacitor_scale*wire_scale}
Cw_cur_d3 cur_d3 vss {0.15f*capacitor_scale*wire_scale}
Cw_cur_e1 cur_e1 vss {0.15f*capacitor_scale*wire_scale}
Cw_cur_e2 cur_e2 vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d0_p mg_d0_p vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d1_p mg_d1_p vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e0_p mg_e0_p vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e3_p mg_e3_p vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d0_n al_d0_n vss {0.15f*capacitor_scale*wire_scale}
Cw_cur_d0 cur_d0 vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d1_n al_d1_n vss {0.15f*capacitor_scale*wire_scale}
Cw_cur_d1 cur_d1 vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e0_n al_e0_n vss {0.15f*capacitor_scale*wire_scale}
Cw_cur_e0 cur_e0 vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e3_n al_e3_n vss {0.15f*capacitor_scale*wire_scale}
Cw_cur_e3 cur_e3 vss {0.15f*capacitor_scale*wire_scale}
Cw_prev_d0 prev_d0 vss {0.15f*capacitor_scale*wire_scale}
Cw_prev_d1 prev_d1 vss {0.15f*capacitor_scale*wire_scale}
Cw_prev_e0 prev_e0 vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d2_n hd_d2_n vss {0.15f*capacitor_scale*wire_scale}
Cw_prev_d2 prev_d2 vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d3_n hd_d3_n vss {0.15f*capacitor_scale*wire_scale}
Cw_prev_d3 prev_d3 vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e1_n hd_e1_n vss {0.15f*capacitor_scale*wire_scale}
Cw_prev_e1 prev_e1 vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e2_n hd_e2_n vss {0.15f*capacitor_scale*wire_scale}
Cw_prev_e2 prev_e2 vss {0.15f*capacitor_scale*wire_scale}
Cw_next_e3 next_e3 vss {0.15f*capacitor_scale*wire_scale}
Cw_dout0_n dout0_n vss {0.15f*capacitor_scale*wire_scale}
Cw_dout1_n dout1_n vss {0.15f*capacitor_scale*wire_scale}
Cw_dout2_n dout2_n vss {0.15f*capacitor_scale*wire_scale}
Cw_dout3_n dout3_n vss {0.15f*capacitor_scale*wire_scale}
Cw_dout4_n dout4_n vss {0.15f*capacitor_scale*wire_scale}
Cw_dout5_n dout5_n vss {0.15f*capacitor_scale*wire_scale}
Cw_dout6_n dout6_n vss {0.15f*capacitor_scale*wire_scale}
Cw_dout7_n dout7_n vss {0.15f*capacitor_scale*wire_scale}
Cw_eout0_n eout0_n vss {0.15f*capacitor_scale*wire_scale}
Cw_eout1_n eout1_n vss {0.15f*capacitor_scale*wire_scale}
Cw_eout2_n eout2_n vss {0.15f*capacitor_scale*wire_scale}
Cw_eout3_n eout3_n vss {0.15f*capacitor_scale*wire_scale}
Cw_eout4_n eout4_n vss {0.15f*capacitor_scale*wire_scale}
Cw_eout5_n eout5_n vss {0.15f*capacitor_scale*wire_scale}
Cw_eout6_n eout6_n vss {0.15f*capacitor_scale*wire_scale}
Cw_eout7_n eout7_n vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d0_pa rt_d0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d0_x rt_d0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d0_y rt_d0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d0_ny rt_d0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d0_nq rt_d0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d1_pa rt_d1_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d1_x rt_d1_x vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d1_y rt_d1_y vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d1_ny rt_d1_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d1_nq rt_d1_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d2_pa rt_d2_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d2_x rt_d2_x vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d2_y rt_d2_y vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d2_ny rt_d2_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d2_nq rt_d2_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d3_pa rt_d3_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d3_x rt_d3_x vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d3_y rt_d3_y vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d3_ny rt_d3_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_d3_nq rt_d3_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e0_pa rt_e0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e0_x rt_e0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e0_y rt_e0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e0_ny rt_e0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e0_nq rt_e0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e1_pa rt_e1_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e1_x rt_e1_x vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e1_y rt_e1_y vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e1_ny rt_e1_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e1_nq rt_e1_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e2_pa rt_e2_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e2_x rt_e2_x vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e2_y rt_e2_y vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e2_ny rt_e2_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e2_nq rt_e2_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e3_pa rt_e3_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e3_x rt_e3_x vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e3_y rt_e3_y vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e3_ny rt_e3_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_rt_e3_nq rt_e3_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d2_pa mg_d2_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d2_x mg_d2_x vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d2_y mg_d2_y vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d2_ny mg_d2_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d2_nq mg_d2_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d3_pa mg_d3_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d3_x mg_d3_x vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d3_y mg_d3_y vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d3_ny mg_d3_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d3_nq mg_d3_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e1_pa mg_e1_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e1_x mg_e1_x vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e1_y mg_e1_y vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e1_ny mg_e1_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e1_nq mg_e1_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e2_pa mg_e2_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e2_x mg_e2_x vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e2_y mg_e2_y vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e2_ny mg_e2_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e2_nq mg_e2_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d0_pa mg_d0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d0_x mg_d0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d0_y mg_d0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d0_ny mg_d0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d0_nq mg_d0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d1_pa mg_d1_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d1_x mg_d1_x vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d1_y mg_d1_y vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d1_ny mg_d1_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_d1_nq mg_d1_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e0_pa mg_e0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e0_x mg_e0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e0_y mg_e0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e0_ny mg_e0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e0_nq mg_e0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e3_pa mg_e3_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e3_x mg_e3_x vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e3_y mg_e3_y vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e3_ny mg_e3_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_mg_e3_nq mg_e3_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d0_pa al_d0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d0_x al_d0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d0_y al_d0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d0_ny al_d0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d0_nq al_d0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d1_pa al_d1_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d1_x al_d1_x vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d1_y al_d1_y vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d1_ny al_d1_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_al_d1_nq al_d1_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e0_pa al_e0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e0_x al_e0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e0_y al_e0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e0_ny al_e0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e0_nq al_e0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e3_pa al_e3_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e3_x al_e3_x vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e3_y al_e3_y vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e3_ny al_e3_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_al_e3_nq al_e3_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d0_pa hd_d0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d0_x hd_d0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d0_y hd_d0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d0_ny hd_d0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d0_nq hd_d0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d1_pa hd_d1_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d1_x hd_d1_x vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d1_y hd_d1_y vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d1_ny hd_d1_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d1_nq hd_d1_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e0_pa hd_e0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e0_x hd_e0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e0_y hd_e0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e0_ny hd_e0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e0_nq hd_e0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d2_pa hd_d2_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d2_x hd_d2_x vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d2_y hd_d2_y vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d2_ny hd_d2_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d2_nq hd_d2_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d3_pa hd_d3_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d3_x hd_d3_x vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d3_y hd_d3_y vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d3_ny hd_d3_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_d3_nq hd_d3_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e1_pa hd_e1_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e1_x hd_e1_x vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e1_y hd_e1_y vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e1_ny hd_e1_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e1_nq hd_e1_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e2_pa hd_e2_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e2_x hd_e2_x vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e2_y hd_e2_y vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e2_ny hd_e2_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_hd_e2_nq hd_e2_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout0_pa out_dout0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout0_x out_dout0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout0_y out_dout0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout0_ny out_dout0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout0_nq out_dout0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout1_pa out_dout1_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout1_x out_dout1_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout1_y out_dout1_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout1_ny out_dout1_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout1_nq out_dout1_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout2_pa out_dout2_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout2_x out_dout2_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout2_y out_dout2_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout2_ny out_dout2_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout2_nq out_dout2_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout3_pa out_dout3_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout3_x out_dout3_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout3_y out_dout3_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout3_ny out_dout3_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout3_nq out_dout3_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout4_pa out_dout4_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout4_x out_dout4_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout4_y out_dout4_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout4_ny out_dout4_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout4_nq out_dout4_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout5_pa out_dout5_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout5_x out_dout5_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout5_y out_dout5_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout5_ny out_dout5_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout5_nq out_dout5_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout6_pa out_dout6_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout6_x out_dout6_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout6_y out_dout6_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout6_ny out_dout6_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout6_nq out_dout6_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout7_pa out_dout7_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout7_x out_dout7_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout7_y out_dout7_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout7_ny out_dout7_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_dout7_nq out_dout7_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout0_pa out_eout0_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout0_x out_eout0_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout0_y out_eout0_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout0_ny out_eout0_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout0_nq out_eout0_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout1_pa out_eout1_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout1_x out_eout1_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout1_y out_eout1_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout1_ny out_eout1_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout1_nq out_eout1_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout2_pa out_eout2_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout2_x out_eout2_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout2_y out_eout2_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout2_ny out_eout2_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout2_nq out_eout2_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout3_pa out_eout3_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout3_x out_eout3_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout3_y out_eout3_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout3_ny out_eout3_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout3_nq out_eout3_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout4_pa out_eout4_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout4_x out_eout4_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout4_y out_eout4_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout4_ny out_eout4_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout4_nq out_eout4_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout5_pa out_eout5_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout5_x out_eout5_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout5_y out_eout5_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout5_ny out_eout5_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout5_nq out_eout5_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout6_pa out_eout6_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout6_x out_eout6_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout6_y out_eout6_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout6_ny out_eout6_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout6_nq out_eout6_nq vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout7_pa out_eout7_pa vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout7_x out_eout7_x vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout7_y out_eout7_y vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout7_ny out_eout7_ny vss {0.15f*capacitor_scale*wire_scale}
Cw_out_eout7_nq out_eout7_nq vss {0.15f*capacitor_scale*wire_scale}
.ends demux12
