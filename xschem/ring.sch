v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -270 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} -300 -240 0 0 {name=p2 lab=n1}
C {devices/iopin.sym} -300 -210 0 0 {name=p3 lab=n2}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=n3}
C {devices/iopin.sym} -300 -150 0 0 {name=p5 lab=vss}
C {pmos_lvt.sym} 0 -200 0 0 {name=NP1A model=pmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vreg}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=pstack1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vreg}
C {pmos_lvt.sym} 0 -100 0 0 {name=NP1B model=pmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=pstack1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=n2}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=vreg}
C {nmos_lvt.sym} 0 0 0 0 {name=NN1A model=nmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=n2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=nstack1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {nmos_lvt.sym} 0 100 0 0 {name=NN1B model=nmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 20 70 0 0 {name=l13 lab=nstack1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
C {nmos_lvt.sym} 250 0 0 0 {name=NC1 model=nmos_lvt l=20n nfin=4500}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 230 0 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 270 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 270 0 0 0 {name=l20 lab=vss}
T {1400 fins a device: 4.3 mA at vc_mid, band 3 (ring_tb, tt, schematic)} 60 -230 0 0 0.15 0.15 {}
T {series pairs: twice the minimum length for flicker} 60 120 0 0 0.15 0.15 {}
T {4500-fin MOS load: band 0 at 7.0 GHz at vc_mid (ring_tb, tt, schematic)} 290 -40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 -200 0 0 {name=NP2A model=pmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l21 lab=vreg}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l23 lab=pstack2}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l24 lab=vreg}
C {pmos_lvt.sym} 500 -100 0 0 {name=NP2B model=pmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l25 lab=pstack2}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l26 lab=n2}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l27 lab=n3}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l28 lab=vreg}
C {nmos_lvt.sym} 500 0 0 0 {name=NN2A model=nmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l29 lab=n3}
C {devices/lab_pin.sym} 480 0 0 0 {name=l30 lab=n2}
C {devices/lab_pin.sym} 520 30 0 0 {name=l31 lab=nstack2}
C {devices/lab_pin.sym} 520 0 0 0 {name=l32 lab=vss}
C {nmos_lvt.sym} 500 100 0 0 {name=NN2B model=nmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 520 70 0 0 {name=l33 lab=nstack2}
C {devices/lab_pin.sym} 480 100 0 0 {name=l34 lab=n2}
C {devices/lab_pin.sym} 520 130 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l36 lab=vss}
C {nmos_lvt.sym} 750 0 0 0 {name=NC2 model=nmos_lvt l=20n nfin=4500}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 730 0 0 0 {name=l38 lab=n3}
C {devices/lab_pin.sym} 770 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 770 0 0 0 {name=l40 lab=vss}
T {same as stage 1} 560 -230 0 0 0.15 0.15 {}
T {same as stage 1} 790 -40 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1000 -200 0 0 {name=NP3A model=pmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l41 lab=vreg}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l42 lab=n3}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l43 lab=pstack3}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l44 lab=vreg}
C {pmos_lvt.sym} 1000 -100 0 0 {name=NP3B model=pmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l45 lab=pstack3}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l46 lab=n3}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l47 lab=n1}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l48 lab=vreg}
C {nmos_lvt.sym} 1000 0 0 0 {name=NN3A model=nmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 lab=n3}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l51 lab=nstack3}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l52 lab=vss}
C {nmos_lvt.sym} 1000 100 0 0 {name=NN3B model=nmos_lvt l=20n nfin=1400}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l53 lab=nstack3}
C {devices/lab_pin.sym} 980 100 0 0 {name=l54 lab=n3}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l56 lab=vss}
C {nmos_lvt.sym} 1250 0 0 0 {name=NC3 model=nmos_lvt l=20n nfin=4500}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l58 lab=n1}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l60 lab=vss}
T {same as stage 1} 1060 -230 0 0 0.15 0.15 {}
T {same as stage 1} 1290 -40 0 0 0.15 0.15 {}
