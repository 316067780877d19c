v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vreg}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=ifloor}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=vss}
C {pmos_lvt.sym} 0 0 0 0 {name=Npass model=pmos_lvt l=20n nfin=3200}
T {pass, 3200 fins: band 0 at vc_hi (up to 14 mA) with vg kept 0.1 V above the EA tail} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vreg}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pmos_lvt.sym} 300 0 0 0 {name=Nsense model=pmos_lvt l=20n nfin=32}
T {sense copy, 32 fins: 1/100 of the pass current} 340 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vg}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=sense}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {nmos_lvt.sym} 600 0 0 0 {name=Nsdiode model=nmos_lvt l=20n nfin=20}
T {20 fins: sense current up to about 150 uA} 640 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=sense}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=sense}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {nmos_lvt.sym} 900 0 0 0 {name=Nstail model=nmos_lvt l=20n nfin=100}
T {tail share that follows the load, 5 x the sense diode} 940 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=sense}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {nmos_lvt.sym} 1200 0 0 0 {name=Nfdiode model=nmos_lvt l=20n nfin=2}
T {2 fins: diode for the 4 uA floor from the bias cell} 1240 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ifloor}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ifloor}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {nmos_lvt.sym} 0 300 0 0 {name=Nftail model=nmos_lvt l=20n nfin=30}
T {floor share of the tail, 15 x 4 uA: start-up and noise at the least load} 40 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=ifloor}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {nmos_lvt.sym} 300 300 0 0 {name=Nin1 model=nmos_lvt l=20n nfin=100}
T {feedback input, 100 fins: weak inversion for gm and noise} 340 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 lab=mir}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=vreg}
C {devices/lab_pin.sym} 320 330 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 320 300 0 0 {name=l28 lab=vss}
C {nmos_lvt.sym} 600 300 0 0 {name=Nin2 model=nmos_lvt l=20n nfin=100}
T {reference input, same as Nin1} 640 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=vg}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=vref}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {pmos_lvt.sym} 900 300 0 0 {name=Nload1 model=pmos_lvt l=20n nfin=80}
T {80 fins: same current density as the pass device, so vg needs no offset} 940 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 lab=mir}
C {devices/lab_pin.sym} 920 330 0 0 {name=l35 lab=mir}
C {devices/lab_pin.sym} 920 300 0 0 {name=l36 lab=vdd}
C {pmos_lvt.sym} 1200 300 0 0 {name=Nload2 model=pmos_lvt l=20n nfin=80}
T {mirror output, same as Nload1} 1240 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=mir}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=vg}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
C {pmos_lvt.sym} 0 600 0 0 {name=Ninvp model=pmos_lvt l=20n nfin=2}
T {enable inverter} 40 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=enb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
C {nmos_lvt.sym} 300 600 0 0 {name=Ninvn model=nmos_lvt l=20n nfin=2}
T {enable inverter} 340 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} 280 600 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 320 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l48 lab=vss}
C {pmos_lvt.sym} 600 600 0 0 {name=Npullup model=pmos_lvt l=20n nfin=8}
T {8 fins: holds the pass gate at VDD when disabled} 640 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 620 630 0 0 {name=l51 lab=vg}
C {devices/lab_pin.sym} 620 600 0 0 {name=l52 lab=vdd}
C {nmos_lvt.sym} 900 600 0 0 {name=Noff model=nmos_lvt l=20n nfin=4}
T {shorts the floor diode, EA current off when disabled} 940 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 570 0 0 {name=l53 lab=ifloor}
C {devices/lab_pin.sym} 880 600 0 0 {name=l54 lab=enb}
C {devices/lab_pin.sym} 920 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l56 lab=vss}
C {nmos_lvt.sym} 1200 600 0 0 {name=Nsoff model=nmos_lvt l=20n nfin=4}
T {shorts the sense diode too: the self-biased tail would otherwise hold the pass device on} 1240 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l57 lab=sense}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=enb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l60 lab=vss}
C {nmos_lvt.sym} 0 900 0 0 {name=Npulldown model=nmos_lvt l=20n nfin=16}
T {16 fins: discharges vreg in a few ns when disabled} 40 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l61 lab=vreg}
C {devices/lab_pin.sym} -20 900 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l64 lab=vss}
