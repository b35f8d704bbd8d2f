* 100 ohm termination with AC coupling and a calibration disconnect
.subckt rx_term padp padn inp inn vcm_in cal vdd vss

* termination
Rtermp padp ctap {50*resistor_scale}
Rtermn padn ctap {50*resistor_scale}
Ctap ctap vss {1p*capacitor_scale} $ centre tap bypass, 20 ohm at 8 GHz for common mode

* coupling and input bias
Ccouplep padp acp {500f*capacitor_scale}
Ccouplen padn acn {500f*capacitor_scale}
Rbiasp acp vcm_in {200k*resistor_scale} $ 100 ns with 500 fF, so a run of seven droops under 1%
Rbiasn acn vcm_in {200k*resistor_scale}

* cal inverter
Ninvp calb cal vdd vdd pmos_lvt l=20n nfin=2 $ static control, smallest that holds the gates
Ninvn calb cal vss vss nmos_lvt l=20n nfin=2

* series switches, open while cal is high
* The PMOS carries most of the current, because at a 0.45 V common mode its gate drive
* is 0.45 V against the NMOS's 0.25 V.
Nseriesp_p acp cal inp vdd pmos_slvt l=20n nfin=48 $ pole with 20 fF of CTLE gate 29 GHz at ss, 42 GHz at tt
Nseriesn_p acp calb inp vss nmos_slvt l=20n nfin=16 $ a third of the PMOS for its small gate drive
Nseriesp_n acn cal inn vdd pmos_slvt l=20n nfin=48
Nseriesn_n acn calb inn vss nmos_slvt l=20n nfin=16

* hold switches, tie the outputs to vcm_in while cal is high
* The kit's cards show almost no drain-source capacitance on an open switch, so we size
* the hold against an assumed 0.5 fF across each series switch, which leaks 0.6% at 8 GHz
* at ss. An off switch adds so little load that this costs the input pole under 1 GHz.
Nholdp_p inp calb vcm_in vdd pmos_slvt l=20n nfin=48 $ about 240 ohm with the NMOS at ss
Nholdn_p inp cal vcm_in vss nmos_slvt l=20n nfin=16
Nholdp_n inn calb vcm_in vdd pmos_slvt l=20n nfin=48
Nholdn_n inn cal vcm_in vss nmos_slvt l=20n nfin=16

* wire loads
Cw_ctap ctap vss {0.15f*capacitor_scale*wire_scale}
Cw_acp acp vss {0.15f*capacitor_scale*wire_scale}
Cw_acn acn vss {0.15f*capacitor_scale*wire_scale}
Cw_calb calb vss {0.15f*capacitor_scale*wire_scale}

.ends rx_term
