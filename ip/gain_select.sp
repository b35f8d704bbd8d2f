* First gain stage with two AC-coupled input pairs on one load, the tail steered by reach
.subckt gain_select inp inn inp3 inn3 outp outn reach ibias vdd vss

* input coupling, as in gain_stage
Ccouplep inp gp {500f*capacitor_scale}
Ccouplen inn gn {500f*capacitor_scale}
Rbiasp gp gbias {200k*resistor_scale}
Rbiasn gn gbias {200k*resistor_scale}
Ccouple3p inp3 gp3 {500f*capacitor_scale}
Ccouple3n inn3 gn3 {500f*capacitor_scale}
Rbias3p gp3 gbias {200k*resistor_scale}
Rbias3n gn3 gbias {200k*resistor_scale}

* gate bias at 0.714 vdd, the bias replica's input level
Rdivtop vdd gbias {100k*resistor_scale}
Rdivbot gbias vss {250k*resistor_scale}
Cdiv gbias vss {500f*capacitor_scale}

* loads
Rloadp vdd outp {312.5*resistor_scale}
Rloadn vdd outn {312.5*resistor_scale}

* pair from the second CTLE
Ninp outn gp srcp vss nmos_slvt l=20n nfin=224 $ as gain_stage, carries the whole tail when selected
Ninn outp gn srcn vss nmos_slvt l=20n nfin=224
Rdegp srcp tail2 {20*resistor_scale}
Rdegn srcn tail2 {20*resistor_scale}

* pair from the third CTLE
Ninp3 outn gp3 srcp3 vss nmos_slvt l=20n nfin=224 $ same as the other pair, so both modes see one gain
Ninn3 outp gn3 srcn3 vss nmos_slvt l=20n nfin=224
Rdeg3p srcp3 tail3 {20*resistor_scale}
Rdeg3n srcn3 tail3 {20*resistor_scale}

* tail steering
* The steering devices sit under the pairs' common source, where they carry only
* common-mode current, so no switch stands in the signal path.
Nsteer2 tail2 reachb tail vss nmos_lvt l=20n nfin=256 $ 35 to 43 mV drop at the full tail, which leaves the tail about 0.19 V at ss
Nsteer3 tail3 reach tail vss nmos_lvt l=20n nfin=256 $ as Nsteer2
Ntail tail ibias vss vss nmos_rvt l=20n nfin=512 $ 2.5 uA per fin like the bias replica

* mode inverter
Npinv reachb reach vdd vdd pmos_lvt l=20n nfin=2
Nninv reachb reach vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_gp gp vss {0.15f*capacitor_scale*wire_scale}
Cw_gn gn vss {0.15f*capacitor_scale*wire_scale}
Cw_gp3 gp3 vss {0.15f*capacitor_scale*wire_scale}
Cw_gn3 gn3 vss {0.15f*capacitor_scale*wire_scale}
Cw_gbias gbias vss {0.15f*capacitor_scale*wire_scale}
Cw_srcp srcp vss {0.15f*capacitor_scale*wire_scale}
Cw_srcn srcn vss {0.15f*capacitor_scale*wire_scale}
Cw_srcp3 srcp3 vss {0.15f*capacitor_scale*wire_scale}
Cw_srcn3 srcn3 vss {0.15f*capacitor_scale*wire_scale}
Cw_tail2 tail2 vss {0.15f*capacitor_scale*wire_scale}
Cw_tail3 tail3 vss {0.15f*capacitor_scale*wire_scale}
Cw_tail tail vss {0.15f*capacitor_scale*wire_scale}
Cw_reachb reachb vss {0.15f*capacitor_scale*wire_scale}
.ends gain_select
