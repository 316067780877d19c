v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: NAND tristate phase-frequency detector} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=up}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=upb}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=dn}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}

T {up flip-flop (ref rising edge)} -60 -330 0 0 0.25 0.25 {}

T {4/4 fins: light load on the ref driver} -60 -250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=4}
T {NP1 4 fins: from 2, for the up/dn skew under mismatch} -60 -110 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 0 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
T {N1 4 fins: as NP1, still a light load on ref} -60 -97 0 0 0.12 0.12 {}
N 20 30 20 50 {lab=ref_n}
N 20 50 20 70 {lab=ref_n}
N 20 50 140 50 {lab=ref_n}
N -20 0 -20 50 {lab=ref}
N -20 50 -20 100 {lab=ref}
N -60 50 -20 50 {lab=ref}
C {devices/lab_pin.sym} -60 50 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=vss}

T {arm: 6 fins, set by the up/dn skew under mismatch
(pfd_mc_tb, tt, schematic). up_n at the bottom
holds the stack node while ref stays high} 140 -250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 200 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=6}
T {NP2 6 fins: from 2, for the up/dn skew under mismatch} 140 -110 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 340 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=6}
T {NP3 6 fins: as NP2, up_n holds arm_up high in the pulse} 140 -97 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 200 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=6}
T {N2 6 fins: as NP2, ref_n on top} 140 -84 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 200 180 0 0 {name=N3 model=nmos_lvt l=20n nfin=6}
T {N3 6 fins: as NP2, up_n at the bottom holds the stack node} 140 -71 0 0 0.12 0.12 {}
N 220 30 220 50 {lab=arm_up}
N 220 50 220 70 {lab=arm_up}
N 220 50 360 50 {lab=arm_up}
N 360 30 360 50 {lab=arm_up}
N 360 50 400 50 {lab=arm_up}
N 220 130 220 150 {lab=arm_up_s}
N 180 0 180 50 {lab=ref_n}
N 180 50 180 100 {lab=ref_n}
N 140 50 180 50 {lab=ref_n}
N 140 180 180 180 {lab=up_n}
N 220 -30 360 -30 {lab=vdd}
C {devices/lab_pin.sym} 140 50 0 0 {name=l6 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 140 180 0 0 {name=l8 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 400 50 0 1 {name=l9 sig_type=std_logic lab=arm_up}
C {devices/lab_pin.sym} 220 150 0 1 {name=l10 sig_type=std_logic lab=arm_up_s}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 210 0 1 {name=l16 sig_type=std_logic lab=vss}

T {set: 6 fins as arm, clear_up on top
because it arrives last in reset} 440 -250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 500 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=6}
T {NP4 6 fins: set and clear give 0.7 ps rms of the skew spread} 440 -110 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 640 0 0 0 {name=NP5 model=pmos_lvt l=20n nfin=6}
T {NP5 6 fins: as NP4, arm_up pull-up} 440 -97 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 500 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
T {N4 6 fins: as NP4, clear_up on top as it arrives last} 440 -84 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 500 180 0 0 {name=N5 model=nmos_lvt l=20n nfin=6}
T {N5 6 fins: as NP4, arm_up at the bottom} 440 -71 0 0 0.12 0.12 {}
N 520 30 520 50 {lab=set_up}
N 520 50 520 70 {lab=set_up}
N 520 50 660 50 {lab=set_up}
N 660 30 660 50 {lab=set_up}
N 660 50 740 50 {lab=set_up}
N 520 130 520 150 {lab=set_up_s}
N 480 0 480 50 {lab=clear_up}
N 480 50 480 100 {lab=clear_up}
N 440 50 480 50 {lab=clear_up}
N 440 180 480 180 {lab=arm_up}
N 520 -30 660 -30 {lab=vdd}
C {devices/lab_pin.sym} 440 50 0 0 {name=l17 sig_type=std_logic lab=clear_up}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=arm_up}
C {devices/lab_pin.sym} 440 180 0 0 {name=l19 sig_type=std_logic lab=arm_up}
C {devices/lab_pin.sym} 520 150 0 1 {name=l20 sig_type=std_logic lab=set_up_s}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 180 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 210 0 1 {name=l26 sig_type=std_logic lab=vss}

T {clear: 6 fins as arm, rst_dly at the
bottom holds the stack node while waiting} 740 -250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 0 0 0 {name=NP6 model=pmos_lvt l=20n nfin=6}
T {NP6 6 fins: as NP4, set_up pull-up} 740 -110 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 940 0 0 0 {name=NP7 model=pmos_lvt l=20n nfin=6}
T {NP7 6 fins: as NP4, rst_dly pull-up that ends the pulse} 740 -97 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 800 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=6}
T {N6 6 fins: as NP4, set_up on top} 740 -84 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 800 180 0 0 {name=N7 model=nmos_lvt l=20n nfin=6}
T {N7 6 fins: as NP4, rst_dly at the bottom ties the stack low} 740 -71 0 0 0.12 0.12 {}
N 820 30 820 50 {lab=clear_up}
N 820 50 820 70 {lab=clear_up}
N 820 50 960 50 {lab=clear_up}
N 960 30 960 50 {lab=clear_up}
N 960 50 1000 50 {lab=clear_up}
N 820 130 820 150 {lab=clear_up_s}
N 780 0 780 50 {lab=set_up}
N 780 50 780 100 {lab=set_up}
N 740 50 780 50 {lab=set_up}
N 740 180 780 180 {lab=rst_dly}
N 820 -30 960 -30 {lab=vdd}
C {devices/lab_pin.sym} 740 50 0 0 {name=l27 sig_type=std_logic lab=set_up}
C {devices/lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=rst_dly}
C {devices/lab_pin.sym} 740 180 0 0 {name=l29 sig_type=std_logic lab=rst_dly}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l30 sig_type=std_logic lab=clear_up}
C {devices/lab_pin.sym} 820 150 0 1 {name=l31 sig_type=std_logic lab=clear_up_s}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 180 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 210 0 1 {name=l37 sig_type=std_logic lab=vss}

T {up_n: 6/9 fins, the falling edge
starts the pulse and drives 14 fins} 1040 -250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1100 0 0 0 {name=NP8 model=pmos_lvt l=20n nfin=6}
T {NP8 6 fins: up_n rise ends the pulse, as the other gates} 1040 -110 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1240 0 0 0 {name=NP9 model=pmos_lvt l=20n nfin=6}
T {NP9 6 fins: as NP8, set_up pull-up} 1040 -97 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1100 100 0 0 {name=N8 model=nmos_lvt l=20n nfin=9}
T {N8 9 fins: two in series pull the up_n fall into 14 fins} 1040 -84 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1100 180 0 0 {name=N9 model=nmos_lvt l=20n nfin=9}
T {N9 9 fins: as N8, the gate adds 0.3 ps rms of skew spread} 1040 -71 0 0 0.12 0.12 {}
N 1120 30 1120 50 {lab=up_n}
N 1120 50 1120 70 {lab=up_n}
N 1120 50 1260 50 {lab=up_n}
N 1260 30 1260 50 {lab=up_n}
N 1260 50 1300 50 {lab=up_n}
N 1120 130 1120 150 {lab=up_n_s}
N 1080 0 1080 50 {lab=arm_up}
N 1080 50 1080 100 {lab=arm_up}
N 1040 50 1080 50 {lab=arm_up}
N 1040 180 1080 180 {lab=set_up}
N 1120 -30 1260 -30 {lab=vdd}
C {devices/lab_pin.sym} 1040 50 0 0 {name=l38 sig_type=std_logic lab=arm_up}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l39 sig_type=std_logic lab=set_up}
C {devices/lab_pin.sym} 1040 180 0 0 {name=l40 sig_type=std_logic lab=set_up}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l41 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l42 sig_type=std_logic lab=up_n_s}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l48 sig_type=std_logic lab=vss}

T {up drivers} 1360 -330 0 0 0.25 0.25 {}

T {8/6 fins: drives 52 fins and,
through the pass gate, the up line} 1340 -250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1400 0 0 0 {name=NP10 model=pmos_lvt l=20n nfin=8}
T {NP10 8 fins: from 6 for the skew under
mismatch, drives 52 fins and the pass gate} 1340 -110 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 100 0 0 {name=N10 model=nmos_lvt l=20n nfin=6}
T {N10 6 fins: from 4, as NP10} 1340 -84 0 0 0.12 0.12 {}
N 1420 30 1420 50 {lab=up_pre}
N 1420 50 1420 70 {lab=up_pre}
N 1420 50 1500 50 {lab=up_pre}
N 1380 0 1380 50 {lab=up_n}
N 1380 50 1380 100 {lab=up_n}
N 1340 50 1380 50 {lab=up_n}
C {devices/lab_pin.sym} 1340 50 0 0 {name=l49 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l150 sig_type=std_logic lab=up_pre}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l53 sig_type=std_logic lab=vss}

T {30/22 fins: P up from 28 so the up
switches close with the dn switches,
closing skew -0.5 ps at tt, -1.1 ps
at ss_hot (pfd_cp_tb, schematic)} 1520 -250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1560 0 0 0 {name=NP11 model=pmos_lvt l=20n nfin=30}
T {NP11 30 fins: from 28, so the up switches
close with the dn switches (pfd_cp_tb)} 1520 -110 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1560 100 0 0 {name=N11 model=nmos_lvt l=20n nfin=22}
T {N11 22 fins: sets the upb fall, 14 with a
36-fin NP11 left ss_hot at -1.9 ps} 1520 -84 0 0 0.12 0.12 {}
N 1580 30 1580 50 {lab=upb}
N 1580 50 1580 70 {lab=upb}
N 1580 50 1620 50 {lab=upb}
N 1540 0 1540 50 {lab=up_pre}
N 1540 50 1540 100 {lab=up_pre}
N 1500 50 1540 50 {lab=up_pre}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l54 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l58 sig_type=std_logic lab=vss}

T {pass gate N 7, P 8 fins: its delay
stands in for the upb inverter
(pfd_tb, all corners, schematic)} 1700 -250 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1720 0 0 0 {name=NP12 model=pmos_lvt l=20n nfin=8}
T {NP12 8 fins: from 6, its delay tracks
the upb inverter} 1700 -110 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1840 0 0 0 {name=N12 model=nmos_lvt l=20n nfin=7}
T {N12 7 fins: from 5, as NP12} 1700 -84 0 0 0.12 0.12 {}
N 1740 -30 1740 -50 {lab=up_pre}
N 1740 -50 1860 -50 {lab=up_pre}
N 1860 -50 1860 -30 {lab=up_pre}
N 1740 30 1740 50 {lab=up}
N 1740 50 1860 50 {lab=up}
N 1860 50 1860 30 {lab=up}
C {devices/lab_pin.sym} 1740 -50 0 0 {name=l59 sig_type=std_logic lab=up_pre}
C {devices/lab_pin.sym} 1860 50 0 1 {name=l60 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l64 sig_type=std_logic lab=vss}

T {reset gate and delay} 740 250 0 0 0.25 0.25 {}

T {1/2 fins: reset is taken from the outputs,
so it starts only once up and dn are both high} 740 300 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 400 0 0 {name=NP41 model=pmos_lvt l=20n nfin=1}
T {NP41 1 fin: least load on up, its delay counts in the reset pulse} 1420 320 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 940 400 0 0 {name=NP42 model=pmos_lvt l=20n nfin=1}
T {NP42 1 fin: as NP41, on dn} 1420 333 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 800 500 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
T {N41 2 fins: two in series pull rst_n low, up on top} 1420 346 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 800 580 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
T {N42 2 fins: as N41, dn at the bottom} 1420 359 0 0 0.12 0.12 {}
N 820 430 820 450 {lab=rst_n}
N 820 450 820 470 {lab=rst_n}
N 820 450 960 450 {lab=rst_n}
N 960 430 960 450 {lab=rst_n}
N 960 450 1040 450 {lab=rst_n}
N 820 530 820 550 {lab=rst_n_s}
N 780 400 780 450 {lab=up}
N 780 450 780 500 {lab=up}
N 740 450 780 450 {lab=up}
N 740 580 780 580 {lab=dn}
N 820 370 960 370 {lab=vdd}
C {devices/lab_pin.sym} 740 450 0 0 {name=l65 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 920 400 0 0 {name=l66 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 740 580 0 0 {name=l67 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 550 0 1 {name=l68 sig_type=std_logic lab=rst_n_s}
C {devices/lab_pin.sym} 820 370 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 400 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 400 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 580 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 610 0 1 {name=l74 sig_type=std_logic lab=vss}

T {two 1-fin inverters into the clear gates:
reset pulse 55.9 ps at ff_cold against the
50 ps floor (pfd_cp_tb, schematic)} 1060 290 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1100 400 0 0 {name=NP43 model=pmos_lvt l=20n nfin=1}
T {NP43 1 fin: first delay stage, slow for the reset pulse} 1420 385 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1100 500 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
T {N43 1 fin: as NP43} 1420 398 0 0 0.12 0.12 {}
N 1120 430 1120 450 {lab=rst_mid}
N 1120 450 1120 470 {lab=rst_mid}
N 1120 450 1200 450 {lab=rst_mid}
N 1080 400 1080 450 {lab=rst_n}
N 1080 450 1080 500 {lab=rst_n}
N 1040 450 1080 450 {lab=rst_n}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l75 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l79 sig_type=std_logic lab=vss}
C {pmos_lvt.sym} 1260 400 0 0 {name=NP44 model=pmos_lvt l=20n nfin=1}
T {NP44 1 fin: rst_dly into 24 fins of clear gates, a 4-fin
driver cut the ff_cold reset pulse to 49 ps (trial netlist)} 1420 411 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1260 500 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
T {N44 1 fin: as NP44} 1420 437 0 0 0.12 0.12 {}
N 1280 430 1280 450 {lab=rst_dly}
N 1280 450 1280 470 {lab=rst_dly}
N 1280 450 1320 450 {lab=rst_dly}
N 1240 400 1240 450 {lab=rst_mid}
N 1240 450 1240 500 {lab=rst_mid}
N 1200 450 1240 450 {lab=rst_mid}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l80 sig_type=std_logic lab=rst_mid}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l81 sig_type=std_logic lab=rst_dly}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 500 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 530 0 1 {name=l85 sig_type=std_logic lab=vss}

T {dn flip-flop (fb rising edge), sized as the up side} -60 620 0 0 0.25 0.25 {}

C {pmos_lvt.sym} 0 800 0 0 {name=NP21 model=pmos_lvt l=20n nfin=4}
T {NP21 4 fins: as NP1, the skew under mismatch} -60 1040 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 0 900 0 0 {name=N21 model=nmos_lvt l=20n nfin=4}
T {N21 4 fins: as NP21, still a light load on fb} -60 1053 0 0 0.12 0.12 {}
N 20 830 20 850 {lab=fb_n}
N 20 850 20 870 {lab=fb_n}
N 20 850 140 850 {lab=fb_n}
N -20 800 -20 850 {lab=fb}
N -20 850 -20 900 {lab=fb}
N -60 850 -20 850 {lab=fb}
C {devices/lab_pin.sym} -60 850 0 0 {name=l86 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 770 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=l90 sig_type=std_logic lab=vss}

C {pmos_lvt.sym} 200 800 0 0 {name=NP22 model=pmos_lvt l=20n nfin=6}
T {NP22 6 fins: as NP2, the skew under mismatch} 140 1040 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 340 800 0 0 {name=NP23 model=pmos_lvt l=20n nfin=6}
T {NP23 6 fins: as NP22, dn_n holds arm_dn high in the pulse} 140 1053 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 200 900 0 0 {name=N22 model=nmos_lvt l=20n nfin=6}
T {N22 6 fins: as NP22, fb_n on top} 140 1066 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 200 980 0 0 {name=N23 model=nmos_lvt l=20n nfin=6}
T {N23 6 fins: as NP22, dn_n at the bottom holds the stack node} 140 1079 0 0 0.12 0.12 {}
N 220 830 220 850 {lab=arm_dn}
N 220 850 220 870 {lab=arm_dn}
N 220 850 360 850 {lab=arm_dn}
N 360 830 360 850 {lab=arm_dn}
N 360 850 400 850 {lab=arm_dn}
N 220 930 220 950 {lab=arm_dn_s}
N 180 800 180 850 {lab=fb_n}
N 180 850 180 900 {lab=fb_n}
N 140 850 180 850 {lab=fb_n}
N 140 980 180 980 {lab=dn_n}
N 220 770 360 770 {lab=vdd}
C {devices/lab_pin.sym} 140 850 0 0 {name=l91 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 320 800 0 0 {name=l92 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 140 980 0 0 {name=l93 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 400 850 0 1 {name=l94 sig_type=std_logic lab=arm_dn}
C {devices/lab_pin.sym} 220 950 0 1 {name=l95 sig_type=std_logic lab=arm_dn_s}
C {devices/lab_pin.sym} 220 770 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 800 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 800 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 900 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 980 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l101 sig_type=std_logic lab=vss}

C {pmos_lvt.sym} 500 800 0 0 {name=NP24 model=pmos_lvt l=20n nfin=6}
T {NP24 6 fins: as NP4, the skew spread of set and clear} 440 1040 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 640 800 0 0 {name=NP25 model=pmos_lvt l=20n nfin=6}
T {NP25 6 fins: as NP24, arm_dn pull-up} 440 1053 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 500 900 0 0 {name=N24 model=nmos_lvt l=20n nfin=6}
T {N24 6 fins: as NP24, clear_dn on top as it arrives last} 440 1066 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 500 980 0 0 {name=N25 model=nmos_lvt l=20n nfin=6}
T {N25 6 fins: as NP24, arm_dn at the bottom} 440 1079 0 0 0.12 0.12 {}
N 520 830 520 850 {lab=set_dn}
N 520 850 520 870 {lab=set_dn}
N 520 850 660 850 {lab=set_dn}
N 660 830 660 850 {lab=set_dn}
N 660 850 740 850 {lab=set_dn}
N 520 930 520 950 {lab=set_dn_s}
N 480 800 480 850 {lab=clear_dn}
N 480 850 480 900 {lab=clear_dn}
N 440 850 480 850 {lab=clear_dn}
N 440 980 480 980 {lab=arm_dn}
N 520 770 660 770 {lab=vdd}
C {devices/lab_pin.sym} 440 850 0 0 {name=l102 sig_type=std_logic lab=clear_dn}
C {devices/lab_pin.sym} 620 800 0 0 {name=l103 sig_type=std_logic lab=arm_dn}
C {devices/lab_pin.sym} 440 980 0 0 {name=l104 sig_type=std_logic lab=arm_dn}
C {devices/lab_pin.sym} 520 950 0 1 {name=l105 sig_type=std_logic lab=set_dn_s}
C {devices/lab_pin.sym} 520 770 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 800 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 900 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 980 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l111 sig_type=std_logic lab=vss}

C {pmos_lvt.sym} 800 800 0 0 {name=NP26 model=pmos_lvt l=20n nfin=6}
T {NP26 6 fins: as NP24, set_dn pull-up} 740 1040 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 940 800 0 0 {name=NP27 model=pmos_lvt l=20n nfin=6}
T {NP27 6 fins: as NP24, rst_dly pull-up that ends the pulse} 740 1053 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 800 900 0 0 {name=N26 model=nmos_lvt l=20n nfin=6}
T {N26 6 fins: as NP24, set_dn on top} 740 1066 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 800 980 0 0 {name=N27 model=nmos_lvt l=20n nfin=6}
T {N27 6 fins: as NP24, rst_dly at the bottom ties the stack low} 740 1079 0 0 0.12 0.12 {}
N 820 830 820 850 {lab=clear_dn}
N 820 850 820 870 {lab=clear_dn}
N 820 850 960 850 {lab=clear_dn}
N 960 830 960 850 {lab=clear_dn}
N 960 850 1000 850 {lab=clear_dn}
N 820 930 820 950 {lab=clear_dn_s}
N 780 800 780 850 {lab=set_dn}
N 780 850 780 900 {lab=set_dn}
N 740 850 780 850 {lab=set_dn}
N 740 980 780 980 {lab=rst_dly}
N 820 770 960 770 {lab=vdd}
C {devices/lab_pin.sym} 740 850 0 0 {name=l112 sig_type=std_logic lab=set_dn}
C {devices/lab_pin.sym} 920 800 0 0 {name=l113 sig_type=std_logic lab=rst_dly}
C {devices/lab_pin.sym} 740 980 0 0 {name=l114 sig_type=std_logic lab=rst_dly}
C {devices/lab_pin.sym} 1000 850 0 1 {name=l115 sig_type=std_logic lab=clear_dn}
C {devices/lab_pin.sym} 820 950 0 1 {name=l116 sig_type=std_logic lab=clear_dn_s}
C {devices/lab_pin.sym} 820 770 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 800 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 800 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 900 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 980 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l122 sig_type=std_logic lab=vss}

C {pmos_lvt.sym} 1100 800 0 0 {name=NP28 model=pmos_lvt l=20n nfin=6}
T {NP28 6 fins: as NP8, dn_n rise ends the pulse} 1040 1040 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1240 800 0 0 {name=NP29 model=pmos_lvt l=20n nfin=6}
T {NP29 6 fins: as NP28, set_dn pull-up} 1040 1053 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1100 900 0 0 {name=N28 model=nmos_lvt l=20n nfin=9}
T {N28 9 fins: two in series pull the dn_n fall into 17 fins} 1040 1066 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1100 980 0 0 {name=N29 model=nmos_lvt l=20n nfin=9}
T {N29 9 fins: as N28} 1040 1079 0 0 0.12 0.12 {}
N 1120 830 1120 850 {lab=dn_n}
N 1120 850 1120 870 {lab=dn_n}
N 1120 850 1260 850 {lab=dn_n}
N 1260 830 1260 850 {lab=dn_n}
N 1260 850 1300 850 {lab=dn_n}
N 1120 930 1120 950 {lab=dn_n_s}
N 1080 800 1080 850 {lab=arm_dn}
N 1080 850 1080 900 {lab=arm_dn}
N 1040 850 1080 850 {lab=arm_dn}
N 1040 980 1080 980 {lab=set_dn}
N 1120 770 1260 770 {lab=vdd}
C {devices/lab_pin.sym} 1040 850 0 0 {name=l123 sig_type=std_logic lab=arm_dn}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l124 sig_type=std_logic lab=set_dn}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l125 sig_type=std_logic lab=set_dn}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l126 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l127 sig_type=std_logic lab=dn_n_s}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 980 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l133 sig_type=std_logic lab=vss}

T {dn drivers, sized as the up side but for NP30 and NP31} 1360 600 0 0 0.25 0.25 {}

T {11/6 fins: P up from 8 because dn reaches the
dn switches through the pass gate and rose 3 ps
after upb fell with 8 (pfd_cp_tb, tt, schematic)} 1340 670 0 0 0.15 0.15 {}

C {pmos_lvt.sym} 1400 800 0 0 {name=NP30 model=pmos_lvt l=20n nfin=11}
T {NP30 11 fins: from 8, so dn rises as upb
falls (3 ps late with 8, pfd_cp_tb, tt)} 1340 1040 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 900 0 0 {name=N30 model=nmos_lvt l=20n nfin=6}
T {N30 6 fins: as N10, 4 fins moved
the dn fall by 7 ps} 1340 1066 0 0 0.12 0.12 {}
N 1420 830 1420 850 {lab=dn_pre}
N 1420 850 1420 870 {lab=dn_pre}
N 1420 850 1500 850 {lab=dn_pre}
N 1380 800 1380 850 {lab=dn_n}
N 1380 850 1380 900 {lab=dn_n}
N 1340 850 1380 850 {lab=dn_n}
C {devices/lab_pin.sym} 1340 850 0 0 {name=l134 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1500 850 0 1 {name=l151 sig_type=std_logic lab=dn_pre}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l138 sig_type=std_logic lab=vss}

T {28/22 fins as before: dnb drives
only the hold and the dummy gate} 1520 960 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1560 800 0 0 {name=NP31 model=pmos_lvt l=20n nfin=28}
T {NP31 28 fins: from 20 with the drivers,
dnb drives only the hold and dummy gate} 1520 1040 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1560 900 0 0 {name=N31 model=nmos_lvt l=20n nfin=22}
T {N31 22 fins: as N11} 1520 1066 0 0 0.12 0.12 {}
N 1580 830 1580 850 {lab=dnb}
N 1580 850 1580 870 {lab=dnb}
N 1580 850 1620 850 {lab=dnb}
N 1540 800 1540 850 {lab=dn_pre}
N 1540 850 1540 900 {lab=dn_pre}
N 1500 850 1540 850 {lab=dn_pre}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l139 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l143 sig_type=std_logic lab=vss}

C {pmos_lvt.sym} 1720 800 0 0 {name=NP32 model=pmos_lvt l=20n nfin=8}
T {NP32 8 fins: as NP12, its delay tracks
the dnb inverter, dn drives the dn switches} 1700 1040 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1840 800 0 0 {name=N32 model=nmos_lvt l=20n nfin=7}
T {N32 7 fins: as N12} 1700 1066 0 0 0.12 0.12 {}
N 1740 770 1740 750 {lab=dn_pre}
N 1740 750 1860 750 {lab=dn_pre}
N 1860 750 1860 770 {lab=dn_pre}
N 1740 830 1740 850 {lab=dn}
N 1740 850 1860 850 {lab=dn}
N 1860 850 1860 830 {lab=dn}
C {devices/lab_pin.sym} 1740 750 0 0 {name=l144 sig_type=std_logic lab=dn_pre}
C {devices/lab_pin.sym} 1860 850 0 1 {name=l145 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 800 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l149 sig_type=std_logic lab=vss}
