v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: constant-gm core, iunit and ifloor, tap string and vtap buffer} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -540 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -400 -510 0 0 {name=p2 lab=tap0}
C {devices/iopin.sym} -400 -480 0 0 {name=p3 lab=tap1}
C {devices/iopin.sym} -400 -450 0 0 {name=p4 lab=iunit}
C {devices/iopin.sym} -400 -420 0 0 {name=p5 lab=ifloor}
C {devices/iopin.sym} -400 -390 0 0 {name=p6 lab=vtap}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -330 0 0 {name=p8 lab=vss}

T {core} -20 -240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 -140 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
T {1:1 mirror, about 2 uA a branch at tt} 40 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l2 lab=vpb}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l3 lab=vdd}
N 20 -110 20 -70 {lab=vnb}
C {pmos_lvt.sym} 200 -140 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l5 lab=vpb}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l6 lab=vdd}
N 220 -110 220 -70 {lab=vpb}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l7 lab=vpb}
C {nmos_lvt.sym} 0 -40 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
T {weak-inversion diode} 40 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l8 lab=vnb}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l9 lab=vnb}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l11 lab=vss}
C {nmos_lvt.sym} 200 -40 0 0 {name=N2 model=nmos_lvt l=20n nfin=16}
T {4x the diode: I Rs = n kT/q ln 4} 240 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l12 lab=vnb}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l13 lab=vss}
N 220 -10 220 30 {lab=rs}
C {devices/lab_pin.sym} 220 10 0 1 {name=l14 lab=rs}
C {devices/res.sym} 220 60 0 0 {name=Rs value="\{22k*kr\}" m=1}
T {2.1 uA at tt} 250 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 90 0 0 {name=l15 lab=vss}

T {start-up and enable} 380 -240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 -140 0 0 {name=NP3 model=pmos_lvt l=20n nfin=1}
T {en low holds the mirror off} 440 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l19 lab=vpb}
C {devices/res.sym} 600 -140 0 0 {name=Rst value="\{1Meg*kr\}" m=1}
T {fed from en, so nothing flows when disabled} 630 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l20 lab=en}
N 600 -110 600 -70 {lab=st}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l21 lab=st}
C {nmos_lvt.sym} 580 -40 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
T {pulls st low once the core runs} 620 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l22 lab=vnb}
C {devices/lab_pin.sym} 600 -40 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l24 lab=vss}
C {nmos_lvt.sym} 800 -40 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
T {kicks vpb while vnb is low} 840 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l25 lab=vpb}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l26 lab=st}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l28 lab=vss}

T {V-to-I: vmid across Rp} -20 200 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 300 0 0 {name=NPva model=pmos_lvt l=20n nfin=8}
T {8 fins for matching. og sits below the diode by the degeneration, which moves iunit by about 1% (bias_tb)} 40 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=vd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l31 lab=vdd}
N 20 330 20 370 {lab=vd}
C {devices/lab_pin.sym} 20 350 0 1 {name=l32 lab=vd}
C {pmos_lvt.sym} 200 300 0 0 {name=NPvb model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 220 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l34 lab=vd}
C {devices/lab_pin.sym} 220 300 0 1 {name=l35 lab=vdd}
N 220 330 220 370 {lab=og}
C {devices/lab_pin.sym} 220 350 0 1 {name=l36 lab=og}
C {nmos_lvt.sym} 0 400 0 0 {name=Nva model=nmos_lvt l=20n nfin=16}
T {16 fins for matching, Rp fed back on the diode side} 40 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 400 0 0 {name=l37 lab=vr}
C {devices/lab_pin.sym} 20 400 0 1 {name=l38 lab=vss}
N 20 430 20 470 {lab=vtail}
C {nmos_lvt.sym} 200 400 0 0 {name=Nvb model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 180 400 0 0 {name=l39 lab=vmid}
C {devices/lab_pin.sym} 220 400 0 1 {name=l40 lab=vss}
N 220 430 220 470 {lab=vtail}
N 20 470 220 470 {lab=vtail}
C {devices/lab_pin.sym} 120 470 0 1 {name=l41 lab=vtail}
C {nmos_lvt.sym} 100 540 0 0 {name=Ntv model=nmos_lvt l=20n nfin=4}
T {tail, one core unit} 140 560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 510 0 0 {name=l42 lab=vtail}
C {devices/lab_pin.sym} 80 540 0 0 {name=l43 lab=vnb}
C {devices/lab_pin.sym} 120 540 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 120 570 0 0 {name=l45 lab=vss}
C {devices/res.sym} 420 210 0 0 {name=Rdv value="\{15k*kr\}" m=1}
T {30 mV of degeneration halves the copy mismatch (bias_mc_tb)} 450 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 180 0 0 {name=l170 lab=vdd}
N 420 240 420 270 {lab=sv}
C {devices/lab_pin.sym} 420 255 0 1 {name=l46 lab=sv}
C {pmos_lvt.sym} 400 300 0 0 {name=NPv model=pmos_lvt l=20n nfin=64}
T {pull-up of Rp alone, vmid/Rp = 2 uA, 64 fins for matching} 440 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 300 0 0 {name=l47 lab=og}
C {devices/lab_pin.sym} 420 300 0 1 {name=l48 lab=vdd}
N 420 330 420 370 {lab=pv}
C {devices/lab_pin.sym} 420 350 0 1 {name=l49 lab=pv}
C {pmos_lvt.sym} 400 400 0 0 {name=NPvc model=pmos_lvt l=20n nfin=16}
T {cascodes give NPv, NPu and NPf the same drain voltage (iunit was 15% high without them, bias_tb)} 440 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 400 0 0 {name=l151 lab=vcas}
C {devices/lab_pin.sym} 420 400 0 1 {name=l152 lab=vdd}
N 420 430 420 470 {lab=vr}
C {devices/lab_pin.sym} 420 450 0 1 {name=l153 lab=vr}
C {devices/res.sym} 420 500 0 0 {name=Rp value="\{222.5k*kr\}" m=1}
T {Rp, of R1's kind: 2 uA at vmid 0.445 V} 450 510 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 530 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 560 300 0 0 {name=Cog value="\{1p*kc\}" m=1}
T {dominant pole on og, also holds the copies against supply kicks} 590 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 560 270 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 560 330 0 0 {name=l52 lab=og}
C {devices/res.sym} 720 210 0 0 {name=Rdu value="\{15k*kr\}" m=1}
C {devices/lab_pin.sym} 720 180 0 0 {name=l171 lab=vdd}
N 720 240 720 270 {lab=su}
C {devices/lab_pin.sym} 720 255 0 1 {name=l53 lab=su}
C {pmos_lvt.sym} 700 300 0 0 {name=NPu model=pmos_lvt l=20n nfin=64}
T {iunit, copy of NPv} 740 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 300 0 0 {name=l54 lab=og}
C {devices/lab_pin.sym} 720 300 0 1 {name=l55 lab=vdd}
N 720 330 720 370 {lab=pu}
C {devices/lab_pin.sym} 720 350 0 1 {name=l154 lab=pu}
C {pmos_lvt.sym} 700 400 0 0 {name=NPuc model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 680 400 0 0 {name=l155 lab=vcas}
C {devices/lab_pin.sym} 720 400 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 720 430 0 0 {name=l56 lab=iunit}
C {devices/res.sym} 920 210 0 0 {name=Rdf value="\{6.6667k*kr\}" m=1}
C {devices/lab_pin.sym} 920 180 0 0 {name=l172 lab=vdd}
N 920 240 920 270 {lab=sf}
C {devices/lab_pin.sym} 920 255 0 1 {name=l57 lab=sf}
C {pmos_lvt.sym} 900 300 0 0 {name=NPf model=pmos_lvt l=20n nfin=144}
T {ifloor, 2.25 x iunit = 4.5 uA} 940 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 300 0 0 {name=l58 lab=og}
C {devices/lab_pin.sym} 920 300 0 1 {name=l59 lab=vdd}
N 920 330 920 370 {lab=pf}
C {devices/lab_pin.sym} 920 350 0 1 {name=l157 lab=pf}
C {pmos_lvt.sym} 900 400 0 0 {name=NPfc model=pmos_lvt l=20n nfin=36}
C {devices/lab_pin.sym} 880 400 0 0 {name=l158 lab=vcas}
C {devices/lab_pin.sym} 920 400 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 920 430 0 0 {name=l60 lab=ifloor}
T {cascode bias} 380 600 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 400 680 0 0 {name=NPcb model=pmos_lvt l=20n nfin=4}
T {4 fins at 4 core units. With 1 fin, one mismatch sample put NPv in triode (bias_mc_tb)} 440 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 650 0 0 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 380 680 0 0 {name=l161 lab=vcas}
C {devices/lab_pin.sym} 420 680 0 1 {name=l162 lab=vdd}
N 420 710 420 750 {lab=vcas}
C {devices/lab_pin.sym} 420 730 0 1 {name=l163 lab=vcas}
C {devices/capa.sym} 600 700 0 0 {name=Ccas value="\{0.5p*kc\}" m=1}
T {Holds vcas to vdd. Without it the buffer's slew kicks the core through NPc and Ntb,
vcas follows, and iunit moves by 3% while the filter is precharged (precharge_tb).} 630 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 670 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 600 730 0 0 {name=l174 lab=vcas}
C {nmos_lvt.sym} 400 780 0 0 {name=Ncb model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 380 780 0 0 {name=l164 lab=vnb}
C {devices/lab_pin.sym} 420 780 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 420 810 0 0 {name=l166 lab=vss}
C {pmos_lvt.sym} 1100 300 0 0 {name=NP4 model=pmos_lvt l=20n nfin=1}
T {og to vdd when disabled} 1140 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l64 lab=og}

T {tap string} 1380 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -190 0 0 {name=l65 lab=vdd}
C {devices/res.sym} 1400 -160 0 0 {name=Rtop value="\{122.648k*kr\}" m=1}
T {400k string: vmid = 0.6362 vdd, which centres vtap on the window at 0.665 and 0.735 V after the buffer offset (bias_tb)} 1180 -200 0 0 0.15 0.15 {}
N 1400 -130 1400 -90 {lab=vhigh}
C {devices/lab_pin.sym} 1400 -110 0 0 {name=l66 lab=vhigh}
C {devices/res.sym} 1400 -60 0 0 {name=Rhigh value="\{22.857k*kr\}" m=1}
T {vmid/vdd x 40/445: 40 mV at 0.70 V} 1250 -70 0 0 0.15 0.15 {}
N 1400 -30 1400 10 {lab=vmid}
C {devices/lab_pin.sym} 1400 -10 0 0 {name=l67 lab=vmid}
C {devices/res.sym} 1400 40 0 0 {name=Rlow value="\{22.857k*kr\}" m=1}
N 1400 70 1400 110 {lab=vlow}
C {devices/lab_pin.sym} 1400 90 0 0 {name=l68 lab=vlow}
C {devices/res.sym} 1400 140 0 0 {name=Rbot value="\{231.638k*kr\}" m=1}
N 1400 170 1400 210 {lab=sfoot}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l69 lab=sfoot}
C {nmos_lvt.sym} 1380 240 0 0 {name=N5 model=nmos_lvt l=20n nfin=48}
T {48 fins: its drop moves vmid by under 0.1 mV} 1260 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1360 240 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 1400 240 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l72 lab=vss}

T {tap select: 00 and 11 vmid, 01 vlow, 10 vhigh} 1500 -240 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 -140 0 0 {name=NPh model=pmos_lvt l=20n nfin=2}
T {series P and N stacks decode tap1 tap0 without inverters} 1640 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l73 lab=vhigh}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l74 lab=tap0}
C {devices/lab_pin.sym} 1620 -140 0 1 {name=l75 lab=vdd}
N 1620 -110 1620 -70 {lab=sh}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l76 lab=sh}
C {nmos_lvt.sym} 1600 -40 0 0 {name=Nh model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l77 lab=tap1}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l79 lab=sel}
C {pmos_lvt.sym} 1800 -140 0 0 {name=NPma model=pmos_lvt l=20n nfin=2}
T {2 fins each: they only charge the buffer input} 1840 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l80 lab=vmid}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=l81 lab=tap0}
C {devices/lab_pin.sym} 1820 -140 0 1 {name=l82 lab=vdd}
N 1820 -110 1820 -70 {lab=sm}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l83 lab=sm}
C {pmos_lvt.sym} 1800 -40 0 0 {name=NPmb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l84 lab=tap1}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1820 -10 0 0 {name=l86 lab=sel}
C {nmos_lvt.sym} 2000 -140 0 0 {name=Nma model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l87 lab=vmid}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l88 lab=tap0}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=l89 lab=vss}
N 2020 -110 2020 -70 {lab=sn}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l90 lab=sn}
C {nmos_lvt.sym} 2000 -40 0 0 {name=Nmb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l91 lab=tap1}
C {devices/lab_pin.sym} 2020 -40 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2020 -10 0 0 {name=l93 lab=sel}
C {pmos_lvt.sym} 2200 -140 0 0 {name=NPl model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l94 lab=vlow}
C {devices/lab_pin.sym} 2180 -140 0 0 {name=l95 lab=tap1}
C {devices/lab_pin.sym} 2220 -140 0 1 {name=l96 lab=vdd}
N 2220 -110 2220 -70 {lab=sl}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=l97 lab=sl}
C {nmos_lvt.sym} 2200 -40 0 0 {name=Nl model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l98 lab=tap0}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2220 -10 0 0 {name=l100 lab=sel}

T {class-AB vtap buffer} 1580 200 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 300 0 0 {name=NPba model=pmos_lvt l=20n nfin=8}
T {8 fins: near the density of NPo at rest, so g1 sits near the diode voltage} 1640 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l102 lab=bd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l103 lab=vdd}
N 1620 330 1620 370 {lab=bd}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l104 lab=bd}
C {pmos_lvt.sym} 1800 300 0 0 {name=NPbb model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l106 lab=bd}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l107 lab=vdd}
N 1820 330 1820 370 {lab=g1}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l108 lab=g1}
C {nmos_lvt.sym} 1600 400 0 0 {name=Nba model=nmos_lvt l=20n nfin=32}
T {32 fins for matching, worst offset of ten mismatch samples 41 mV (bias_mc_tb), vtap fed back on the diode side} 1640 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l109 lab=vtap}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l110 lab=vss}
N 1620 430 1620 470 {lab=btail}
C {nmos_lvt.sym} 1800 400 0 0 {name=Nbb model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l111 lab=sel}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l112 lab=vss}
N 1820 430 1820 470 {lab=btail}
N 1620 470 1820 470 {lab=btail}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l113 lab=btail}
C {nmos_lvt.sym} 1700 540 0 0 {name=Ntb model=nmos_lvt l=20n nfin=4}
T {tail, one core unit} 1740 560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1720 510 0 0 {name=l114 lab=btail}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l115 lab=vnb}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l117 lab=vss}
C {devices/capa.sym} 1960 360 0 0 {name=Cc value="\{0.4p*kc\}" m=1}
T {Miller, about 10 MHz unity gain} 1990 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1960 330 0 0 {name=l118 lab=g1}
C {devices/lab_pin.sym} 1960 390 0 0 {name=l119 lab=vtap}
C {pmos_lvt.sym} 2000 200 0 0 {name=NP5 model=pmos_lvt l=20n nfin=1}
T {g1 to vdd when disabled} 2040 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l121 lab=en}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l123 lab=g1}

C {pmos_lvt.sym} 2200 300 0 0 {name=NPo model=pmos_lvt l=20n nfin=160}
T {160 fins: least spread of the buffer offset over the corners, 0.34 mV (bias_tb). 13 core units at rest, milliamps when g1 falls} 2240 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l125 lab=g1}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l126 lab=vdd}
N 2220 330 2220 370 {lab=vtap}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l127 lab=vtap}
C {nmos_lvt.sym} 2200 400 0 0 {name=Nno model=nmos_lvt l=20n nfin=32}
T {pull-down, 16 x Nnd: sinks up to 16 x 4 core units} 2240 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l128 lab=nd}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 2360 400 0 0 {name=Cvt value="\{0.5p*kc\}" m=1}
T {load while the filter is off} 2390 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2360 370 0 0 {name=l131 lab=vtap}
C {devices/lab_pin.sym} 2360 430 0 0 {name=l132 lab=vss}

T {pull-down drive: Nnd carries 4 core units less NPo/4} 2580 200 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 2600 300 0 0 {name=NPr model=pmos_lvt l=20n nfin=40}
T {replica of NPo at 1/4, so Nno rests at NPo's current} 2640 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l134 lab=g1}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l135 lab=vdd}
N 2620 330 2620 370 {lab=nr}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l136 lab=nr}
C {nmos_lvt.sym} 2600 400 0 0 {name=Nr2 model=nmos_lvt l=20n nfin=8}
T {two diodes hold nr near vtap, so NPr sees the drain voltage of NPo} 2640 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l137 lab=nr}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l138 lab=vss}
N 2620 430 2620 470 {lab=nrl}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l167 lab=nrl}
C {nmos_lvt.sym} 2600 500 0 0 {name=Nr model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l168 lab=nrl}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l139 lab=vss}
C {pmos_lvt.sym} 2800 300 0 0 {name=NPc model=pmos_lvt l=20n nfin=8}
T {4 core units} 2840 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l141 lab=vpb}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l142 lab=vdd}
N 2820 330 2820 370 {lab=nd}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l143 lab=nd}
C {nmos_lvt.sym} 2800 400 0 0 {name=Nrs model=nmos_lvt l=20n nfin=8}
T {1:1 with Nr} 2840 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l144 lab=nrl}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l146 lab=vss}
C {nmos_lvt.sym} 3000 400 0 0 {name=Nnd model=nmos_lvt l=20n nfin=2}
T {2 fins, Nno is 16 of it} 3040 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l147 lab=nd}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l148 lab=nd}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l150 lab=vss}
