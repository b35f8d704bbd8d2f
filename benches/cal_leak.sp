* GAYLE pad signal leaking to the CTLE input while cal is high

.include $ROOT/channel/pad_esd.sp

Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref ictle igain ibase vcm_in vdd 0 bias
Vcal cal 0 {vdd}

* differential drive through 50 ohm per side
Vdrivep drivep 0 dc 0.35 ac 0.5
Vdriven driven 0 dc 0.35 ac 0.5 180
Rdrivep drivep padp 50
Rdriven driven padn 50

Xpad padp padn 0 pad_esd
Xterm padp padn inp inn vcm_in cal vdd 0 rx_term

* both CTLE stages as the load, lowest code
Xctle1 inp inn c1p c1n 0 0 0 0 ictle vdd 0 ctle stage=1
Xctle2 c1p c1n c2p c2n 0 0 0 0 ictle vdd 0 ctle stage=2

* wires between blocks
Cw_inp inp 0 {1f*capacitor_scale*wire_scale}
Cw_inn inn 0 {1f*capacitor_scale*wire_scale}
Cw_c1p c1p 0 {1f*capacitor_scale*wire_scale}
Cw_c1n c1n 0 {1f*capacitor_scale*wire_scale}

.ac lin 800 10meg 8g

.control
run
let leak = 100*mag(v(inp) - v(inn))/mag(v(padp) - v(padn))
meas ac cal_leak_pct find leak at=8g
.endc
.end
