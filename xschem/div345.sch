v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div345: three TSPC flops, M = 3, 4, 5 for sel 0, 1, 2} -700 -480 0 0 0.3 0.3 {}
T {Flop speed: plain TSPC devices are 2 fins, as in tspc2. M = 3 counts at 23.3 GHz at ss_hot (div_div345_fmax_tb, schematic).
Clock load: the twelve clocked gates come to 25 fins, driven by the 4-fin output inverter of tspc2.} -700 -440 0 0 0.2 0.2 {}
C {devices/ipin.sym} -680 -360 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -680 -330 0 0 {name=p2 lab=sel0}
C {devices/ipin.sym} -680 -300 0 0 {name=p3 lab=sel1}
C {devices/opin.sym} -630 -270 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -680 -240 0 0 {name=p5 lab=rst}
C {devices/iopin.sym} -680 -210 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -680 -180 0 0 {name=p7 lab=vss}

T {select decode, div3 = nor(sel0, sel1)} -520 -390 0 0 0.25 0.25 {}
C {pmos_lvt.sym} -500 -300 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1}
T {NP1 1 fin: static decode, off the clock path} -440 -312 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l2 lab=sel0}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l3 lab=vdd}
N -480 -270 -480 -250 {lab=v1}
C {devices/lab_wire.sym} -480 -260 0 0 {name=l4 lab=v1}
C {pmos_lvt.sym} -500 -220 0 0 {name=NP2 model=pmos_lvt l=20n nfin=1}
T {NP2 1 fin: static decode} -440 -232 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -520 -220 0 0 {name=l5 lab=sel1}
C {devices/lab_pin.sym} -480 -220 0 1 {name=l6 lab=vdd}
N -480 -190 -480 -130 {lab=div3}
N -480 -150 -360 -150 {lab=div3}
N -360 -150 -360 -130 {lab=div3}
C {devices/lab_wire.sym} -420 -150 0 0 {name=l7 lab=div3}
C {nmos_lvt.sym} -500 -100 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
T {N1 1 fin: static decode} -640 -45 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l8 lab=sel0}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l10 lab=vss}
C {nmos_lvt.sym} -380 -100 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
T {N2 1 fin: static decode} -320 -108 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l11 lab=sel1}
C {devices/lab_pin.sym} -360 -100 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} -360 -70 0 1 {name=l13 lab=vss}

T {flop 1, q1 next = not(fb + sel1 q3 + div3 q1) in stage 1} -20 -420 0 0 0.25 0.25 {}
T {four PMOS in series pull a1 up, so each is 3 fins where a plain stage has 2} 200 -330 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 -300 0 0 {name=NP3 model=pmos_lvt l=20n nfin=3}
T {NP3 3 fins: fb, top of the four-high stack} 60 -312 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l15 lab=fb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l16 lab=vdd}
N 20 -270 20 -250 {lab=u1}
N 20 -250 160 -250 {lab=u1}
C {devices/lab_wire.sym} 90 -250 0 0 {name=l17 lab=u1}
C {pmos_lvt.sym} 0 -220 0 0 {name=NP4 model=pmos_lvt l=20n nfin=3}
T {NP4 3 fins: sel1, four-high stack} -200 -232 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l18 lab=sel1}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l19 lab=vdd}
C {pmos_lvt.sym} 140 -220 0 0 {name=NP5 model=pmos_lvt l=20n nfin=3}
T {NP5 3 fins: q3, beside NP4 in the four-high stack} 200 -232 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l20 lab=q3}
C {devices/lab_pin.sym} 160 -220 0 1 {name=l21 lab=vdd}
N 20 -190 20 -170 {lab=u2}
N 160 -190 160 -170 {lab=u2}
N 20 -170 160 -170 {lab=u2}
C {devices/lab_wire.sym} 90 -170 0 0 {name=l22 lab=u2}
C {pmos_lvt.sym} 0 -140 0 0 {name=NP6 model=pmos_lvt l=20n nfin=3}
T {NP6 3 fins: div3, four-high stack} -200 -152 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l23 lab=div3}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l24 lab=vdd}
C {pmos_lvt.sym} 140 -140 0 0 {name=NP7 model=pmos_lvt l=20n nfin=3}
T {NP7 3 fins: q1, beside NP6 in the four-high stack} 200 -152 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l25 lab=q1}
C {devices/lab_pin.sym} 160 -140 0 1 {name=l26 lab=vdd}
N 20 -110 20 -90 {lab=u3}
N 160 -110 160 -90 {lab=u3}
N 20 -90 160 -90 {lab=u3}
C {devices/lab_wire.sym} 90 -90 0 0 {name=l27 lab=u3}
C {pmos_lvt.sym} 0 -60 0 0 {name=NP8 model=pmos_lvt l=20n nfin=3}
T {NP8 3 fins: clocked, bottom of the four-high stack} 60 -72 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l28 lab=clk}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l29 lab=vdd}
N 20 -30 20 30 {lab=a1}
N 20 30 440 30 {lab=a1}
C {devices/lab_wire.sym} 230 30 0 0 {name=l30 lab=a1}
C {nmos_lvt.sym} 0 60 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
T {N3 2 fins: fb pull-down of a1, flop speed} -200 48 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 60 0 0 {name=l31 lab=fb}
C {devices/lab_pin.sym} 20 60 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 20 90 0 1 {name=l33 lab=vss}
T {2 fins: pull-down pairs as strong as N3} 140 190 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 140 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
T {N4 2 fins: sel1, in series with N5} 140 210 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 120 60 0 0 {name=l34 lab=sel1}
C {devices/lab_pin.sym} 160 60 0 1 {name=l35 lab=vss}
N 160 90 160 110 {lab=k1}
C {devices/lab_wire.sym} 160 100 0 0 {name=l36 lab=k1}
C {nmos_lvt.sym} 140 140 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
T {N5 2 fins: q3, in series with N4} 140 225 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 120 140 0 0 {name=l37 lab=q3}
C {devices/lab_pin.sym} 160 140 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 160 170 0 1 {name=l39 lab=vss}
C {nmos_lvt.sym} 280 60 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
T {N6 2 fins: div3, in series with N7} 140 240 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 260 60 0 0 {name=l40 lab=div3}
C {devices/lab_pin.sym} 300 60 0 1 {name=l41 lab=vss}
N 300 90 300 110 {lab=k2}
C {devices/lab_wire.sym} 300 100 0 0 {name=l42 lab=k2}
C {nmos_lvt.sym} 280 140 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
T {N7 2 fins: q1, in series with N6} 140 255 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 260 140 0 0 {name=l43 lab=q1}
C {devices/lab_pin.sym} 300 140 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 300 170 0 1 {name=l45 lab=vss}
C {nmos_lvt.sym} 420 60 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
T {N12 3 fins: holds a1 low against the stack in reset} 410 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 60 0 0 {name=l46 lab=rst}
C {devices/lab_pin.sym} 440 60 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 440 90 0 1 {name=l48 lab=vss}

C {pmos_lvt.sym} 600 -60 0 0 {name=NP9 model=pmos_lvt l=20n nfin=2}
T {NP9 2 fins: clocked precharge of b1, flop speed} 580 -160 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l51 lab=vdd}
N 620 -30 620 30 {lab=b1}
C {nmos_lvt.sym} 600 60 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
T {N8 2 fins: evaluates a1 into b1, flop speed} 580 -145 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 580 60 0 0 {name=l52 lab=a1}
C {devices/lab_pin.sym} 620 60 0 1 {name=l53 lab=vss}
N 620 90 620 110 {lab=s1}
C {devices/lab_wire.sym} 620 100 0 0 {name=l54 lab=s1}
C {nmos_lvt.sym} 600 140 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
T {N9 2 fins: clocked foot, flop speed} 580 -130 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 580 140 0 0 {name=l55 lab=clk}
C {devices/lab_pin.sym} 620 140 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 620 170 0 1 {name=l57 lab=vss}
N 620 0 720 0 {lab=b1}
N 720 -60 720 140 {lab=b1}
N 720 -60 780 -60 {lab=b1}
N 720 140 780 140 {lab=b1}
C {devices/lab_wire.sym} 670 0 0 0 {name=l58 lab=b1}
C {pmos_lvt.sym} 800 -60 0 0 {name=NP10 model=pmos_lvt l=20n nfin=2}
T {NP10 2 fins: pulls q1 high from b1, flop speed} 850 -72 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l60 lab=vdd}
N 820 -30 820 30 {lab=q1}
C {nmos_lvt.sym} 800 60 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
T {N10 2 fins: clocked, flop speed} 850 48 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 780 60 0 0 {name=l61 lab=clk}
C {devices/lab_pin.sym} 820 60 0 1 {name=l62 lab=vss}
N 820 90 820 110 {lab=t1}
C {devices/lab_wire.sym} 820 100 0 0 {name=l63 lab=t1}
C {nmos_lvt.sym} 800 140 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
T {N11 2 fins: pulls q1 low from b1, flop speed} 850 128 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 820 140 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 820 170 0 1 {name=l65 lab=vss}
N 820 0 900 0 {lab=q1}
C {devices/lab_pin.sym} 900 0 0 1 {name=l66 lab=q1}

T {flop 2, stage 3 holds q2 inverted, so reset is on stage 2} -20 290 0 0 0.25 0.25 {}
C {pmos_lvt.sym} 0 360 0 0 {name=NP11 model=pmos_lvt l=20n nfin=2}
T {NP11 2 fins: stage 1 input from q1, flop speed} 60 348 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 330 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l68 lab=q1}
C {devices/lab_pin.sym} 20 360 0 1 {name=l69 lab=vdd}
N 20 390 20 410 {lab=m2}
C {devices/lab_wire.sym} 20 400 0 0 {name=l70 lab=m2}
C {pmos_lvt.sym} 0 440 0 0 {name=NP12 model=pmos_lvt l=20n nfin=2}
T {NP12 2 fins: clocked, flop speed} 60 428 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 440 0 0 {name=l71 lab=clk}
C {devices/lab_pin.sym} 20 440 0 1 {name=l72 lab=vdd}
N 20 470 20 530 {lab=a2}
C {nmos_lvt.sym} 0 560 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
T {N13 2 fins: stage 1 pull-down from q1, flop speed} -200 548 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 560 0 0 {name=l73 lab=q1}
C {devices/lab_pin.sym} 20 560 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 590 0 1 {name=l75 lab=vss}
N 20 510 200 510 {lab=a2}
N 200 510 200 560 {lab=a2}
N 200 560 280 560 {lab=a2}
C {devices/lab_wire.sym} 110 510 0 0 {name=l76 lab=a2}
C {pmos_lvt.sym} 300 440 0 0 {name=NP13 model=pmos_lvt l=20n nfin=2}
T {NP13 2 fins: clocked precharge of b2, flop speed} 340 380 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 320 410 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l78 lab=clk}
C {devices/lab_pin.sym} 320 440 0 1 {name=l79 lab=vdd}
N 320 470 320 530 {lab=b2}
C {nmos_lvt.sym} 300 560 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
T {N14 2 fins: evaluates a2 into b2, flop speed} 280 700 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 320 560 0 1 {name=l80 lab=vss}
N 320 590 320 610 {lab=s2}
C {devices/lab_wire.sym} 320 600 0 0 {name=l81 lab=s2}
C {nmos_lvt.sym} 300 640 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
T {N15 2 fins: clocked foot, flop speed} 280 715 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 280 640 0 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 320 640 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 670 0 1 {name=l84 lab=vss}
N 320 510 420 510 {lab=b2}
N 420 510 420 530 {lab=b2}
C {nmos_lvt.sym} 400 560 0 0 {name=N18 model=nmos_lvt l=20n nfin=3}
T {N18 3 fins: pulls b2 low against NP13 in reset} 390 610 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 560 0 0 {name=l85 lab=rst}
C {devices/lab_pin.sym} 420 560 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 420 590 0 1 {name=l87 lab=vss}
N 420 510 520 510 {lab=b2}
N 520 440 520 640 {lab=b2}
N 520 440 580 440 {lab=b2}
N 520 640 580 640 {lab=b2}
C {devices/lab_wire.sym} 470 510 0 0 {name=l88 lab=b2}
C {pmos_lvt.sym} 600 440 0 0 {name=NP14 model=pmos_lvt l=20n nfin=2}
T {NP14 2 fins: pulls q2b high from b2, flop speed} 640 385 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 620 410 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 620 440 0 1 {name=l90 lab=vdd}
N 620 470 620 530 {lab=q2b}
C {nmos_lvt.sym} 600 560 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
T {N16 2 fins: clocked, flop speed} 650 548 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 580 560 0 0 {name=l91 lab=clk}
C {devices/lab_pin.sym} 620 560 0 1 {name=l92 lab=vss}
N 620 590 620 610 {lab=t2}
C {devices/lab_wire.sym} 620 600 0 0 {name=l93 lab=t2}
C {nmos_lvt.sym} 600 640 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
T {N17 2 fins: pulls q2b low from b2, flop speed} 650 628 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 620 640 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 620 670 0 1 {name=l95 lab=vss}
N 620 500 820 500 {lab=q2b}
N 820 440 820 560 {lab=q2b}
N 820 440 880 440 {lab=q2b}
N 820 560 880 560 {lab=q2b}
C {devices/lab_wire.sym} 720 500 0 0 {name=l96 lab=q2b}

T {fb buffer} 880 350 0 0 0.25 0.25 {}
C {pmos_lvt.sym} 900 440 0 0 {name=NP19 model=pmos_lvt l=20n nfin=4}
T {NP19 4 fins: drives fb into two PFD inputs and flop 1} 940 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 410 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 920 440 0 1 {name=l98 lab=vdd}
N 920 470 920 530 {lab=fb}
C {nmos_lvt.sym} 900 560 0 0 {name=N25 model=nmos_lvt l=20n nfin=4}
T {N25 4 fins: as NP19, so fb rises and falls alike} 960 570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 920 560 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 920 590 0 1 {name=l100 lab=vss}
N 920 500 1000 500 {lab=fb}
C {devices/lab_pin.sym} 1000 500 0 1 {name=l101 lab=fb}

T {flop 3} -20 790 0 0 0.25 0.25 {}
C {pmos_lvt.sym} 0 860 0 0 {name=NP15 model=pmos_lvt l=20n nfin=2}
T {NP15 2 fins: stage 1 input from q2b, flop speed} 60 848 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 830 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} -20 860 0 0 {name=l103 lab=q2b}
C {devices/lab_pin.sym} 20 860 0 1 {name=l104 lab=vdd}
N 20 890 20 910 {lab=m3}
C {devices/lab_wire.sym} 20 900 0 0 {name=l105 lab=m3}
C {pmos_lvt.sym} 0 940 0 0 {name=NP16 model=pmos_lvt l=20n nfin=2}
T {NP16 2 fins: clocked, flop speed} 60 928 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 940 0 0 {name=l106 lab=clk}
C {devices/lab_pin.sym} 20 940 0 1 {name=l107 lab=vdd}
N 20 970 20 1030 {lab=a3}
C {nmos_lvt.sym} 0 1060 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
T {N19 2 fins: stage 1 pull-down from q2b, flop speed} -200 1048 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l108 lab=q2b}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l110 lab=vss}
C {nmos_lvt.sym} 100 1060 0 0 {name=N24 model=nmos_lvt l=20n nfin=3}
T {N24 3 fins: holds a3 low in reset} 90 1110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l111 lab=rst}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l113 lab=vss}
N 120 1030 120 1010 {lab=a3}
N 20 1010 200 1010 {lab=a3}
N 200 1010 200 1060 {lab=a3}
N 200 1060 280 1060 {lab=a3}
C {devices/lab_wire.sym} 160 1010 0 0 {name=l114 lab=a3}
C {pmos_lvt.sym} 300 940 0 0 {name=NP17 model=pmos_lvt l=20n nfin=2}
T {NP17 2 fins: clocked precharge of b3, flop speed} 340 880 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 320 910 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 280 940 0 0 {name=l116 lab=clk}
C {devices/lab_pin.sym} 320 940 0 1 {name=l117 lab=vdd}
N 320 970 320 1030 {lab=b3}
C {nmos_lvt.sym} 300 1060 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
T {N20 2 fins: evaluates a3 into b3, flop speed} 280 1200 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 320 1060 0 1 {name=l118 lab=vss}
N 320 1090 320 1110 {lab=s3}
C {devices/lab_wire.sym} 320 1100 0 0 {name=l119 lab=s3}
C {nmos_lvt.sym} 300 1140 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
T {N21 2 fins: clocked foot, flop speed} 280 1215 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 280 1140 0 0 {name=l120 lab=clk}
C {devices/lab_pin.sym} 320 1140 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l122 lab=vss}
N 320 1010 420 1010 {lab=b3}
N 420 940 420 1140 {lab=b3}
N 420 940 480 940 {lab=b3}
N 420 1140 480 1140 {lab=b3}
C {devices/lab_wire.sym} 370 1010 0 0 {name=l123 lab=b3}
C {pmos_lvt.sym} 500 940 0 0 {name=NP18 model=pmos_lvt l=20n nfin=2}
T {NP18 2 fins: pulls q3 high from b3, flop speed} 560 928 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 910 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 520 940 0 1 {name=l125 lab=vdd}
N 520 970 520 1030 {lab=q3}
C {nmos_lvt.sym} 500 1060 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
T {N22 2 fins: clocked, flop speed} 560 1048 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 480 1060 0 0 {name=l126 lab=clk}
C {devices/lab_pin.sym} 520 1060 0 1 {name=l127 lab=vss}
N 520 1090 520 1110 {lab=t3}
C {devices/lab_wire.sym} 520 1100 0 0 {name=l128 lab=t3}
C {nmos_lvt.sym} 500 1140 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
T {N23 2 fins: pulls q3 low from b3, flop speed} 560 1128 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 1140 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l130 lab=vss}
N 520 1000 600 1000 {lab=q3}
C {devices/lab_pin.sym} 600 1000 0 1 {name=l131 lab=q3}
