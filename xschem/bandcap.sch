v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band bank: binary MOS capacitors on each ring node, each switched to vss by its band bit} -200 -260 0 0 0.3 0.3 {}
T {bit 0} 0 -180 0 0 0.25 0.25 {}
T {bit 1} 320 -180 0 0 0.25 0.25 {}
T {bit 2} 640 -180 0 0 0.25 0.25 {}
C {devices/iopin.sym} -120 -80 0 1 {name=p1 lab=n1}
C {devices/iopin.sym} -120 280 0 1 {name=p2 lab=n2}
C {devices/iopin.sym} -120 640 0 1 {name=p3 lab=n3}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -200 140 0 0 {name=p6 lab=band2}
C {devices/iopin.sym} -120 160 0 1 {name=p7 lab=vss}
T {n1} -60 -110 0 0 0.25 0.25 {}
N -120 -80 -40 -80 {lab=n1}
N -40 -80 280 -80 {lab=n1}
N 280 -80 600 -80 {lab=n1}
N -120 160 20 160 {lab=vss}
N 20 160 340 160 {lab=vss}
N 340 160 660 160 {lab=vss}
C {nmos_lvt.sym} 0 0 0 0 {name=NC10 model=nmos_lvt l=20n nfin=4200}
T {unit of 4200 fins: 17.5% a
code on average at vc_mid
(ring_tb, tt, schematic)} 100 -45 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 100 0 0 {name=NS10 model=nmos_lvt l=20n nfin=210}
T {NS10, 210 fins: twice as wide slows band 0 by 3.4%,
half as wide speeds band 7 by 2.5% (ring_tb, tt, schematic)} 40 172 0 0 0.2 0.2 {}
N -40 -80 -40 0 {lab=n1}
N -40 0 -20 0 {lab=n1}
N 20 -30 90 -30 {lab=plate10}
N 90 -30 90 30 {lab=plate10}
N 90 30 20 30 {lab=plate10}
N 20 30 20 50 {lab=plate10}
N 20 50 20 70 {lab=plate10}
C {devices/lab_wire.sym} 20 50 0 0 {name=l1 lab=plate10}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=band0}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
N 20 130 20 160 {lab=vss}
C {nmos_lvt.sym} 320 0 0 0 {name=NC11 model=nmos_lvt l=20n nfin=8400}
T {twice the unit} 420 -20 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 320 100 0 0 {name=NS11 model=nmos_lvt l=20n nfin=420}
T {twice NS10} 420 90 0 0 0.2 0.2 {}
N 280 -80 280 0 {lab=n1}
N 280 0 300 0 {lab=n1}
N 340 -30 410 -30 {lab=plate11}
N 410 -30 410 30 {lab=plate11}
N 410 30 340 30 {lab=plate11}
N 340 30 340 50 {lab=plate11}
N 340 50 340 70 {lab=plate11}
C {devices/lab_wire.sym} 340 50 0 0 {name=l5 lab=plate11}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 300 100 0 0 {name=l7 lab=band1}
C {devices/lab_pin.sym} 340 100 0 1 {name=l8 lab=vss}
N 340 130 340 160 {lab=vss}
C {nmos_lvt.sym} 640 0 0 0 {name=NC12 model=nmos_lvt l=20n nfin=16800}
T {four units} 740 -20 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 640 100 0 0 {name=NS12 model=nmos_lvt l=20n nfin=840}
T {four times NS10} 740 90 0 0 0.2 0.2 {}
N 600 -80 600 0 {lab=n1}
N 600 0 620 0 {lab=n1}
N 660 -30 730 -30 {lab=plate12}
N 730 -30 730 30 {lab=plate12}
N 730 30 660 30 {lab=plate12}
N 660 30 660 50 {lab=plate12}
N 660 50 660 70 {lab=plate12}
C {devices/lab_wire.sym} 660 50 0 0 {name=l9 lab=plate12}
C {devices/lab_pin.sym} 660 0 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l11 lab=band2}
C {devices/lab_pin.sym} 660 100 0 1 {name=l12 lab=vss}
N 660 130 660 160 {lab=vss}
T {n2, sized as n1} -60 250 0 0 0.25 0.25 {}
N -120 280 -40 280 {lab=n2}
N -40 280 280 280 {lab=n2}
N 280 280 600 280 {lab=n2}
C {devices/lab_pin.sym} -120 520 0 0 {name=l13 lab=vss}
N -120 520 20 520 {lab=vss}
N 20 520 340 520 {lab=vss}
N 340 520 660 520 {lab=vss}
C {nmos_lvt.sym} 0 360 0 0 {name=NC20 model=nmos_lvt l=20n nfin=4200}
T {as NC10} 100 340 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 460 0 0 {name=NS20 model=nmos_lvt l=20n nfin=210}
T {as NS10} 100 450 0 0 0.2 0.2 {}
N -40 280 -40 360 {lab=n2}
N -40 360 -20 360 {lab=n2}
N 20 330 90 330 {lab=plate20}
N 90 330 90 390 {lab=plate20}
N 90 390 20 390 {lab=plate20}
N 20 390 20 410 {lab=plate20}
N 20 410 20 430 {lab=plate20}
C {devices/lab_wire.sym} 20 410 0 0 {name=l14 lab=plate20}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -20 460 0 0 {name=l16 lab=band0}
C {devices/lab_pin.sym} 20 460 0 1 {name=l17 lab=vss}
N 20 490 20 520 {lab=vss}
C {nmos_lvt.sym} 320 360 0 0 {name=NC21 model=nmos_lvt l=20n nfin=8400}
T {as NC11} 420 340 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 320 460 0 0 {name=NS21 model=nmos_lvt l=20n nfin=420}
T {as NS11} 420 450 0 0 0.2 0.2 {}
N 280 280 280 360 {lab=n2}
N 280 360 300 360 {lab=n2}
N 340 330 410 330 {lab=plate21}
N 410 330 410 390 {lab=plate21}
N 410 390 340 390 {lab=plate21}
N 340 390 340 410 {lab=plate21}
N 340 410 340 430 {lab=plate21}
C {devices/lab_wire.sym} 340 410 0 0 {name=l18 lab=plate21}
C {devices/lab_pin.sym} 340 360 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 300 460 0 0 {name=l20 lab=band1}
C {devices/lab_pin.sym} 340 460 0 1 {name=l21 lab=vss}
N 340 490 340 520 {lab=vss}
C {nmos_lvt.sym} 640 360 0 0 {name=NC22 model=nmos_lvt l=20n nfin=16800}
T {as NC12} 740 340 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 640 460 0 0 {name=NS22 model=nmos_lvt l=20n nfin=840}
T {as NS12} 740 450 0 0 0.2 0.2 {}
N 600 280 600 360 {lab=n2}
N 600 360 620 360 {lab=n2}
N 660 330 730 330 {lab=plate22}
N 730 330 730 390 {lab=plate22}
N 730 390 660 390 {lab=plate22}
N 660 390 660 410 {lab=plate22}
N 660 410 660 430 {lab=plate22}
C {devices/lab_wire.sym} 660 410 0 0 {name=l22 lab=plate22}
C {devices/lab_pin.sym} 660 360 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 460 0 0 {name=l24 lab=band2}
C {devices/lab_pin.sym} 660 460 0 1 {name=l25 lab=vss}
N 660 490 660 520 {lab=vss}
T {n3, sized as n1} -60 610 0 0 0.25 0.25 {}
N -120 640 -40 640 {lab=n3}
N -40 640 280 640 {lab=n3}
N 280 640 600 640 {lab=n3}
C {devices/lab_pin.sym} -120 880 0 0 {name=l26 lab=vss}
N -120 880 20 880 {lab=vss}
N 20 880 340 880 {lab=vss}
N 340 880 660 880 {lab=vss}
C {nmos_lvt.sym} 0 720 0 0 {name=NC30 model=nmos_lvt l=20n nfin=4200}
T {as NC10} 100 700 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 820 0 0 {name=NS30 model=nmos_lvt l=20n nfin=210}
T {as NS10} 100 810 0 0 0.2 0.2 {}
N -40 640 -40 720 {lab=n3}
N -40 720 -20 720 {lab=n3}
N 20 690 90 690 {lab=plate30}
N 90 690 90 750 {lab=plate30}
N 90 750 20 750 {lab=plate30}
N 20 750 20 770 {lab=plate30}
N 20 770 20 790 {lab=plate30}
C {devices/lab_wire.sym} 20 770 0 0 {name=l27 lab=plate30}
C {devices/lab_pin.sym} 20 720 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} -20 820 0 0 {name=l29 lab=band0}
C {devices/lab_pin.sym} 20 820 0 1 {name=l30 lab=vss}
N 20 850 20 880 {lab=vss}
C {nmos_lvt.sym} 320 720 0 0 {name=NC31 model=nmos_lvt l=20n nfin=8400}
T {as NC11} 420 700 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 320 820 0 0 {name=NS31 model=nmos_lvt l=20n nfin=420}
T {as NS11} 420 810 0 0 0.2 0.2 {}
N 280 640 280 720 {lab=n3}
N 280 720 300 720 {lab=n3}
N 340 690 410 690 {lab=plate31}
N 410 690 410 750 {lab=plate31}
N 410 750 340 750 {lab=plate31}
N 340 750 340 770 {lab=plate31}
N 340 770 340 790 {lab=plate31}
C {devices/lab_wire.sym} 340 770 0 0 {name=l31 lab=plate31}
C {devices/lab_pin.sym} 340 720 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 300 820 0 0 {name=l33 lab=band1}
C {devices/lab_pin.sym} 340 820 0 1 {name=l34 lab=vss}
N 340 850 340 880 {lab=vss}
C {nmos_lvt.sym} 640 720 0 0 {name=NC32 model=nmos_lvt l=20n nfin=16800}
T {as NC12} 740 700 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 640 820 0 0 {name=NS32 model=nmos_lvt l=20n nfin=840}
T {as NS12} 740 810 0 0 0.2 0.2 {}
N 600 640 600 720 {lab=n3}
N 600 720 620 720 {lab=n3}
N 660 690 730 690 {lab=plate32}
N 730 690 730 750 {lab=plate32}
N 730 750 660 750 {lab=plate32}
N 660 750 660 770 {lab=plate32}
N 660 770 660 790 {lab=plate32}
C {devices/lab_wire.sym} 660 770 0 0 {name=l35 lab=plate32}
C {devices/lab_pin.sym} 660 720 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 620 820 0 0 {name=l37 lab=band2}
C {devices/lab_pin.sym} 660 820 0 1 {name=l38 lab=vss}
N 660 850 660 880 {lab=vss}
