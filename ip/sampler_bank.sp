* Four data and four edge samplers with their set-reset latches
.subckt sampler_bank inp inn ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0
+ td0_4 td0_3 td0_2 td0_1 td0_0 td1_4 td1_3 td1_2 td1_1 td1_0 td2_4 td2_3 td2_2 td2_1 td2_0 td3_4 td3_3 td3_2 td3_1 td3_0
+ te0_4 te0_3 te0_2 te0_1 te0_0 te1_4 te1_3 te1_2 te1_1 te1_0 te2_4 te2_3 te2_2 te2_1 te2_0 te3_4 te3_3 te3_2 te3_1 te3_0
+ d3 d2 d1 d0 e3 e2 e1 e0 vdd vss

* data samplers
xsa_d0 inp inn ck0 sp_d0 sn_d0 td0_4 td0_3 td0_2 td0_1 td0_0 vdd vss strongarm
xsr_d0 sp_d0 sn_d0 d0 qb_d0 vdd vss sr_latch
xsa_d1 inp inn ck2 sp_d1 sn_d1 td1_4 td1_3 td1_2 td1_1 td1_0 vdd vss strongarm
xsr_d1 sp_d1 sn_d1 d1 qb_d1 vdd vss sr_latch
xsa_d2 inp inn ck4 sp_d2 sn_d2 td2_4 td2_3 td2_2 td2_1 td2_0 vdd vss strongarm
xsr_d2 sp_d2 sn_d2 d2 qb_d2 vdd vss sr_latch
xsa_d3 inp inn ck6 sp_d3 sn_d3 td3_4 td3_3 td3_2 td3_1 td3_0 vdd vss strongarm
xsr_d3 sp_d3 sn_d3 d3 qb_d3 vdd vss sr_latch

* edge samplers
xsa_e0 inp inn ck1 sp_e0 sn_e0 te0_4 te0_3 te0_2 te0_1 te0_0 vdd vss strongarm
xsr_e0 sp_e0 sn_e0 e0 qb_e0 vdd vss sr_latch
xsa_e1 inp inn ck3 sp_e1 sn_e1 te1_4 te1_3 te1_2 te1_1 te1_0 vdd vss strongarm
xsr_e1 sp_e1 sn_e1 e1 qb_e1 vdd vss sr_latch
xsa_e2 inp inn ck5 sp_e2 sn_e2 te2_4 te2_3 te2_2 te2_1 te2_0 vdd vss strongarm
xsr_e2 sp_e2 sn_e2 e2 qb_e2 vdd vss sr_latch
xsa_e3 inp inn ck7 sp_e3 sn_e3 te3_4 te3_3 te3_2 te3_1 te3_0 vdd vss strongarm
xsr_e3 sp_e3 sn_e3 e3 qb_e3 vdd vss sr_latch

* wire loads
Cw_sp_d0 sp_d0 vss {1f*capacitor_scale*wire_scale}
Cw_sn_d0 sn_d0 vss {1f*capacitor_scale*wire_scale}
Cw_qb_d0 qb_d0 vss {0.15f*capacitor_scale*wire_scale}
Cw_sp_d1 sp_d1 vss {1f*capacitor_scale*wire_scale}
Cw_sn_d1 sn_d1 vss {1f*capacitor_scale*wire_scale}
Cw_qb_d1 qb_d1 vss {0.15f*capacitor_scale*wire_scale}
Cw_sp_d2 sp_d2 vss {1f*capacitor_scale*wire_scale}
Cw_sn_d2 sn_d2 vss {1f*capacitor_scale*wire_scale}
Cw_qb_d2 qb_d2 vss {0.15f*capacitor_scale*wire_scale}
Cw_sp_d3 sp_d3 vss {1f*capacitor_scale*wire_scale}
Cw_sn_d3 sn_d3 vss {1f*capacitor_scale*wire_scale}
Cw_qb_d3 qb_d3 vss {0.15f*capacitor_scale*wire_scale}
Cw_sp_e0 sp_e0 vss {1f*capacitor_scale*wire_scale}
Cw_sn_e0 sn_e0 vss {1f*capacitor_scale*wire_scale}
Cw_qb_e0 qb_e0 vss {0.15f*capacitor_scale*wire_scale}
Cw_sp_e1 sp_e1 vss {1f*capacitor_scale*wire_scale}
Cw_sn_e1 sn_e1 vss {1f*capacitor_scale*wire_scale}
Cw_qb_e1 qb_e1 vss {0.15f*capacitor_scale*wire_scale}
Cw_sp_e2 sp_e2 vss {1f*capacitor_scale*wire_scale}
Cw_sn_e2 sn_e2 vss {1f*capacitor_scale*wire_scale}
Cw_qb_e2 qb_e2 vss {0.15f*capacitor_scale*wire_scale}
Cw_sp_e3 sp_e3 vss {1f*capacitor_scale*wire_scale}
Cw_sn_e3 sn_e3 vss {1f*capacitor_scale*wire_scale}
Cw_qb_e3 qb_e3 vss {0.15f*capacitor_scale*wire_scale}
.ends sampler_bank
