* GAYLE gain stage loaded by its own replica, alpha and beta

Vdd vdd 0 {vdd}
* bias on its own supply, so stage_ma counts the six stages alone
Vddbias vddbias 0 {vdd}
Iref vddbias iref 20u
xbias iref ictle igain ibase vcm_in vddbias 0 bias
Vcm cm 0 {vdd*0.5/0.7}

* gain path, each stage loaded by the next
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac -0.5
xa inp inn ap an igain vdd 0 gain_stage
xb ap an bp bn igain vdd 0 gain_stage
xc bp bn cp cn igain vdd 0 gain_stage
Cw_ap ap 0 {1f*capacitor_scale*wire_scale}
Cw_an an 0 {1f*capacitor_scale*wire_scale}
Cw_bp bp 0 {1f*capacitor_scale*wire_scale}
Cw_bn bn 0 {1f*capacitor_scale*wire_scale}

* the same chain with its input held, driven at the first output by a test current
xa2 cm cm ap2 an2 igain vdd 0 gain_stage
xb2 ap2 an2 bp2 bn2 igain vdd 0 gain_stage
xc2 bp2 bn2 cp2 cn2 igain vdd 0 gain_stage
Cw_ap2 ap2 0 {1f*capacitor_scale*wire_scale}
Cw_an2 an2 0 {1f*capacitor_scale*wire_scale}
Cw_bp2 bp2 0 {1f*capacitor_scale*wire_scale}
Cw_bn2 bn2 0 {1f*capacitor_scale*wire_scale}
Itest an2 ap2 dc 0 ac 1

.control
op
let output_cm = (v(ap) + v(an)) / 2
let stage_ma = -i(Vdd) / 6 * 1e3
print output_cm stage_ma

ac dec 40 10meg 200g
let h = mag(v(ap) - v(an))
let hn = h / h[0]
meas ac stage_gain find h at=10meg
meas ac stage_f3 when hn=0.7071 fall=1
let iin = imag(i(Vinp))
let yside = imag(2 / (v(ap2) - v(an2)))
meas ac cin_f find iin at=1g
meas ac yside_f find yside at=1g

* input current flows out of the source's positive node, hence the sign
let cin_ff = -cin_f / (2 * pi * 1e9 * 0.5) * 1e15
let ctotal_ff = yside_f / (2 * pi * 1e9) * 1e15
let ft_ghz = @n.xa.ninp[didsdvg] / (2 * pi * @n.xa.ninp[cgg]) / 1e9
let pair_fins = @n.xa.ninp[nfin]
let pair_ua_per_fin = @n.xa.ninp[ids] / pair_fins * 1e6
let cwire_ff = @cw_ap2[capacitance] * 1e15
let cout_ff = ctotal_ff - cin_ff - cwire_ff
let stage_f3_ghz = stage_f3 / 1e9
let gbw_ghz = stage_gain * stage_f3_ghz
let alpha = gbw_ghz / ft_ghz
let beta = cout_ff / cin_ff
print stage_gain stage_f3_ghz gbw_ghz ft_ghz alpha beta cin_ff cout_ff pair_fins pair_ua_per_fin
.endc
.end
