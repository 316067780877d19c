v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor-less LDO at unity gain, EA tail self-biased from a sense copy of the pass device} -200 -420 0 0 0.3 0.3 {}
T {error amplifier} -60 -350 0 0 0.25 0.25 {}
T {pass device and sense copy} 360 -350 0 0 0.25 0.25 {}
T {enable} 700 -350 0 0 0.25 0.25 {}
C {devices/iopin.sym} 260 -50 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} 380 -140 1 0 {name=p2 lab=vreg}
C {devices/ipin.sym} 660 10 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 40 0 1 {name=p4 lab=ifloor}
C {devices/iopin.sym} -200 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p6 lab=vss}
N -200 -300 -20 -300 {lab=vdd}
N -20 -300 180 -300 {lab=vdd}
N 180 -300 380 -300 {lab=vdd}
N 380 -300 520 -300 {lab=vdd}
N 520 -300 760 -300 {lab=vdd}
N 760 -300 920 -300 {lab=vdd}
N -200 300 -120 300 {lab=vss}
N -120 300 40 300 {lab=vss}
N 40 300 120 300 {lab=vss}
N 120 300 280 300 {lab=vss}
N 280 300 760 300 {lab=vss}
N 760 300 920 300 {lab=vss}
N 920 300 1120 300 {lab=vss}
N 1120 300 1320 300 {lab=vss}
C {pmos_lvt.sym} 0 -200 0 1 {name=Nload1 model=pmos_lvt l=20n nfin=80}
T {80 fins: the current density of the
pass device, so vg needs no offset} -250 -250 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 160 -200 0 0 {name=Nload2 model=pmos_lvt l=20n nfin=80}
T {as Nload1} 220 -250 0 0 0.2 0.2 {}
N -20 -230 -20 -300 {lab=vdd}
N 180 -230 180 -300 {lab=vdd}
N -20 -200 -50 -200 {lab=vdd}
C {devices/lab_pin.sym} -50 -200 0 0 {name=l1 lab=vdd}
N 180 -200 210 -200 {lab=vdd}
C {devices/lab_pin.sym} 210 -200 0 1 {name=l2 lab=vdd}
N 20 -200 80 -200 {lab=mir}
N 80 -200 140 -200 {lab=mir}
N 80 -200 80 -110 {lab=mir}
N 80 -110 -20 -110 {lab=mir}
N -20 -170 -20 -110 {lab=mir}
N -20 -110 -20 -80 {lab=mir}
C {devices/lab_wire.sym} 80 -110 0 0 {name=l3 lab=mir}
N 180 -170 180 -110 {lab=vg}
N 180 -110 180 -80 {lab=vg}
N 180 -110 300 -110 {lab=vg}
N 300 -110 450 -110 {lab=vg}
C {devices/lab_wire.sym} 300 -110 0 0 {name=l4 lab=vg}
C {nmos_lvt.sym} -40 -50 0 0 {name=Nin1 model=nmos_lvt l=20n nfin=100}
T {100 fins: weak inversion
for gm and noise} -250 -30 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 200 -50 0 1 {name=Nin2 model=nmos_lvt l=20n nfin=100}
T {as Nin1} 230 -30 0 0 0.2 0.2 {}
N -60 -50 -100 -50 {lab=vreg}
C {devices/lab_pin.sym} -100 -50 0 0 {name=l5 lab=vreg}
N 220 -50 260 -50 {lab=vref}
C {devices/lab_pin.sym} -20 -50 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l7 lab=vss}
N -20 -20 -20 10 {lab=tail}
N 180 -20 180 10 {lab=tail}
N -20 10 80 10 {lab=tail}
N 80 10 180 10 {lab=tail}
N 80 10 80 40 {lab=tail}
N 80 40 40 40 {lab=tail}
N 40 40 40 70 {lab=tail}
N 80 40 120 40 {lab=tail}
N 120 40 120 70 {lab=tail}
C {devices/lab_wire.sym} 80 40 0 0 {name=l8 lab=tail}
C {nmos_lvt.sym} -100 100 0 1 {name=Nfdiode model=nmos_lvt l=20n nfin=2}
T {2 fins: diode for the floor
current from the bias cell} -330 150 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 20 100 0 0 {name=Nftail model=nmos_lvt l=20n nfin=30}
T {30 fins, 15 times the floor:
start-up and noise at the
least load} -90 200 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 140 100 0 1 {name=Nstail model=nmos_lvt l=20n nfin=100}
T {100 fins, 5 times the sense
diode: EA current follows
the load} 60 200 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 260 100 0 0 {name=Nsdiode model=nmos_lvt l=20n nfin=20}
T {20 fins: sense current
up to about 150 uA} 310 150 0 0 0.2 0.2 {}
N -200 40 -120 40 {lab=ifloor}
N -120 40 -40 40 {lab=ifloor}
N -120 40 -120 70 {lab=ifloor}
N -40 40 -40 100 {lab=ifloor}
N -80 100 -40 100 {lab=ifloor}
N -40 100 0 100 {lab=ifloor}
N 160 100 200 100 {lab=sense}
N 200 100 240 100 {lab=sense}
N 200 100 200 40 {lab=sense}
N 200 40 280 40 {lab=sense}
N 280 40 280 70 {lab=sense}
N 280 40 400 40 {lab=sense}
N 400 40 520 40 {lab=sense}
C {devices/lab_wire.sym} 400 40 0 0 {name=l9 lab=sense}
N -120 130 -120 300 {lab=vss}
N 40 130 40 300 {lab=vss}
N 120 130 120 300 {lab=vss}
N 280 130 280 300 {lab=vss}
C {devices/lab_pin.sym} -120 100 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 40 100 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 280 100 0 1 {name=l13 lab=vss}
C {pmos_lvt.sym} 400 -200 0 1 {name=Npass model=pmos_lvt l=20n nfin=3200}
T {3200 fins: band 0 at vc_hi
(up to 14 mA) with vg kept
0.1 V above the EA tail} 400 -60 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 500 -200 0 0 {name=Nsense model=pmos_lvt l=20n nfin=32}
T {32 fins: 1/100 of
the pass current} 560 -170 0 0 0.2 0.2 {}
N 380 -230 380 -300 {lab=vdd}
N 520 -230 520 -300 {lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l15 lab=vdd}
N 420 -200 450 -200 {lab=vg}
N 450 -200 480 -200 {lab=vg}
N 450 -200 450 -110 {lab=vg}
N 380 -170 380 -140 {lab=vreg}
N 520 -170 520 40 {lab=sense}
C {pmos_lvt.sym} 740 -40 0 0 {name=Ninvp model=pmos_lvt l=20n nfin=2}
C {nmos_lvt.sym} 740 60 0 0 {name=Ninvn model=nmos_lvt l=20n nfin=2}
T {2 fins: enable inverter,
gates only} 790 -90 0 0 0.2 0.2 {}
N 760 -70 760 -300 {lab=vdd}
N 760 90 760 300 {lab=vss}
C {devices/lab_pin.sym} 760 -40 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 760 60 0 1 {name=l17 lab=vss}
N 660 10 700 10 {lab=en}
N 700 -40 700 10 {lab=en}
N 700 10 700 60 {lab=en}
N 700 -40 720 -40 {lab=en}
N 700 60 720 60 {lab=en}
N 760 -10 760 10 {lab=enb}
N 760 10 760 30 {lab=enb}
N 760 10 820 10 {lab=enb}
C {devices/lab_pin.sym} 820 10 0 1 {name=l18 lab=enb}
C {pmos_lvt.sym} 900 -200 0 0 {name=Npullup model=pmos_lvt l=20n nfin=8}
T {8 fins: holds vg at
VDD when disabled} 960 -250 0 0 0.2 0.2 {}
N 920 -230 920 -300 {lab=vdd}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l21 lab=vg}
C {nmos_lvt.sym} 900 160 0 0 {name=Noff model=nmos_lvt l=20n nfin=4}
T {4 fins: shorts the floor
diode when disabled} 870 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 130 0 1 {name=l22 lab=ifloor}
C {devices/lab_pin.sym} 880 160 0 0 {name=l23 lab=enb}
C {devices/lab_pin.sym} 920 160 0 1 {name=l24 lab=vss}
N 920 190 920 300 {lab=vss}
C {nmos_lvt.sym} 1100 160 0 0 {name=Nsoff model=nmos_lvt l=20n nfin=4}
T {4 fins: shorts the sense diode,
since the self-biased tail
would hold the pass device on} 1070 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l25 lab=sense}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l26 lab=enb}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l27 lab=vss}
N 1120 190 1120 300 {lab=vss}
C {nmos_lvt.sym} 1300 160 0 0 {name=Npulldown model=nmos_lvt l=20n nfin=16}
T {16 fins: vreg to ground
in a few ns when disabled} 1270 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l28 lab=vreg}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l30 lab=vss}
N 1320 190 1320 300 {lab=vss}
