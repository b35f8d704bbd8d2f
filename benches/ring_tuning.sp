* GAYLE ring frequency against band, coarse and fine codes
.include $ROOT/ip/ring.sp

Vdd vdd 0 {vdd}
Vzero zero 0 0

* one ring with its own bias and the slice's phase loads
.subckt tuning_ring band2 band1 band0 coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ck0 vdd
Iref vdd iref 20u
xbias iref ictle igain ibase vcm_in vdd 0 bias
Cw_ibase ibase 0 {1f*capacitor_scale*wire_scale}
xring band2 band1 band0 coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ibase ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdd 0 ring
Cs0 ck0 0 {2f*capacitor_scale}
Cf0 ck0 0 {3f*capacitor_scale}
Cw0 ck0 0 {3f*capacitor_scale*wire_scale}
Cs1 ck1 0 {2f*capacitor_scale}
Cf1 ck1 0 {3f*capacitor_scale}
Cw1 ck1 0 {3f*capacitor_scale*wire_scale}
Cs2 ck2 0 {2f*capacitor_scale}
Cf2 ck2 0 {3f*capacitor_scale}
Cw2 ck2 0 {3f*capacitor_scale*wire_scale}
Cs3 ck3 0 {2f*capacitor_scale}
Cf3 ck3 0 {3f*capacitor_scale}
Cw3 ck3 0 {3f*capacitor_scale*wire_scale}
Cs4 ck4 0 {2f*capacitor_scale}
Cf4 ck4 0 {3f*capacitor_scale}
Cw4 ck4 0 {3f*capacitor_scale*wire_scale}
Cs5 ck5 0 {2f*capacitor_scale}
Cf5 ck5 0 {3f*capacitor_scale}
Cw5 ck5 0 {3f*capacitor_scale*wire_scale}
Cs6 ck6 0 {2f*capacitor_scale}
Cf6 ck6 0 {3f*capacitor_scale}
Cw6 ck6 0 {3f*capacitor_scale*wire_scale}
Cs7 ck7 0 {2f*capacitor_scale}
Cf7 ck7 0 {3f*capacitor_scale}
Cw7 ck7 0 {3f*capacitor_scale*wire_scale}
.ends tuning_ring

* bands 0 and 7 at coarse 0, 512 and 1023, fine 16

* band 0, coarse 0
xb0c0 zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b0c0_ck0 vdd tuning_ring

* band 0, coarse 512
xb0c512 zero zero zero vdd zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b0c512_ck0 vdd tuning_ring

* band 0, coarse 1023
xb0c1023 zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b0c1023_ck0 vdd tuning_ring

* band 7, coarse 0
xb7c0 vdd vdd vdd zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b7c0_ck0 vdd tuning_ring

* band 7, coarse 512
xb7c512 vdd vdd vdd vdd zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b7c512_ck0 vdd tuning_ring

* band 7, coarse 1023
xb7c1023 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b7c1023_ck0 vdd tuning_ring

* band 3 at coarse 512, fine 0, 16 and 31

* band 3, coarse 512, fine 0
xb3f0 zero vdd vdd vdd zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ b3f0_ck0 vdd tuning_ring

* band 3, coarse 512, fine 16
xb3f16 zero vdd vdd vdd zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b3f16_ck0 vdd tuning_ring

* band 3, coarse 512, fine 31
xb3f31 zero vdd vdd vdd zero zero zero zero zero zero zero zero zero
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b3f31_ck0 vdd tuning_ring

* band 3 on either side of the thermometer carries and the top binary carry

* band 3, coarse 127
xb3c127 zero vdd vdd zero zero zero vdd vdd vdd vdd vdd vdd vdd
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b3c127_ck0 vdd tuning_ring

* band 3, coarse 128
xb3c128 zero vdd vdd zero zero vdd zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b3c128_ck0 vdd tuning_ring

* band 3, coarse 255
xb3c255 zero vdd vdd zero zero vdd vdd vdd vdd vdd vdd vdd vdd
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b3c255_ck0 vdd tuning_ring

* band 3, coarse 256
xb3c256 zero vdd vdd zero vdd zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b3c256_ck0 vdd tuning_ring

* band 3, coarse 511
xb3c511 zero vdd vdd zero vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b3c511_ck0 vdd tuning_ring

* band 3, coarse 767
xb3c767 zero vdd vdd vdd zero vdd vdd vdd vdd vdd vdd vdd vdd
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b3c767_ck0 vdd tuning_ring

* band 3, coarse 768
xb3c768 zero vdd vdd vdd vdd zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ b3c768_ck0 vdd tuning_ring

* Start every ring from a snapshot of its running state, so that it settles within two
* cycles. The start from the common mode has a deck of its own.
.ic v(xb0c0.xring.ph0)={0.336*vdd} v(xb0c0.xring.ph1)={0.046*vdd} v(xb0c0.xring.ph2)={0.253*vdd} v(xb0c0.xring.ph3)={0.561*vdd} v(xb0c0.xring.ph4)={0.794*vdd} v(xb0c0.xring.ph5)={0.997*vdd} v(xb0c0.xring.ph6)={0.993*vdd} v(xb0c0.xring.ph7)={0.973*vdd}
.ic v(xb0c512.xring.ph0)={0.336*vdd} v(xb0c512.xring.ph1)={0.046*vdd} v(xb0c512.xring.ph2)={0.253*vdd} v(xb0c512.xring.ph3)={0.561*vdd} v(xb0c512.xring.ph4)={0.794*vdd} v(xb0c512.xring.ph5)={0.997*vdd} v(xb0c512.xring.ph6)={0.993*vdd} v(xb0c512.xring.ph7)={0.973*vdd}
.ic v(xb0c1023.xring.ph0)={0.336*vdd} v(xb0c1023.xring.ph1)={0.046*vdd} v(xb0c1023.xring.ph2)={0.253*vdd} v(xb0c1023.xring.ph3)={0.561*vdd} v(xb0c1023.xring.ph4)={0.794*vdd} v(xb0c1023.xring.ph5)={0.997*vdd} v(xb0c1023.xring.ph6)={0.993*vdd} v(xb0c1023.xring.ph7)={0.973*vdd}
.ic v(xb7c0.xring.ph0)={0.336*vdd} v(xb7c0.xring.ph1)={0.046*vdd} v(xb7c0.xring.ph2)={0.253*vdd} v(xb7c0.xring.ph3)={0.561*vdd} v(xb7c0.xring.ph4)={0.794*vdd} v(xb7c0.xring.ph5)={0.997*vdd} v(xb7c0.xring.ph6)={0.993*vdd} v(xb7c0.xring.ph7)={0.973*vdd}
.ic v(xb7c512.xring.ph0)={0.336*vdd} v(xb7c512.xring.ph1)={0.046*vdd} v(xb7c512.xring.ph2)={0.253*vdd} v(xb7c512.xring.ph3)={0.561*vdd} v(xb7c512.xring.ph4)={0.794*vdd} v(xb7c512.xring.ph5)={0.997*vdd} v(xb7c512.xring.ph6)={0.993*vdd} v(xb7c512.xring.ph7)={0.973*vdd}
.ic v(xb7c1023.xring.ph0)={0.336*vdd} v(xb7c1023.xring.ph1)={0.046*vdd} v(xb7c1023.xring.ph2)={0.253*vdd} v(xb7c1023.xring.ph3)={0.561*vdd} v(xb7c1023.xring.ph4)={0.794*vdd} v(xb7c1023.xring.ph5)={0.997*vdd} v(xb7c1023.xring.ph6)={0.993*vdd} v(xb7c1023.xring.ph7)={0.973*vdd}
.ic v(xb3f0.xring.ph0)={0.336*vdd} v(xb3f0.xring.ph1)={0.046*vdd} v(xb3f0.xring.ph2)={0.253*vdd} v(xb3f0.xring.ph3)={0.561*vdd} v(xb3f0.xring.ph4)={0.794*vdd} v(xb3f0.xring.ph5)={0.997*vdd} v(xb3f0.xring.ph6)={0.993*vdd} v(xb3f0.xring.ph7)={0.973*vdd}
.ic v(xb3f16.xring.ph0)={0.336*vdd} v(xb3f16.xring.ph1)={0.046*vdd} v(xb3f16.xring.ph2)={0.253*vdd} v(xb3f16.xring.ph3)={0.561*vdd} v(xb3f16.xring.ph4)={0.794*vdd} v(xb3f16.xring.ph5)={0.997*vdd} v(xb3f16.xring.ph6)={0.993*vdd} v(xb3f16.xring.ph7)={0.973*vdd}
.ic v(xb3f31.xring.ph0)={0.336*vdd} v(xb3f31.xring.ph1)={0.046*vdd} v(xb3f31.xring.ph2)={0.253*vdd} v(xb3f31.xring.ph3)={0.561*vdd} v(xb3f31.xring.ph4)={0.794*vdd} v(xb3f31.xring.ph5)={0.997*vdd} v(xb3f31.xring.ph6)={0.993*vdd} v(xb3f31.xring.ph7)={0.973*vdd}
.ic v(xb3c127.xring.ph0)={0.336*vdd} v(xb3c127.xring.ph1)={0.046*vdd} v(xb3c127.xring.ph2)={0.253*vdd} v(xb3c127.xring.ph3)={0.561*vdd} v(xb3c127.xring.ph4)={0.794*vdd} v(xb3c127.xring.ph5)={0.997*vdd} v(xb3c127.xring.ph6)={0.993*vdd} v(xb3c127.xring.ph7)={0.973*vdd}
.ic v(xb3c128.xring.ph0)={0.336*vdd} v(xb3c128.xring.ph1)={0.046*vdd} v(xb3c128.xring.ph2)={0.253*vdd} v(xb3c128.xring.ph3)={0.561*vdd} v(xb3c128.xring.ph4)={0.794*vdd} v(xb3c128.xring.ph5)={0.997*vdd} v(xb3c128.xring.ph6)={0.993*vdd} v(xb3c128.xring.ph7)={0.973*vdd}
.ic v(xb3c255.xring.ph0)={0.336*vdd} v(xb3c255.xring.ph1)={0.046*vdd} v(xb3c255.xring.ph2)={0.253*vdd} v(xb3c255.xring.ph3)={0.561*vdd} v(xb3c255.xring.ph4)={0.794*vdd} v(xb3c255.xring.ph5)={0.997*vdd} v(xb3c255.xring.ph6)={0.993*vdd} v(xb3c255.xring.ph7)={0.973*vdd}
.ic v(xb3c256.xring.ph0)={0.336*vdd} v(xb3c256.xring.ph1)={0.046*vdd} v(xb3c256.xring.ph2)={0.253*vdd} v(xb3c256.xring.ph3)={0.561*vdd} v(xb3c256.xring.ph4)={0.794*vdd} v(xb3c256.xring.ph5)={0.997*vdd} v(xb3c256.xring.ph6)={0.993*vdd} v(xb3c256.xring.ph7)={0.973*vdd}
.ic v(xb3c511.xring.ph0)={0.336*vdd} v(xb3c511.xring.ph1)={0.046*vdd} v(xb3c511.xring.ph2)={0.253*vdd} v(xb3c511.xring.ph3)={0.561*vdd} v(xb3c511.xring.ph4)={0.794*vdd} v(xb3c511.xring.ph5)={0.997*vdd} v(xb3c511.xring.ph6)={0.993*vdd} v(xb3c511.xring.ph7)={0.973*vdd}
.ic v(xb3c767.xring.ph0)={0.336*vdd} v(xb3c767.xring.ph1)={0.046*vdd} v(xb3c767.xring.ph2)={0.253*vdd} v(xb3c767.xring.ph3)={0.561*vdd} v(xb3c767.xring.ph4)={0.794*vdd} v(xb3c767.xring.ph5)={0.997*vdd} v(xb3c767.xring.ph6)={0.993*vdd} v(xb3c767.xring.ph7)={0.973*vdd}
.ic v(xb3c768.xring.ph0)={0.336*vdd} v(xb3c768.xring.ph1)={0.046*vdd} v(xb3c768.xring.ph2)={0.253*vdd} v(xb3c768.xring.ph3)={0.561*vdd} v(xb3c768.xring.ph4)={0.794*vdd} v(xb3c768.xring.ph5)={0.997*vdd} v(xb3c768.xring.ph6)={0.993*vdd} v(xb3c768.xring.ph7)={0.973*vdd}

.tran 1p 4n 0 1p

* bands 0 and 7 over five cycles
.meas tran b0c0_first when v(b0c0_ck0)={vdd/2} rise=3
.meas tran b0c0_last when v(b0c0_ck0)={vdd/2} rise=8
.meas tran freq_b0_c0_ghz param='5e-9/(b0c0_last-b0c0_first)'
.meas tran b0c512_first when v(b0c512_ck0)={vdd/2} rise=3
.meas tran b0c512_last when v(b0c512_ck0)={vdd/2} rise=8
.meas tran freq_b0_c512_ghz param='5e-9/(b0c512_last-b0c512_first)'
.meas tran b0c1023_first when v(b0c1023_ck0)={vdd/2} rise=3
.meas tran b0c1023_last when v(b0c1023_ck0)={vdd/2} rise=8
.meas tran freq_b0_c1023_ghz param='5e-9/(b0c1023_last-b0c1023_first)'
.meas tran b7c0_first when v(b7c0_ck0)={vdd/2} rise=3
.meas tran b7c0_last when v(b7c0_ck0)={vdd/2} rise=8
.meas tran freq_b7_c0_ghz param='5e-9/(b7c0_last-b7c0_first)'
.meas tran b7c512_first when v(b7c512_ck0)={vdd/2} rise=3
.meas tran b7c512_last when v(b7c512_ck0)={vdd/2} rise=8
.meas tran freq_b7_c512_ghz param='5e-9/(b7c512_last-b7c512_first)'
.meas tran b7c1023_first when v(b7c1023_ck0)={vdd/2} rise=3
.meas tran b7c1023_last when v(b7c1023_ck0)={vdd/2} rise=8
.meas tran freq_b7_c1023_ghz param='5e-9/(b7c1023_last-b7c1023_first)'

* band 3 over eleven cycles, fine enough for a single code step
.meas tran b3f0_first when v(b3f0_ck0)={vdd/2} rise=3
.meas tran b3f0_last when v(b3f0_ck0)={vdd/2} rise=14
.meas tran freq_b3_c512_f0_ghz param='11e-9/(b3f0_last-b3f0_first)'
.meas tran b3f16_first when v(b3f16_ck0)={vdd/2} rise=3
.meas tran b3f16_last when v(b3f16_ck0)={vdd/2} rise=14
.meas tran freq_b3_c512_f16_ghz param='11e-9/(b3f16_last-b3f16_first)'
.meas tran b3f31_first when v(b3f31_ck0)={vdd/2} rise=3
.meas tran b3f31_last when v(b3f31_ck0)={vdd/2} rise=14
.meas tran freq_b3_c512_f31_ghz param='11e-9/(b3f31_last-b3f31_first)'
.meas tran b3c127_first when v(b3c127_ck0)={vdd/2} rise=3
.meas tran b3c127_last when v(b3c127_ck0)={vdd/2} rise=14
.meas tran freq_b3_c127_ghz param='11e-9/(b3c127_last-b3c127_first)'
.meas tran b3c128_first when v(b3c128_ck0)={vdd/2} rise=3
.meas tran b3c128_last when v(b3c128_ck0)={vdd/2} rise=14
.meas tran freq_b3_c128_ghz param='11e-9/(b3c128_last-b3c128_first)'
.meas tran b3c255_first when v(b3c255_ck0)={vdd/2} rise=3
.meas tran b3c255_last when v(b3c255_ck0)={vdd/2} rise=14
.meas tran freq_b3_c255_ghz param='11e-9/(b3c255_last-b3c255_first)'
.meas tran b3c256_first when v(b3c256_ck0)={vdd/2} rise=3
.meas tran b3c256_last when v(b3c256_ck0)={vdd/2} rise=14
.meas tran freq_b3_c256_ghz param='11e-9/(b3c256_last-b3c256_first)'
.meas tran b3c511_first when v(b3c511_ck0)={vdd/2} rise=3
.meas tran b3c511_last when v(b3c511_ck0)={vdd/2} rise=14
.meas tran freq_b3_c511_ghz param='11e-9/(b3c511_last-b3c511_first)'
.meas tran b3c767_first when v(b3c767_ck0)={vdd/2} rise=3
.meas tran b3c767_last when v(b3c767_ck0)={vdd/2} rise=14
.meas tran freq_b3_c767_ghz param='11e-9/(b3c767_last-b3c767_first)'
.meas tran b3c768_first when v(b3c768_ck0)={vdd/2} rise=3
.meas tran b3c768_last when v(b3c768_ck0)={vdd/2} rise=14
.meas tran freq_b3_c768_ghz param='11e-9/(b3c768_last-b3c768_first)'

* code steps in ppm of frequency
.meas tran fine_lsb_ppm param='(freq_b3_c512_f31_ghz/freq_b3_c512_f0_ghz-1)*1e6/31'
.meas tran fine_range_ppm param='(freq_b3_c512_f31_ghz/freq_b3_c512_f0_ghz-1)*1e6'
.meas tran coarse_lsb_ppm param='(freq_b3_c768_ghz/freq_b3_c256_ghz-1)*1e6/512'
.meas tran step_127_128_ppm param='(freq_b3_c128_ghz/freq_b3_c127_ghz-1)*1e6'
.meas tran step_255_256_ppm param='(freq_b3_c256_ghz/freq_b3_c255_ghz-1)*1e6'
.meas tran step_511_512_ppm param='(freq_b3_c512_f16_ghz/freq_b3_c511_ghz-1)*1e6'
.meas tran step_767_768_ppm param='(freq_b3_c768_ghz/freq_b3_c767_ghz-1)*1e6'
.end
