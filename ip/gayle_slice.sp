* GAYLE receiver slice
.subckt gayle_slice padp padn iref cal band2 band1 band0 coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ctle3 ctle2 ctle1 ctle0 reach tcode3 tcode2 tcode1 tcode0
+ td0_4 td0_3 td0_2 td0_1 td0_0 td1_4 td1_3 td1_2 td1_1 td1_0 td2_4 td2_3 td2_2 td2_1 td2_0 td3_4 td3_3 td3_2 td3_1 td3_0 te0_4 te0_3 te0_2 te0_1 te0_0 te1_4 te1_3 te1_2 te1_1 te1_0 te2_4 te2_3 te2_2 te2_1 te2_0 te3_4 te3_3 te3_2 te3_1 te3_0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout7 eout6 eout5 eout4 eout3 eout2 eout1 eout0 clk2g clk500 vdd vss

* data path
xterm padp padn tp tn vcm_in cal vdd vss rx_term
xctle1 tp tn c1p c1n ctle3 ctle2 ctle1 ctle0 ictle vdd vss ctle stage=1
xctle2 c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 ictle vdd vss ctle stage=2
xctle3 c2p c2n c3p c3n tcode3 tcode2 tcode1 tcode0 ictle vdd vss ctle stage=3
xgain1 c2p c2n c3p c3n g1p g1n reach igain vdd vss gain_select
xgain2 g1p g1n sp sn igain vdd vss gain_stage
xbias iref ictle igain ibase vcm_in vdd vss bias

* samplers
xsamplers sp sn ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0
+ td0_4 td0_3 td0_2 td0_1 td0_0 td1_4 td1_3 td1_2 td1_1 td1_0 td2_4 td2_3 td2_2 td2_1 td2_0 td3_4 td3_3 td3_2 td3_1 td3_0 te0_4 te0_3 te0_2 te0_1 te0_0 te1_4 te1_3 te1_2 te1_1 te1_0 te2_4 te2_3 te2_2 te2_1 te2_0 te3_4 te3_3 te3_2 te3_1 te3_0
+ d3 d2 d1 d0 e3 e2 e1 e0 vdd vss sampler_bank

* clocking
xring band2 band1 band0 coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ibase ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdd vss ring
xdivider ck0 clk2g clk500 vdd vss divider
xdemux d3 d2 d1 d0 e3 e2 e1 e0 ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 clk2g
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout7 eout6 eout5 eout4 eout3 eout2 eout1 eout0 vdd vss demux12

* divider load dummies
* ck0 also drives the divider's input inverter, so every other phase drives a copy of it
* with the same next stage, and all eight phases carry the same load.
Ndp1 dummy_b1 ck1 vdd vdd pmos_lvt l=20n nfin=1
Ndn1 dummy_b1 ck1 vss vss nmos_lvt l=20n nfin=1
Ndbp1 dummy_i1 dummy_b1 vdd vdd pmos_lvt l=20n nfin=3
Ndbn1 dummy_i1 dummy_b1 vss vss nmos_lvt l=20n nfin=2
Ndp2 dummy_b2 ck2 vdd vdd pmos_lvt l=20n nfin=1
Ndn2 dummy_b2 ck2 vss vss nmos_lvt l=20n nfin=1
Ndbp2 dummy_i2 dummy_b2 vdd vdd pmos_lvt l=20n nfin=3
Ndbn2 dummy_i2 dummy_b2 vss vss nmos_lvt l=20n nfin=2
Ndp3 dummy_b3 ck3 vdd vdd pmos_lvt l=20n nfin=1
Ndn3 dummy_b3 ck3 vss vss nmos_lvt l=20n nfin=1
Ndbp3 dummy_i3 dummy_b3 vdd vdd pmos_lvt l=20n nfin=3
Ndbn3 dummy_i3 dummy_b3 vss vss nmos_lvt l=20n nfin=2
Ndp4 dummy_b4 ck4 vdd vdd pmos_lvt l=20n nfin=1
Ndn4 dummy_b4 ck4 vss vss nmos_lvt l=20n nfin=1
Ndbp4 dummy_i4 dummy_b4 vdd vdd pmos_lvt l=20n nfin=3
Ndbn4 dummy_i4 dummy_b4 vss vss nmos_lvt l=20n nfin=2
Ndp5 dummy_b5 ck5 vdd vdd pmos_lvt l=20n nfin=1
Ndn5 dummy_b5 ck5 vss vss nmos_lvt l=20n nfin=1
Ndbp5 dummy_i5 dummy_b5 vdd vdd pmos_lvt l=20n nfin=3
Ndbn5 dummy_i5 dummy_b5 vss vss nmos_lvt l=20n nfin=2
Ndp6 dummy_b6 ck6 vdd vdd pmos_lvt l=20n nfin=1
Ndn6 dummy_b6 ck6 vss vss nmos_lvt l=20n nfin=1
Ndbp6 dummy_i6 dummy_b6 vdd vdd pmos_lvt l=20n nfin=3
Ndbn6 dummy_i6 dummy_b6 vss vss nmos_lvt l=20n nfin=2
Ndp7 dummy_b7 ck7 vdd vdd pmos_lvt l=20n nfin=1
Ndn7 dummy_b7 ck7 vss vss nmos_lvt l=20n nfin=1
Ndbp7 dummy_i7 dummy_b7 vdd vdd pmos_lvt l=20n nfin=3
Ndbn7 dummy_i7 dummy_b7 vss vss nmos_lvt l=20n nfin=2

* wire loads between blocks
Cw_tp tp vss {1f*capacitor_scale*wire_scale}
Cw_tn tn vss {1f*capacitor_scale*wire_scale}
Cw_c1p c1p vss {1f*capacitor_scale*wire_scale}
Cw_c1n c1n vss {1f*capacitor_scale*wire_scale}
Cw_c2p c2p vss {1f*capacitor_scale*wire_scale}
Cw_c2n c2n vss {1f*capacitor_scale*wire_scale}
Cw_c3p c3p vss {1f*capacitor_scale*wire_scale}
Cw_c3n c3n vss {1f*capacitor_scale*wire_scale}
Cw_g1p g1p vss {1f*capacitor_scale*wire_scale}
Cw_g1n g1n vss {1f*capacitor_scale*wire_scale}
Cw_ictle ictle vss {1f*capacitor_scale*wire_scale}
Cw_igain igain vss {1f*capacitor_scale*wire_scale}
Cw_ibase ibase vss {1f*capacitor_scale*wire_scale}
Cw_vcm_in vcm_in vss {1f*capacitor_scale*wire_scale}
* sampler input bus
Cw_sp sp vss {4f*capacitor_scale*wire_scale}
Cw_sn sn vss {4f*capacitor_scale*wire_scale}
* clock phases
Cw_ck0 ck0 vss {3f*capacitor_scale*wire_scale}
Cw_ck1 ck1 vss {3f*capacitor_scale*wire_scale}
Cw_ck2 ck2 vss {3f*capacitor_scale*wire_scale}
Cw_ck3 ck3 vss {3f*capacitor_scale*wire_scale}
Cw_ck4 ck4 vss {3f*capacitor_scale*wire_scale}
Cw_ck5 ck5 vss {3f*capacitor_scale*wire_scale}
Cw_ck6 ck6 vss {3f*capacitor_scale*wire_scale}
Cw_ck7 ck7 vss {3f*capacitor_scale*wire_scale}
* demux and divider clocks
Cw_clk2g clk2g vss {2f*capacitor_scale*wire_scale}
Cw_clk500 clk500 vss {2f*capacitor_scale*wire_scale}
* decisions
Cw_d0 d0 vss {1f*capacitor_scale*wire_scale}
Cw_d1 d1 vss {1f*capacitor_scale*wire_scale}
Cw_d2 d2 vss {1f*capacitor_scale*wire_scale}
Cw_d3 d3 vss {1f*capacitor_scale*wire_scale}
Cw_e0 e0 vss {1f*capacitor_scale*wire_scale}
Cw_e1 e1 vss {1f*capacitor_scale*wire_scale}
Cw_e2 e2 vss {1f*capacitor_scale*wire_scale}
Cw_e3 e3 vss {1f*capacitor_scale*wire_scale}
* dummy nets
Cw_dummy_b1 dummy_b1 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_b2 dummy_b2 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_b3 dummy_b3 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_b4 dummy_b4 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_b5 dummy_b5 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_b6 dummy_b6 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_b7 dummy_b7 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_i1 dummy_i1 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_i2 dummy_i2 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_i3 dummy_i3 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_i4 dummy_i4 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_i5 dummy_i5 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_i6 dummy_i6 vss {0.15f*capacitor_scale*wire_scale}
Cw_dummy_i7 dummy_i7 vss {0.15f*capacitor_scale*wire_scale}
.ends gayle_slice
