v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=sel0}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=sel1}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=rst}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sel0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=v1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {static select decode, 1 fin} 40 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=v1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=sel1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=div3}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {static select decode, 1 fin} 340 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=div3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=sel0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {static select decode, 1 fin} 640 -60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=div3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=sel1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {static select decode, 1 fin} 940 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=fb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=u1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {3 fins: four-high stack in stage 1} 1240 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=u1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=sel1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=u2}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {3 fins: four-high stack} 1540 -60 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=u1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=q3}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=u2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {3 fins: four-high stack} 40 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 320 170 0 0 {name=l29 lab=u2}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=div3}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 lab=u3}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
T {3 fins: four-high stack} 340 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 lab=u2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=q1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 lab=u3}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd}
T {3 fins: four-high stack} 640 140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 lab=u3}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 lab=a1}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 lab=vdd}
T {3 fins: four-high stack} 940 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l41 lab=a1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=fb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
T {stage 1 pull-down} 1240 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l45 lab=a1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=sel1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l47 lab=k1}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
T {stage 1 pull-down} 1540 140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=k1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=q3}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {stage 1 pull-down} 40 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 370 0 0 {name=l53 lab=a1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l54 lab=div3}
C {devices/lab_pin.sym} 320 430 0 0 {name=l55 lab=k2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l56 lab=vss}
T {stage 1 pull-down} 340 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 370 0 0 {name=l57 lab=k2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l58 lab=q1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
T {stage 1 pull-down} 640 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 400 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 370 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 880 400 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 920 430 0 0 {name=l63 lab=b1}
C {devices/lab_pin.sym} 920 400 0 0 {name=l64 lab=vdd}
T {stage 2 precharge} 940 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l65 lab=b1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l66 lab=a1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l67 lab=s1}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l68 lab=vss}
T {stage 2 evaluate} 1240 340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 400 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l69 lab=s1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l72 lab=vss}
T {stage 2 clock foot} 1540 340 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 600 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=b1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=q1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {stage 3 pull-up} 40 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 600 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 570 0 0 {name=l77 lab=q1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l78 lab=clk}
C {devices/lab_pin.sym} 320 630 0 0 {name=l79 lab=t1}
C {devices/lab_pin.sym} 320 600 0 0 {name=l80 lab=vss}
T {stage 3 clock} 340 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 600 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 570 0 0 {name=l81 lab=t1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l82 lab=b1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l84 lab=vss}
T {stage 3 pull-down} 640 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 600 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 920 570 0 0 {name=l85 lab=a1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l86 lab=rst}
C {devices/lab_pin.sym} 920 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l88 lab=vss}
T {3 fins: wins against the stage precharge in reset} 940 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 600 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l90 lab=q1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l91 lab=m2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l92 lab=vdd}
T {stage 1 input} 1240 540 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 600 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l93 lab=m2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l95 lab=a2}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l96 lab=vdd}
T {stage 1 clock} 1540 540 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 800 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 lab=a2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=q1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
T {stage 1 input} 40 740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 800 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 770 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l102 lab=clk}
C {devices/lab_pin.sym} 320 830 0 0 {name=l103 lab=b2}
C {devices/lab_pin.sym} 320 800 0 0 {name=l104 lab=vdd}
T {stage 2 precharge} 340 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 800 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 770 0 0 {name=l105 lab=b2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l106 lab=a2}
C {devices/lab_pin.sym} 620 830 0 0 {name=l107 lab=s2}
C {devices/lab_pin.sym} 620 800 0 0 {name=l108 lab=vss}
T {stage 2 evaluate} 640 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 800 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 770 0 0 {name=l109 lab=s2}
C {devices/lab_pin.sym} 880 800 0 0 {name=l110 lab=clk}
C {devices/lab_pin.sym} 920 830 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 800 0 0 {name=l112 lab=vss}
T {stage 2 clock foot} 940 740 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 800 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l114 lab=b2}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l115 lab=q2b}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l116 lab=vdd}
T {stage 3 pull-up} 1240 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 800 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l117 lab=q2b}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l118 lab=clk}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l119 lab=t2}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l120 lab=vss}
T {stage 3 clock} 1540 740 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1000 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 970 0 0 {name=l121 lab=t2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=b2}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 lab=vss}
T {stage 3 pull-down} 40 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 1000 0 0 {name=N32 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 320 970 0 0 {name=l125 lab=b2}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l126 lab=rst}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l128 lab=vss}
T {3 fins: wins against the stage precharge in reset} 340 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 1000 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 970 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l130 lab=q2b}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l131 lab=m3}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l132 lab=vdd}
T {stage 1 input} 640 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 1000 0 0 {name=N34 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 970 0 0 {name=l133 lab=m3}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l134 lab=clk}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l135 lab=a3}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l136 lab=vdd}
T {stage 1 clock} 940 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1000 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l137 lab=a3}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l138 lab=q2b}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l140 lab=vss}
T {stage 1 input} 1240 940 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 1000 0 0 {name=N36 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l142 lab=clk}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l143 lab=b3}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l144 lab=vdd}
T {stage 2 precharge} 1540 940 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1200 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l145 lab=b3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=a3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l147 lab=s3}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l148 lab=vss}
T {stage 2 evaluate} 40 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 1200 0 0 {name=N38 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l149 lab=s3}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l150 lab=clk}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l152 lab=vss}
T {stage 2 clock foot} 340 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 1200 0 0 {name=N39 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l154 lab=b3}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l155 lab=q3}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l156 lab=vdd}
T {stage 3 pull-up} 640 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 1200 0 0 {name=N40 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l157 lab=q3}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l158 lab=clk}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l159 lab=t3}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l160 lab=vss}
T {stage 3 clock} 940 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 1200 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l161 lab=t3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l162 lab=b3}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l164 lab=vss}
T {stage 3 pull-down} 1240 1140 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 1200 0 0 {name=N42 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l165 lab=a3}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l166 lab=rst}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l168 lab=vss}
T {3 fins: wins against the stage precharge in reset} 1540 1140 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1400 0 0 {name=N43 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l170 lab=q2b}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l171 lab=fb}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l172 lab=vdd}
T {4 fins: PFD inputs and flop 1 stage 1} 40 1340 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 1400 0 0 {name=N44 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l173 lab=fb}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l174 lab=q2b}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l176 lab=vss}
T {4 fins: PFD inputs and flop 1 stage 1} 340 1340 0 0 0.15 0.15 {}
