* Four-stage differential ring with its DAC and eight phase buffers
.subckt ring band2 band1 band0 coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ibase ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdd vss

xdac coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ibase ictl vdd vss current_dac

* stages, the last one crossed
xstage1 ph7 ph3 ph0 ph4 band2 band1 band0 ictl vdd vss ring_stage
xstage2 ph0 ph4 ph1 ph5 band2 band1 band0 ictl vdd vss ring_stage
xstage3 ph1 ph5 ph2 ph6 band2 band1 band0 ictl vdd vss ring_stage
xstage4 ph2 ph6 ph3 ph7 band2 band1 band0 ictl vdd vss ring_stage

* phase buffers
xbuffer0 ph0 ck0 vdd vss clock_buffer
xbuffer1 ph1 ck1 vdd vss clock_buffer
xbuffer2 ph2 ck2 vdd vss clock_buffer
xbuffer3 ph3 ck3 vdd vss clock_buffer
xbuffer4 ph4 ck4 vdd vss clock_buffer
xbuffer5 ph5 ck5 vdd vss clock_buffer
xbuffer6 ph6 ck6 vdd vss clock_buffer
xbuffer7 ph7 ck7 vdd vss clock_buffer

* wire loads
Cw_ictl ictl vss {1f*capacitor_scale*wire_scale}
Cw_ph0 ph0 vss {3f*capacitor_scale*wire_scale}
Cw_ph1 ph1 vss {3f*capacitor_scale*wire_scale}
Cw_ph2 ph2 vss {3f*capacitor_scale*wire_scale}
Cw_ph3 ph3 vss {3f*capacitor_scale*wire_scale}
Cw_ph4 ph4 vss {3f*capacitor_scale*wire_scale}
Cw_ph5 ph5 vss {3f*capacitor_scale*wire_scale}
Cw_ph6 ph6 vss {3f*capacitor_scale*wire_scale}
Cw_ph7 ph7 vss {3f*capacitor_scale*wire_scale}
.ends ring
