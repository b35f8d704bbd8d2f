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
* One half of a gain stage, scaled down. The loop sets igain so that the replica's load
* drops exactly vdd - vref. A gain stage whose tail has 8k fins and whose loads are
* 20k/k then sits at vref too (a CTLE needs 4k fins in each split tail).
Rrepg vdd yg {20k*resistor_scale}
Nrepgp yg vref sg vss nmos_slvt l=20n nfin=2 $ near the gain pairs' density
Nrepgt sg igain vss vss nmos_rvt l=20n nfin=4 $ tail density 2.5 uA per fin

* gain loop amplifier
Notagt tg ibase vss vss nmos_lvt l=20n nfin=2 $ 10 uA
Notagp mg yg tg vss nmos_lvt l=20n nfin=2
Notagn igain vref tg vss nmos_lvt l=20n nfin=2
Npotagd mg mg vdd vdd pmos_lvt l=20n nfin=2
Npotago igain mg vdd vdd pmos_lvt l=20n nfin=2
Cigain igain vss {1p*capacitor_scale} $ dominant pole of the loop

* CTLE replica, with its pair at the first CTLE's input common mode
* ictle and igain both bias nmos_rvt tails at 2.5 uA per fin at tt (2.1 at ss, 3.1 at ff).
Rrepc vdd yc {20k*resistor_scale}
Nrepcp yc vcm_in sc vss nmos_slvt l=20n nfin=4
Nrepct sc ictle vss vss nmos_rvt l=20n nfin=4

* CTLE loop amplifier
Notact tc ibase vss vss nmos_lvt l=20n nfin=2
Notacp mc yc tc vss nmos_lvt l=20n nfin=2
Notacn ictle vref tc vss nmos_lvt l=20n nfin=2
Npotacd mc mc vdd vdd pmos_lvt l=20n nfin=2
Npotaco ictle mc vdd vdd pmos_lvt l=20n nfin=2
Cictle ictle vss {1p*capacitor_scale}

* wire loads
Cw_vref vref vss {0.15f*capacitor_scale*wire_scale}
Cw_yg yg vss {0.15f*capacitor_scale*wire_scale}
Cw_sg sg vss {0.15f*capacitor_scale*wire_scale}
Cw_tg tg vss {0.15f*capacitor_scale*wire_scale}
Cw_mg mg vss {0.15f*capacitor_scale*wire_scale}
Cw_yc yc vss {0.15f*capacitor_scale*wire_scale}
Cw_sc sc vss {0.15f*capacitor_scale*wire_scale}
Cw_tc tc vss {0.15f*capacitor_scale*wire_scale}
Cw_mc mc vss {0.15f*capacitor_scale*wire_scale}
.ends bias
