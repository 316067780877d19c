v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: vreg inverter, AC-coupled self-biased restore to VDD, taper to the link input} -560 -250 0 0 0.3 0.3 {}
T {The restore stage sits at its own trip point while the ring runs. Its footer turns off with vreg, so a stopped ring leaves y high and the cell draws under 1 uA.} -560 -210 0 0 0.2 0.2 {}
C {devices/ipin.sym} -740 -150 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -740 -120 0 0 {name=p2 lab=vreg}
C {devices/opin.sym} -690 -90 0 0 {name=p3 lab=clk_out}
C {devices/opin.sym} -690 -60 0 0 {name=p4 lab=clk_div}
C {devices/iopin.sym} -740 -30 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -740 0 0 0 {name=p6 lab=vss}

C {devices/lab_pin.sym} -480 10 0 0 {name=l1 lab=in}
N -480 10 -440 10 {lab=in}
N -440 -40 -440 60 {lab=in}
N -440 -40 -420 -40 {lab=in}
N -440 60 -420 60 {lab=in}
C {pmos_lvt.sym} -400 -40 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
T {4 fins: its trip-point mismatch sets most of the duty spread (obuf_mc_tb, ff_cold)} -360 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l2 lab=vreg}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l3 lab=vreg}
N -380 -10 -380 30 {lab=a}
C {nmos_lvt.sym} -400 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} -380 60 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} -380 90 0 1 {name=l5 lab=vss}
N -380 10 -260 10 {lab=a}
C {devices/lab_wire.sym} -320 10 0 0 {name=l6 lab=a}

C {devices/capa.sym} -260 40 0 0 {name=C1 value="\{5f*kc\}" m=1}
T {5 fF: eight times the load on x} -240 30 0 0 0.15 0.15 {}
N -260 70 -160 70 {lab=x}
N -160 10 -160 70 {lab=x}
N -160 10 -40 10 {lab=x}
C {devices/lab_wire.sym} -130 10 0 0 {name=l7 lab=x}
C {devices/res.sym} -100 190 0 0 {name=R1 value="\{100k*kr\}" m=1}
T {100k: R1 C1 of 0.5 ns, corner at 320 MHz} -80 240 0 0 0.15 0.15 {}
N -100 10 -100 160 {lab=x}
N -100 220 120 220 {lab=y}
N 120 10 120 220 {lab=y}

N -40 -40 -40 60 {lab=x}
N -40 -40 -20 -40 {lab=x}
N -40 60 -20 60 {lab=x}
C {pmos_lvt.sym} 0 -40 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
T {4 fins: trip-point mismatch sets the duty error} 40 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l9 lab=vdd}
N 20 -10 20 30 {lab=y}
C {nmos_lvt.sym} 0 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
T {6 fins: makes up for the footer} 40 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 60 0 1 {name=l10 lab=vss}
N 20 90 20 110 {lab=f}
C {devices/lab_wire.sym} 20 100 0 0 {name=l11 lab=f}
C {nmos_lvt.sym} 0 140 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
T {8 fins on vreg: off when the ring stops} 40 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 140 0 0 {name=l12 lab=vreg}
C {devices/lab_pin.sym} 20 140 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 170 0 1 {name=l14 lab=vss}
N 20 10 160 10 {lab=y}
C {devices/lab_wire.sym} 70 10 0 0 {name=l15 lab=y}

N 160 -40 160 60 {lab=y}
N 160 -40 180 -40 {lab=y}
N 160 60 180 60 {lab=y}
C {pmos_lvt.sym} 200 -40 0 0 {name=N6 model=pmos_lvt l=20n nfin=4}
T {4 fins: full swing} 240 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l17 lab=vdd}
N 220 -10 220 30 {lab=z}
C {nmos_lvt.sym} 200 60 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 220 60 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 220 90 0 1 {name=l19 lab=vss}
N 220 10 360 10 {lab=z}
C {devices/lab_wire.sym} 260 10 0 0 {name=l20 lab=z}

N 360 -40 360 60 {lab=z}
N 360 -40 380 -40 {lab=z}
N 360 60 380 60 {lab=z}
C {pmos_lvt.sym} 400 -40 0 0 {name=N8 model=pmos_lvt l=20n nfin=8}
T {8 fins: taper of 3} 440 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l22 lab=vdd}
N 420 -10 420 30 {lab=w}
C {nmos_lvt.sym} 400 60 0 0 {name=N9 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 420 60 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=vss}
N 420 10 560 10 {lab=w}
C {devices/lab_wire.sym} 490 10 0 0 {name=l25 lab=w}

N 560 -40 560 60 {lab=w}
N 560 -40 580 -40 {lab=w}
N 560 60 580 60 {lab=w}
C {pmos_lvt.sym} 600 -40 0 0 {name=N10 model=pmos_lvt l=20n nfin=24}
T {24 fins: 10 fF link input at a fanout of 3.6} 640 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l27 lab=vdd}
N 620 -10 620 30 {lab=clk_out}
C {nmos_lvt.sym} 600 60 0 0 {name=N11 model=nmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 620 60 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 620 90 0 1 {name=l29 lab=vss}
N 620 10 700 10 {lab=clk_out}
C {devices/lab_pin.sym} 700 10 0 1 {name=l30 lab=clk_out}

N 300 10 300 310 {lab=z}
N 300 310 360 310 {lab=z}
N 360 260 360 360 {lab=z}
N 360 260 380 260 {lab=z}
N 360 360 380 360 {lab=z}
C {pmos_lvt.sym} 400 260 0 0 {name=N12 model=pmos_lvt l=20n nfin=3}
T {3 fins: one tspc2 clock input} 440 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 260 0 1 {name=l32 lab=vdd}
N 420 290 420 330 {lab=clk_div}
C {nmos_lvt.sym} 400 360 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 360 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 390 0 1 {name=l34 lab=vss}
N 420 310 500 310 {lab=clk_div}
C {devices/lab_pin.sym} 500 310 0 1 {name=l35 lab=clk_div}
