* GAYLE receiver slice
.subckt gayle_slice padp padn iref cal band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ ctle3 ctle2 ctle1 ctle0
+ td0_4 td0_3 td0_2 td0_1 td0_0 td1_4 td1_3 td1_2 td1_1 td1_0 td2_4 td2_3 td2_2 td2_1 td2_0 td3_4 td3_3 td3_2 td3_1 td3_0 te0_4 te0_3 te0_2 te0_1 te0_0 te1_4 te1_3 te1_2 te1_1 te1_0 te2_4 te2_3 te2_2 te2_1 te2_0 te3_4 te3_3 te3_2 te3_1 te3_0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout7 eout6 eout5 eout4 eout3 eout2 eout1 eout0 clk2g clk500 vdd vss

* data path
xterm padp padn tp tn vcm_in cal vdd vss rx_term
xctle1 tp tn c1p c1n ctle3 ctle2 ctle1 ctle0 ictle vdd vss ctle stage=1
xctle2 c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 ictle vdd vss ctle stage=2
xgain1 c2p c2n g1p g1n igain vdd vss gain_stage
xgain2 g1p g1n sp sn igain vdd vss gain_stage
xbias iref ictle igain ibase vcm_in vdd vss bias

* samplers
xsamplers sp sn ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0
+ td0_4 td0_3 td0_2 td0_1 td0_0 td1_4 td1_3 td1_2 td1_1 td1_0 td2_4 td2_3 td2_2 td2_1 td2_0 td3_4 td3_3 td3_2 td3_1 td3_0 te0_4 te0_3 te0_2 te0_1 te0_0 te1_4 te1_3 te1_2 te1_1 te1_0 te2_4 te2_3 te2_2 te2_1 te2_0 te3_4 te3_3 te3_2 te3_1 te3_0
+ d3 d2 d1 d0 e3 e2 e1 e0 vdd vss sampler_bank

* clocking
xring band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibase ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdd vss ring
xdivider ck0 clk2g clk500 vdd vss divider
xdemux d3 d2 d1 d0 e3 e2 e1 e0 ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 clk2g
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout7 eout6 eout5 eout4 eout3 eout2 eout1 eout0 vdd vss demux12

* wire loads between blocks
Cw_tp tp vss {1f*capacitor_scale*wire_scale}
Cw_tn tn vss {1f*capacitor_scale*wire_scale}
Cw_c1p c1p vss {1f*capacitor_scale*wire_scale}
Cw_c1n c1n vss {1f*capacitor_scale*wire_scale}
Cw_c2p c2p vss {1f*capacitor_scale*wire_scale}
Cw_c2n c2n vss {1f*capacitor_scale*wire_scale}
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
.ends gayle_slice
