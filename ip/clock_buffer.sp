* Ring phase buffer, two inverters
.subckt clock_buffer in out vdd vss
* The input inverter trips above mid-supply, where the ring's rising edge is steeper, so
* its threshold mismatch moves the clock's rising edge less.
Nip mid in vdd vdd pmos_lvt l=20n nfin=96 $ twice Nin lifts the trip above mid-supply
Nin mid in vss vss nmos_lvt l=20n nfin=48 $ wide for threshold matching between phases, it times the clock's rising edge
Nop out mid vdd vdd pmos_lvt l=20n nfin=32 $ 5 ps rising edges into 8 fF at tt
Non out mid vss vss nmos_lvt l=20n nfin=24
Cw_mid mid vss {0.15f*capacitor_scale*wire_scale}
.ends clock_buffer
