* GAYLE ring start-up from the common-mode state
.include $ROOT/ip/ring.sp

Vdd vdd 0 {vdd}
Iref vdd iref 20u
xbias iref ictle igain ibase vcm_in vdd 0 bias
Cw_ibase ibase 0 {1f*capacitor_scale*wire_scale}

* reset codes: band 3, coarse 512, fine 16
Vband2 band2 0 0
Vband1 band1 0 {vdd}
Vband0 band0 0 {vdd}
Vcoarse9 coarse9 0 {vdd}
Vcoarse8 coarse8 0 0
Vcoarse7 coarse7 0 0
Vcoarse6 coarse6 0 0
Vcoarse5 coarse5 0 0
Vcoarse4 coarse4 0 0
Vcoarse3 coarse3 0 0
Vcoarse2 coarse2 0 0
Vcoarse1 coarse1 0 0
Vcoarse0 coarse0 0 0
Vfine30 fine30 0 0
Vfine29 fine29 0 0
Vfine28 fine28 0 0
Vfine27 fine27 0 0
Vfine26 fine26 0 0
Vfine25 fine25 0 0
Vfine24 fine24 0 0
Vfine23 fine23 0 0
Vfine22 fine22 0 0
Vfine21 fine21 0 0
Vfine20 fine20 0 0
Vfine19 fine19 0 0
Vfine18 fine18 0 0
Vfine17 fine17 0 0
Vfine16 fine16 0 0
Vfine15 fine15 0 {vdd}
Vfine14 fine14 0 {vdd}
Vfine13 fine13 0 {vdd}
Vfine12 fine12 0 {vdd}
Vfine11 fine11 0 {vdd}
Vfine10 fine10 0 {vdd}
Vfine9 fine9 0 {vdd}
Vfine8 fine8 0 {vdd}
Vfine7 fine7 0 {vdd}
Vfine6 fine6 0 {vdd}
Vfine5 fine5 0 {vdd}
Vfine4 fine4 0 {vdd}
Vfine3 fine3 0 {vdd}
Vfine2 fine2 0 {vdd}
Vfine1 fine1 0 {vdd}
Vfine0 fine0 0 {vdd}
xring band2 band1 band0 coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ibase ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdd 0 ring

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
