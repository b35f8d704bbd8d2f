* Current-starved pseudo-differential ring stage
.subckt ring_stage inp inn outp outn band2 band1 band0 ictl vdd vss

* foot current source
* Only the pull-down is starved, so the rising edges, which the clocks use, stay faster
* than the falling ones.
Nfoot bottom ictl foot vss nmos_lvt l=20n nfin=1344 $ 4.2 times the DAC output diode, near 0.4 uA a fin for matching between stages
Rfoot foot vss {166.7*resistor_scale} $ degeneration cuts the foot's threshold mismatch in the stage current

* inverter pair
* The PMOS turn on along the slow starved fall of the stage before, so their threshold
* mismatch moves the rising edges that time the clocks. We make them twice the NMOS,
* whose current the foot sets anyway.
Nmpp outp inn vdd vdd pmos_lvt l=20n nfin=192 $ wide for matching, and so devices, not the phase wire, set the node load
Nmnp outp inn bottom vss nmos_lvt l=20n nfin=96 $ narrower would add its own resistance to the starved fall
Nmpn outn inp vdd vdd pmos_lvt l=20n nfin=192
Nmnn outn inp bottom vss nmos_lvt l=20n nfin=96

* cross-coupled keepers
* Two thirds of the inverter width. At a third the ring can sit in a common-mode latch,
* both outputs of each stage equal, and never start.
Nkpp outp outn vdd vdd pmos_lvt l=20n nfin=128
Nknp outp outn bottom vss nmos_lvt l=20n nfin=64
Nkpn outn outp vdd vdd pmos_lvt l=20n nfin=128
Nknn outn outp bottom vss nmos_lvt l=20n nfin=64

* band capacitors
* Sized with the stage's device capacitance, so bands stay about 6% apart and 4 GHz at tt
* sits in band 3 near the mid coarse code.
Cb0p outp sb0p {3.9f*capacitor_scale}
Cb1p outp sb1p {7.8f*capacitor_scale}
Cb2p outp sb2p {15.6f*capacitor_scale}
Cb0n outn sb0n {3.9f*capacitor_scale}
Cb1n outn sb1n {7.8f*capacitor_scale}
Cb2n outn sb2n {15.6f*capacitor_scale}
Nsb0p sb0p band0 vss vss nmos_lvt l=20n nfin=9 $ switch width scales with its capacitor
Nsb1p sb1p band1 vss vss nmos_lvt l=20n nfin=18
Nsb2p sb2p band2 vss vss nmos_lvt l=20n nfin=36
Nsb0n sb0n band0 vss vss nmos_lvt l=20n nfin=9
Nsb1n sb1n band1 vss vss nmos_lvt l=20n nfin=18
Nsb2n sb2n band2 vss vss nmos_lvt l=20n nfin=36

* wire loads
Cw_bottom bottom vss {0.15f*capacitor_scale*wire_scale}
Cw_foot foot vss {0.15f*capacitor_scale*wire_scale}
Cw_sb0p sb0p vss {0.15f*capacitor_scale*wire_scale}
Cw_sb1p sb1p vss {0.15f*capacitor_scale*wire_scale}
Cw_sb2p sb2p vss {0.15f*capacitor_scale*wire_scale}
Cw_sb0n sb0n vss {0.15f*capacitor_scale*wire_scale}
Cw_sb1n sb1n vss {0.15f*capacitor_scale*wire_scale}
Cw_sb2n sb2n vss {0.15f*capacitor_scale*wire_scale}
.ends ring_stage
