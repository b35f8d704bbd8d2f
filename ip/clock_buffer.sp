* Ring phase buffer, two inverters
.subckt clock_buffer in out vdd vss
Nip mid in vdd vdd pmos_lvt l=20n nfin=24 $ wide for threshold matching between phases
Nin mid in vss vss nmos_lvt l=20n nfin=24
Nop out mid vdd vdd pmos_lvt l=20n nfin=24 $ 11 ps edges into 10 fF at tt
Non out mid vss vss nmos_lvt l=20n nfin=20
Cw_mid mid vss {0.15f*capacitor_scale*wire_scale}
.ends clock_buffer
