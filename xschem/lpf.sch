v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter and precharge switch} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -410 0 0 {name=p2 lab=pre}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=vtap}
C {devices/iopin.sym} -400 -350 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
T {filter} -40 -240 0 0 0.2 0.2 {}
C {devices/res.sym} 0 -140 0 0 {name=R1 value="\{1.25k*kr\}" m=1}
T {zero with C1} 30 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l1 lab=vctrl}
N 0 -110 0 -60 {lab=vz}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l37 lab=vz}
C {devices/capa.sym} 0 -30 0 0 {name=C1 value="\{53p*kc\}" m=1}
T {integrating cap} 30 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 0 0 0 {name=l2 lab=vss}
C {devices/capa.sym} 160 -90 0 0 {name=C2 value="\{2.65p*kc\}" m=1}
T {C1/20} 190 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 160 -120 0 0 {name=l3 lab=vctrl}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l4 lab=vss}
T {precharge switch} 380 -240 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 400 -90 0 0 {name=Nsw model=nmos_lvt l=20n nfin=48}
T {48 fins: carries the low end of the window, where the PMOS pair is weakest (lpf_tb, ss_cold)} 300 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l6 lab=pre}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l7 lab=vtap}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l8 lab=vss}
C {pmos_lvt.sym} 600 -140 0 0 {name=NPo model=pmos_lvt l=20n nfin=96}
T {96 fins: at most 306 ohm with Nsw over the window at ss_cold (lpf_tb)} 640 -170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l10 lab=preb}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l11 lab=vdd}
N 620 -110 620 -70 {lab=guard}
C {pmos_lvt.sym} 600 -40 0 0 {name=NPi model=pmos_lvt l=20n nfin=96}
T {same as NPo} 640 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l12 lab=preb}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l14 lab=vtap}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l15 lab=guard}
T {An open PMOS leaks a few nA at ff_hot with vctrl at vc_hi, so the
node between NPo and NPi is held at vctrl by the follower while pre is low.
NPo then has almost no drain voltage.} 380 40 0 0 0.15 0.15 {}
T {preb} 140 160 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 160 240 0 0 {name=NPinv model=pmos_lvt l=20n nfin=3}
T {drives the 192 PMOS fins} 200 210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 210 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 180 240 0 1 {name=l17 lab=vdd}
N 180 270 180 310 {lab=preb}
C {nmos_lvt.sym} 160 340 0 0 {name=Ninv model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 180 340 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 180 370 0 0 {name=l19 lab=vss}
N 140 240 140 340 {lab=pre}
C {devices/lab_pin.sym} 140 290 0 0 {name=l20 lab=pre}
C {devices/lab_pin.sym} 180 290 0 1 {name=l21 lab=preb}
T {guard follower} 780 160 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 240 0 0 {name=NPm1 model=pmos_lvt l=20n nfin=4}
T {4 fins: the diode sits near vdd - vc_hi at ff_hot, so the guard offset is smallest where the leakage is} 840 210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 210 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 780 240 0 0 {name=l23 lab=fd}
C {devices/lab_pin.sym} 820 240 0 1 {name=l24 lab=vdd}
N 820 270 820 310 {lab=fd}
C {pmos_lvt.sym} 1000 240 0 0 {name=NPm2 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 980 240 0 0 {name=l26 lab=fd}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l27 lab=vdd}
N 1020 270 1020 310 {lab=guard}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l28 lab=guard}
C {nmos_lvt.sym} 800 340 0 0 {name=Nfa model=nmos_lvt l=20n nfin=8}
T {8 fins: input at vctrl, 0.22 nA left at ff_hot (lpf_tb)} 840 350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 340 0 0 {name=l29 lab=vctrl}
C {devices/lab_pin.sym} 820 340 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 820 290 0 0 {name=l31 lab=fd}
C {nmos_lvt.sym} 1000 340 0 0 {name=Nfb model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 980 340 0 0 {name=l32 lab=guard}
C {devices/lab_pin.sym} 1020 340 0 1 {name=l33 lab=vss}
N 820 370 820 400 {lab=ftail}
N 1020 370 1020 400 {lab=ftail}
N 820 400 1020 400 {lab=ftail}
C {nmos_lvt.sym} 900 460 0 0 {name=Nft model=nmos_lvt l=20n nfin=1}
T {follower off while precharging, so it cannot pull vctrl} 940 440 0 0 0.15 0.15 {}
N 920 400 920 430 {lab=ftail}
C {devices/lab_pin.sym} 920 410 0 1 {name=l38 lab=ftail}
C {devices/lab_pin.sym} 880 460 0 0 {name=l34 lab=preb}
C {devices/lab_pin.sym} 920 460 0 1 {name=l35 lab=vss}
C {devices/res.sym} 920 530 0 0 {name=Rft value="\{200k*kr\}" m=1}
T {tail of 0.5 to 2.5 uA over the window} 950 520 0 0 0.15 0.15 {}
N 920 490 920 500 {lab=fres}
C {devices/lab_pin.sym} 920 495 0 1 {name=l39 lab=fres}
C {devices/lab_pin.sym} 920 560 0 0 {name=l36 lab=vss}
