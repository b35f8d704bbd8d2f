* NAND set-reset latch with active-low inputs on the ground side
.subckt sr_latch s r q qb vdd vss

* Two-fin PMOS against three-fin NMOS stacks balance the NAND edges.

* q = nand(s, qb)
Npq_s q s vdd vdd pmos_lvt l=20n nfin=2
Npq_qb q qb vdd vdd pmos_lvt l=20n nfin=2
Nq_qb q qb sq vss nmos_lvt l=20n nfin=3
Nq_s sq s vss vss nmos_lvt l=20n nfin=3 $ s on the ground side, so the load on the StrongARM does not follow the stored bit

* qb = nand(r, q)
Npqb_r qb r vdd vdd pmos_lvt l=20n nfin=2
Npqb_q qb q vdd vdd pmos_lvt l=20n nfin=2
Nqb_q qb q sqb vss nmos_lvt l=20n nfin=3
Nqb_r sqb r vss vss nmos_lvt l=20n nfin=3

Cw_sq sq vss {0.15f*capacitor_scale*wire_scale}
Cw_sqb sqb vss {0.15f*capacitor_scale*wire_scale}
.ends sr_latch
