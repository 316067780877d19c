* lpf cell cards as xschem and wirecap write them
.subckt lpf vctrl pre vtap vdd vss
R1 vctrl vz {1.25k*kr} m=1
C1 vz vss {53p*kc} m=1
C2 vctrl vss {2.65p*kc} m=1
Nsw vctrl pre vtap vss nmos_lvt l=20n nfin=48
Rft fres vss {200k*kr} m=1
Cwire_vz vz 0 {cwire*1.0}
Cwire_vctrl vctrl 0 {cwire*1.0}
.ends
