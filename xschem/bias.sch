v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -460 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -400 -430 0 0 {name=p2 lab=iunit}
C {devices/iopin.sym} -400 -400 0 0 {name=p3 lab=ifloor}
C {devices/iopin.sym} -400 -370 0 0 {name=p4 lab=vmid}
C {devices/iopin.sym} -400 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p6 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1}
T {enable} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 200 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 400 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
T {core mirror, 2 uA a branch} 440 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 600 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 800 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
T {core diode} 840 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1000 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
T {four times the diode, so I Rs = n kT/q ln 4} 1040 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/res.sym} 1200 0 0 0 {name=R1 value="\{22k*kr\}"}
T {sets the core current} 1240 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l25 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 1400 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=1}
T {disable pulls the core off} 1440 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l28 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 0 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l31 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/res.sym} 200 200 0 0 {name=R2 value="\{1Meg*kr\}"}
T {start-up sense, about 0.7 uA once running} 240 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 170 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 230 0 0 {name=l36 sig_type=std_logic lab=st}
C {nmos_lvt.sym} 400 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 600 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
T {kicks the core while vnb is low} 640 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 620 230 0 0 {name=l43 sig_type=std_logic lab=stx}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 800 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l45 sig_type=std_logic lab=stx}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 1000 200 0 0 {name=NP5 model=pmos_lvt l=20n nfin=4}
T {twice the core branch, 4 uA} 1040 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l50 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l51 sig_type=std_logic lab=ifloor}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1200 200 0 0 {name=NP6 model=pmos_lvt l=20n nfin=4}
T {divider off when disabled} 1240 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/res.sym} 1400 200 0 0 {name=R3 value="\{728.6k*kr\}"}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l57 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l58 sig_type=std_logic lab=vtap}
C {devices/res.sym} 0 400 0 0 {name=R4 value="\{1271.4k*kr\}"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l59 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 0 430 0 0 {name=l60 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 200 400 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
T {vmid buffer} 240 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 370 0 0 {name=l61 sig_type=std_logic lab=ab_t}
C {devices/lab_pin.sym} 180 400 0 0 {name=l62 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 220 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 400 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 420 370 0 0 {name=l65 sig_type=std_logic lab=ab_d}
C {devices/lab_pin.sym} 380 400 0 0 {name=l66 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 420 430 0 0 {name=l67 sig_type=std_logic lab=ab_t}
C {devices/lab_pin.sym} 420 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 600 400 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 370 0 0 {name=l69 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 580 400 0 0 {name=l70 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 620 430 0 0 {name=l71 sig_type=std_logic lab=ab_t}
C {devices/lab_pin.sym} 620 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 800 400 0 0 {name=NP7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 370 0 0 {name=l73 sig_type=std_logic lab=ab_dm}
C {devices/lab_pin.sym} 780 400 0 0 {name=l74 sig_type=std_logic lab=ab_d}
C {devices/lab_pin.sym} 820 430 0 0 {name=l75 sig_type=std_logic lab=ab_d}
C {devices/lab_pin.sym} 820 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1000 400 0 0 {name=NP8 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l78 sig_type=std_logic lab=ab_d}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l79 sig_type=std_logic lab=ab_dm}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1200 400 0 0 {name=NP9 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l81 sig_type=std_logic lab=ab_om}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l82 sig_type=std_logic lab=ab_d}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l83 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1400 400 0 0 {name=NP10 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l86 sig_type=std_logic lab=ab_d}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l87 sig_type=std_logic lab=ab_om}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 0 600 0 0 {name=NP11 model=pmos_lvt l=20n nfin=1}
T {off when disabled} 40 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l90 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 630 0 0 {name=l91 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 600 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 200 600 0 0 {name=NP12 model=pmos_lvt l=20n nfin=16}
T {wide pull-up slews the loop filter during precharge} 240 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l94 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 220 630 0 0 {name=l95 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 220 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {nmos_lvt.sym} 400 600 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
T {4 uA standing load} 440 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l97 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 380 600 0 0 {name=l98 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l100 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 600 600 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l101 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 580 600 0 0 {name=l102 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 600 0 0 {name=C1 value="\{1p*kc\}"}
T {compensation} 840 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l105 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 800 630 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1000 600 0 0 {name=C2 value="\{0.5p*kc\}"}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l107 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l108 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1200 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
T {forces vmid across Rp} 1240 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l109 sig_type=std_logic lab=av_t}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l110 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l112 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 1400 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l113 sig_type=std_logic lab=av_d}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l114 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l115 sig_type=std_logic lab=av_t}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l116 sig_type=std_logic lab=vss}
C {nmos_lvt.sym} 0 800 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 770 0 0 {name=l117 sig_type=std_logic lab=ov}
C {devices/lab_pin.sym} -20 800 0 0 {name=l118 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 20 830 0 0 {name=l119 sig_type=std_logic lab=av_t}
C {devices/lab_pin.sym} 20 800 0 0 {name=l120 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 200 800 0 0 {name=NP13 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 770 0 0 {name=l121 sig_type=std_logic lab=av_dm}
C {devices/lab_pin.sym} 180 800 0 0 {name=l122 sig_type=std_logic lab=av_d}
C {devices/lab_pin.sym} 220 830 0 0 {name=l123 sig_type=std_logic lab=av_d}
C {devices/lab_pin.sym} 220 800 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 400 800 0 0 {name=NP14 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 770 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l126 sig_type=std_logic lab=av_d}
C {devices/lab_pin.sym} 420 830 0 0 {name=l127 sig_type=std_logic lab=av_dm}
C {devices/lab_pin.sym} 420 800 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 600 800 0 0 {name=NP15 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 770 0 0 {name=l129 sig_type=std_logic lab=av_om}
C {devices/lab_pin.sym} 580 800 0 0 {name=l130 sig_type=std_logic lab=av_d}
C {devices/lab_pin.sym} 620 830 0 0 {name=l131 sig_type=std_logic lab=ov}
C {devices/lab_pin.sym} 620 800 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 800 800 0 0 {name=NP16 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 770 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l134 sig_type=std_logic lab=av_d}
C {devices/lab_pin.sym} 820 830 0 0 {name=l135 sig_type=std_logic lab=av_om}
C {devices/lab_pin.sym} 820 800 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1000 800 0 0 {name=NP17 model=pmos_lvt l=20n nfin=1}
T {off when disabled} 1040 740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l138 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l139 sig_type=std_logic lab=ov}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1200 800 0 0 {name=NP18 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l142 sig_type=std_logic lab=ov}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l143 sig_type=std_logic lab=rpm}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 1400 800 0 0 {name=NP19 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l145 sig_type=std_logic lab=rpm}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l146 sig_type=std_logic lab=ov}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l147 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {devices/res.sym} 0 1000 0 0 {name=R5 value="\{111k*kr\}"}
T {Rp, of the kind of R1, so Icp R1 follows vmid} 40 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 970 0 0 {name=l149 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1000 0 0 {name=C3 value="\{1p*kc\}"}
T {compensation} 240 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 970 0 0 {name=l151 sig_type=std_logic lab=ov}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 400 1000 0 0 {name=NP20 model=pmos_lvt l=20n nfin=4}
T {copy of the Rp branch into the pump} 440 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 970 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l154 sig_type=std_logic lab=ov}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l155 sig_type=std_logic lab=ium}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {pmos_lvt.sym} 600 1000 0 0 {name=NP21 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 970 0 0 {name=l157 sig_type=std_logic lab=ium}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l158 sig_type=std_logic lab=ov}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l159 sig_type=std_logic lab=iunit}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l160 sig_type=std_logic lab=vdd}
