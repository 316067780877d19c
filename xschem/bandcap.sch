v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -270 0 0 {name=p1 lab=n1}
C {devices/iopin.sym} -300 -240 0 0 {name=p2 lab=n2}
C {devices/iopin.sym} -300 -210 0 0 {name=p3 lab=n3}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} -300 -150 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -300 -120 0 0 {name=p6 lab=band2}
C {devices/iopin.sym} -300 -90 0 0 {name=p7 lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=NC10 model=nmos_lvt l=20n nfin=4200}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=plate10}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=plate10}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {nmos_lvt.sym} 0 100 0 0 {name=NS10 model=nmos_lvt l=20n nfin=210}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=plate10}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=band0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {x1 of 4200 fins: 17.5% a code on average at vc_mid (ring_tb, tt, schematic)} 40 -40 0 0 0.15 0.15 {}
T {x1 of 210 fins: twice as wide slows band 0 by 3.4%, half as wide speeds band 7 by 2.5% (ring_tb, tt, schematic)} 40 130 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 0 0 0 {name=NC11 model=nmos_lvt l=20n nfin=8400}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=plate11}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=plate11}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nmos_lvt.sym} 400 100 0 0 {name=NS11 model=nmos_lvt l=20n nfin=420}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=plate11}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=band1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vss}
T {x2 of 4200 fins: 17.5% a code on average at vc_mid (ring_tb, tt, schematic)} 440 -40 0 0 0.15 0.15 {}
T {x2 of 210 fins: twice as wide slows band 0 by 3.4%, half as wide speeds band 7 by 2.5% (ring_tb, tt, schematic)} 440 130 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 0 0 0 {name=NC12 model=nmos_lvt l=20n nfin=16800}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=plate12}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=plate12}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {nmos_lvt.sym} 800 100 0 0 {name=NS12 model=nmos_lvt l=20n nfin=840}
C {devices/lab_pin.sym} 820 70 0 0 {name=l21 lab=plate12}
C {devices/lab_pin.sym} 780 100 0 0 {name=l22 lab=band2}
C {devices/lab_pin.sym} 820 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l24 lab=vss}
T {x4 of 4200 fins: 17.5% a code on average at vc_mid (ring_tb, tt, schematic)} 840 -40 0 0 0.15 0.15 {}
T {x4 of 210 fins: twice as wide slows band 0 by 3.4%, half as wide speeds band 7 by 2.5% (ring_tb, tt, schematic)} 840 130 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 300 0 0 {name=NC20 model=nmos_lvt l=20n nfin=4200}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=plate20}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=n2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=plate20}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {nmos_lvt.sym} 0 400 0 0 {name=NS20 model=nmos_lvt l=20n nfin=210}
C {devices/lab_pin.sym} 20 370 0 0 {name=l29 lab=plate20}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=band0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l32 lab=vss}
T {same as n1 bit 0} 40 260 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 300 0 0 {name=NC21 model=nmos_lvt l=20n nfin=8400}
C {devices/lab_pin.sym} 420 270 0 0 {name=l33 lab=plate21}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 lab=n2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l35 lab=plate21}
C {devices/lab_pin.sym} 420 300 0 0 {name=l36 lab=vss}
C {nmos_lvt.sym} 400 400 0 0 {name=NS21 model=nmos_lvt l=20n nfin=420}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=plate21}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=band1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=vss}
T {same as n1 bit 1} 440 260 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 300 0 0 {name=NC22 model=nmos_lvt l=20n nfin=16800}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 lab=plate22}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=n2}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=plate22}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
C {nmos_lvt.sym} 800 400 0 0 {name=NS22 model=nmos_lvt l=20n nfin=840}
C {devices/lab_pin.sym} 820 370 0 0 {name=l45 lab=plate22}
C {devices/lab_pin.sym} 780 400 0 0 {name=l46 lab=band2}
C {devices/lab_pin.sym} 820 430 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l48 lab=vss}
T {same as n1 bit 2} 840 260 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 600 0 0 {name=NC30 model=nmos_lvt l=20n nfin=4200}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=plate30}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=n3}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=plate30}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {nmos_lvt.sym} 0 700 0 0 {name=NS30 model=nmos_lvt l=20n nfin=210}
C {devices/lab_pin.sym} 20 670 0 0 {name=l53 lab=plate30}
C {devices/lab_pin.sym} -20 700 0 0 {name=l54 lab=band0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l56 lab=vss}
T {same as n1 bit 0} 40 560 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 600 0 0 {name=NC31 model=nmos_lvt l=20n nfin=8400}
C {devices/lab_pin.sym} 420 570 0 0 {name=l57 lab=plate31}
C {devices/lab_pin.sym} 380 600 0 0 {name=l58 lab=n3}
C {devices/lab_pin.sym} 420 630 0 0 {name=l59 lab=plate31}
C {devices/lab_pin.sym} 420 600 0 0 {name=l60 lab=vss}
C {nmos_lvt.sym} 400 700 0 0 {name=NS31 model=nmos_lvt l=20n nfin=420}
C {devices/lab_pin.sym} 420 670 0 0 {name=l61 lab=plate31}
C {devices/lab_pin.sym} 380 700 0 0 {name=l62 lab=band1}
C {devices/lab_pin.sym} 420 730 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l64 lab=vss}
T {same as n1 bit 1} 440 560 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 600 0 0 {name=NC32 model=nmos_lvt l=20n nfin=16800}
C {devices/lab_pin.sym} 820 570 0 0 {name=l65 lab=plate32}
C {devices/lab_pin.sym} 780 600 0 0 {name=l66 lab=n3}
C {devices/lab_pin.sym} 820 630 0 0 {name=l67 lab=plate32}
C {devices/lab_pin.sym} 820 600 0 0 {name=l68 lab=vss}
C {nmos_lvt.sym} 800 700 0 0 {name=NS32 model=nmos_lvt l=20n nfin=840}
C {devices/lab_pin.sym} 820 670 0 0 {name=l69 lab=plate32}
C {devices/lab_pin.sym} 780 700 0 0 {name=l70 lab=band2}
C {devices/lab_pin.sym} 820 730 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l72 lab=vss}
T {same as n1 bit 2} 840 560 0 0 0.15 0.15 {}
