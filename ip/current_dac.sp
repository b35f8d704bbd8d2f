* Ring current DAC: base current plus a held coarse code and a fine thermometer
.subckt current_dac coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ibase ictl vdd vss

* summing diode and output mirror
Nsum sum sum vdd vdd pmos_lvt l=20n nfin=483 $ low density keeps sum high, so the DAC stacks keep 5 Ut of drain headroom at ss
Nmirror ictl sum vdd vdd pmos_lvt l=20n nfin=107 $ 107/483 puts band 3 at mid codes near 4 GHz at tt
Nout ictl ictl out vss nmos_lvt l=20n nfin=320 $ ring feet run at 1344/320 of its current, at the same low density
Rout out vss {700*resistor_scale} $ same degeneration as the feet, scaled by 1344/320
Cdec ictl vss {100f*capacitor_scale} $ holds ictl against the feet's gate kickback

* base current
Nbase sum ibase vss vss nmos_lvt l=20n nfin=96 $ 480 uA, keeps the ring running at code 0

* unit gate reference
* Every DAC source is a copy of Nrep at 19.5 nA per fin with 150 mV across its resistor.
* The resistor divides each device's threshold offset by about six, which is what lets
* a few thousand fins hold the coarse carries and the fine units to a fraction of an LSB.
Nref pref ibase vss vss nmos_lvt l=20n nfin=32 $ 160 uA, 7% sigma, the largest part of the DAC's gain error
Nrefd pref pref pa vdd pmos_lvt l=20n nfin=64 $ 2.5 uA per fin, as dense as its copy below
Rrefd vdd pa {625*resistor_scale} $ 100 mV of degeneration cuts the mirror's offset by almost three
Nrefm vg pref pb vdd pmos_lvt l=20n nfin=32 $ halves the reference into the replica
Rrefm vdd pb {1.25k*resistor_scale}
Nrep vg vg rs vss nmos_lvt l=20n nfin=4096 $ 80 uA at 19.5 nA per fin
Rrep rs vss {1.875k*resistor_scale} $ 7.68 Mohm fins, the resistance of every source times its fins
Cvg vg vss {200f*capacitor_scale} $ keeps ring and supply ripple off the sources' gates

* coarse top bits, three thermometer units of 256 LSB
* The switch networks decode coarse9 and coarse8, so a unit is on while the top bits exceed
* its index. 128-fin switches drop 27 mV at ss in the series pair's 40 uA, which costs it
* 0.15 LSB.
Nt0a sum coarse9 tu0 vss nmos_lvt l=20n nfin=128
Nt0b sum coarse8 tu0 vss nmos_lvt l=20n nfin=128
Nt0 tu0 vg ts0 vss nmos_lvt l=20n nfin=2048 $ 8 fins an LSB hold a carry to 1.4 LSB sigma
Rt0 ts0 vss {3.75k*resistor_scale}
Nt1a sum coarse9 tu1 vss nmos_lvt l=20n nfin=128
Nt1 tu1 vg ts1 vss nmos_lvt l=20n nfin=2048
Rt1 ts1 vss {3.75k*resistor_scale}
Nt2a sum coarse9 tm2 vss nmos_lvt l=20n nfin=128
Nt2b tm2 coarse8 tu2 vss nmos_lvt l=20n nfin=128
Nt2 tu2 vg ts2 vss nmos_lvt l=20n nfin=2048
Rt2 ts2 vss {3.75k*resistor_scale}

* coarse binary bits, 8 fins an LSB, switches scaled with their current
Nbs7 sum coarse7 bd7 vss nmos_lvt l=20n nfin=64
Nb7 bd7 vg bs7 vss nmos_lvt l=20n nfin=1024
Rb7 bs7 vss {7.5k*resistor_scale}
Nbs6 sum coarse6 bd6 vss nmos_lvt l=20n nfin=32
Nb6 bd6 vg bs6 vss nmos_lvt l=20n nfin=512
Rb6 bs6 vss {15k*resistor_scale}
Nbs5 sum coarse5 bd5 vss nmos_lvt l=20n nfin=16
Nb5 bd5 vg bs5 vss nmos_lvt l=20n nfin=256
Rb5 bs5 vss {30k*resistor_scale}
Nbs4 sum coarse4 bd4 vss nmos_lvt l=20n nfin=8
Nb4 bd4 vg bs4 vss nmos_lvt l=20n nfin=128
Rb4 bs4 vss {60k*resistor_scale}
Nbs3 sum coarse3 bd3 vss nmos_lvt l=20n nfin=4
Nb3 bd3 vg bs3 vss nmos_lvt l=20n nfin=64
Rb3 bs3 vss {120k*resistor_scale}
Nbs2 sum coarse2 bd2 vss nmos_lvt l=20n nfin=2
Nb2 bd2 vg bs2 vss nmos_lvt l=20n nfin=32
Rb2 bs2 vss {240k*resistor_scale}
Nbs1 sum coarse1 bd1 vss nmos_lvt l=20n nfin=1
Nb1 bd1 vg bs1 vss nmos_lvt l=20n nfin=16
Rb1 bs1 vss {480k*resistor_scale}
Nbs0 sum coarse0 bd0 vss nmos_lvt l=20n nfin=1
Nb0 bd0 vg bs0 vss nmos_lvt l=20n nfin=8
Rb0 bs0 vss {960k*resistor_scale}

* fine units
* Each PMOS unit's resistor hangs from its enable, so the enable itself switches the unit
* and a unit costs one device. The units sum in fsum, which is mirrored into sum.
Nfref vgp vg fr vss nmos_lvt l=20n nfin=64 $ copy of the coarse sources, so fine tracks the coarse LSB
Rfref fr vss {120k*resistor_scale}
Nfrep vgp vgp fp vdd pmos_lvt l=20n nfin=60 $ 64/60 sets the fine unit to 0.53 coarse LSB
Rfrep vdd fp {128k*resistor_scale}
Nfkeep fsum vgp fk vdd pmos_lvt l=20n nfin=32 $ eight units always on keep fsum from collapsing at code 0
Rfkeep vdd fk {240k*resistor_scale}
Nfsum fsum fsum fm vss nmos_lvt l=20n nfin=160 $ sized for the full 39 units
Rfsum fm vss {48k*resistor_scale}
Nfmir sum fsum fn vss nmos_lvt l=20n nfin=160 $ 1:1 into sum
Rfmir fn vss {48k*resistor_scale}
Nf0 fsum vgp fs0 vdd pmos_lvt l=20n nfin=4 $ 0.53 LSB, 4 fins hold a unit to 8% sigma
Rf0 fine0 fs0 {1.92meg*resistor_scale}
Nf1 fsum vgp fs1 vdd pmos_lvt l=20n nfin=4
Rf1 fine1 fs1 {1.92meg*resistor_scale}
Nf2 fsum vgp fs2 vdd pmos_lvt l=20n nfin=4
Rf2 fine2 fs2 {1.92meg*resistor_scale}
Nf3 fsum vgp fs3 vdd pmos_lvt l=20n nfin=4
Rf3 fine3 fs3 {1.92meg*resistor_scale}
Nf4 fsum vgp fs4 vdd pmos_lvt l=20n nfin=4
Rf4 fine4 fs4 {1.92meg*resistor_scale}
Nf5 fsum vgp fs5 vdd pmos_lvt l=20n nfin=4
Rf5 fine5 fs5 {1.92meg*resistor_scale}
Nf6 fsum vgp fs6 vdd pmos_lvt l=20n nfin=4
Rf6 fine6 fs6 {1.92meg*resistor_scale}
Nf7 fsum vgp fs7 vdd pmos_lvt l=20n nfin=4
Rf7 fine7 fs7 {1.92meg*resistor_scale}
Nf8 fsum vgp fs8 vdd pmos_lvt l=20n nfin=4
Rf8 fine8 fs8 {1.92meg*resistor_scale}
Nf9 fsum vgp fs9 vdd pmos_lvt l=20n nfin=4
Rf9 fine9 fs9 {1.92meg*resistor_scale}
Nf10 fsum vgp fs10 vdd pmos_lvt l=20n nfin=4
Rf10 fine10 fs10 {1.92meg*resistor_scale}
Nf11 fsum vgp fs11 vdd pmos_lvt l=20n nfin=4
Rf11 fine11 fs11 {1.92meg*resistor_scale}
Nf12 fsum vgp fs12 vdd pmos_lvt l=20n nfin=4
Rf12 fine12 fs12 {1.92meg*resistor_scale}
Nf13 fsum vgp fs13 vdd pmos_lvt l=20n nfin=4
Rf13 fine13 fs13 {1.92meg*resistor_scale}
Nf14 fsum vgp fs14 vdd pmos_lvt l=20n nfin=4
Rf14 fine14 fs14 {1.92meg*resistor_scale}
Nf15 fsum vgp fs15 vdd pmos_lvt l=20n nfin=4
Rf15 fine15 fs15 {1.92meg*resistor_scale}
Nf16 fsum vgp fs16 vdd pmos_lvt l=20n nfin=4
Rf16 fine16 fs16 {1.92meg*resistor_scale}
Nf17 fsum vgp fs17 vdd pmos_lvt l=20n nfin=4
Rf17 fine17 fs17 {1.92meg*resistor_scale}
Nf18 fsum vgp fs18 vdd pmos_lvt l=20n nfin=4
Rf18 fine18 fs18 {1.92meg*resistor_scale}
Nf19 fsum vgp fs19 vdd pmos_lvt l=20n nfin=4
Rf19 fine19 fs19 {1.92meg*resistor_scale}
Nf20 fsum vgp fs20 vdd pmos_lvt l=20n nfin=4
Rf20 fine20 fs20 {1.92meg*resistor_scale}
Nf21 fsum vgp fs21 vdd pmos_lvt l=20n nfin=4
Rf21 fine21 fs21 {1.92meg*resistor_scale}
Nf22 fsum vgp fs22 vdd pmos_lvt l=20n nfin=4
Rf22 fine22 fs22 {1.92meg*resistor_scale}
Nf23 fsum vgp fs23 vdd pmos_lvt l=20n nfin=4
Rf23 fine23 fs23 {1.92meg*resistor_scale}
Nf24 fsum vgp fs24 vdd pmos_lvt l=20n nfin=4
Rf24 fine24 fs24 {1.92meg*resistor_scale}
Nf25 fsum vgp fs25 vdd pmos_lvt l=20n nfin=4
Rf25 fine25 fs25 {1.92meg*resistor_scale}
Nf26 fsum vgp fs26 vdd pmos_lvt l=20n nfin=4
Rf26 fine26 fs26 {1.92meg*resistor_scale}
Nf27 fsum vgp fs27 vdd pmos_lvt l=20n nfin=4
Rf27 fine27 fs27 {1.92meg*resistor_scale}
Nf28 fsum vgp fs28 vdd pmos_lvt l=20n nfin=4
Rf28 fine28 fs28 {1.92meg*resistor_scale}
Nf29 fsum vgp fs29 vdd pmos_lvt l=20n nfin=4
Rf29 fine29 fs29 {1.92meg*resistor_scale}
Nf30 fsum vgp fs30 vdd pmos_lvt l=20n nfin=4
Rf30 fine30 fs30 {1.92meg*resistor_scale}

* wire loads
Cw_sum sum vss {0.15f*capacitor_scale*wire_scale}
Cw_out out vss {0.15f*capacitor_scale*wire_scale}
Cw_pref pref vss {0.15f*capacitor_scale*wire_scale}
Cw_pa pa vss {0.15f*capacitor_scale*wire_scale}
Cw_pb pb vss {0.15f*capacitor_scale*wire_scale}
Cw_vg vg vss {0.15f*capacitor_scale*wire_scale}
Cw_rs rs vss {0.15f*capacitor_scale*wire_scale}
Cw_tu0 tu0 vss {0.15f*capacitor_scale*wire_scale}
Cw_ts0 ts0 vss {0.15f*capacitor_scale*wire_scale}
Cw_tu1 tu1 vss {0.15f*capacitor_scale*wire_scale}
Cw_ts1 ts1 vss {0.15f*capacitor_scale*wire_scale}
Cw_tm2 tm2 vss {0.15f*capacitor_scale*wire_scale}
Cw_tu2 tu2 vss {0.15f*capacitor_scale*wire_scale}
Cw_ts2 ts2 vss {0.15f*capacitor_scale*wire_scale}
Cw_bd7 bd7 vss {0.15f*capacitor_scale*wire_scale}
Cw_bs7 bs7 vss {0.15f*capacitor_scale*wire_scale}
Cw_bd6 bd6 vss {0.15f*capacitor_scale*wire_scale}
Cw_bs6 bs6 vss {0.15f*capacitor_scale*wire_scale}
Cw_bd5 bd5 vss {0.15f*capacitor_scale*wire_scale}
Cw_bs5 bs5 vss {0.15f*capacitor_scale*wire_scale}
Cw_bd4 bd4 vss {0.15f*capacitor_scale*wire_scale}
Cw_bs4 bs4 vss {0.15f*capacitor_scale*wire_scale}
Cw_bd3 bd3 vss {0.15f*capacitor_scale*wire_scale}
Cw_bs3 bs3 vss {0.15f*capacitor_scale*wire_scale}
Cw_bd2 bd2 vss {0.15f*capacitor_scale*wire_scale}
Cw_bs2 bs2 vss {0.15f*capacitor_scale*wire_scale}
Cw_bd1 bd1 vss {0.15f*capacitor_scale*wire_scale}
Cw_bs1 bs1 vss {0.15f*capacitor_scale*wire_scale}
Cw_bd0 bd0 vss {0.15f*capacitor_scale*wire_scale}
Cw_bs0 bs0 vss {0.15f*capacitor_scale*wire_scale}
Cw_vgp vgp vss {0.15f*capacitor_scale*wire_scale}
Cw_fr fr vss {0.15f*capacitor_scale*wire_scale}
Cw_fp fp vss {0.15f*capacitor_scale*wire_scale}
Cw_fk fk vss {0.15f*capacitor_scale*wire_scale}
Cw_fsum fsum vss {0.15f*capacitor_scale*wire_scale}
Cw_fm fm vss {0.15f*capacitor_scale*wire_scale}
Cw_fn fn vss {0.15f*capacitor_scale*wire_scale}
Cw_fs0 fs0 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs1 fs1 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs2 fs2 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs3 fs3 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs4 fs4 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs5 fs5 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs6 fs6 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs7 fs7 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs8 fs8 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs9 fs9 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs10 fs10 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs11 fs11 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs12 fs12 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs13 fs13 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs14 fs14 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs15 fs15 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs16 fs16 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs17 fs17 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs18 fs18 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs19 fs19 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs20 fs20 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs21 fs21 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs22 fs22 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs23 fs23 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs24 fs24 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs25 fs25 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs26 fs26 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs27 fs27 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs28 fs28 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs29 fs29 vss {0.15f*capacitor_scale*wire_scale}
Cw_fs30 fs30 vss {0.15f*capacitor_scale*wire_scale}
.ends current_dac
