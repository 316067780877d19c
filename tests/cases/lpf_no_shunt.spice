* lpf cell without the shunt capacitor
.subckt lpf vctrl pre vtap vdd vss
R1 vctrl vz {1.25k*kr} m=1
C1 vz vss {53p*kc} m=1
Cwire_vctrl vctrl 0 {cwire*1.0}
.ends
