* GAYLE ring start-up from the common-mode state
.include $ROOT/ip/ring.sp

Vdd vdd 0 {vdd}
Iref vdd iref 20u
xbias iref ictle igain ibase vcm_in vdd 0 bias
Cw_ibase ibase 0 {1f*capacitor_scale*wire_scale}

* mid band, DAC at its reset code 512
Vband2 band2 0 {vdd}
Vband1 band1 0 0
Vband0 band0 0 0
Vcode9 code9 0 {vdd}
Vcode8 code8 0 0
Vcode7 code7 0 0
Vcode6 code6 0 0
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
xring band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibase
+ ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdd 0 ring

* phase loads: StrongARM clk, demux flop clock, phase wire
Csampler0 ck0 0 {2f*capacitor_scale}
Csampler1 ck1 0 {2f*capacitor_scale}
Csampler2 ck2 0 {2f*capacitor_scale}
Csampler3 ck3 0 {2f*capacitor_scale}
Csampler4 ck4 0 {2f*capacitor_scale}
Csampler5 ck5 0 {2f*capacitor_scale}
Csampler6 ck6 0 {2f*capacitor_scale}
Csampler7 ck7 0 {2f*capacitor_scale}
Cflop0 ck0 0 {3f*capacitor_scale}
Cflop1 ck1 0 {3f*capacitor_scale}
Cflop2 ck2 0 {3f*capacitor_scale}
Cflop3 ck3 0 {3f*capacitor_scale}
Cflop4 ck4 0 {3f*capacitor_scale}
Cflop5 ck5 0 {3f*capacitor_scale}
Cflop6 ck6 0 {3f*capacitor_scale}
Cflop7 ck7 0 {3f*capacitor_scale}
Cw_ck0 ck0 0 {3f*capacitor_scale*wire_scale}
Cw_ck1 ck1 0 {3f*capacitor_scale*wire_scale}
Cw_ck2 ck2 0 {3f*capacitor_scale*wire_scale}
Cw_ck3 ck3 0 {3f*capacitor_scale*wire_scale}
Cw_ck4 ck4 0 {3f*capacitor_scale*wire_scale}
Cw_ck5 ck5 0 {3f*capacitor_scale*wire_scale}
Cw_ck6 ck6 0 {3f*capacitor_scale*wire_scale}
Cw_ck7 ck7 0 {3f*capacitor_scale*wire_scale}

* Start from the common-mode latch that a power-up falls into: both outputs of a stage
* equal and the stages alternating, which the eight single-ended inverters can hold.
* The 1 mV on ph4 stands in for mismatch, because an exactly symmetric start never leaves
* the common mode in a simulator.
.ic v(xring.ph0)={vdd} v(xring.ph4)={vdd-1m} v(xring.ph1)=0 v(xring.ph5)=0
+ v(xring.ph2)={vdd} v(xring.ph6)={vdd} v(xring.ph3)=0 v(xring.ph7)=0

.tran 1p 4n 0 1p

.control
run
let swing = v(ck0) - v(ck4)
let threshold = 0.8 * vecmax(v(vdd))
let half = 0.5 * vecmax(v(vdd))
meas tran full_swing when swing=$&threshold rise=1
meas tran edge_first when v(ck0)=$&half rise=4
meas tran edge_last when v(ck0)=$&half rise=9
let startup_ns = full_swing * 1e9
let startup_freq_ghz = 5e-9 / (edge_last - edge_first)
print startup_ns startup_freq_ghz
.endc
.end
