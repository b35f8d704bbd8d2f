* StrongARM sampler with PMOS current offset trim
.subckt strongarm inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss

* tail switch
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 $ two thirds of one input side, keeps the clk pin near 1.3 fF

* input pair
Ninp xp inp tail vss nmos_lvt l=20n nfin=24 $ 6.1 mV offset sigma per device
Ninn xn inn tail vss nmos_lvt l=20n nfin=24

* regenerative latch
Nlatp outp outn xp vss nmos_lvt l=20n nfin=8 $ a third of the input pair, sets the trip point late
Nlatn outn outp xn vss nmos_lvt l=20n nfin=8
Nplatp outp outn vdd vdd pmos_lvt l=20n nfin=6 $ sets tau_reg with the SR latch load
Nplatn outn outp vdd vdd pmos_lvt l=20n nfin=6

* late keepers
* Once decided, the low output is held by its own pull-down, so a later input reversal
* cannot drag it back through the input pair while the trim current lifts that side.
* Their foot opens two gate delays after clk, so they add nothing to the integration.
Nkdp1 clkb clk vdd vdd pmos_lvt l=20n nfin=1 $ delay line, smallest load on clk
Nkdn1 clkb clk vss vss nmos_lvt l=20n nfin=1
Nkdp2 clkd clkb vdd vdd pmos_lvt l=20n nfin=1
Nkdn2 clkd clkb vss vss nmos_lvt l=20n nfin=1
Nkeepp outp outn keep vss nmos_lvt l=20n nfin=2 $ outlasts the trim current on a reversed input
Nkeepn outn outp keep vss nmos_lvt l=20n nfin=2
Nkeepfoot keep clkd vss vss nmos_lvt l=20n nfin=4 $ off in precharge, so the keepers never fight it

* precharge
Nppreop outp clk vdd vdd pmos_lvt l=20n nfin=3 $ outputs back at vdd within the 125 ps low phase at ss
Nppreon outn clk vdd vdd pmos_lvt l=20n nfin=3
Npprexp xp clk vdd vdd pmos_lvt l=20n nfin=2
Npprexn xn clk vdd vdd pmos_lvt l=20n nfin=2

* offset trim
* A PMOS stack slows the side it feeds. The n-side stacks conduct while their bit is 0 and
* xp carries the code-16 share permanently, so code 16 is balanced. Each bit is built from
* four-high unit stacks whose nodes are merged here, so a node's wire load scales with the
* bit weight.
Ntn4_0 tn4_1 trim4 vdd vdd pmos_lvt l=20n nfin=16
Ntn4_1 tn4_2 trim4 tn4_1 vdd pmos_lvt l=20n nfin=16
Ntn4_2 tn4_3 trim4 tn4_2 vdd pmos_lvt l=20n nfin=16
Ntn4_3 xn trim4 tn4_3 vdd pmos_lvt l=20n nfin=16
Ntn3_0 tn3_1 trim3 vdd vdd pmos_lvt l=20n nfin=8
Ntn3_1 tn3_2 trim3 tn3_1 vdd pmos_lvt l=20n nfin=8
Ntn3_2 tn3_3 trim3 tn3_2 vdd pmos_lvt l=20n nfin=8
Ntn3_3 xn trim3 tn3_3 vdd pmos_lvt l=20n nfin=8
Ntn2_0 tn2_1 trim2 vdd vdd pmos_lvt l=20n nfin=4
Ntn2_1 tn2_2 trim2 tn2_1 vdd pmos_lvt l=20n nfin=4
Ntn2_2 tn2_3 trim2 tn2_2 vdd pmos_lvt l=20n nfin=4
Ntn2_3 xn trim2 tn2_3 vdd pmos_lvt l=20n nfin=4
Ntn1_0 tn1_1 trim1 vdd vdd pmos_lvt l=20n nfin=2
Ntn1_1 tn1_2 trim1 tn1_1 vdd pmos_lvt l=20n nfin=2
Ntn1_2 tn1_3 trim1 tn1_2 vdd pmos_lvt l=20n nfin=2
Ntn1_3 xn trim1 tn1_3 vdd pmos_lvt l=20n nfin=2
Ntn0_0 tn0_1 trim0 vdd vdd pmos_lvt l=20n nfin=1
Ntn0_1 tn0_2 trim0 tn0_1 vdd pmos_lvt l=20n nfin=1
Ntn0_2 tn0_3 trim0 tn0_2 vdd pmos_lvt l=20n nfin=1
Ntn0_3 xn trim0 tn0_3 vdd pmos_lvt l=20n nfin=1

* code-16 share on xp, and an idle copy of the top bit for equal loading
Ntp3_0 tp3_1 vss vdd vdd pmos_lvt l=20n nfin=8
Ntp3_1 tp3_2 vss tp3_1 vdd pmos_lvt l=20n nfin=8
Ntp3_2 tp3_3 vss tp3_2 vdd pmos_lvt l=20n nfin=8
Ntp3_3 xp vss tp3_3 vdd pmos_lvt l=20n nfin=8
Ntp2_0 tp2_1 vss vdd vdd pmos_lvt l=20n nfin=4
Ntp2_1 tp2_2 vss tp2_1 vdd pmos_lvt l=20n nfin=4
Ntp2_2 tp2_3 vss tp2_2 vdd pmos_lvt l=20n nfin=4
Ntp2_3 xp vss tp2_3 vdd pmos_lvt l=20n nfin=4
Ntp1_0 tp1_1 vss vdd vdd pmos_lvt l=20n nfin=2
Ntp1_1 tp1_2 vss tp1_1 vdd pmos_lvt l=20n nfin=2
Ntp1_2 tp1_3 vss tp1_2 vdd pmos_lvt l=20n nfin=2
Ntp1_3 xp vss tp1_3 vdd pmos_lvt l=20n nfin=2
Ntp0_0 tp0_1 vss vdd vdd pmos_lvt l=20n nfin=1
Ntp0_1 tp0_2 vss tp0_1 vdd pmos_lvt l=20n nfin=1
Ntp0_2 tp0_3 vss tp0_2 vdd pmos_lvt l=20n nfin=1
Ntp0_3 xp vss tp0_3 vdd pmos_lvt l=20n nfin=1
Ntpd_0 tpd_1 vdd vdd vdd pmos_lvt l=20n nfin=16
Ntpd_1 tpd_2 vdd tpd_1 vdd pmos_lvt l=20n nfin=16
Ntpd_2 tpd_3 vdd tpd_2 vdd pmos_lvt l=20n nfin=16
Ntpd_3 xp vdd tpd_3 vdd pmos_lvt l=20n nfin=16

* wire loads
Cw_keep keep vss {0.15f*capacitor_scale*wire_scale}
Cw_clkb clkb vss {0.15f*capacitor_scale*wire_scale}
Cw_clkd clkd vss {0.15f*capacitor_scale*wire_scale}
Cw_tail tail vss {0.15f*capacitor_scale*wire_scale}
Cw_xp xp vss {0.15f*capacitor_scale*wire_scale}
Cw_xn xn vss {0.15f*capacitor_scale*wire_scale}
Cw_tn4_1 tn4_1 vss {2.4f*capacitor_scale*wire_scale}
Cw_tn4_2 tn4_2 vss {2.4f*capacitor_scale*wire_scale}
Cw_tn4_3 tn4_3 vss {2.4f*capacitor_scale*wire_scale}
Cw_tn3_1 tn3_1 vss {1.2f*capacitor_scale*wire_scale}
Cw_tn3_2 tn3_2 vss {1.2f*capacitor_scale*wire_scale}
Cw_tn3_3 tn3_3 vss {1.2f*capacitor_scale*wire_scale}
Cw_tn2_1 tn2_1 vss {0.6f*capacitor_scale*wire_scale}
Cw_tn2_2 tn2_2 vss {0.6f*capacitor_scale*wire_scale}
Cw_tn2_3 tn2_3 vss {0.6f*capacitor_scale*wire_scale}
Cw_tn1_1 tn1_1 vss {0.3f*capacitor_scale*wire_scale}
Cw_tn1_2 tn1_2 vss {0.3f*capacitor_scale*wire_scale}
Cw_tn1_3 tn1_3 vss {0.3f*capacitor_scale*wire_scale}
Cw_tn0_1 tn0_1 vss {0.15f*capacitor_scale*wire_scale}
Cw_tn0_2 tn0_2 vss {0.15f*capacitor_scale*wire_scale}
Cw_tn0_3 tn0_3 vss {0.15f*capacitor_scale*wire_scale}
Cw_tp3_1 tp3_1 vss {1.2f*capacitor_scale*wire_scale}
Cw_tp3_2 tp3_2 vss {1.2f*capacitor_scale*wire_scale}
Cw_tp3_3 tp3_3 vss {1.2f*capacitor_scale*wire_scale}
Cw_tp2_1 tp2_1 vss {0.6f*capacitor_scale*wire_scale}
Cw_tp2_2 tp2_2 vss {0.6f*capacitor_scale*wire_scale}
Cw_tp2_3 tp2_3 vss {0.6f*capacitor_scale*wire_scale}
Cw_tp1_1 tp1_1 vss {0.3f*capacitor_scale*wire_scale}
Cw_tp1_2 tp1_2 vss {0.3f*capacitor_scale*wire_scale}
Cw_tp1_3 tp1_3 vss {0.3f*capacitor_scale*wire_scale}
Cw_tp0_1 tp0_1 vss {0.15f*capacitor_scale*wire_scale}
Cw_tp0_2 tp0_2 vss {0.15f*capacitor_scale*wire_scale}
Cw_tp0_3 tp0_3 vss {0.15f*capacitor_scale*wire_scale}
Cw_tpd_1 tpd_1 vss {2.4f*capacitor_scale*wire_scale}
Cw_tpd_2 tpd_2 vss {2.4f*capacitor_scale*wire_scale}
Cw_tpd_3 tpd_3 vss {2.4f*capacitor_scale*wire_scale}
.ends strongarm
