* Chain and ring bias with replica-regulated tail gates
.subckt bias iref ictle igain ibase vcm_in vdd vss

* reference diode
* The bench current runs through the ring's own diode, so ibase carries exactly
* 5 uA per fin with no mirror error in between.
Riref iref ibase {1k*resistor_scale}
Nbase ibase ibase vss vss nmos_lvt l=20n nfin=4 $ 20 uA at 5 uA per fin

* common-mode references
* Both taps are ratios of vdd, so the chain's output common mode follows the supply
* and stays in the sampler's input range at every corner.
Rtop vdd vref {100k*resistor_scale}
Rmid vref vcm_in {25k*resistor_scale}
Rbot vcm_in vss {225k*resistor_scale}
Cvref vref vss {500f*capacitor_scale}
Cvcm vcm_in vss {1p*capacitor_scale}

* gain stage replica
* A scaled half of a gain stage. The loop sets igain so that the replica's load drops
* exactly vdd - vref. The 400-fin tail does that across 200 ohm at 2.5 uA per fin, as a
* gain stage's 512-fin tail does across each 312.5 ohm load, so the stage sits at vref too.
* Every mV of mismatch between this tail and the gain tails moves the samplers' common
* mode by about 4 mV at ff, so the replica is sized for matching and not for current.
Rrepg vdd yg {200*resistor_scale} $ drops vdd - vref at 1 mA
Nrepgp yg vref sg vss nmos_slvt l=20n nfin=200 $ scaled with the tail, holds sg 20 mV below the gain tails' drain
Nrepgt sg igain vss vss nmos_rvt l=20n nfin=400 $ 1.5 mV sigma, 6 mV at the samplers at ff

* gain loop amplifier
* The pair's offset moves the samplers' common mode one for one, so the pair is wide. It
* runs at 0.15 uA per fin in rvt, which holds its tail 0.12 V below igain and keeps Notagn
* saturated. With less room the CTLE loop could settle at power-up with its output near 0.28 V.
* The tail is a resistor. A tail mirrored from the 4-fin ibase diode took 66% more current
* in a 3-sigma draw of that diode and moved both loops by 5.6 mV.
* The source resistors put mg next to igain, so the mirror adds no systematic offset,
* and they divide its mismatch by about 3.
Rotagt tg vss {2k*resistor_scale} $ 116 uA at tt
Notagp mg yg tg vss nmos_rvt l=20n nfin=384 $ 1.5 mV sigma
Notagn igain vref tg vss nmos_rvt l=20n nfin=384 $ pairs with Notagp
Rpotagd vdd mag {1.6k*resistor_scale} $ gm times R near 2.3
Rpotago vdd mbg {1.6k*resistor_scale}
Npotagd mg mg mag vdd pmos_lvt l=20n nfin=96 $ 3.1 mV sigma, under 1 mV at the input after degeneration
Npotago igain mg mbg vdd pmos_lvt l=20n nfin=96 $ pairs with Npotagd
Cigain igain vss {1p*capacitor_scale} $ dominant pole of the loop

* CTLE replica, with its pair at the first CTLE's input common mode
* ictle and igain both bias nmos_rvt tails at 2.5 uA per fin at tt (2.1 at ss, 3.1 at ff).
* The first CTLE's own split tails already move its output common mode by 7 mV at ff,
* and that level only feeds the second CTLE, so this replica is kept near 0.3 mA.
Rrepc vdd yc {625*resistor_scale} $ drops vdd - vref at 320 uA
Nrepcp yc vcm_in sc vss nmos_slvt l=20n nfin=128 $ 2.5 uA per fin like the CTLE pairs, so sc matches their sources
Nrepct sc ictle tailc vss nmos_rvt l=20n nfin=128 $ 2.7 mV sigma before its degeneration
Rrepct tailc vss {156*resistor_scale} $ 20 kohm over 128 fins, as every CTLE tail

* CTLE loop amplifier, a copy of the gain loop's
Rotact tc vss {2k*resistor_scale}
Notacp mc yc tc vss nmos_rvt l=20n nfin=384 $ as Notagp
Notacn ictle vref tc vss nmos_rvt l=20n nfin=384 $ as Notagn
Rpotacd vdd mac {1.6k*resistor_scale}
Rpotaco vdd mbc {1.6k*resistor_scale}
Npotacd mc mc mac vdd pmos_lvt l=20n nfin=96 $ as Npotagd
Npotaco ictle mc mbc vdd pmos_lvt l=20n nfin=96 $ as Npotago
Cictle ictle vss {1p*capacitor_scale}

* wire loads
Cw_vref vref vss {0.15f*capacitor_scale*wire_scale}
Cw_yg yg vss {0.15f*capacitor_scale*wire_scale}
Cw_sg sg vss {0.15f*capacitor_scale*wire_scale}
Cw_tg tg vss {0.15f*capacitor_scale*wire_scale}
Cw_mg mg vss {0.15f*capacitor_scale*wire_scale}
Cw_mag mag vss {0.15f*capacitor_scale*wire_scale}
Cw_mbg mbg vss {0.15f*capacitor_scale*wire_scale}
Cw_yc yc vss {0.15f*capacitor_scale*wire_scale}
Cw_sc sc vss {0.15f*capacitor_scale*wire_scale}
Cw_tailc tailc vss {0.15f*capacitor_scale*wire_scale}
Cw_tc tc vss {0.15f*capacitor_scale*wire_scale}
Cw_mc mc vss {0.15f*capacitor_scale*wire_scale}
Cw_mac mac vss {0.15f*capacitor_scale*wire_scale}
Cw_mbc mbc vss {0.15f*capacitor_scale*wire_scale}
.ends bias
