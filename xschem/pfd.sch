v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} -400 -550 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=up}
C {devices/iopin.sym} -400 -490 0 0 {name=p4 lab=upb}
C {devices/iopin.sym} -400 -460 0 0 {name=p5 lab=dn}
C {devices/iopin.sym} -400 -430 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -400 -400 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p8 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
T {edge flip-flop with D high, NAND only} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 200 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 400 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=u1_s1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 600 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=u1_s1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 800 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1000 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1200 0 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1400 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=u2_s1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 0 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=u2_s1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=u2_s2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 200 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 220 170 0 0 {name=l37 sig_type=std_logic lab=u2_s2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 220 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 400 200 0 0 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 420 230 0 0 {name=l43 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 420 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 600 200 0 0 {name=NP7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 620 230 0 0 {name=l47 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 620 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 800 200 0 0 {name=NP8 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 170 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 820 230 0 0 {name=l51 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 820 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1000 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l53 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l55 sig_type=std_logic lab=u3_s1}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1200 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l57 sig_type=std_logic lab=u3_s1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l59 sig_type=std_logic lab=u3_s2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1400 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 sig_type=std_logic lab=u3_s2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 0 400 0 0 {name=NP9 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 200 400 0 0 {name=NP10 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 370 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 220 430 0 0 {name=l71 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 220 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 400 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 370 0 0 {name=l73 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 420 430 0 0 {name=l75 sig_type=std_logic lab=u4_s1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l76 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 600 400 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 370 0 0 {name=l77 sig_type=std_logic lab=u4_s1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 620 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 800 400 0 0 {name=NP11 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 370 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 820 430 0 0 {name=l83 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 820 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1000 400 0 0 {name=NP12 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l87 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1200 400 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l89 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l91 sig_type=std_logic lab=qu_s1}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1400 400 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l93 sig_type=std_logic lab=qu_s1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l94 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l96 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 0 600 0 0 {name=NP13 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 200 600 0 0 {name=NP14 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 570 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 220 630 0 0 {name=l103 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 220 600 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 400 600 0 0 {name=NP15 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 570 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 420 630 0 0 {name=l107 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 420 600 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 600 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 570 0 0 {name=l109 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 620 630 0 0 {name=l111 sig_type=std_logic lab=qub_s1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l112 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 800 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 820 570 0 0 {name=l113 sig_type=std_logic lab=qub_s1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 820 630 0 0 {name=l115 sig_type=std_logic lab=qub_s2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l116 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1000 600 0 0 {name=N15 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l117 sig_type=std_logic lab=qub_s2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l120 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 1200 600 0 0 {name=NP16 model=pmos_lvt l=20n nfin=6}
T {first stage shared by both outputs} 1240 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l122 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l123 sig_type=std_logic lab=ui}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1400 600 0 0 {name=N16 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l125 sig_type=std_logic lab=ui}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l126 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l128 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 0 800 0 0 {name=NP17 model=pmos_lvt l=20n nfin=12}
T {drives the 124 switch fins of one pump side} 40 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 sig_type=std_logic lab=ui}
C {devices/lab_pin.sym} 20 830 0 0 {name=l131 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 800 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 200 800 0 0 {name=N17 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 220 770 0 0 {name=l133 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 180 800 0 0 {name=l134 sig_type=std_logic lab=ui}
C {devices/lab_pin.sym} 220 830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l136 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 400 800 0 0 {name=N18 model=nmos_lvt l=20n nfin=5}
T {always-on gate in place of an inverter keeps the complement aligned} 440 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 770 0 0 {name=l137 sig_type=std_logic lab=ui}
C {devices/lab_pin.sym} 380 800 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 830 0 0 {name=l139 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 420 800 0 0 {name=l140 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 600 800 0 0 {name=NP18 model=pmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 620 770 0 0 {name=l141 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 580 800 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 830 0 0 {name=l143 sig_type=std_logic lab=ui}
C {devices/lab_pin.sym} 620 800 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 800 800 0 0 {name=NP19 model=pmos_lvt l=20n nfin=2}
T {edge flip-flop with D high, NAND only} 840 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 770 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l146 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 820 830 0 0 {name=l147 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 800 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1000 800 0 0 {name=NP20 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l150 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l151 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1200 800 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l153 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l154 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l155 sig_type=std_logic lab=d1_s1}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l156 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1400 800 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l157 sig_type=std_logic lab=d1_s1}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l158 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l160 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 0 1000 0 0 {name=NP21 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 970 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l163 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 200 1000 0 0 {name=NP22 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 970 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l166 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l167 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 400 1000 0 0 {name=NP23 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 970 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l170 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l171 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 600 1000 0 0 {name=N21 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 970 0 0 {name=l173 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l174 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l175 sig_type=std_logic lab=d2_s1}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l176 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 800 1000 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 820 970 0 0 {name=l177 sig_type=std_logic lab=d2_s1}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l178 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l179 sig_type=std_logic lab=d2_s2}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l180 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1000 1000 0 0 {name=N23 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l181 sig_type=std_logic lab=d2_s2}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l182 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l184 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 1200 1000 0 0 {name=NP24 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l186 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l187 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1400 1000 0 0 {name=NP25 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l190 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l191 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 0 1200 0 0 {name=NP26 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l195 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 200 1200 0 0 {name=N24 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l197 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l198 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l199 sig_type=std_logic lab=d3_s1}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l200 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 400 1200 0 0 {name=N25 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l201 sig_type=std_logic lab=d3_s1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l202 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l203 sig_type=std_logic lab=d3_s2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l204 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 600 1200 0 0 {name=N26 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l205 sig_type=std_logic lab=d3_s2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l206 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l208 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 800 1200 0 0 {name=NP27 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l210 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l211 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1000 1200 0 0 {name=NP28 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l214 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l215 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1200 1200 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l217 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l218 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l219 sig_type=std_logic lab=d4_s1}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l220 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1400 1200 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l221 sig_type=std_logic lab=d4_s1}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l222 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l224 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 0 1400 0 0 {name=NP29 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l226 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l227 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 200 1400 0 0 {name=NP30 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l230 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l231 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 400 1400 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l233 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l234 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l235 sig_type=std_logic lab=qd_s1}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l236 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 600 1400 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l237 sig_type=std_logic lab=qd_s1}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l238 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l240 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 800 1400 0 0 {name=NP31 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l242 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l243 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1000 1400 0 0 {name=NP32 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l246 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l247 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1200 1400 0 0 {name=NP33 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l250 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l251 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1400 1400 0 0 {name=N31 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l253 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l254 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l255 sig_type=std_logic lab=qdb_s1}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l256 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 0 1600 0 0 {name=N32 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l257 sig_type=std_logic lab=qdb_s1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l258 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l259 sig_type=std_logic lab=qdb_s2}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l260 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 200 1600 0 0 {name=N33 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l261 sig_type=std_logic lab=qdb_s2}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l262 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l264 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 400 1600 0 0 {name=NP34 model=pmos_lvt l=20n nfin=6}
T {first stage shared by both outputs} 440 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l266 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l267 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 600 1600 0 0 {name=N34 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l269 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l270 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l272 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 800 1600 0 0 {name=NP35 model=pmos_lvt l=20n nfin=12}
T {drives the 124 switch fins of one pump side} 840 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l274 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l275 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1000 1600 0 0 {name=N35 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l277 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l278 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l280 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1200 1600 0 0 {name=N36 model=nmos_lvt l=20n nfin=5}
T {always-on gate in place of an inverter keeps the complement aligned} 1240 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l281 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l283 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l284 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 1400 1600 0 0 {name=NP36 model=pmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l285 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l287 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 0 1800 0 0 {name=NP37 model=pmos_lvt l=20n nfin=2}
T {reset when both outputs are high} 40 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l290 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l291 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 200 1800 0 0 {name=NP38 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l294 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l295 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 400 1800 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l297 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l298 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l299 sig_type=std_logic lab=rs_s1}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l300 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 600 1800 0 0 {name=N38 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l301 sig_type=std_logic lab=rs_s1}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l302 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l304 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 800 1800 0 0 {name=NP39 model=pmos_lvt l=20n nfin=1}
T {delay stage, sets the overlap of up and dn} 840 1740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l306 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l307 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1000 1800 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l309 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l310 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l312 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 1200 1800 0 0 {name=NP40 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l314 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l315 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1400 1800 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l317 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l318 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l319 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l320 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 0 2000 0 0 {name=NP41 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l322 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l323 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 200 2000 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l325 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l326 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l327 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l328 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 400 2000 0 0 {name=NP42 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l330 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l331 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 600 2000 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l333 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l334 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l336 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 800 2000 0 0 {name=NP43 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l338 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l339 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1000 2000 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l341 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l342 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l343 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l344 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 1200 2000 0 0 {name=NP44 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l345 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l346 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l347 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 1400 2000 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l349 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l350 sig_type=std_logic lab=rd5}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l351 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l352 sig_type=std_logic lab=vss}
