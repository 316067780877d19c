v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=pre}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vmid}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value="\{1.25k*kr\}"}
T {R1 sets the zero with C1} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vz}
C {devices/capa.sym} 200 0 0 0 {name=C1 value="\{53p*kc\}"}
T {C1} 240 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=vz}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 0 0 0 {name=C2 value="\{2.65p*kc\}"}
T {C2, one twentieth of C1} 440 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 600 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=3}
T {complement for the precharge gate} 640 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 800 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1000 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=24}
T {precharge gate, a few hundred ohms against the 1.25k of R1 at ss_hot} 1040 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l15 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 1200 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=32}
T {PMOS half stacked: off at vc_hi its vsg is only -0.15 V} 1240 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1400 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l23 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l25 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
