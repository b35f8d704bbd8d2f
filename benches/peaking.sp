* GAYLE chain peaking, pad to sampler inputs at the highest CTLE code

Vdd vdd 0 {vdd}
Iref vdd iref 20u
xbias iref ictle igain ibase vcm_in vdd 0 bias

* CTLE code 15
Vcode3 ctle3 0 {vdd}
Vcode2 ctle2 0 {vdd}
Vcode1 ctle1 0 {vdd}
Vcode0 ctle0 0 {vdd}

* 14 dB mode, third CTLE idle at code 0
Vreach reach 0 0
Vtcode3 tcode3 0 0
Vtcode2 tcode2 0 0
Vtcode1 tcode1 0 0
Vtcode0 tcode0 0 0

* pad drive, 1 V differential around the termination's own tap
Vpadp padp padmid dc 0 ac 0.5
Vpadn padn padmid dc 0 ac -0.5
Rpadmid padmid 0 1g
Vcal cal 0 0

* chain
xterm padp padn tp tn vcm_in cal vdd 0 rx_term
xctle1 tp tn c1p c1n ctle3 ctle2 ctle1 ctle0 ictle vdd 0 ctle stage=1
xctle2 c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 ictle vdd 0 ctle stage=2
xctle3 c2p c2n c3p c3n tcode3 tcode2 tcode1 tcode0 ictle vdd 0 ctle stage=3
xgain1 c2p c2n c3p c3n g1p g1n reach igain vdd 0 gain_select
xgain2 g1p g1n sp sn igain vdd 0 gain_stage

* sampler load, four evaluating and four in reset as in operation
Vckhigh ckhigh 0 {vdd}
Vcklow cklow 0 0
xsampler0 sp sn cklow sa0p sa0n vdd 0 0 0 0 vdd 0 strongarm
xsampler1 sp sn ckhigh sa1p sa1n vdd 0 0 0 0 vdd 0 strongarm
xsampler2 sp sn cklow sa2p sa2n vdd 0 0 0 0 vdd 0 strongarm
xsampler3 sp sn ckhigh sa3p sa3n vdd 0 0 0 0 vdd 0 strongarm
xsampler4 sp sn cklow sa4p sa4n vdd 0 0 0 0 vdd 0 strongarm
xsampler5 sp sn ckhigh sa5p sa5n vdd 0 0 0 0 vdd 0 strongarm
xsampler6 sp sn cklow sa6p sa6n vdd 0 0 0 0 vdd 0 strongarm
xsampler7 sp sn ckhigh sa7p sa7n vdd 0 0 0 0 vdd 0 strongarm

* wire loads between blocks
Cw_tp tp 0 {1f*capacitor_scale*wire_scale}
Cw_tn tn 0 {1f*capacitor_scale*wire_scale}
Cw_c1p c1p 0 {1f*capacitor_scale*wire_scale}
Cw_c1n c1n 0 {1f*capacitor_scale*wire_scale}
Cw_c2p c2p 0 {1f*capacitor_scale*wire_scale}
Cw_c2n c2n 0 {1f*capacitor_scale*wire_scale}
Cw_c3p c3p 0 {1f*capacitor_scale*wire_scale}
Cw_c3n c3n 0 {1f*capacitor_scale*wire_scale}
Cw_g1p g1p 0 {1f*capacitor_scale*wire_scale}
Cw_g1n g1n 0 {1f*capacitor_scale*wire_scale}
Cw_sp sp 0 {4f*capacitor_scale*wire_scale}
Cw_sn sn 0 {4f*capacitor_scale*wire_scale}

.control
ac dec 40 1meg 40g
let gain_db = db(v(sp) - v(sn))
* The coupling capacitors roll the response off near 1 MHz, so the flat reference is
* taken at 50 MHz rather than at the lowest point of the sweep.
meas ac gain_50mhz_db find gain_db at=50meg
meas ac gain_8ghz_db find gain_db at=8g
let peaking_db = gain_8ghz_db - gain_50mhz_db
print peaking_db
.endc
.end
