* StrongARM sampler with an offset trim from an auxiliary pair on two resistor ladders
.subckt strongarm inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss

* tail switch
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 $ two thirds of one input side

* input pair
Ninp xp inp tail vss nmos_lvt l=20n nfin=24 $ 6.1 mV offset sigma per device
Ninn xn inn tail vss nmos_lvt l=20n nfin=24

* regenerative latch
Nlatp outp outn xp vss nmos_lvt l=20n nfin=32 $ its threshold reaches the input nearly undivided, so wider than the input pair
Nlatn outn outp xn vss nmos_lvt l=20n nfin=32
Nplatp outp outn vdd vdd pmos_lvt l=20n nfin=6 $ sets tau_reg with the SR latch load
Nplatn outn outp vdd vdd pmos_lvt l=20n nfin=6

* precharge
Nppreop outp clk vdd vdd pmos_lvt l=20n nfin=6 $ equalises the outputs in the slice's 100 ps low phase at ss with doubled wires, where 3 fins left 10 mV of hysteresis
Nppreon outn clk vdd vdd pmos_lvt l=20n nfin=6
Npprexp xp clk vdd vdd pmos_lvt l=20n nfin=2
Npprexn xn clk vdd vdd pmos_lvt l=20n nfin=2

* offset trim
* An auxiliary pair beside the input pair takes a differential voltage gp - gn that two
* R-2R ladders make from the trim bits. The weights are ratios of ideal resistors, so every
* code moves the threshold by the same step under any mismatch. The pair's own mismatch
* only scales the step and adds a fixed offset that the code absorbs. The xp ladder takes
* the inverted bits, so the threshold rises with the code and zero lies between 15 and 16.
Nauxp xp gp tsa vss nmos_lvt l=20n nfin=5 $ 13.6 mV a code at the gates gives about 5.2 mV at the input
Nauxn xn gn tsa vss nmos_lvt l=20n nfin=5
Natail tsa clk vss vss nmos_lvt l=20n nfin=20 $ a switch, not a current source: a tail near the pair's size steered it and compressed the ends

* bit drivers: equal 4-fin inverters, about 4 kohm against a 200 kohm leg, so the
* difference between a leg pulled up and one pulled down moves a weight by well under 1%
Ntbp0 trimb0 trim0 vdd vdd pmos_lvt l=20n nfin=4
Ntbn0 trimb0 trim0 vss vss nmos_lvt l=20n nfin=4
Nttp0 trimt0 trimb0 vdd vdd pmos_lvt l=20n nfin=4
Nttn0 trimt0 trimb0 vss vss nmos_lvt l=20n nfin=4
Ntbp1 trimb1 trim1 vdd vdd pmos_lvt l=20n nfin=4
Ntbn1 trimb1 trim1 vss vss nmos_lvt l=20n nfin=4
Nttp1 trimt1 trimb1 vdd vdd pmos_lvt l=20n nfin=4
Nttn1 trimt1 trimb1 vss vss nmos_lvt l=20n nfin=4
Ntbp2 trimb2 trim2 vdd vdd pmos_lvt l=20n nfin=4
Ntbn2 trimb2 trim2 vss vss nmos_lvt l=20n nfin=4
Nttp2 trimt2 trimb2 vdd vdd pmos_lvt l=20n nfin=4
Nttn2 trimt2 trimb2 vss vss nmos_lvt l=20n nfin=4
Ntbp3 trimb3 trim3 vdd vdd pmos_lvt l=20n nfin=4
Ntbn3 trimb3 trim3 vss vss nmos_lvt l=20n nfin=4
Nttp3 trimt3 trimb3 vdd vdd pmos_lvt l=20n nfin=4
Nttn3 trimt3 trimb3 vss vss nmos_lvt l=20n nfin=4
Ntbp4 trimb4 trim4 vdd vdd pmos_lvt l=20n nfin=4
Ntbn4 trimb4 trim4 vss vss nmos_lvt l=20n nfin=4
Nttp4 trimt4 trimb4 vdd vdd pmos_lvt l=20n nfin=4
Nttn4 trimt4 trimb4 vss vss nmos_lvt l=20n nfin=4

* R-2R ladders: each gives vdd x (its bits' value)/32 behind 100 kohm, which keeps the
* drivers' on-resistance near 4% of a leg and the ladder's current near 2 uA a side
Rlegp0 trimb0 lp0 {200k*resistor_scale}
Rlegp1 trimb1 lp1 {200k*resistor_scale}
Rlegp2 trimb2 lp2 {200k*resistor_scale}
Rlegp3 trimb3 lp3 {200k*resistor_scale}
Rlegp4 trimb4 gp {200k*resistor_scale}
Rendp lp0 vss {200k*resistor_scale}
Rserp0 lp0 lp1 {100k*resistor_scale}
Rserp1 lp1 lp2 {100k*resistor_scale}
Rserp2 lp2 lp3 {100k*resistor_scale}
Rserp3 lp3 gp {100k*resistor_scale}
Rlegn0 trimt0 ln0 {200k*resistor_scale}
Rlegn1 trimt1 ln1 {200k*resistor_scale}
Rlegn2 trimt2 ln2 {200k*resistor_scale}
Rlegn3 trimt3 ln3 {200k*resistor_scale}
Rlegn4 trimt4 gn {200k*resistor_scale}
Rendn ln0 vss {200k*resistor_scale}
Rsern0 ln0 ln1 {100k*resistor_scale}
Rsern1 ln1 ln2 {100k*resistor_scale}
Rsern2 ln2 ln3 {100k*resistor_scale}
Rsern3 ln3 gn {100k*resistor_scale}

* Pull-ups to vdd divide each ladder's swing by 3.2 and lift the gates to 0.59 V at tt.
* A code then moves gp - gn by 13.6 mV, the ends stand at +-0.21 V, and the lower gate
* keeps 0.48 V, so the pair stays linear at the ends at ss. Weaker pull-ups with a larger
* swing compressed the top codes at ss.
Rpullp gp vdd {45k*resistor_scale}
Rpulln gn vdd {45k*resistor_scale}

* Decoupling: with the ladder and pull-up's 31 kohm it settles a code change in 1.6 ns
* (four clk500 cycles pass before a count), and it holds the x nodes' kickback through
* the pair's overlap to about a mV during the high phase, undone in precharge.
Cdecp gp vss {50f*capacitor_scale}
Cdecn gn vss {50f*capacitor_scale}

* wire loads
Cw_tail tail vss {0.15f*capacitor_scale*wire_scale}
Cw_tsa tsa vss {0.15f*capacitor_scale*wire_scale}
Cw_xp xp vss {0.15f*capacitor_scale*wire_scale}
Cw_xn xn vss {0.15f*capacitor_scale*wire_scale}
Cw_gp gp vss {0.15f*capacitor_scale*wire_scale}
Cw_gn gn vss {0.15f*capacitor_scale*wire_scale}
Cw_lp0 lp0 vss {0.15f*capacitor_scale*wire_scale}
Cw_lp1 lp1 vss {0.15f*capacitor_scale*wire_scale}
Cw_lp2 lp2 vss {0.15f*capacitor_scale*wire_scale}
Cw_lp3 lp3 vss {0.15f*capacitor_scale*wire_scale}
Cw_ln0 ln0 vss {0.15f*capacitor_scale*wire_scale}
Cw_ln1 ln1 vss {0.15f*capacitor_scale*wire_scale}
Cw_ln2 ln2 vss {0.15f*capacitor_scale*wire_scale}
Cw_ln3 ln3 vss {0.15f*capacitor_scale*wire_scale}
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
