v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=q}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=rst}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stage 1 input, 2 fins} 40 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=m}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {stage 1 clock} 340 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {stage 1 input} 640 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {3 fins: beats the two-PMOS stack N1/N2 in reset} 940 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {stage 2 precharge} 1240 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=s2}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {stage 2 evaluate} 1540 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=s2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {stage 2 clock foot} 40 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 lab=qb}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
T {stage 3 pull-up} 340 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 lab=qb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 lab=s3}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
T {stage 3 clock} 640 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 lab=s3}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
T {stage 3 pull-down} 940 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 lab=q}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
T {4 fins: drives the next divider clock} 1240 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l45 lab=q}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
T {4 fins: drives the next divider clock} 1540 140 0 0 0.15 0.15 {}
