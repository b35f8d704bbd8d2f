* GAYLE channel models, written by channel/build_channel.py
* With pads and 50 ohm ports, |S21| of channel14 from DC to 10 GHz fits k/((1+s/p1)(1+s/p2))
* with p1 = 2.60 GHz and p2 = 13.99 GHz (in dB, within 2.3 dB).

* The lines are a board and a package, so their R, L, G and C stay fixed at every
* corner. Only the pad capacitors scale with capacitor_scale.
* Each segment is a lossless T line carrying the delay, then one lumped RLGC pi cell.
* Skin loss comes from parallel R-L blocks in series, dielectric loss from series
* R-C branches to ground.

.include pad_esd.sp

* Package, one side
.subckt package_cell a b
Rdc a s1 0.25
Rskin0 s1 s2 0.89766
Lskin0 s1 s2 1.4287e-09
Rskin1 s2 s3 1.1448
Lskin1 s2 s3 2.4729e-10
Rskin2 s3 s4 3.8021
Lskin2 s3 s4 1.1146e-10
Rskin3 s4 s5 10.594
Lskin3 s4 s5 4.2153e-11
Lline s5 b 1.2202e-10
Cline_a a 0 3.0356e-14
Rdiel0_a a d0_a 9931
Cdiel0_a d0_a 0 1.6026e-14
Rdiel1_a a d1_a 846.77
Cdiel1_a d1_a 0 1.1747e-14
Cline_b b 0 3.0356e-14
Rdiel0_b b d0_b 9931
Cdiel0_b d0_b 0 1.6026e-14
Rdiel1_b b d1_b 846.77
Cdiel1_b d1_b 0 1.1747e-14
.ends package_cell
.subckt package a b
T0 a 0 t0 0 Z0=50 TD=18.42p rel=10
X0 t0 n0 package_cell
T1 n0 0 t1 0 Z0=50 TD=13.58p rel=10
X1 t1 b package_cell
.ends package

* Board trace for 14 dB (400 ps), one side
.subckt board14_cell a b
Rdc a s1 0.20833
Rskin0 s1 s2 0.81058
Lskin0 s1 s2 1.2901e-09
Rskin1 s2 s3 1.0338
Lskin1 s2 s3 2.2331e-10
Rskin2 s3 s4 3.4333
Lskin2 s3 s4 1.0065e-10
Rskin3 s4 s5 9.5665
Lskin3 s4 s5 3.8064e-11
Lline s5 b 2.2958e-10
Cline_a a 0 2.6162e-14
Rdiel0_a a d0_a 2830.5
Cdiel0_a d0_a 0 5.6229e-14
Rdiel1_a a d1_a 241.34
Cdiel1_a d1_a 0 4.1216e-14
Cline_b b 0 2.6162e-14
Rdiel0_b b d0_b 2830.5
Cdiel0_b d0_b 0 5.6229e-14
Rdiel1_b b d1_b 241.34
Cdiel1_b d1_b 0 4.1216e-14
.ends board14_cell
.subckt board14 a b
T0 a 0 t0 0 Z0=50 TD=33.37p rel=10
X0 t0 n0 board14_cell
T1 n0 0 t1 0 Z0=50 TD=24.6p rel=10
X1 t1 n1 board14_cell
T2 n1 0 t2 0 Z0=50 TD=22.93p rel=10
X2 t2 n2 board14_cell
T3 n2 0 t3 0 Z0=50 TD=34.16p rel=10
X3 t3 n3 board14_cell
T4 n3 0 t4 0 Z0=50 TD=19.27p rel=10
X4 t4 n4 board14_cell
T5 n4 0 t5 0 Z0=50 TD=30p rel=10
X5 t5 n5 board14_cell
T6 n5 0 t6 0 Z0=50 TD=29.07p rel=10
X6 t6 n6 board14_cell
T7 n6 0 t7 0 Z0=50 TD=19.71p rel=10
X7 t7 n7 board14_cell
T8 n7 0 t8 0 Z0=50 TD=34.44p rel=10
X8 t8 n8 board14_cell
T9 n8 0 t9 0 Z0=50 TD=22.08p rel=10
X9 t9 n9 board14_cell
T10 n9 0 t10 0 Z0=50 TD=25.58p rel=10
X10 t10 n10 board14_cell
T11 n10 0 t11 0 Z0=50 TD=32.78p rel=10
X11 t11 b board14_cell
.ends board14

* Board trace for 18 dB (500 ps), one side
.subckt board18_cell a b
Rdc a s1 0.21429
Rskin0 s1 s2 0.94516
Lskin0 s1 s2 1.5043e-09
Rskin1 s2 s3 1.2054
Lskin1 s2 s3 2.6038e-10
Rskin2 s3 s4 4.0033
Lskin2 s3 s4 1.1736e-10
Rskin3 s4 s5 11.155
Lskin3 s4 s5 4.4384e-11
Lline s5 b 2.1789e-10
Cline_a a 0 2.052e-14
Rdiel0_a a d0_a 2426
Cdiel0_a d0_a 0 6.5605e-14
Rdiel1_a a d1_a 206.85
Cdiel1_a d1_a 0 4.8089e-14
Cline_b b 0 2.052e-14
Rdiel0_b b d0_b 2426
Cdiel0_b d0_b 0 6.5605e-14
Rdiel1_b b d1_b 206.85
Cdiel1_b d1_b 0 4.8089e-14
.ends board18_cell
.subckt board18 a b
T0 a 0 t0 0 Z0=50 TD=36.63p rel=10
X0 t0 n0 board18_cell
T1 n0 0 t1 0 Z0=50 TD=27.01p rel=10
X1 t1 n1 board18_cell
T2 n1 0 t2 0 Z0=50 TD=25.17p rel=10
X2 t2 n2 board18_cell
T3 n2 0 t3 0 Z0=50 TD=37.51p rel=10
X3 t3 n3 board18_cell
T4 n3 0 t4 0 Z0=50 TD=21.15p rel=10
X4 t4 n4 board18_cell
T5 n4 0 t5 0 Z0=50 TD=32.94p rel=10
X5 t5 n5 board18_cell
T6 n5 0 t6 0 Z0=50 TD=31.91p rel=10
X6 t6 n6 board18_cell
T7 n6 0 t7 0 Z0=50 TD=21.64p rel=10
X7 t7 n7 board18_cell
T8 n7 0 t8 0 Z0=50 TD=37.81p rel=10
X8 t8 n8 board18_cell
T9 n8 0 t9 0 Z0=50 TD=24.23p rel=10
X9 t9 n9 board18_cell
T10 n9 0 t10 0 Z0=50 TD=28.09p rel=10
X10 t10 n10 board18_cell
T11 n10 0 t11 0 Z0=50 TD=35.98p rel=10
X11 t11 n11 board18_cell
T12 n11 0 t12 0 Z0=50 TD=20.48p rel=10
X12 t12 n12 board18_cell
T13 n12 0 t13 0 Z0=50 TD=35.44p rel=10
X13 t13 b board18_cell
.ends board18

* Board trace for 22 dB (600 ps), one side
.subckt board22_cell a b
Rdc a s1 0.21875
Rskin0 s1 s2 1.0453
Lskin0 s1 s2 1.6637e-09
Rskin1 s2 s3 1.3332
Lskin1 s2 s3 2.8797e-10
Rskin2 s3 s4 4.4275
Lskin2 s3 s4 1.298e-10
Rskin3 s4 s5 12.337
Lskin3 s4 s5 4.9086e-11
Lline s5 b 2.0919e-10
Cline_a a 0 1.631e-14
Rdiel0_a a d0_a 2192.2
Cdiel0_a d0_a 0 7.2601e-14
Rdiel1_a a d1_a 186.92
Cdiel1_a d1_a 0 5.3217e-14
Cline_b b 0 1.631e-14
Rdiel0_b b d0_b 2192.2
Cdiel0_b d0_b 0 7.2601e-14
Rdiel1_b b d1_b 186.92
Cdiel1_b d1_b 0 5.3217e-14
.ends board22_cell
.subckt board22 a b
T0 a 0 t0 0 Z0=50 TD=39.41p rel=10
X0 t0 n0 board22_cell
T1 n0 0 t1 0 Z0=50 TD=29.06p rel=10
X1 t1 n1 board22_cell
T2 n1 0 t2 0 Z0=50 TD=27.08p rel=10
X2 t2 n2 board22_cell
T3 n2 0 t3 0 Z0=50 TD=40.35p rel=10
X3 t3 n3 board22_cell
T4 n3 0 t4 0 Z0=50 TD=22.76p rel=10
X4 t4 n4 board22_cell
T5 n4 0 t5 0 Z0=50 TD=35.43p rel=10
X5 t5 n5 board22_cell
T6 n5 0 t6 0 Z0=50 TD=34.33p rel=10
X6 t6 n6 board22_cell
T7 n6 0 t7 0 Z0=50 TD=23.28p rel=10
X7 t7 n7 board22_cell
T8 n7 0 t8 0 Z0=50 TD=40.68p rel=10
X8 t8 n8 board22_cell
T9 n8 0 t9 0 Z0=50 TD=26.07p rel=10
X9 t9 n9 board22_cell
T10 n9 0 t10 0 Z0=50 TD=30.21p rel=10
X10 t10 n10 board22_cell
T11 n10 0 t11 0 Z0=50 TD=38.71p rel=10
X11 t11 n11 board22_cell
T12 n11 0 t12 0 Z0=50 TD=22.04p rel=10
X12 t12 n12 board22_cell
T13 n12 0 t13 0 Z0=50 TD=38.13p rel=10
X13 t13 n13 board22_cell
T14 n13 0 t14 0 Z0=50 TD=31.07p rel=10
X14 t14 n14 board22_cell
T15 n14 0 t15 0 Z0=50 TD=25.39p rel=10
X15 t15 b board22_cell
.ends board22

* Board trace for 26 dB (700 ps), one side
.subckt board26_cell a b
Rdc a s1 0.22222
Rskin0 s1 s2 1.1238
Lskin0 s1 s2 1.7885e-09
Rskin1 s2 s3 1.4332
Lskin1 s2 s3 3.0959e-10
Rskin2 s3 s4 4.7599
Lskin2 s3 s4 1.3954e-10
Rskin3 s4 s5 13.263
Lskin3 s4 s5 5.2771e-11
Lline s5 b 2.0238e-10
Cline_a a 0 1.3007e-14
Rdiel0_a a d0_a 2038.1
Cdiel0_a d0_a 0 7.8089e-14
Rdiel1_a a d1_a 173.78
Cdiel1_a d1_a 0 5.7239e-14
Cline_b b 0 1.3007e-14
Rdiel0_b b d0_b 2038.1
Cdiel0_b d0_b 0 7.8089e-14
Rdiel1_b b d1_b 173.78
Cdiel1_b d1_b 0 5.7239e-14
.ends board26_cell
.subckt board26 a b
T0 a 0 t0 0 Z0=50 TD=41.04p rel=10
X0 t0 n0 board26_cell
T1 n0 0 t1 0 Z0=50 TD=30.25p rel=10
X1 t1 n1 board26_cell
T2 n1 0 t2 0 Z0=50 TD=28.2p rel=10
X2 t2 n2 board26_cell
T3 n2 0 t3 0 Z0=50 TD=42.01p rel=10
X3 t3 n3 board26_cell
T4 n3 0 t4 0 Z0=50 TD=23.69p rel=10
X4 t4 n4 board26_cell
T5 n4 0 t5 0 Z0=50 TD=36.89p rel=10
X5 t5 n5 board26_cell
T6 n5 0 t6 0 Z0=50 TD=35.75p rel=10
X6 t6 n6 board26_cell
T7 n6 0 t7 0 Z0=50 TD=24.24p rel=10
X7 t7 n7 board26_cell
T8 n7 0 t8 0 Z0=50 TD=42.36p rel=10
X8 t8 n8 board26_cell
T9 n8 0 t9 0 Z0=50 TD=27.15p rel=10
X9 t9 n9 board26_cell
T10 n9 0 t10 0 Z0=50 TD=31.46p rel=10
X10 t10 n10 board26_cell
T11 n10 0 t11 0 Z0=50 TD=40.31p rel=10
X11 t11 n11 board26_cell
T12 n11 0 t12 0 Z0=50 TD=22.95p rel=10
X12 t12 n12 board26_cell
T13 n12 0 t13 0 Z0=50 TD=39.7p rel=10
X13 t13 n13 board26_cell
T14 n13 0 t14 0 Z0=50 TD=32.35p rel=10
X14 t14 n14 board26_cell
T15 n14 0 t15 0 Z0=50 TD=26.43p rel=10
X15 t15 n15 board26_cell
T16 n15 0 t16 0 Z0=50 TD=42.51p rel=10
X16 t16 n16 board26_cell
T17 n16 0 t17 0 Z0=50 TD=24.72p rel=10
X17 t17 b board26_cell
.ends board26

* Board trace for 28 dB (750 ps), one side
.subckt board28_cell a b
Rdc a s1 0.215
Rskin0 s1 s2 1.0955
Lskin0 s1 s2 1.7435e-09
Rskin1 s2 s3 1.3972
Lskin1 s2 s3 3.018e-10
Rskin2 s3 s4 4.6401
Lskin2 s3 s4 1.3603e-10
Rskin3 s4 s5 12.929
Lskin3 s4 s5 5.1443e-11
Lline s5 b 2.0483e-10
Cline_a a 0 1.3932e-14
Rdiel0_a a d0_a 2079.1
Cdiel0_a d0_a 0 7.6551e-14
Rdiel1_a a d1_a 177.27
Cdiel1_a d1_a 0 5.6112e-14
Cline_b b 0 1.3932e-14
Rdiel0_b b d0_b 2079.1
Cdiel0_b d0_b 0 7.6551e-14
Rdiel1_b b d1_b 177.27
Cdiel1_b d1_b 0 5.6112e-14
.ends board28_cell
.subckt board28 a b
T0 a 0 t0 0 Z0=50 TD=38.9p rel=10
X0 t0 n0 board28_cell
T1 n0 0 t1 0 Z0=50 TD=28.68p rel=10
X1 t1 n1 board28_cell
T2 n1 0 t2 0 Z0=50 TD=26.73p rel=10
X2 t2 n2 board28_cell
T3 n2 0 t3 0 Z0=50 TD=39.83p rel=10
X3 t3 n3 board28_cell
T4 n3 0 t4 0 Z0=50 TD=22.46p rel=10
X4 t4 n4 board28_cell
T5 n4 0 t5 0 Z0=50 TD=34.97p rel=10
X5 t5 n5 board28_cell
T6 n5 0 t6 0 Z0=50 TD=33.89p rel=10
X6 t6 n6 board28_cell
T7 n6 0 t7 0 Z0=50 TD=22.98p rel=10
X7 t7 n7 board28_cell
T8 n7 0 t8 0 Z0=50 TD=40.15p rel=10
X8 t8 n8 board28_cell
T9 n8 0 t9 0 Z0=50 TD=25.73p rel=10
X9 t9 n9 board28_cell
T10 n9 0 t10 0 Z0=50 TD=29.82p rel=10
X10 t10 n10 board28_cell
T11 n10 0 t11 0 Z0=50 TD=38.21p rel=10
X11 t11 n11 board28_cell
T12 n11 0 t12 0 Z0=50 TD=21.75p rel=10
X12 t12 n12 board28_cell
T13 n12 0 t13 0 Z0=50 TD=37.64p rel=10
X13 t13 n13 board28_cell
T14 n13 0 t14 0 Z0=50 TD=30.67p rel=10
X14 t14 n14 board28_cell
T15 n14 0 t15 0 Z0=50 TD=25.06p rel=10
X15 t15 n15 board28_cell
T16 n15 0 t16 0 Z0=50 TD=40.3p rel=10
X16 t16 n16 board28_cell
T17 n16 0 t17 0 Z0=50 TD=23.43p rel=10
X17 t17 n17 board28_cell
T18 n17 0 t18 0 Z0=50 TD=33.07p rel=10
X18 t18 n18 board28_cell
T19 n18 0 t19 0 Z0=50 TD=35.73p rel=10
X19 t19 b board28_cell
.ends board28

* 14 dB at 8 GHz, 480 ps
.subckt channel14 txp txn padp padn
Xpad_tx txp txn 0 pad_esd
Xpackage_txp txp board_txp package
Xboard_p board_txp board_rxp board14
Xpackage_rxp board_rxp padp package
Xpackage_txn txn board_txn package
Xboard_n board_txn board_rxn board14
Xpackage_rxn board_rxn padn package
Xpad_rx padp padn 0 pad_esd
.ends channel14

* 18 dB at 8 GHz, 580 ps
.subckt channel18 txp txn padp padn
Xpad_tx txp txn 0 pad_esd
Xpackage_txp txp board_txp package
Xboard_p board_txp board_rxp board18
Xpackage_rxp board_rxp padp package
Xpackage_txn txn board_txn package
Xboard_n board_txn board_rxn board18
Xpackage_rxn board_rxn padn package
Xpad_rx padp padn 0 pad_esd
.ends channel18

* 22 dB at 8 GHz, 680 ps
.subckt channel22 txp txn padp padn
Xpad_tx txp txn 0 pad_esd
Xpackage_txp txp board_txp package
Xboard_p board_txp board_rxp board22
Xpackage_rxp board_rxp padp package
Xpackage_txn txn board_txn package
Xboard_n board_txn board_rxn board22
Xpackage_rxn board_rxn padn package
Xpad_rx padp padn 0 pad_esd
.ends channel22

* 26 dB at 8 GHz, 780 ps
.subckt channel26 txp txn padp padn
Xpad_tx txp txn 0 pad_esd
Xpackage_txp txp board_txp package
Xboard_p board_txp board_rxp board26
Xpackage_rxp board_rxp padp package
Xpackage_txn txn board_txn package
Xboard_n board_txn board_rxn board26
Xpackage_rxn board_rxn padn package
Xpad_rx padp padn 0 pad_esd
.ends channel26

* 28 dB at 8 GHz, 830 ps
.subckt channel28 txp txn padp padn
Xpad_tx txp txn 0 pad_esd
Xpackage_txp txp board_txp package
Xboard_p board_txp board_rxp board28
Xpackage_rxp board_rxp padp package
Xpackage_txn txn board_txn package
Xboard_n board_txn board_rxn board28
Xpackage_rxn board_rxn padn package
Xpad_rx padp padn 0 pad_esd
.ends channel28
