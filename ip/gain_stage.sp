* Resistively loaded gain stage with AC-coupled inputs
.subckt gain_stage inp inn outp outn ibias vdd vss

* input coupling
* The series capacitors stop the CTLEs' DC offset, which their split tails make large,
* from reaching the samplers. With 200k they corner near 1.6 MHz, like rx_term.
Ccouplep inp gp {500f*capacitor_scale}
Ccouplen inn gn {500f*capacitor_scale}
Rbiasp gp gbias {200k*resistor_scale}
Rbiasn gn gbias {200k*resistor_scale}

* gate bias at 0.714 vdd, the bias replica's input level
Rdivtop vdd gbias {100k*resistor_scale}
Rdivbot gbias vss {250k*resistor_scale}
Cdiv gbias vss {500f*capacitor_scale}

* loads
Rloadp vdd outp {312.5*resistor_scale}
Rloadn vdd outn {312.5*resistor_scale}

* input pair
* Only the last stage's pair offset reaches the samplers, times its DC gain. The loads
* fix the output common mode with the replica's current, so the source resistors set the gain.
Ninp outn gp srcp vss nmos_slvt l=20n nfin=224 $ 8.4 mV offset sigma at ff, 2.9 uA per fin at tt and 3.6 at ff
Ninn outp gn srcn vss nmos_slvt l=20n nfin=224
Rdegp srcp tail {20*resistor_scale} $ DC gain 2.7 at tt and 3.0 at ff
Rdegn srcn tail {20*resistor_scale}

* tail
Ntail tail ibias vss vss nmos_rvt l=20n nfin=512 $ 2.5 uA per fin like the bias replica

* wire loads
Cw_gp gp vss {0.15f*capacitor_scale*wire_scale}
Cw_gn gn vss {0.15f*capacitor_scale*wire_scale}
Cw_gbias gbias vss {0.15f*capacitor_scale*wire_scale}
Cw_tail tail vss {0.15f*capacitor_scale*wire_scale}
Cw_srcp srcp vss {0.15f*capacitor_scale*wire_scale}
Cw_srcn srcn vss {0.15f*capacitor_scale*wire_scale}
.ends gain_stage
