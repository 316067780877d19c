v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-stage ring on the regulated rail, series pairs for twice the minimum length} -160 -400 0 0 0.3 0.3 {}
T {stage 1, n1 to n2} -40 -330 0 0 0.25 0.25 {}
T {stage 2, n2 to n3} 520 -330 0 0 0.25 0.25 {}
T {stage 3, n3 to n1} 1080 -330 0 0 0.25 0.25 {}
C {devices/iopin.sym} -160 -260 0 1 {name=p1 lab=vreg}
C {devices/iopin.sym} 1540 -70 3 0 {name=p2 lab=n1}
C {devices/iopin.sym} 420 -70 3 0 {name=p3 lab=n2}
C {devices/iopin.sym} 980 -70 3 0 {name=p4 lab=n3}
C {devices/iopin.sym} -160 230 0 1 {name=p5 lab=vss}
N -160 -260 20 -260 {lab=vreg}
N 20 -260 580 -260 {lab=vreg}
N 580 -260 1140 -260 {lab=vreg}
N -160 230 20 230 {lab=vss}
N 20 230 320 230 {lab=vss}
N 320 230 580 230 {lab=vss}
N 580 230 880 230 {lab=vss}
N 880 230 1140 230 {lab=vss}
N 1140 230 1440 230 {lab=vss}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l1 lab=n1}
C {pmos_lvt.sym} 0 -200 0 0 {name=NP1A model=pmos_lvt l=20n nfin=1400}
T {1400 fins: 4.3 mA at vc_mid, band 3
(ring_tb, tt, schematic)} 80 -225 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 -100 0 0 {name=NP1B model=pmos_lvt l=20n nfin=1400}
T {series pair: twice the minimum
length for lower flicker} 80 -125 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 40 0 0 {name=NN1A model=nmos_lvt l=20n nfin=1400}
T {1400 fins like the PMOS: near 50%
duty at vc_mid (ring_tb, tt, schematic)} 80 15 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 140 0 0 {name=NN1B model=nmos_lvt l=20n nfin=1400}
T {series pair, as NP1B} 80 125 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 300 40 0 0 {name=NC1 model=nmos_lvt l=20n nfin=4500}
T {4500-fin MOS load: band 0 at
7.0 GHz at vc_mid, tt (ring_tb,
schematic)} 340 75 0 0 0.2 0.2 {}
N 20 -230 20 -260 {lab=vreg}
N 20 -170 20 -150 {lab=pstack1}
N 20 -150 20 -130 {lab=pstack1}
C {devices/lab_wire.sym} 20 -150 0 0 {name=l2 lab=pstack1}
N 20 -70 20 -30 {lab=n2}
N 20 -30 20 10 {lab=n2}
N 20 70 20 90 {lab=nstack1}
N 20 90 20 110 {lab=nstack1}
C {devices/lab_wire.sym} 20 90 0 0 {name=l3 lab=nstack1}
N 20 170 20 230 {lab=vss}
N -40 -200 -40 -100 {lab=n1}
N -40 -100 -40 -30 {lab=n1}
N -40 -30 -40 40 {lab=n1}
N -40 40 -40 140 {lab=n1}
N -40 -200 -20 -200 {lab=n1}
N -40 -100 -20 -100 {lab=n1}
N -40 40 -20 40 {lab=n1}
N -40 140 -20 140 {lab=n1}
N 20 -200 50 -200 {lab=vreg}
C {devices/lab_pin.sym} 50 -200 0 1 {name=l4 lab=vreg}
N 20 -100 50 -100 {lab=vreg}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l5 lab=vreg}
N 20 40 50 40 {lab=vss}
C {devices/lab_pin.sym} 50 40 0 1 {name=l6 lab=vss}
N 20 140 50 140 {lab=vss}
C {devices/lab_pin.sym} 50 140 0 1 {name=l7 lab=vss}
N 20 -30 280 -30 {lab=n2}
N 280 -30 420 -30 {lab=n2}
N 420 -30 520 -30 {lab=n2}
N 420 -30 420 -70 {lab=n2}
N 280 -30 280 40 {lab=n2}
N 320 10 320 40 {lab=vss}
N 320 40 320 70 {lab=vss}
N 320 70 320 230 {lab=vss}
C {pmos_lvt.sym} 560 -200 0 0 {name=NP2A model=pmos_lvt l=20n nfin=1400}
T {as NP1A} 690 -210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 560 -100 0 0 {name=NP2B model=pmos_lvt l=20n nfin=1400}
T {as NP1B} 690 -110 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 560 40 0 0 {name=NN2A model=nmos_lvt l=20n nfin=1400}
T {as NN1A} 690 30 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 560 140 0 0 {name=NN2B model=nmos_lvt l=20n nfin=1400}
T {as NN1B} 690 130 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 860 40 0 0 {name=NC2 model=nmos_lvt l=20n nfin=4500}
T {as NC1} 900 75 0 0 0.2 0.2 {}
N 580 -230 580 -260 {lab=vreg}
N 580 -170 580 -150 {lab=pstack2}
N 580 -150 580 -130 {lab=pstack2}
C {devices/lab_wire.sym} 580 -150 0 0 {name=l8 lab=pstack2}
N 580 -70 580 -30 {lab=n3}
N 580 -30 580 10 {lab=n3}
N 580 70 580 90 {lab=nstack2}
N 580 90 580 110 {lab=nstack2}
C {devices/lab_wire.sym} 580 90 0 0 {name=l9 lab=nstack2}
N 580 170 580 230 {lab=vss}
N 520 -200 520 -100 {lab=n2}
N 520 -100 520 -30 {lab=n2}
N 520 -30 520 40 {lab=n2}
N 520 40 520 140 {lab=n2}
N 520 -200 540 -200 {lab=n2}
N 520 -100 540 -100 {lab=n2}
N 520 40 540 40 {lab=n2}
N 520 140 540 140 {lab=n2}
N 580 -200 610 -200 {lab=vreg}
C {devices/lab_pin.sym} 610 -200 0 1 {name=l10 lab=vreg}
N 580 -100 610 -100 {lab=vreg}
C {devices/lab_pin.sym} 610 -100 0 1 {name=l11 lab=vreg}
N 580 40 610 40 {lab=vss}
C {devices/lab_pin.sym} 610 40 0 1 {name=l12 lab=vss}
N 580 140 610 140 {lab=vss}
C {devices/lab_pin.sym} 610 140 0 1 {name=l13 lab=vss}
N 580 -30 840 -30 {lab=n3}
N 840 -30 980 -30 {lab=n3}
N 980 -30 1080 -30 {lab=n3}
N 980 -30 980 -70 {lab=n3}
N 840 -30 840 40 {lab=n3}
N 880 10 880 40 {lab=vss}
N 880 40 880 70 {lab=vss}
N 880 70 880 230 {lab=vss}
C {pmos_lvt.sym} 1120 -200 0 0 {name=NP3A model=pmos_lvt l=20n nfin=1400}
T {as NP1A} 1250 -210 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1120 -100 0 0 {name=NP3B model=pmos_lvt l=20n nfin=1400}
T {as NP1B} 1250 -110 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1120 40 0 0 {name=NN3A model=nmos_lvt l=20n nfin=1400}
T {as NN1A} 1250 30 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1120 140 0 0 {name=NN3B model=nmos_lvt l=20n nfin=1400}
T {as NN1B} 1250 130 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 1420 40 0 0 {name=NC3 model=nmos_lvt l=20n nfin=4500}
T {as NC1} 1460 75 0 0 0.2 0.2 {}
N 1140 -230 1140 -260 {lab=vreg}
N 1140 -170 1140 -150 {lab=pstack3}
N 1140 -150 1140 -130 {lab=pstack3}
C {devices/lab_wire.sym} 1140 -150 0 0 {name=l14 lab=pstack3}
N 1140 -70 1140 -30 {lab=n1}
N 1140 -30 1140 10 {lab=n1}
N 1140 70 1140 90 {lab=nstack3}
N 1140 90 1140 110 {lab=nstack3}
C {devices/lab_wire.sym} 1140 90 0 0 {name=l15 lab=nstack3}
N 1140 170 1140 230 {lab=vss}
N 1080 -200 1080 -100 {lab=n3}
N 1080 -100 1080 -30 {lab=n3}
N 1080 -30 1080 40 {lab=n3}
N 1080 40 1080 140 {lab=n3}
N 1080 -200 1100 -200 {lab=n3}
N 1080 -100 1100 -100 {lab=n3}
N 1080 40 1100 40 {lab=n3}
N 1080 140 1100 140 {lab=n3}
N 1140 -200 1170 -200 {lab=vreg}
C {devices/lab_pin.sym} 1170 -200 0 1 {name=l16 lab=vreg}
N 1140 -100 1170 -100 {lab=vreg}
C {devices/lab_pin.sym} 1170 -100 0 1 {name=l17 lab=vreg}
N 1140 40 1170 40 {lab=vss}
C {devices/lab_pin.sym} 1170 40 0 1 {name=l18 lab=vss}
N 1140 140 1170 140 {lab=vss}
C {devices/lab_pin.sym} 1170 140 0 1 {name=l19 lab=vss}
N 1140 -30 1400 -30 {lab=n1}
N 1400 -30 1540 -30 {lab=n1}
N 1540 -30 1540 -70 {lab=n1}
N 1400 -30 1400 40 {lab=n1}
N 1440 10 1440 40 {lab=vss}
N 1440 40 1440 70 {lab=vss}
N 1440 70 1440 230 {lab=vss}
