* Source-degenerated CTLE with split tails and a 4-bit Rs and Cs bank
.subckt ctle inp inn outp outn code3 code2 code1 code0 ibias vdd vss params: stage=1

* values per position in the chain
* stage=1 puts the zero on the channel's dominant pole and stage=2 on its second one.
* Every branch has the same R*C, so the zero holds across codes and only the
* degeneration moves. At code 15 each CTLE's source pole meets its output pole.
* The first CTLE's zero at code 15 rises about twice from ss to ss with R and C at 0.85,
* so from code 8 up a capacitor bridges the open bit-3 switch and adds Cs. Its zero then
* lies below the channel's pole at nominal R and C and stays below it at the low end.
* The second CTLE drives an AC-coupled gain stage, so its output common mode is free
* and its smaller load lifts the output pole onto the source pole.
* The first CTLE's noise sets the chain's at high codes, so it runs four copies of the
* pair, tails and switches on a quarter of the resistances, at the same load drop and R*C.
* Its cextra is sized for degenerated tails, whose output resistance is twice a bare tail's.
* The third CTLE serves the long-reach mode only. Its zero and degeneration come from a
* sweep of the zero on the model's 28 dB margin, because no channel fit places a third pole.
* Its zero sits low because the margins fell as the zero rose above 0.7 GHz. The 3.2 kohm
* unit covers the best codes of every corner, and the second CTLE's load and pair serve
* unchanged because both drive an AC-coupled pair.
.param runit_1=4k
.param runit_2=800
.param runit_3=3.2k
.param zero_1=2.6g
.param zero_2=14g
.param zero_3=0.5g
.param cextra_1=11f
.param cextra_2=0
.param cextra_3=0
.param rload_1=167
.param rload_2=400
.param rload_3=400
* The second CTLE adds only 0.6 dB at 8 GHz, and every long-reach code already peaks past
* the four-stage chain's code 15, so neither bank has a bridge.
.param cbridge_1=120f
.param cbridge_2=0
.param cbridge_3=0
.param copies_1=4
.param copies_2=1
.param copies_3=1

* stage select
* A stage number other than 1, 2 or 3 makes every value infinite, so ngspice stops on the
* first element instead of quietly building another stage.
.param stage_check={1/(stage==1 || stage==2 || stage==3)}
.param runit={(stage==1 ? runit_1 : stage==2 ? runit_2 : runit_3)*stage_check}
.param zero={(stage==1 ? zero_1 : stage==2 ? zero_2 : zero_3)*stage_check}
.param tauz={1/(6.283185307*zero)}
.param cextra={(stage==1 ? cextra_1 : stage==2 ? cextra_2 : cextra_3)*stage_check}
.param rload={(stage==1 ? rload_1 : stage==2 ? rload_2 : rload_3)*stage_check}
.param cbridge={(stage==1 ? cbridge_1 : stage==2 ? cbridge_2 : cbridge_3)*stage_check}
.param copies={(stage==1 ? copies_1 : stage==2 ? copies_2 : copies_3)*stage_check}
* Every ictle tail drops about 50 mV on a resistor of 20 kohm over its fins, as the bias
* replica does, so the tails keep 2.5 uA per fin and their noise power falls by a third.
.param rtail={167/copies}

* loads
Rloadp vdd outp {rload*resistor_scale}
Rloadn vdd outn {rload*resistor_scale}

* input pair
Ninp outn inp sp vss nmos_slvt l=20n nfin=120 m={copies} $ 2.5 uA per fin, the low vgs leaves the tails headroom
Ninn outp inn sn vss nmos_slvt l=20n nfin=120 m={copies}

* split tails
Ntailp sp ibias tailp vss nmos_rvt l=20n nfin=120 m={copies} $ 2.5 uA per fin like the bias replica
Ntailn sn ibias tailn vss nmos_rvt l=20n nfin=120 m={copies}
Rtailp tailp vss {rtail*resistor_scale} $ source degeneration lowers the tails' noise
Rtailn tailn vss {rtail*resistor_scale}

* fixed degeneration, the code 15 value
Rbase sp sn {runit/2*resistor_scale}
Cbase sp sn {(2*tauz/runit+cextra)*capacitor_scale} $ cextra makes up for the tails' output conductance

* switched branches, each R half parallel with 2C either side of its switch
Rb3p sp b3p {runit/16*resistor_scale}
Cb3p sp b3p {16*tauz/runit*capacitor_scale}
Nsw3 b3p code3b b3n vss nmos_slvt l=20n nfin=24 m={copies} $ about 6% of the first CTLE's branch resistance
Cbridge3 b3p b3n {cbridge*capacitor_scale} $ in series with the branch's 122 fF it adds 61 fF of Cs, which keeps 10.7 dB of peaking at ss with R and C at 0.85
Rb3n b3n sn {runit/16*resistor_scale}
Cb3n b3n sn {16*tauz/runit*capacitor_scale}

Rb2p sp b2p {runit/8*resistor_scale}
Cb2p sp b2p {8*tauz/runit*capacitor_scale}
Nsw2 b2p code2b b2n vss nmos_slvt l=20n nfin=12 m={copies}
Rb2n b2n sn {runit/8*resistor_scale}
Cb2n b2n sn {8*tauz/runit*capacitor_scale}

Rb1p sp b1p {runit/4*resistor_scale}
Cb1p sp b1p {4*tauz/runit*capacitor_scale}
Nsw1 b1p code1b b1n vss nmos_slvt l=20n nfin=6 m={copies}
Rb1n b1n sn {runit/4*resistor_scale}
Cb1n b1n sn {4*tauz/runit*capacitor_scale}

Rb0p sp b0p {runit/2*resistor_scale}
Cb0p sp b0p {2*tauz/runit*capacitor_scale}
Nsw0 b0p code0b b0n vss nmos_slvt l=20n nfin=3 m={copies}
Rb0n b0n sn {runit/2*resistor_scale}
Cb0n b0n sn {2*tauz/runit*capacitor_scale}

* code inverters, a low bit switches its branch in
Npinv3 code3b code3 vdd vdd pmos_lvt l=20n nfin=2
Nninv3 code3b code3 vss vss nmos_lvt l=20n nfin=2
Npinv2 code2b code2 vdd vdd pmos_lvt l=20n nfin=2
Nninv2 code2b code2 vss vss nmos_lvt l=20n nfin=2
Npinv1 code1b code1 vdd vdd pmos_lvt l=20n nfin=2
Nninv1 code1b code1 vss vss nmos_lvt l=20n nfin=2
Npinv0 code0b code0 vdd vdd pmos_lvt l=20n nfin=2
Nninv0 code0b code0 vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_sp sp vss {0.15f*capacitor_scale*wire_scale}
Cw_sn sn vss {0.15f*capacitor_scale*wire_scale}
Cw_tailp tailp vss {0.15f*capacitor_scale*wire_scale}
Cw_tailn tailn vss {0.15f*capacitor_scale*wire_scale}
Cw_b3p b3p vss {0.15f*capacitor_scale*wire_scale}
Cw_b3n b3n vss {0.15f*capacitor_scale*wire_scale}
Cw_b2p b2p vss {0.15f*capacitor_scale*wire_scale}
Cw_b2n b2n vss {0.15f*capacitor_scale*wire_scale}
Cw_b1p b1p vss {0.15f*capacitor_scale*wire_scale}
Cw_b1n b1n vss {0.15f*capacitor_scale*wire_scale}
Cw_b0p b0p vss {0.15f*capacitor_scale*wire_scale}
Cw_b0n b0n vss {0.15f*capacitor_scale*wire_scale}
Cw_code3b code3b vss {0.15f*capacitor_scale*wire_scale}
Cw_code2b code2b vss {0.15f*capacitor_scale*wire_scale}
Cw_code1b code1b vss {0.15f*capacitor_scale*wire_scale}
Cw_code0b code0b vss {0.15f*capacitor_scale*wire_scale}
.ends ctle
