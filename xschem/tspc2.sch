v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc2: TSPC flop with qb fed back to its input, divide by 2} -240 -330 0 0 0.3 0.3 {}
T {stage 1} -20 -260 0 0 0.25 0.25 {}
T {stage 2} 280 -260 0 0 0.25 0.25 {}
T {stage 3} 480 -260 0 0 0.25 0.25 {}
T {output} 680 -260 0 0 0.25 0.25 {}
T {Flop speed: every flop device is 2 fins, which counts at 34.5 GHz at ss_hot (div_tspc2_fmax_tb, schematic), four times band 0 at vc_hi.} -240 290 0 0 0.2 0.2 {}
C {devices/ipin.sym} -220 -200 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -170 -170 0 0 {name=p2 lab=q}
C {devices/ipin.sym} -220 -140 0 0 {name=p3 lab=rst}
C {devices/iopin.sym} -220 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -220 -80 0 0 {name=p5 lab=vss}

C {pmos_lvt.sym} 0 -120 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
T {NP1 2 fins: stage 1 input, flop speed (see below)} 60 -130 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=vdd}
N 20 -90 20 -70 {lab=m}
C {devices/lab_wire.sym} 20 -80 0 0 {name=l30 lab=m}
C {pmos_lvt.sym} 0 -40 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
T {NP2 2 fins: clocked, one of four clk gates (8 fins in all)} 60 -50 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l5 lab=vdd}
N 20 -10 20 30 {lab=a}
C {nmos_lvt.sym} 0 60 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
T {N1 2 fins: stage 1 pull-down, flop speed} -190 45 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
C {nmos_lvt.sym} 100 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
T {N2 3 fins: holds a low against the PMOS stack in reset} 90 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 80 60 0 0 {name=l9 lab=rst}
C {devices/lab_pin.sym} 120 60 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 120 90 0 1 {name=l11 lab=vss}
N 120 30 120 10 {lab=a}
N 20 10 200 10 {lab=a}
C {devices/lab_wire.sym} 160 10 0 0 {name=l31 lab=a}
N 200 10 200 60 {lab=a}
N 200 60 280 60 {lab=a}

C {pmos_lvt.sym} 300 -40 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
T {NP3 2 fins: clocked precharge of b, one of four clk gates} 280 -235 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l14 lab=vdd}
N 320 -10 320 30 {lab=b}
C {nmos_lvt.sym} 300 60 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
T {N3 2 fins: evaluates a into b, flop speed} 280 -220 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 320 60 0 1 {name=l15 lab=vss}
N 320 90 320 130 {lab=s2}
C {devices/lab_wire.sym} 320 110 0 0 {name=l33 lab=s2}
C {nmos_lvt.sym} 300 160 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
T {N4 2 fins: clocked foot of stage 2, one of four clk gates} 280 -205 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 280 160 0 0 {name=l16 lab=clk}
C {devices/lab_pin.sym} 320 160 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 320 190 0 1 {name=l18 lab=vss}
N 320 10 420 10 {lab=b}
C {devices/lab_wire.sym} 370 10 0 0 {name=l32 lab=b}
N 420 -40 420 160 {lab=b}
N 420 -40 480 -40 {lab=b}
N 420 160 480 160 {lab=b}

C {pmos_lvt.sym} 500 -40 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2}
T {NP4 2 fins: pulls qb high from b, flop speed} 480 -185 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l20 lab=vdd}
N 520 -10 520 30 {lab=qb}
C {nmos_lvt.sym} 500 60 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
T {N5 2 fins: clocked, one of four clk gates} 480 -170 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 480 60 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 520 60 0 1 {name=l22 lab=vss}
N 520 90 520 130 {lab=s3}
C {devices/lab_wire.sym} 520 110 0 0 {name=l34 lab=s3}
C {nmos_lvt.sym} 500 160 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
T {N6 2 fins: pulls qb low from b, flop speed} 480 -155 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 160 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 190 0 1 {name=l24 lab=vss}
N 520 10 620 10 {lab=qb}
C {devices/lab_wire.sym} 570 10 0 0 {name=l35 lab=qb}
N 620 -40 620 60 {lab=qb}
N 620 -40 680 -40 {lab=qb}
N 620 60 680 60 {lab=qb}

C {pmos_lvt.sym} 700 -40 0 0 {name=NP5 model=pmos_lvt l=20n nfin=4}
T {NP5 4 fins: drives the next clock, 8 fins of gate in tspc2, 25 in div345} 740 -110 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l26 lab=vdd}
N 720 -10 720 30 {lab=q}
C {nmos_lvt.sym} 700 60 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
T {N7 4 fins: as NP5, so q rises and falls alike} 760 70 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 720 60 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 720 90 0 1 {name=l28 lab=vss}
N 720 10 800 10 {lab=q}
C {devices/lab_pin.sym} 800 10 0 1 {name=l29 lab=q}
