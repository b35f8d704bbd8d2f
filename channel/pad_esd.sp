* Pad and ESD load of one differential pad pair
.subckt pad_esd padp padn vss
Cpadp padp vss {150f*capacitor_scale}
Cpadn padn vss {150f*capacitor_scale}
.ends pad_esd
