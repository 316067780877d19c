* lpf cell with an unreadable capacitor value
.subckt lpf vctrl pre vtap vdd vss
R1 vctrl vz {1.25k*kr} m=1
C1 vz vss {53p*kq} m=1
C2 vctrl vss {2.65p*kc} m=1
.ends
