v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp, a switched-source pump with its 6-bit trim on the reference side} -1400 -1180 0 0 0.3 0.3 {}
T {sizes checked with cp_tb and cp_match; the cell notes list the corners that still stop on a NaN} -1400 -1140 0 0 0.15 0.15 {}
C {devices/iopin.sym} -1400 -1100 0 0 {name=p1 lab=up}
C {devices/iopin.sym} -1400 -1070 0 0 {name=p2 lab=upb}
C {devices/iopin.sym} -1400 -1040 0 0 {name=p3 lab=dn}
C {devices/iopin.sym} -1400 -1010 0 0 {name=p4 lab=dnb}
C {devices/iopin.sym} -1400 -980 0 0 {name=p5 lab=trim0}
C {devices/iopin.sym} -1400 -950 0 0 {name=p6 lab=trim1}
C {devices/iopin.sym} -1400 -920 0 0 {name=p7 lab=trim2}
C {devices/iopin.sym} -1400 -890 0 0 {name=p8 lab=trim3}
C {devices/iopin.sym} -1400 -860 0 0 {name=p9 lab=trim4}
C {devices/iopin.sym} -1400 -830 0 0 {name=p10 lab=trim5}
C {devices/iopin.sym} -1400 -800 0 0 {name=p11 lab=iunit}
C {devices/iopin.sym} -1400 -770 0 0 {name=p12 lab=vctrl}
C {devices/iopin.sym} -1400 -740 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -1400 -710 0 0 {name=p14 lab=vss}

T {unit diode and trim DAC, sum sinks code x iunit/2} -1220 -300 0 0 0.2 0.2 {}
C {nmos_lvt.sym} -1100 -200 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -1080 -230 0 1 {name=l1 lab=iunit}
C {devices/lab_pin.sym} -1120 -200 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -1080 -200 0 1 {name=l3 lab=vss}
N -1080 -170 -1080 -130 {lab=unit}
C {devices/lab_pin.sym} -1080 -170 0 1 {name=l4 lab=unit}
C {nmos_lvt.sym} -1100 -100 0 0 {name=N2 model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} -1120 -100 0 0 {name=l5 lab=iunit}
C {devices/lab_pin.sym} -1080 -70 0 1 {name=l6 lab=ref_src}
C {devices/res.sym} -1080 -40 0 0 {name=R2 value="\{60k*kr\}" m=1}
C {devices/lab_pin.sym} -1080 -10 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} -1080 -100 0 1 {name=l7 lab=vss}
T {2 fins, gate at vdd: on copy of the trim switches at the same 1 uA a fin} -1240 -260 0 0 0.12 0.12 {}
T {N2, 128 fins over R2: unit diode at 1/64 uA a fin with 0.12 V across R2, so a fin's threshold} -1240 40 0 0 0.12 0.12 {}
T {moves its current by a few percent instead of tens. The pin stays near 0.26 V (tt).} -1240 55 0 0 0.12 0.12 {}
C {devices/capa.sym} -1200 -150 0 0 {name=C5 value="\{0.5p*kc\}" m=1}
C {devices/lab_pin.sym} -1200 -180 0 0 {name=l8 lab=iunit}
C {devices/lab_pin.sym} -1200 -120 0 0 {name=l9 lab=vss}
T {holds iunit against gate kicks} -1300 -10 0 0 0.12 0.12 {}

C {nmos_lvt.sym} -900 -200 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -880 -230 0 1 {name=l10 lab=sum}
C {devices/lab_pin.sym} -920 -200 0 0 {name=l11 lab=trim0}
C {devices/lab_pin.sym} -880 -200 0 1 {name=l12 lab=vss}
N -880 -170 -880 -130 {lab=leg0}
C {devices/lab_pin.sym} -880 -170 0 1 {name=l13 lab=leg0}
C {nmos_lvt.sym} -900 -100 0 0 {name=N4 model=nmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} -920 -100 0 0 {name=l14 lab=iunit}
C {devices/lab_pin.sym} -880 -70 0 1 {name=l15 lab=leg0_src}
C {devices/res.sym} -880 -40 0 0 {name=R3 value="\{120k*kr\}" m=1}
C {devices/lab_pin.sym} -880 -10 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} -880 -100 0 1 {name=l16 lab=vss}
T {bit 0: 1-fin switch, 1 uA. No lift: its 4 nA at ff_hot is 0.2% of code 2} -960 100 0 0 0.12 0.12 {}

C {nmos_lvt.sym} -700 -200 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -680 -230 0 1 {name=l17 lab=sum}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l18 lab=trim1}
C {devices/lab_pin.sym} -680 -200 0 1 {name=l19 lab=vss}
N -680 -170 -680 -130 {lab=leg1}
C {devices/lab_pin.sym} -680 -170 0 1 {name=l20 lab=leg1}
C {nmos_lvt.sym} -700 -100 0 0 {name=N6 model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} -720 -100 0 0 {name=l21 lab=iunit}
C {devices/lab_pin.sym} -680 -70 0 1 {name=l22 lab=leg1_src}
C {devices/res.sym} -680 -40 0 0 {name=R4 value="\{60k*kr\}" m=1}
C {devices/lab_pin.sym} -680 -10 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} -680 -100 0 1 {name=l23 lab=vss}
C {pmos_lvt.sym} -600 -300 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l25 lab=trim1}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l26 lab=leg1}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l27 lab=vdd}

C {nmos_lvt.sym} -500 -200 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l28 lab=sum}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l29 lab=trim2}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l30 lab=vss}
N -480 -170 -480 -130 {lab=leg2}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l31 lab=leg2}
C {nmos_lvt.sym} -500 -100 0 0 {name=N8 model=nmos_lvt l=20n nfin=256}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l32 lab=iunit}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l33 lab=leg2_src}
C {devices/res.sym} -480 -40 0 0 {name=R5 value="\{30k*kr\}" m=1}
C {devices/lab_pin.sym} -480 -10 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l34 lab=vss}
C {pmos_lvt.sym} -400 -300 0 0 {name=NP2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l36 lab=trim2}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l37 lab=leg2}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l38 lab=vdd}

C {nmos_lvt.sym} -300 -200 0 0 {name=N9 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l39 lab=sum}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l40 lab=trim3}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l41 lab=vss}
N -280 -170 -280 -130 {lab=leg3}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l42 lab=leg3}
C {nmos_lvt.sym} -300 -100 0 0 {name=N10 model=nmos_lvt l=20n nfin=512}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l43 lab=iunit}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l44 lab=leg3_src}
C {devices/res.sym} -280 -40 0 0 {name=R6 value="\{15k*kr\}" m=1}
C {devices/lab_pin.sym} -280 -10 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l45 lab=vss}
C {pmos_lvt.sym} -200 -300 0 0 {name=NP3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l47 lab=trim3}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l48 lab=leg3}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l49 lab=vdd}

C {nmos_lvt.sym} -100 -200 0 0 {name=N11 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l50 lab=sum}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l51 lab=trim4}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l52 lab=vss}
N -80 -170 -80 -130 {lab=leg4}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l53 lab=leg4}
C {nmos_lvt.sym} -100 -100 0 0 {name=N12 model=nmos_lvt l=20n nfin=1024}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l54 lab=iunit}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l55 lab=leg4_src}
C {devices/res.sym} -80 -40 0 0 {name=R7 value="\{7.5k*kr\}" m=1}
C {devices/lab_pin.sym} -80 -10 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l56 lab=vss}
C {pmos_lvt.sym} 0 -300 0 0 {name=NP4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l58 lab=trim4}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l59 lab=leg4}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l60 lab=vdd}

C {nmos_lvt.sym} 100 -200 0 0 {name=N13 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l61 lab=sum}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l62 lab=trim5}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l63 lab=vss}
N 120 -170 120 -130 {lab=leg5}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l64 lab=leg5}
C {nmos_lvt.sym} 100 -100 0 0 {name=N14 model=nmos_lvt l=20n nfin=2048}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l65 lab=iunit}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l66 lab=leg5_src}
C {devices/res.sym} 120 -40 0 0 {name=R8 value="\{3.75k*kr\}" m=1}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l67 lab=vss}
C {pmos_lvt.sym} 200 -300 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l69 lab=trim5}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l70 lab=leg5}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l71 lab=vdd}
T {switches scale as 2^k fins, so every switch fin carries 1 uA at the drop of N1. Leg k is 64 x 2^k fins over 120 kohm / 2^k:} -760 40 0 0 0.12 0.12 {}
T {the reference's density and its 0.12 V drop, so leg and reference match like 64 x 2^k fins degenerated by 4 n kT/q} -760 55 0 0 0.12 0.12 {}
T {lifts (1 fin, 2 for bit 5): an off bit keeps drawing its current from vdd, so its leg stays above sum} -760 80 0 0 0.12 0.12 {}
T {and its trim switch sits at vgs = -v(sum). A plain off switch leaked 4 nA a fin at ff_hot, 12% of code 1} -760 95 0 0 0.12 0.12 {}

T {sum amplifier and cascode} -1220 -620 0 0 0.2 0.2 {}
C {pmos_lvt.sym} -1000 -520 0 0 {name=NP6 model=pmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} -980 -550 0 1 {name=l72 lab=mirror_src_a}
C {devices/res.sym} -980 -580 0 0 {name=R11 value="\{60k*kr\}" m=1}
C {devices/lab_pin.sym} -980 -610 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} -1020 -520 0 0 {name=l73 lab=cas_ref}
C {devices/lab_pin.sym} -980 -520 0 1 {name=l74 lab=vdd}
N -980 -490 -980 -450 {lab=cas_ref}
C {devices/lab_pin.sym} -980 -490 0 1 {name=l75 lab=cas_ref}
C {nmos_lvt.sym} -1000 -420 0 0 {name=N15 model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} -1020 -420 0 0 {name=l76 lab=iunit}
C {devices/lab_pin.sym} -980 -390 0 1 {name=l77 lab=amp_src_a}
C {devices/res.sym} -980 -360 0 0 {name=R9 value="\{60k*kr\}" m=1}
C {devices/lab_pin.sym} -980 -330 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} -980 -420 0 1 {name=l78 lab=vss}
C {pmos_lvt.sym} -800 -520 0 0 {name=NP7 model=pmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} -780 -550 0 1 {name=l79 lab=mirror_src_b}
C {devices/res.sym} -780 -580 0 0 {name=R12 value="\{60k*kr\}" m=1}
C {devices/lab_pin.sym} -780 -610 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} -820 -520 0 0 {name=l80 lab=cas_ref}
C {devices/lab_pin.sym} -780 -520 0 1 {name=l81 lab=vdd}
N -780 -490 -780 -450 {lab=cas_gate}
C {devices/lab_pin.sym} -780 -490 0 1 {name=l82 lab=cas_gate}
C {nmos_lvt.sym} -800 -420 0 0 {name=N16 model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} -820 -420 0 0 {name=l83 lab=sum}
C {devices/lab_pin.sym} -780 -390 0 1 {name=l84 lab=amp_src_b}
C {devices/res.sym} -780 -360 0 0 {name=R10 value="\{60k*kr\}" m=1}
C {devices/lab_pin.sym} -780 -330 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} -780 -420 0 1 {name=l85 lab=vss}
T {no tail: N15 and N16 are copies of N2 with R9 and R10 equal to R2, so sum settles at the pin voltage} -1240 -700 0 0 0.12 0.12 {}
T {with no bias of its own. NP6 and NP7, 64 fins over 60 kohm: the mirror degenerated at the same density} -1240 -685 0 0 0.12 0.12 {}
C {devices/capa.sym} -680 -420 0 0 {name=C1 value="\{0.1p*kc\}" m=1}
C {devices/lab_pin.sym} -680 -450 0 0 {name=l86 lab=cas_gate}
C {devices/lab_pin.sym} -680 -390 0 0 {name=l87 lab=vss}
C {nmos_lvt.sym} -500 -420 0 0 {name=N17 model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} -480 -450 0 1 {name=l88 lab=rep_a}
C {devices/lab_pin.sym} -520 -420 0 0 {name=l89 lab=cas_gate}
C {devices/lab_pin.sym} -480 -390 0 1 {name=l90 lab=sum}
C {devices/lab_pin.sym} -480 -420 0 1 {name=l91 lab=vss}
T {128 fins: carries the DAC current (up to 77 uA) up to rep_a. 512 fins leaked past code 1 at ff_hot,} -560 -360 0 0 0.12 0.12 {}
T {since the sum amplifier could not pull cas_gate below its degenerated input's source} -560 -345 0 0 0.12 0.12 {}
T {The legs see the diode voltage and the replica sees vctrl.} -560 -330 0 0 0.12 0.12 {}

T {replicas at vctrl} -380 -880 0 0 0.2 0.2 {}
C {pmos_lvt.sym} -300 -760 0 0 {name=NP8 model=pmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} -280 -790 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} -320 -760 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} -280 -760 0 1 {name=l94 lab=vdd}
N -280 -730 -280 -690 {lab=rep_src}
C {devices/lab_pin.sym} -280 -730 0 1 {name=l95 lab=rep_src}
T {20 fins, gate at vss: on copy of the two 40-fin up switches,} -480 -850 0 0 0.12 0.12 {}
T {since NP9 and NP10 together carry the output current} -480 -835 0 0 0.12 0.12 {}
C {pmos_lvt.sym} -300 -660 0 0 {name=NP9 model=pmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} -320 -660 0 0 {name=l96 lab=gp}
C {devices/lab_pin.sym} -280 -630 0 1 {name=l97 lab=rep_a}
C {devices/lab_pin.sym} -280 -660 0 1 {name=l98 lab=vdd}
C {pmos_lvt.sym} -100 -660 0 0 {name=NP10 model=pmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} -80 -690 0 1 {name=l99 lab=rep_src}
C {devices/lab_pin.sym} -120 -660 0 0 {name=l100 lab=gp}
C {devices/lab_pin.sym} -80 -660 0 1 {name=l101 lab=vdd}
N -80 -630 -80 -590 {lab=rep_b}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l102 lab=rep_b}
T {48 fins each: half of NP18 at half its current} -300 -610 0 0 0.12 0.12 {}
C {nmos_lvt.sym} -100 -560 0 0 {name=N18 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} -120 -560 0 0 {name=l103 lab=gn}
C {devices/lab_pin.sym} -80 -560 0 1 {name=l104 lab=vss}
N -80 -530 -80 -490 {lab=rep_sink}
C {devices/lab_pin.sym} -80 -530 0 1 {name=l105 lab=rep_sink}
C {nmos_lvt.sym} -100 -460 0 0 {name=N19 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} -120 -460 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} -80 -430 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} -80 -460 0 1 {name=l108 lab=vss}
T {16 fins: half of N29 at half its current} -40 -580 0 0 0.12 0.12 {}
T {10 fins, gate at vdd: on copy of the two 40-fin dn switches at half their current} -40 -480 0 0 0.12 0.12 {}

T {up replica amplifier} 260 -880 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 300 -760 0 0 {name=NP11 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 280 -760 0 0 {name=l110 lab=load_b}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l111 lab=vdd}
N 320 -730 320 -690 {lab=load_b}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l112 lab=load_b}
C {pmos_lvt.sym} 500 -760 0 0 {name=NP12 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 520 -790 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 480 -760 0 0 {name=l114 lab=load_b}
C {devices/lab_pin.sym} 520 -760 0 1 {name=l115 lab=vdd}
N 520 -730 520 -690 {lab=gp}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l116 lab=gp}
T {2 fins: at a tail of I_DAC/8, load_b sits near gp at every code, which keeps the offset small} 260 -850 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 300 -660 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l117 lab=rep_a}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l118 lab=vss}
N 320 -630 320 -590 {lab=tail_b}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l119 lab=tail_b}
C {nmos_lvt.sym} 500 -660 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 480 -660 0 0 {name=l120 lab=vctrl}
C {devices/lab_pin.sym} 520 -660 0 1 {name=l121 lab=vss}
N 520 -630 520 -590 {lab=tail_b}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l122 lab=tail_b}
T {1 fin pair: high density keeps tail_b low, so gp can fall to 0.3 V at vc_hi} 560 -700 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 300 -560 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l123 lab=iunit}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l125 lab=vss}
C {nmos_lvt.sym} 500 -560 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l126 lab=gn}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l128 lab=vss}
T {N20, 2 fins on iunit: start-up floor, gp must come down before gn exists. 1 fin slewed gp so slowly at ff_cold that the recovery stopped on a NaN} 260 -500 0 0 0.12 0.12 {}
T {N21, 2 fins on gn: tail follows the DAC current} 260 -485 0 0 0.12 0.12 {}
C {devices/capa.sym} 620 -760 0 0 {name=C2 value="\{0.5p*kc\}" m=1}
C {devices/lab_pin.sym} 620 -790 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l130 lab=gp}
T {dominant pole of the up loop, holds gp against switch kicks} 560 -820 0 0 0.12 0.12 {}

T {dn replica amplifier} 760 -880 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 800 -760 0 0 {name=NP13 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l132 lab=load_c}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l133 lab=vdd}
N 820 -730 820 -690 {lab=load_c}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l134 lab=load_c}
C {pmos_lvt.sym} 1000 -760 0 0 {name=NP14 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 -790 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 980 -760 0 0 {name=l136 lab=load_c}
C {devices/lab_pin.sym} 1020 -760 0 1 {name=l137 lab=vdd}
N 1020 -730 1020 -690 {lab=out_c}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l138 lab=out_c}
T {1 fin: load_c at the density of NP15} 860 -850 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 800 -660 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 780 -660 0 0 {name=l139 lab=rep_a}
C {devices/lab_pin.sym} 820 -660 0 1 {name=l140 lab=vss}
N 820 -630 820 -590 {lab=tail_c}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l141 lab=tail_c}
C {nmos_lvt.sym} 1000 -660 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 -660 0 0 {name=l142 lab=rep_b}
C {devices/lab_pin.sym} 1020 -660 0 1 {name=l143 lab=vss}
N 1020 -630 1020 -590 {lab=tail_c}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l144 lab=tail_c}
T {compares rep_b with rep_a, not vctrl: NP10 then copies NP9 exactly} 760 -620 0 0 0.12 0.12 {}
T {and only this loop's own offset reaches the dn side} 760 -605 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 800 -560 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l145 lab=iunit}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l146 lab=vss}
N 820 -530 820 -500 {lab=floor_c}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l147 lab=floor_c}
C {devices/res.sym} 820 -470 0 0 {name=R1 value="\{100k*kr\}" m=1}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l148 lab=vss}
T {R1 cuts the start-up floor to a few hundred nA, which would} 700 -420 0 0 0.12 0.12 {}
T {otherwise set the offset at code 1, ff_hot} 700 -405 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1000 -560 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l149 lab=gn}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l151 lab=vss}
C {devices/capa.sym} 1120 -600 0 0 {name=C3 value="\{0.3p*kc\}" m=1}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l152 lab=out_c}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l153 lab=vss}
T {to vss: dominant pole of the dn loop, and NP15 starts on at power-up} 1060 -540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1250 -760 0 0 {name=NP15 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1270 -790 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1230 -760 0 0 {name=l155 lab=out_c}
C {devices/lab_pin.sym} 1270 -760 0 1 {name=l156 lab=vdd}
N 1270 -730 1270 -690 {lab=gn}
C {devices/lab_pin.sym} 1270 -730 0 1 {name=l157 lab=gn}
C {nmos_lvt.sym} 1250 -660 0 0 {name=N28 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1230 -660 0 0 {name=l158 lab=gn}
C {devices/lab_pin.sym} 1270 -630 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1270 -660 0 1 {name=l160 lab=vss}
T {NP15 and N28, 4 fins: gn is a diode node at I_DAC/4, because} 1200 -850 0 0 0.12 0.12 {}
T {no NMOS-input amplifier reaches gn (0.1 V at ff_hot, code 1) at vc_hi} 1200 -835 0 0 0.12 0.12 {}
C {devices/capa.sym} 1370 -660 0 0 {name=C4 value="\{50f*kc\}" m=1}
C {devices/lab_pin.sym} 1370 -690 0 0 {name=l161 lab=gn}
C {devices/lab_pin.sym} 1370 -630 0 0 {name=l162 lab=vss}
T {small: keeps the gn pole above the loop crossover} 1320 -600 0 0 0.12 0.12 {}

T {outputs, two switches and a hold a side} 1500 -880 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 1600 -760 0 0 {name=NP16 model=pmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 1620 -790 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1580 -760 0 0 {name=l164 lab=upb}
C {devices/lab_pin.sym} 1620 -760 0 1 {name=l165 lab=vdd}
N 1620 -730 1620 -690 {lab=up_mid}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l166 lab=up_mid}
C {pmos_lvt.sym} 1600 -660 0 0 {name=NP17 model=pmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 1580 -660 0 0 {name=l167 lab=upb}
C {devices/lab_pin.sym} 1620 -660 0 1 {name=l168 lab=vdd}
N 1620 -630 1620 -590 {lab=up_src}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l169 lab=up_src}
T {40 fins each: 5.5 fF on upb at ff_cold (limit 6 fF); 44 fins gave 6.0 fF} 1360 -720 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1600 -560 0 0 {name=NP18 model=pmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l170 lab=gp}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l171 lab=vdd}
N 1620 -530 1620 -430 {lab=vctrl}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l172 lab=vctrl}
T {96 fins: code 63 at vc_hi, ss_hot with 0.08 V across it;} 1660 -580 0 0 0.12 0.12 {}
T {the replica sits at the same point, so triode is fine} 1660 -565 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1740 -700 0 0 {name=NP19 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1760 -730 0 1 {name=l173 lab=up_mid}
C {devices/lab_pin.sym} 1720 -700 0 0 {name=l174 lab=up}
C {devices/lab_pin.sym} 1760 -670 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1760 -700 0 1 {name=l176 lab=vdd}
T {hold: up_mid near vss while up is off, so NP17 blocks at vgs > 0} 1800 -700 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 -400 0 0 {name=N29 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l177 lab=gn}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l178 lab=vss}
N 1620 -370 1620 -330 {lab=dn_src}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l179 lab=dn_src}
T {32 fins: code 63 at vc_lo with 0.3 V across it} 1660 -420 0 0 0.12 0.12 {}
C {devices/capa.sym} 1500 -340 0 0 {name=C9 value="\{2.6f*kc\}" m=1}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l198 lab=dn_src}
C {devices/lab_pin.sym} 1500 -310 0 0 {name=l199 lab=vss}
T {2.6 fF: dn_src refills from vctrl after every dn pulse, which balances the charge up_src} 1300 -290 0 0 0.12 0.12 {}
T {dumps into vctrl after every up pulse.} 1300 -275 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 -300 0 0 {name=N30 model=nmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l180 lab=dn}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l181 lab=vss}
N 1620 -270 1620 -230 {lab=dn_mid}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l182 lab=dn_mid}
C {nmos_lvt.sym} 1600 -200 0 0 {name=N31 model=nmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l183 lab=dn}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l184 lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l185 lab=vss}
T {40 fins each: dn load equal to upb} 1360 -250 0 0 0.12 0.12 {}
C {devices/capa.sym} 1480 -150 0 0 {name=C6 value="\{0.15f*kc\}" m=1}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l190 lab=dn}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l191 lab=vss}
T {trims dn to upb: the PMOS switch gates carry 0.1 to 0.3 fF more (cp_tb)} 1300 -100 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1740 -260 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1760 -290 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1720 -260 0 0 {name=l187 lab=dnb}
C {devices/lab_pin.sym} 1760 -230 0 1 {name=l188 lab=dn_mid}
C {devices/lab_pin.sym} 1760 -260 0 1 {name=l189 lab=vss}
T {hold: dn_mid at vdd - vth while dn is off, so N30 blocks at vgs < 0} 1800 -260 0 0 0.12 0.12 {}

T {dummy loads, so each PFD output sees one switch load} 2000 -880 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 2100 -700 0 0 {name=N33 model=nmos_lvt l=20n nfin=80}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l192 lab=up}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l195 lab=vss}
T {N33, 80 fins on up with drain, source and body at vss: a copy of the dn switch gates N30 and N31,} 2160 -720 0 0 0.12 0.12 {}
T {so up and dn, which start the reset, see the same gate charge at every corner (pfd_cp_tb).} 2160 -705 0 0 0.12 0.12 {}
T {Tied to dn_mid it kicked the switch nodes (up peak 230 uA at tt); the operating point with vss ties converges.} 2160 -690 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 2100 -260 0 0 {name=NP20 model=pmos_lvt l=20n nfin=80}
C {devices/lab_pin.sym} 2080 -260 0 0 {name=l196 lab=dnb}
C {devices/lab_pin.sym} 2120 -290 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 2120 -260 0 1 {name=l201 lab=vdd}
T {NP20, 80 fins on dnb with drain, source and body at vdd: a copy of the up switch gates NP16 and NP17,} 2160 -280 0 0 0.12 0.12 {}
T {so dnb sees what upb sees. Tied to up or to up_mid instead it coupled the two sides (pfd_cp_tb, tt).} 2160 -265 0 0 0.12 0.12 {}
