* GAYLE sampler bus load, eight StrongARMs with half of them evaluating

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd*0.5/0.7}
Vbusp sp cm dc 0 ac 0.5
Vbusn sn cm dc 0 ac -0.5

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

.control
ac lin 3 1g 3g
let ibus = imag(i(Vbusp))
meas ac ibus_f find ibus at=1g
let sampler_bus_ff = -ibus_f / (2 * pi * 1e9 * 0.5) * 1e15
print sampler_bus_ff
.endc
.end
