* Ring current DAC: base current plus a binary-weighted top-up
.subckt current_dac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibase ictl vdd vss

* summing diode and output mirror
Nsum sum sum vdd vdd pmos_lvt l=20n nfin=161
Nmirror ictl sum vdd vdd pmos_lvt l=20n nfin=46 $ 46/161 centres 4 GHz in the bands at every corner
Nout ictl ictl out vss nmos_lvt l=20n nfin=80 $ ring feet run at 112/80 of its current
Rout out vss {700*resistor_scale} $ same degeneration as the feet, scaled by 112/80
Cdec ictl vss {100f*capacitor_scale} $ holds ictl against the feet's gate kickback

* base current
Nbase sum ibase vss vss nmos_lvt l=20n nfin=96 $ 480 uA, keeps the ring running at code 0

* upper bits, 32 LSB per fin
Nsw9 sum code9 s9 vss nmos_lvt l=20n nfin=16
Ncs9 s9 ibase vss vss nmos_lvt l=20n nfin=16
Nsw8 sum code8 s8 vss nmos_lvt l=20n nfin=8
Ncs8 s8 ibase vss vss nmos_lvt l=20n nfin=8
Nsw7 sum code7 s7 vss nmos_lvt l=20n nfin=4
Ncs7 s7 ibase vss vss nmos_lvt l=20n nfin=4
Nsw6 sum code6 s6 vss nmos_lvt l=20n nfin=2
Ncs6 s6 ibase vss vss nmos_lvt l=20n nfin=2
Nsw5 sum code5 s5 vss nmos_lvt l=20n nfin=1
Ncs5 s5 ibase vss vss nmos_lvt l=20n nfin=1

* lower bits, summed at full density and mirrored down 32 to 1
* A fixed fin keeps the low mirror conducting, so a lower code settles as fast as an upper one.
Nlow low low vdd vdd pmos_lvt l=20n nfin=35 $ 35 rather than 32 keeps the lower bits short of one upper LSB at every corner
Nlowp lown low vdd vdd pmos_lvt l=20n nfin=1
Nlown lown lown vss vss nmos_lvt l=20n nfin=1
Nlowout sum lown vss vss nmos_lvt l=20n nfin=1
Nkeep low ibase vss vss nmos_lvt l=20n nfin=1
Nsw4 low code4 s4 vss nmos_lvt l=20n nfin=16
Ncs4 s4 ibase vss vss nmos_lvt l=20n nfin=16
Nsw3 low code3 s3 vss nmos_lvt l=20n nfin=8
Ncs3 s3 ibase vss vss nmos_lvt l=20n nfin=8
Nsw2 low code2 s2 vss nmos_lvt l=20n nfin=4
Ncs2 s2 ibase vss vss nmos_lvt l=20n nfin=4
Nsw1 low code1 s1 vss nmos_lvt l=20n nfin=2
Ncs1 s1 ibase vss vss nmos_lvt l=20n nfin=2
Nsw0 low code0 s0 vss nmos_lvt l=20n nfin=1
Ncs0 s0 ibase vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw_out out vss {0.15f*capacitor_scale*wire_scale}
Cw_sum sum vss {0.15f*capacitor_scale*wire_scale}
Cw_low low vss {0.15f*capacitor_scale*wire_scale}
Cw_lown lown vss {0.15f*capacitor_scale*wire_scale}
Cw_s9 s9 vss {0.15f*capacitor_scale*wire_scale}
Cw_s8 s8 vss {0.15f*capacitor_scale*wire_scale}
Cw_s7 s7 vss {0.15f*capacitor_scale*wire_scale}
Cw_s6 s6 vss {0.15f*capacitor_scale*wire_scale}
Cw_s5 s5 vss {0.15f*capacitor_scale*wire_scale}
Cw_s4 s4 vss {0.15f*capacitor_scale*wire_scale}
Cw_s3 s3 vss {0.15f*capacitor_scale*wire_scale}
Cw_s2 s2 vss {0.15f*capacitor_scale*wire_scale}
Cw_s1 s1 vss {0.15f*capacitor_scale*wire_scale}
Cw_s0 s0 vss {0.15f*capacitor_scale*wire_scale}
.ends current_dac
