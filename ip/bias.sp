* Chain and ring bias with replica-regulated tail gates
.subckt bias iref ictle igain ibase vcm_in vdd vss

* ring base current
* At fixed current the ring runs about 1000 ppm/C faster as it warms, and its frequency
* follows the 0.63 power of its current. The ibase diode therefore takes 1.6 times iref
* less a PTAT current, which leaves it 20 uA at 27 C and about 12% less at 100 C.
Nina iref iref ina vss nmos_lvt l=20n nfin=60 $ stacked pair cuts DIBL, so the copy barely moves with vdd
Ninb ina iref rin vss nmos_lvt l=20n nfin=60
Rin rin vss {6k*resistor_scale} $ 120 mV of degeneration divides the copy's offset by about five
Ncopya pcas iref ca vss nmos_lvt l=20n nfin=97 $ 32.3 uA, 97/60 of iref
Ncopyb ca iref rcopy vss nmos_lvt l=20n nfin=97
Rcopy rcopy vss {3.72k*resistor_scale} $ same 120 mV as Rin
Ciref iref vss {1p*capacitor_scale}

* cascoded mirror into the ibase diode
* Rcas puts the same 65 mV across both lower devices, and the upper ones take up every mV
* of supply. A plain mirror here moved ibase by 1.1% between 0.665 and 0.735 V.
Npsumb sa psum ra vdd pmos_lvt l=20n nfin=96 $ 0.2 uA per fin leaves the copy 0.16 V of drain at ss, 0 C, 0.665 V
Npsuma psum pcas sa vdd pmos_lvt l=20n nfin=96
Rcas psum pcas {3k*resistor_scale}
Rpsum vdd ra {2k*resistor_scale} $ 40 mV, all the headroom allows
Npoutb oa psum rb vdd pmos_lvt l=20n nfin=96 $ 1:1
Npouta ibase pcas oa vdd pmos_lvt l=20n nfin=96
Rpout vdd rb {2k*resistor_scale}
Cpsum psum vdd {500f*capacitor_scale}
Cpcas pcas vdd {500f*capacitor_scale}
Nbase ibase ibase vss vss nmos_lvt l=20n nfin=4 $ 20 uA at 5 uA per fin at 27 C
Cibase ibase vss {2p*capacitor_scale} $ keeps the DAC gates' kick and the mirror's supply ripple off ibase

* PTAT core
* A beta multiplier in weak inversion puts n Ut ln(8) across Rc. Its current falls as 1/R
* over corners, so the slope is 13% smaller at ss and 18% larger at ff, where the ring
* drifts 9.5% and 11.6% over 0 to 100 C against 10.9% at tt.
Nc1a ng ng c1 vss nmos_lvt l=20n nfin=96 $ 56 nA per fin, deep in weak inversion
Nc1b c1 ng vss vss nmos_lvt l=20n nfin=96
Nc2a pg ng c2 vss nmos_lvt l=20n nfin=768 $ eight times Nc1
Nc2b c2 ng rc vss nmos_lvt l=20n nfin=768
Rc rc vss {11k*resistor_scale} $ 5.3 uA at tt, 27 C
Npc1a ng pg p1 vdd pmos_lvt l=20n nfin=16
Npc1b p1 pg rp1 vdd pmos_lvt l=20n nfin=16
Rpc1 vdd rp1 {12k*resistor_scale} $ 64 mV of degeneration
Npc2a pg pg p2 vdd pmos_lvt l=20n nfin=16
Npc2b p2 pg rp2 vdd pmos_lvt l=20n nfin=16
Rpc2 vdd rp2 {12k*resistor_scale}
Npc3a pcas pg p3 vdd pmos_lvt l=20n nfin=37 $ 12.3 uA, 37/16 of the core, sets the slope of ibase
Npc3b p3 pg rp3 vdd pmos_lvt l=20n nfin=37
Rpc3 vdd rp3 {5.19k*resistor_scale}
Cng ng vss {1p*capacitor_scale}
Cpg pg vdd {1p*capacitor_scale}

* core start-up
* While ng is low, Rst pulls st high and Nst1 drives current from pg into ng. Once the core
* runs, Nst2 holds st near 6 mV and Nst1 is off.
Rst vdd st {2meg*resistor_scale} $ 0.35 uA
Nst2 st ng vss vss nmos_lvt l=20n nfin=16 $ sinks several times Rst's current at the core's ng
Nst1 pg st ng vss nmos_lvt l=20n nfin=2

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
Cw_ina ina vss {0.15f*capacitor_scale*wire_scale}
Cw_rin rin vss {0.15f*capacitor_scale*wire_scale}
Cw_ca ca vss {0.15f*capacitor_scale*wire_scale}
Cw_rcopy rcopy vss {0.15f*capacitor_scale*wire_scale}
Cw_psum psum vss {0.15f*capacitor_scale*wire_scale}
Cw_pcas pcas vss {0.15f*capacitor_scale*wire_scale}
Cw_sa sa vss {0.15f*capacitor_scale*wire_scale}
Cw_ra ra vss {0.15f*capacitor_scale*wire_scale}
Cw_oa oa vss {0.15f*capacitor_scale*wire_scale}
Cw_rb rb vss {0.15f*capacitor_scale*wire_scale}
Cw_ng ng vss {0.15f*capacitor_scale*wire_scale}
Cw_pg pg vss {0.15f*capacitor_scale*wire_scale}
Cw_c1 c1 vss {0.15f*capacitor_scale*wire_scale}
Cw_c2 c2 vss {0.15f*capacitor_scale*wire_scale}
Cw_rc rc vss {0.15f*capacitor_scale*wire_scale}
Cw_p1 p1 vss {0.15f*capacitor_scale*wire_scale}
Cw_rp1 rp1 vss {0.15f*capacitor_scale*wire_scale}
Cw_p2 p2 vss {0.15f*capacitor_scale*wire_scale}
Cw_rp2 rp2 vss {0.15f*capacitor_scale*wire_scale}
Cw_p3 p3 vss {0.15f*capacitor_scale*wire_scale}
Cw_rp3 rp3 vss {0.15f*capacitor_scale*wire_scale}
Cw_st st vss {0.15f*capacitor_scale*wire_scale}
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
