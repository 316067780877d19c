v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vreg}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=clk_out}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=clk_div}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=C1 value="\{5f*kc\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=x}
T {5 fF: couples 89% of the ring swing onto x (about 0.6 fF)} 40 -60 0 0 0.15 0.15 {}
C {devices/res.sym} 300 0 0 0 {name=R1 value="\{100k*kr\}" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=y}
T {100k: R1 C1 of 0.5 ns, high-pass corner well under 3 GHz} 340 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {4 fins: self-biased by R1, trip-point mismatch sets the duty error} 640 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {4 fins: equal to N1 so the trip point sits near VDD/2} 940 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=y}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=z}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {4 fins: full swing, same ratio as N1/N2} 1240 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l17 lab=z}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
T {4 fins: full swing} 1540 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 200 0 0 {name=N5 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=z}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=w}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
T {8 fins: taper step of about 3} 40 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 320 170 0 0 {name=l25 lab=w}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=z}
C {devices/lab_pin.sym} 320 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l28 lab=vss}
T {8 fins: taper step of about 3} 340 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=w}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=clk_out}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=vdd}
T {24 fins: 10 fF link input at a fanout of 3.6} 640 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 920 170 0 0 {name=l33 lab=clk_out}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=w}
C {devices/lab_pin.sym} 920 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l36 lab=vss}
T {24 fins: 10 fF link input at a fanout of 3.6} 940 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=z}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=clk_div}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
T {3 fins: one tspc2 clock input} 1240 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l41 lab=clk_div}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l42 lab=z}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l44 lab=vss}
T {3 fins: one tspc2 clock input} 1540 140 0 0 0.15 0.15 {}
T {The ring node is AC coupled into a self-biased VDD inverter, which restores the level at any vreg.} -400 -800 0 0 0.2 0.2 {}
T {Because x settles at the average of y, the duty cycle of y is pulled to that of the trip point.} -400 -775 0 0 0.2 0.2 {}
T {vreg is not used by this version and stays in the port list.} -400 -750 0 0 0.2 0.2 {}
