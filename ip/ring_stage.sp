* Current-starved pseudo-differential ring stage
.subckt ring_stage inp inn outp outn band2 band1 band0 ictl vdd vss

* foot current source
* Starving the pull-down leaves every rising edge unstarved and steep, so the buffers'
* own threshold mismatch costs little timing on the clock's rising edges.
Nfoot bottom ictl foot vss nmos_lvt l=20n nfin=112 $ mirrors the DAC output diode, wide for matching between stages
Rfoot foot vss {500*resistor_scale} $ degeneration cuts the foot's threshold mismatch in the stage current

* inverter pair
Nmpp outp inn vdd vdd pmos_lvt l=20n nfin=48 $ wide so device capacitance, not the phase wire, sets the node load
Nmnp outp inn bottom vss nmos_lvt l=20n nfin=48
Nmpn outn inp vdd vdd pmos_lvt l=20n nfin=48
Nmnn outn inp bottom vss nmos_lvt l=20n nfin=48

* cross-coupled keepers
* Two thirds of the inverter width. At a third the ring can sit in a common-mode latch,
* both outputs of each stage equal, and never start.
Nkpp outp outn vdd vdd pmos_lvt l=20n nfin=32
Nknp outp outn bottom vss nmos_lvt l=20n nfin=32
Nkpn outn outp vdd vdd pmos_lvt l=20n nfin=32
Nknn outn outp bottom vss nmos_lvt l=20n nfin=32

* band capacitors
Cb0p outp sb0p {1.3f*capacitor_scale}
Cb1p outp sb1p {2.6f*capacitor_scale}
Cb2p outp sb2p {5.2f*capacitor_scale}
Cb0n outn sb0n {1.3f*capacitor_scale}
Cb1n outn sb1n {2.6f*capacitor_scale}
Cb2n outn sb2n {5.2f*capacitor_scale}
Nsb0p sb0p band0 vss vss nmos_lvt l=20n nfin=3 $ switch width scales with its capacitor
Nsb1p sb1p band1 vss vss nmos_lvt l=20n nfin=6
Nsb2p sb2p band2 vss vss nmos_lvt l=20n nfin=12
Nsb0n sb0n band0 vss vss nmos_lvt l=20n nfin=3
Nsb1n sb1n band1 vss vss nmos_lvt l=20n nfin=6
Nsb2n sb2n band2 vss vss nmos_lvt l=20n nfin=12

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
