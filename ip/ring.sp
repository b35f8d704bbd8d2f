* Four-stage differential ring with its DAC and eight phase buffers
.subckt ring band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibase
+ ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdd vss

xdac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibase ictl vdd vss current_dac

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
