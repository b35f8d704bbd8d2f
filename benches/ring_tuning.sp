* GAYLE ring tuning range at bands 0 and 7, DAC codes 0, 512 and 1023
.include $ROOT/ip/ring.sp

Vdd vdd 0 {vdd}
Vzero zero 0 0

* band 0, code 0
Ib0c0 vdd iref_b0c0 20u
xbias_b0c0 iref_b0c0 ictle_b0c0 igain_b0c0 ibase_b0c0 vcm_b0c0 vdd 0 bias
Cw_ibase_b0c0 ibase_b0c0 0 {1f*capacitor_scale*wire_scale}
xring_b0c0 zero zero zero zero zero zero zero zero zero zero zero zero zero ibase_b0c0
+ b0c0_ck7 b0c0_ck6 b0c0_ck5 b0c0_ck4 b0c0_ck3 b0c0_ck2 b0c0_ck1 b0c0_ck0 vdd 0 ring
Cs_b0c0_0 b0c0_ck0 0 {2f*capacitor_scale}
Cf_b0c0_0 b0c0_ck0 0 {3f*capacitor_scale}
Cw_b0c0_0 b0c0_ck0 0 {3f*capacitor_scale*wire_scale}
Cs_b0c0_1 b0c0_ck1 0 {2f*capacitor_scale}
Cf_b0c0_1 b0c0_ck1 0 {3f*capacitor_scale}
Cw_b0c0_1 b0c0_ck1 0 {3f*capacitor_scale*wire_scale}
Cs_b0c0_2 b0c0_ck2 0 {2f*capacitor_scale}
Cf_b0c0_2 b0c0_ck2 0 {3f*capacitor_scale}
Cw_b0c0_2 b0c0_ck2 0 {3f*capacitor_scale*wire_scale}
Cs_b0c0_3 b0c0_ck3 0 {2f*capacitor_scale}
Cf_b0c0_3 b0c0_ck3 0 {3f*capacitor_scale}
Cw_b0c0_3 b0c0_ck3 0 {3f*capacitor_scale*wire_scale}
Cs_b0c0_4 b0c0_ck4 0 {2f*capacitor_scale}
Cf_b0c0_4 b0c0_ck4 0 {3f*capacitor_scale}
Cw_b0c0_4 b0c0_ck4 0 {3f*capacitor_scale*wire_scale}
Cs_b0c0_5 b0c0_ck5 0 {2f*capacitor_scale}
Cf_b0c0_5 b0c0_ck5 0 {3f*capacitor_scale}
Cw_b0c0_5 b0c0_ck5 0 {3f*capacitor_scale*wire_scale}
Cs_b0c0_6 b0c0_ck6 0 {2f*capacitor_scale}
Cf_b0c0_6 b0c0_ck6 0 {3f*capacitor_scale}
Cw_b0c0_6 b0c0_ck6 0 {3f*capacitor_scale*wire_scale}
Cs_b0c0_7 b0c0_ck7 0 {2f*capacitor_scale}
Cf_b0c0_7 b0c0_ck7 0 {3f*capacitor_scale}
Cw_b0c0_7 b0c0_ck7 0 {3f*capacitor_scale*wire_scale}
.ic v(xring_b0c0.ph0)=0 v(xring_b0c0.ph4)={vdd}

* band 0, code 512
Ib0c512 vdd iref_b0c512 20u
xbias_b0c512 iref_b0c512 ictle_b0c512 igain_b0c512 ibase_b0c512 vcm_b0c512 vdd 0 bias
Cw_ibase_b0c512 ibase_b0c512 0 {1f*capacitor_scale*wire_scale}
xring_b0c512 zero zero zero vdd zero zero zero zero zero zero zero zero zero ibase_b0c512
+ b0c512_ck7 b0c512_ck6 b0c512_ck5 b0c512_ck4 b0c512_ck3 b0c512_ck2 b0c512_ck1 b0c512_ck0 vdd 0 ring
Cs_b0c512_0 b0c512_ck0 0 {2f*capacitor_scale}
Cf_b0c512_0 b0c512_ck0 0 {3f*capacitor_scale}
Cw_b0c512_0 b0c512_ck0 0 {3f*capacitor_scale*wire_scale}
Cs_b0c512_1 b0c512_ck1 0 {2f*capacitor_scale}
Cf_b0c512_1 b0c512_ck1 0 {3f*capacitor_scale}
Cw_b0c512_1 b0c512_ck1 0 {3f*capacitor_scale*wire_scale}
Cs_b0c512_2 b0c512_ck2 0 {2f*capacitor_scale}
Cf_b0c512_2 b0c512_ck2 0 {3f*capacitor_scale}
Cw_b0c512_2 b0c512_ck2 0 {3f*capacitor_scale*wire_scale}
Cs_b0c512_3 b0c512_ck3 0 {2f*capacitor_scale}
Cf_b0c512_3 b0c512_ck3 0 {3f*capacitor_scale}
Cw_b0c512_3 b0c512_ck3 0 {3f*capacitor_scale*wire_scale}
Cs_b0c512_4 b0c512_ck4 0 {2f*capacitor_scale}
Cf_b0c512_4 b0c512_ck4 0 {3f*capacitor_scale}
Cw_b0c512_4 b0c512_ck4 0 {3f*capacitor_scale*wire_scale}
Cs_b0c512_5 b0c512_ck5 0 {2f*capacitor_scale}
Cf_b0c512_5 b0c512_ck5 0 {3f*capacitor_scale}
Cw_b0c512_5 b0c512_ck5 0 {3f*capacitor_scale*wire_scale}
Cs_b0c512_6 b0c512_ck6 0 {2f*capacitor_scale}
Cf_b0c512_6 b0c512_ck6 0 {3f*capacitor_scale}
Cw_b0c512_6 b0c512_ck6 0 {3f*capacitor_scale*wire_scale}
Cs_b0c512_7 b0c512_ck7 0 {2f*capacitor_scale}
Cf_b0c512_7 b0c512_ck7 0 {3f*capacitor_scale}
Cw_b0c512_7 b0c512_ck7 0 {3f*capacitor_scale*wire_scale}
.ic v(xring_b0c512.ph0)=0 v(xring_b0c512.ph4)={vdd}

* band 0, code 1023
Ib0c1023 vdd iref_b0c1023 20u
xbias_b0c1023 iref_b0c1023 ictle_b0c1023 igain_b0c1023 ibase_b0c1023 vcm_b0c1023 vdd 0 bias
Cw_ibase_b0c1023 ibase_b0c1023 0 {1f*capacitor_scale*wire_scale}
xring_b0c1023 zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ibase_b0c1023
+ b0c1023_ck7 b0c1023_ck6 b0c1023_ck5 b0c1023_ck4 b0c1023_ck3 b0c1023_ck2 b0c1023_ck1 b0c1023_ck0 vdd 0 ring
Cs_b0c1023_0 b0c1023_ck0 0 {2f*capacitor_scale}
Cf_b0c1023_0 b0c1023_ck0 0 {3f*capacitor_scale}
Cw_b0c1023_0 b0c1023_ck0 0 {3f*capacitor_scale*wire_scale}
Cs_b0c1023_1 b0c1023_ck1 0 {2f*capacitor_scale}
Cf_b0c1023_1 b0c1023_ck1 0 {3f*capacitor_scale}
Cw_b0c1023_1 b0c1023_ck1 0 {3f*capacitor_scale*wire_scale}
Cs_b0c1023_2 b0c1023_ck2 0 {2f*capacitor_scale}
Cf_b0c1023_2 b0c1023_ck2 0 {3f*capacitor_scale}
Cw_b0c1023_2 b0c1023_ck2 0 {3f*capacitor_scale*wire_scale}
Cs_b0c1023_3 b0c1023_ck3 0 {2f*capacitor_scale}
Cf_b0c1023_3 b0c1023_ck3 0 {3f*capacitor_scale}
Cw_b0c1023_3 b0c1023_ck3 0 {3f*capacitor_scale*wire_scale}
Cs_b0c1023_4 b0c1023_ck4 0 {2f*capacitor_scale}
Cf_b0c1023_4 b0c1023_ck4 0 {3f*capacitor_scale}
Cw_b0c1023_4 b0c1023_ck4 0 {3f*capacitor_scale*wire_scale}
Cs_b0c1023_5 b0c1023_ck5 0 {2f*capacitor_scale}
Cf_b0c1023_5 b0c1023_ck5 0 {3f*capacitor_scale}
Cw_b0c1023_5 b0c1023_ck5 0 {3f*capacitor_scale*wire_scale}
Cs_b0c1023_6 b0c1023_ck6 0 {2f*capacitor_scale}
Cf_b0c1023_6 b0c1023_ck6 0 {3f*capacitor_scale}
Cw_b0c1023_6 b0c1023_ck6 0 {3f*capacitor_scale*wire_scale}
Cs_b0c1023_7 b0c1023_ck7 0 {2f*capacitor_scale}
Cf_b0c1023_7 b0c1023_ck7 0 {3f*capacitor_scale}
Cw_b0c1023_7 b0c1023_ck7 0 {3f*capacitor_scale*wire_scale}
.ic v(xring_b0c1023.ph0)=0 v(xring_b0c1023.ph4)={vdd}

* band 7, code 0
Ib7c0 vdd iref_b7c0 20u
xbias_b7c0 iref_b7c0 ictle_b7c0 igain_b7c0 ibase_b7c0 vcm_b7c0 vdd 0 bias
Cw_ibase_b7c0 ibase_b7c0 0 {1f*capacitor_scale*wire_scale}
xring_b7c0 vdd vdd vdd zero zero zero zero zero zero zero zero zero zero ibase_b7c0
+ b7c0_ck7 b7c0_ck6 b7c0_ck5 b7c0_ck4 b7c0_ck3 b7c0_ck2 b7c0_ck1 b7c0_ck0 vdd 0 ring
Cs_b7c0_0 b7c0_ck0 0 {2f*capacitor_scale}
Cf_b7c0_0 b7c0_ck0 0 {3f*capacitor_scale}
Cw_b7c0_0 b7c0_ck0 0 {3f*capacitor_scale*wire_scale}
Cs_b7c0_1 b7c0_ck1 0 {2f*capacitor_scale}
Cf_b7c0_1 b7c0_ck1 0 {3f*capacitor_scale}
Cw_b7c0_1 b7c0_ck1 0 {3f*capacitor_scale*wire_scale}
Cs_b7c0_2 b7c0_ck2 0 {2f*capacitor_scale}
Cf_b7c0_2 b7c0_ck2 0 {3f*capacitor_scale}
Cw_b7c0_2 b7c0_ck2 0 {3f*capacitor_scale*wire_scale}
Cs_b7c0_3 b7c0_ck3 0 {2f*capacitor_scale}
Cf_b7c0_3 b7c0_ck3 0 {3f*capacitor_scale}
Cw_b7c0_3 b7c0_ck3 0 {3f*capacitor_scale*wire_scale}
Cs_b7c0_4 b7c0_ck4 0 {2f*capacitor_scale}
Cf_b7c0_4 b7c0_ck4 0 {3f*capacitor_scale}
Cw_b7c0_4 b7c0_ck4 0 {3f*capacitor_scale*wire_scale}
Cs_b7c0_5 b7c0_ck5 0 {2f*capacitor_scale}
Cf_b7c0_5 b7c0_ck5 0 {3f*capacitor_scale}
Cw_b7c0_5 b7c0_ck5 0 {3f*capacitor_scale*wire_scale}
Cs_b7c0_6 b7c0_ck6 0 {2f*capacitor_scale}
Cf_b7c0_6 b7c0_ck6 0 {3f*capacitor_scale}
Cw_b7c0_6 b7c0_ck6 0 {3f*capacitor_scale*wire_scale}
Cs_b7c0_7 b7c0_ck7 0 {2f*capacitor_scale}
Cf_b7c0_7 b7c0_ck7 0 {3f*capacitor_scale}
Cw_b7c0_7 b7c0_ck7 0 {3f*capacitor_scale*wire_scale}
.ic v(xring_b7c0.ph0)=0 v(xring_b7c0.ph4)={vdd}

* band 7, code 512
Ib7c512 vdd iref_b7c512 20u
xbias_b7c512 iref_b7c512 ictle_b7c512 igain_b7c512 ibase_b7c512 vcm_b7c512 vdd 0 bias
Cw_ibase_b7c512 ibase_b7c512 0 {1f*capacitor_scale*wire_scale}
xring_b7c512 vdd vdd vdd vdd zero zero zero zero zero zero zero zero zero ibase_b7c512
+ b7c512_ck7 b7c512_ck6 b7c512_ck5 b7c512_ck4 b7c512_ck3 b7c512_ck2 b7c512_ck1 b7c512_ck0 vdd 0 ring
Cs_b7c512_0 b7c512_ck0 0 {2f*capacitor_scale}
Cf_b7c512_0 b7c512_ck0 0 {3f*capacitor_scale}
Cw_b7c512_0 b7c512_ck0 0 {3f*capacitor_scale*wire_scale}
Cs_b7c512_1 b7c512_ck1 0 {2f*capacitor_scale}
Cf_b7c512_1 b7c512_ck1 0 {3f*capacitor_scale}
Cw_b7c512_1 b7c512_ck1 0 {3f*capacitor_scale*wire_scale}
Cs_b7c512_2 b7c512_ck2 0 {2f*capacitor_scale}
Cf_b7c512_2 b7c512_ck2 0 {3f*capacitor_scale}
Cw_b7c512_2 b7c512_ck2 0 {3f*capacitor_scale*wire_scale}
Cs_b7c512_3 b7c512_ck3 0 {2f*capacitor_scale}
Cf_b7c512_3 b7c512_ck3 0 {3f*capacitor_scale}
Cw_b7c512_3 b7c512_ck3 0 {3f*capacitor_scale*wire_scale}
Cs_b7c512_4 b7c512_ck4 0 {2f*capacitor_scale}
Cf_b7c512_4 b7c512_ck4 0 {3f*capacitor_scale}
Cw_b7c512_4 b7c512_ck4 0 {3f*capacitor_scale*wire_scale}
Cs_b7c512_5 b7c512_ck5 0 {2f*capacitor_scale}
Cf_b7c512_5 b7c512_ck5 0 {3f*capacitor_scale}
Cw_b7c512_5 b7c512_ck5 0 {3f*capacitor_scale*wire_scale}
Cs_b7c512_6 b7c512_ck6 0 {2f*capacitor_scale}
Cf_b7c512_6 b7c512_ck6 0 {3f*capacitor_scale}
Cw_b7c512_6 b7c512_ck6 0 {3f*capacitor_scale*wire_scale}
Cs_b7c512_7 b7c512_ck7 0 {2f*capacitor_scale}
Cf_b7c512_7 b7c512_ck7 0 {3f*capacitor_scale}
Cw_b7c512_7 b7c512_ck7 0 {3f*capacitor_scale*wire_scale}
.ic v(xring_b7c512.ph0)=0 v(xring_b7c512.ph4)={vdd}

* band 7, code 1023
Ib7c1023 vdd iref_b7c1023 20u
xbias_b7c1023 iref_b7c1023 ictle_b7c1023 igain_b7c1023 ibase_b7c1023 vcm_b7c1023 vdd 0 bias
Cw_ibase_b7c1023 ibase_b7c1023 0 {1f*capacitor_scale*wire_scale}
xring_b7c1023 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ibase_b7c1023
+ b7c1023_ck7 b7c1023_ck6 b7c1023_ck5 b7c1023_ck4 b7c1023_ck3 b7c1023_ck2 b7c1023_ck1 b7c1023_ck0 vdd 0 ring
Cs_b7c1023_0 b7c1023_ck0 0 {2f*capacitor_scale}
Cf_b7c1023_0 b7c1023_ck0 0 {3f*capacitor_scale}
Cw_b7c1023_0 b7c1023_ck0 0 {3f*capacitor_scale*wire_scale}
Cs_b7c1023_1 b7c1023_ck1 0 {2f*capacitor_scale}
Cf_b7c1023_1 b7c1023_ck1 0 {3f*capacitor_scale}
Cw_b7c1023_1 b7c1023_ck1 0 {3f*capacitor_scale*wire_scale}
Cs_b7c1023_2 b7c1023_ck2 0 {2f*capacitor_scale}
Cf_b7c1023_2 b7c1023_ck2 0 {3f*capacitor_scale}
Cw_b7c1023_2 b7c1023_ck2 0 {3f*capacitor_scale*wire_scale}
Cs_b7c1023_3 b7c1023_ck3 0 {2f*capacitor_scale}
Cf_b7c1023_3 b7c1023_ck3 0 {3f*capacitor_scale}
Cw_b7c1023_3 b7c1023_ck3 0 {3f*capacitor_scale*wire_scale}
Cs_b7c1023_4 b7c1023_ck4 0 {2f*capacitor_scale}
Cf_b7c1023_4 b7c1023_ck4 0 {3f*capacitor_scale}
Cw_b7c1023_4 b7c1023_ck4 0 {3f*capacitor_scale*wire_scale}
Cs_b7c1023_5 b7c1023_ck5 0 {2f*capacitor_scale}
Cf_b7c1023_5 b7c1023_ck5 0 {3f*capacitor_scale}
Cw_b7c1023_5 b7c1023_ck5 0 {3f*capacitor_scale*wire_scale}
Cs_b7c1023_6 b7c1023_ck6 0 {2f*capacitor_scale}
Cf_b7c1023_6 b7c1023_ck6 0 {3f*capacitor_scale}
Cw_b7c1023_6 b7c1023_ck6 0 {3f*capacitor_scale*wire_scale}
Cs_b7c1023_7 b7c1023_ck7 0 {2f*capacitor_scale}
Cf_b7c1023_7 b7c1023_ck7 0 {3f*capacitor_scale}
Cw_b7c1023_7 b7c1023_ck7 0 {3f*capacitor_scale*wire_scale}
.ic v(xring_b7c1023.ph0)=0 v(xring_b7c1023.ph4)={vdd}

* Every ring is kicked into its differential mode here. The start from the common
* mode has a deck of its own.
.tran 1p 4n 0 1p

.meas tran b0c0_first when v(b0c0_ck0)={vdd/2} rise=4
.meas tran b0c0_last when v(b0c0_ck0)={vdd/2} rise=9
.meas tran freq_b0_c0_ghz param='5e-9/(b0c0_last-b0c0_first)'
.meas tran b0c512_first when v(b0c512_ck0)={vdd/2} rise=4
.meas tran b0c512_last when v(b0c512_ck0)={vdd/2} rise=9
.meas tran freq_b0_c512_ghz param='5e-9/(b0c512_last-b0c512_first)'
.meas tran b0c1023_first when v(b0c1023_ck0)={vdd/2} rise=4
.meas tran b0c1023_last when v(b0c1023_ck0)={vdd/2} rise=9
.meas tran freq_b0_c1023_ghz param='5e-9/(b0c1023_last-b0c1023_first)'
.meas tran b7c0_first when v(b7c0_ck0)={vdd/2} rise=4
.meas tran b7c0_last when v(b7c0_ck0)={vdd/2} rise=9
.meas tran freq_b7_c0_ghz param='5e-9/(b7c0_last-b7c0_first)'
.meas tran b7c512_first when v(b7c512_ck0)={vdd/2} rise=4
.meas tran b7c512_last when v(b7c512_ck0)={vdd/2} rise=9
.meas tran freq_b7_c512_ghz param='5e-9/(b7c512_last-b7c512_first)'
.meas tran b7c1023_first when v(b7c1023_ck0)={vdd/2} rise=4
.meas tran b7c1023_last when v(b7c1023_ck0)={vdd/2} rise=9
.meas tran freq_b7_c1023_ghz param='5e-9/(b7c1023_last-b7c1023_first)'
.end
