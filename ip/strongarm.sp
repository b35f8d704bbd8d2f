* StrongARM sampler with steered NMOS offset trim
.subckt strongarm inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss

* tail switch
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 $ two thirds of one input side; with the clocked trim foot the clk pin carries 25 fins

* input pair
Ninp xp inp tail vss nmos_lvt l=20n nfin=24 $ 6.1 mV offset sigma per device
Ninn xn inn tail vss nmos_lvt l=20n nfin=24

* regenerative latch
Nlatp outp outn xp vss nmos_lvt l=20n nfin=8 $ a third of the input pair, sets the trip point late
Nlatn outn outp xn vss nmos_lvt l=20n nfin=8
Nplatp outp outn vdd vdd pmos_lvt l=20n nfin=6 $ sets tau_reg with the SR latch load
Nplatn outn outp vdd vdd pmos_lvt l=20n nfin=6

* precharge
Nppreop outp clk vdd vdd pmos_lvt l=20n nfin=3 $ outputs back at vdd within the 125 ps low phase at ss
Nppreon outn clk vdd vdd pmos_lvt l=20n nfin=3
Npprexp xp clk vdd vdd pmos_lvt l=20n nfin=2
Npprexn xn clk vdd vdd pmos_lvt l=20n nfin=2

* offset trim
* Each bit drives a unit on one side and its twin on the other, so exactly 31 fins of unit
* always conduct and only their split between xp and xn follows the code. The x nodes then
* carry the same unit capacitance at every code. The units share a source node whose current
* is set by two feet, one on the tail and one switched by clk on its own.
Ntbp0 trimb0 trim0 vdd vdd pmos_lvt l=20n nfin=1 $ bit drivers sized with their units, so x's kickback cannot lift a gate
Ntbn0 trimb0 trim0 vss vss nmos_lvt l=20n nfin=1
Nttp0 trimt0 trimb0 vdd vdd pmos_lvt l=20n nfin=1
Nttn0 trimt0 trimb0 vss vss nmos_lvt l=20n nfin=1
Ntbp1 trimb1 trim1 vdd vdd pmos_lvt l=20n nfin=2
Ntbn1 trimb1 trim1 vss vss nmos_lvt l=20n nfin=2
Nttp1 trimt1 trimb1 vdd vdd pmos_lvt l=20n nfin=2
Nttn1 trimt1 trimb1 vss vss nmos_lvt l=20n nfin=2
Ntbp2 trimb2 trim2 vdd vdd pmos_lvt l=20n nfin=4
Ntbn2 trimb2 trim2 vss vss nmos_lvt l=20n nfin=4
Nttp2 trimt2 trimb2 vdd vdd pmos_lvt l=20n nfin=4
Nttn2 trimt2 trimb2 vss vss nmos_lvt l=20n nfin=4
Ntbp3 trimb3 trim3 vdd vdd pmos_lvt l=20n nfin=8
Ntbn3 trimb3 trim3 vss vss nmos_lvt l=20n nfin=8
Nttp3 trimt3 trimb3 vdd vdd pmos_lvt l=20n nfin=8
Nttn3 trimt3 trimb3 vss vss nmos_lvt l=20n nfin=8
Ntbp4 trimb4 trim4 vdd vdd pmos_lvt l=20n nfin=16
Ntbn4 trimb4 trim4 vss vss nmos_lvt l=20n nfin=16
Nttp4 trimt4 trimb4 vdd vdd pmos_lvt l=20n nfin=16
Nttn4 trimt4 trimb4 vss vss nmos_lvt l=20n nfin=16

* units, on xp while their bit is 0
Nup0 xp trimb0 ts vss nmos_lvt l=20n nfin=1 $ one fin a step, binary weights
Nun0 xn trimt0 ts vss nmos_lvt l=20n nfin=1
Nup1 xp trimb1 ts vss nmos_lvt l=20n nfin=2
Nun1 xn trimt1 ts vss nmos_lvt l=20n nfin=2
Nup2 xp trimb2 ts vss nmos_lvt l=20n nfin=4
Nun2 xn trimt2 ts vss nmos_lvt l=20n nfin=4
Nup3 xp trimb3 ts vss nmos_lvt l=20n nfin=8
Nun3 xn trimt3 ts vss nmos_lvt l=20n nfin=8
Nup4 xp trimb4 ts vss nmos_lvt l=20n nfin=16
Nun4 xn trimt4 ts vss nmos_lvt l=20n nfin=16
Ndp xp vdd ts vss nmos_lvt l=20n nfin=1 $ always on, takes a share of the trim current and sets the step near 5 mV
Ndn xn vdd ts vss nmos_lvt l=20n nfin=1

* trim feet
* The foot on the tail gives a step that grows from ff to ss, the clocked foot one that
* shrinks, so 2 and 9 fins hold the step within 5.0 to 5.3 mV over the corners.
Nfoot ts vdd tail vss nmos_lvt l=20n nfin=2 $ a small tail share, whose step grows toward ss against the clocked foot
Nfown ts clk vss vss nmos_lvt l=20n nfin=9 $ carries most of the trim current, off in precharge so nothing flows then

* wire loads
Cw_tail tail vss {0.15f*capacitor_scale*wire_scale}
Cw_xp xp vss {0.15f*capacitor_scale*wire_scale}
Cw_xn xn vss {0.15f*capacitor_scale*wire_scale}
Cw_ts ts vss {0.15f*capacitor_scale*wire_scale}
Cw_trimb0 trimb0 vss {0.15f*capacitor_scale*wire_scale}
Cw_trimt0 trimt0 vss {0.15f*capacitor_scale*wire_scale}
Cw_trimb1 trimb1 vss {0.15f*capacitor_scale*wire_scale}
Cw_trimt1 trimt1 vss {0.15f*capacitor_scale*wire_scale}
Cw_trimb2 trimb2 vss {0.15f*capacitor_scale*wire_scale}
Cw_trimt2 trimt2 vss {0.15f*capacitor_scale*wire_scale}
Cw_trimb3 trimb3 vss {0.15f*capacitor_scale*wire_scale}
Cw_trimt3 trimt3 vss {0.15f*capacitor_scale*wire_scale}
Cw_trimb4 trimb4 vss {0.15f*capacitor_scale*wire_scale}
Cw_trimt4 trimt4 vss {0.15f*capacitor_scale*wire_scale}
.ends strongarm
