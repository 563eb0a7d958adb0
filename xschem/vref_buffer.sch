v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pbias leg into the local nmos master} 40 -70 0 0 0.3 0.3 {layer=4}
T {cascode bias} 620 -70 0 0 0.3 0.3 {layer=4}
T {input pair, cascodes and pmos mirror} 1200 -70 0 0 0.3 0.3 {layer=4}
T {dominant pole on the follower gate} 2020 -70 0 0 0.3 0.3 {layer=4}
T {follower from VDD and its pull-down} 2860 -70 0 0 0.3 0.3 {layer=4}
T {enable once bufen is high and the core is biased} 40 1010 0 0 0.3 0.3 {layer=4}
T {core mirror unit,
7 nA low-power} 150 155 0 0 0.2 0.2 {}
T {second unit, 14 nA in all,
four times in the fast range} 390 155 0 1 0.2 0.2 {}
T {opens the leg when off} 400 310 0 0 0.2 0.2 {}
T {local master, unit of
every nmos source} 280 715 0 0 0.2 0.2 {}
T {holds the sources off} 500 715 0 0 0.2 0.2 {}
T {third pbias unit,
feeds the vc diode} 760 105 0 0 0.2 0.2 {}
T {opens the vc branch
when off} 760 305 0 0 0.2 0.2 {}
T {1.9 pF holds vc against
the MC1 overlap to pm} 750 705 0 0 0.2 0.2 {}
T {turns the
cascodes off} 960 715 0 0 0.2 0.2 {}
T {narrow diode,
vc follows the tail} 1130 515 0 0 0.2 0.2 {}
T {parks the tail at VSS when off,
quiet node under the input gate} 1130 710 0 0 0.2 0.2 {}
T {holds the mirror off,
long for leakage far under
10 nA at ff_hot} 1230 210 0 0 0.2 0.2 {}
T {longest L for the offset of the VSD step
small gate keeps the mirror pole
lvt for headroom at ss_cold} 1500 140 0 0 0.2 0.2 {}
T {matches M3} 1910 130 0 0 0.2 0.2 {}
T {wide, its source sits
about 0.1 V under vc} 1410 440 0 0 0.2 0.2 {}
T {matches MC1, equal
drains on both inputs} 1790 440 0 1 0.2 0.2 {}
T {native 3.3 V, no gate current
and tail room under VREF
longest L, 4.5 um2 keeps the
drift under 0.1 % of VREF} 1410 600 0 0 0.2 0.2 {}
T {matches M1} 1790 600 0 1 0.2 0.2 {}
T {tail, one unit} 1450 825 0 0 0.2 0.2 {}
T {second unit, a third
feeds the cascode bias} 1750 825 0 1 0.2 0.2 {}
T {parks g at VSS when off,
long like M5} 2030 710 0 0 0.2 0.2 {}
T {2.9 pF in four squares,
small for a fast loop after
the kick, 55 degrees kept} 2210 845 0 0 0.2 0.2 {}
T {one of four
squares} 2390 845 0 0 0.2 0.2 {}
T {one of four
squares} 2570 845 0 0 0.2 0.2 {}
T {one of four
squares} 2750 845 0 0 0.2 0.2 {}
T {header, cuts the follower
leakage when off} 3080 105 0 0 0.2 0.2 {}
T {sources the load in weak inversion
standard Vt lifts g so MC2
stays saturated at ff_hot} 3120 245 0 0 0.2 0.2 {}
T {quiescent pull-down,
one unit} 2990 710 0 0 0.2 0.2 {}
T {34 more units, 0.5 uA sets the
follower gm for the kick} 3190 710 0 0 0.2 0.2 {}
T {pulls VREFBUF to
VSS when off} 3390 710 0 0 0.2 0.2 {}
T {minimum-area
static logic} 290 1150 0 0 0.2 0.2 {}
T {minimum-area
static logic} 290 1430 0 0 0.2 0.2 {}
T {series pull-up,
double width} 730 1150 0 0 0.2 0.2 {}
T {series pull-up,
double width} 730 1270 0 0 0.2 0.2 {}
T {bufenb leg
of the nor} 650 1495 0 0 0.2 0.2 {}
T {restart leg
of the nor} 950 1495 0 1 0.2 0.2 {}
T {static logic} 1330 1150 0 0 0.2 0.2 {}
T {minimum-area
inverter} 1330 1430 0 0 0.2 0.2 {}
N 60 0 3060 0 {lab=VDD}
N 60 920 3460 920 {lab=VSS}
N 40 120 100 120 {lab=pbias}
N 140 90 140 0 {lab=VDD}
N 400 90 400 0 {lab=VDD}
N 140 120 400 120 {lab=VDD}
N 270 120 270 0 {lab=VDD}
N 140 150 140 220 {lab=nleg}
N 140 220 400 220 {lab=nleg}
N 400 220 400 150 {lab=nleg}
N 270 220 270 290 {lab=nleg}
N 270 320 350 320 {lab=VDD}
N 270 350 270 770 {lab=nb}
N 230 800 230 740 {lab=nb}
N 230 740 270 740 {lab=nb}
N 270 700 490 700 {lab=nb}
N 490 700 490 770 {lab=nb}
N 270 830 270 920 {lab=VSS}
N 270 800 350 800 {lab=VSS}
N 350 800 350 920 {lab=VSS}
N 490 830 490 920 {lab=VSS}
N 490 800 570 800 {lab=VSS}
N 570 800 570 920 {lab=VSS}
N 440 120 600 120 {lab=pbias}
N 640 90 640 0 {lab=VDD}
N 640 150 640 290 {lab=nvc}
N 640 120 740 120 {lab=VDD}
N 740 0 740 320 {lab=VDD}
N 640 320 740 320 {lab=VDD}
N 640 350 640 400 {lab=vc}
N 640 400 1360 400 {lab=vc}
N 700 400 700 800 {lab=vc}
N 740 830 740 920 {lab=VSS}
N 740 770 820 770 {lab=VSS}
N 820 770 820 920 {lab=VSS}
N 740 800 820 800 {lab=VSS}
N 940 400 940 770 {lab=vc}
N 940 830 940 920 {lab=VSS}
N 940 800 1020 800 {lab=VSS}
N 1020 800 1020 920 {lab=VSS}
N 1120 400 1120 450 {lab=vc}
N 1080 480 1080 430 {lab=vc}
N 1080 430 1120 430 {lab=vc}
N 1120 480 1200 480 {lab=VSS}
N 1120 510 1120 770 {lab=tail}
N 1120 830 1120 920 {lab=VSS}
N 1120 800 1200 800 {lab=VSS}
N 1200 800 1200 920 {lab=VSS}
N 1120 700 1400 700 {lab=tail}
N 1240 560 1360 560 {lab=VREF}
N 1220 90 1220 0 {lab=VDD}
N 1220 150 1220 200 {lab=pm}
N 1220 200 1400 200 {lab=pm}
N 1220 120 1400 120 {lab=VDD}
N 1310 120 1310 0 {lab=VDD}
N 1400 90 1400 0 {lab=VDD}
N 1400 150 1400 370 {lab=pm}
N 1440 120 1760 120 {lab=pm}
N 1480 120 1480 220 {lab=pm}
N 1480 220 1400 220 {lab=pm}
N 1800 90 1800 0 {lab=VDD}
N 1800 120 1900 120 {lab=VDD}
N 1900 120 1900 0 {lab=VDD}
N 1800 150 1800 370 {lab=g}
N 1400 400 1480 400 {lab=VSS}
N 1400 430 1400 530 {lab=n1}
N 1800 400 1720 400 {lab=VSS}
N 1800 430 1800 530 {lab=n2}
N 1400 560 1480 560 {lab=VSS}
N 1400 590 1400 770 {lab=tail}
N 1800 560 1720 560 {lab=VSS}
N 1800 590 1800 770 {lab=tail}
N 1400 680 1800 680 {lab=tail}
N 1400 830 1400 920 {lab=VSS}
N 1400 800 1320 800 {lab=VSS}
N 1320 800 1320 920 {lab=VSS}
N 1800 830 1800 920 {lab=VSS}
N 1800 800 1880 800 {lab=VSS}
N 1880 800 1880 920 {lab=VSS}
N 1440 800 1760 800 {lab=nb}
N 1800 260 2940 260 {lab=g}
N 2020 260 2020 770 {lab=g}
N 2020 830 2020 920 {lab=VSS}
N 2020 800 2100 800 {lab=VSS}
N 2100 800 2100 920 {lab=VSS}
N 2020 700 2740 700 {lab=g}
N 2200 700 2200 770 {lab=g}
N 2200 830 2200 920 {lab=VSS}
N 2380 700 2380 770 {lab=g}
N 2380 830 2380 920 {lab=VSS}
N 2560 700 2560 770 {lab=g}
N 2560 830 2560 920 {lab=VSS}
N 2740 700 2740 770 {lab=g}
N 2740 830 2740 920 {lab=VSS}
N 2980 90 2980 0 {lab=VDD}
N 2980 120 3060 120 {lab=VDD}
N 3060 120 3060 0 {lab=VDD}
N 2980 150 2980 230 {lab=nh}
N 2980 260 3060 260 {lab=VSS}
N 2980 290 2980 770 {lab=VREFBUF}
N 2980 480 3540 480 {lab=VREFBUF}
N 2980 700 3380 700 {lab=VREFBUF}
N 3180 700 3180 770 {lab=VREFBUF}
N 3380 700 3380 770 {lab=VREFBUF}
N 2980 830 2980 920 {lab=VSS}
N 2980 800 3060 800 {lab=VSS}
N 3060 800 3060 920 {lab=VSS}
N 3180 830 3180 920 {lab=VSS}
N 3180 800 3260 800 {lab=VSS}
N 3260 800 3260 920 {lab=VSS}
N 3380 830 3380 920 {lab=VSS}
N 3380 800 3460 800 {lab=VSS}
N 3460 800 3460 920 {lab=VSS}
N 100 1080 1320 1080 {lab=VDD}
N 100 1540 1320 1540 {lab=VSS}
N 60 1300 160 1300 {lab=bufen_level}
N 160 1160 160 1440 {lab=bufen_level}
N 200 1130 200 1080 {lab=VDD}
N 200 1160 280 1160 {lab=VDD}
N 280 1160 280 1080 {lab=VDD}
N 200 1470 200 1540 {lab=VSS}
N 200 1440 280 1440 {lab=VSS}
N 280 1440 280 1540 {lab=VSS}
N 200 1190 200 1410 {lab=bufenb}
N 200 1280 600 1280 {lab=bufenb}
N 600 1280 600 1440 {lab=bufenb}
N 500 1160 600 1160 {lab=restart}
N 640 1130 640 1080 {lab=VDD}
N 640 1190 640 1250 {lab=ne5}
N 640 1160 720 1160 {lab=VDD}
N 720 1080 720 1280 {lab=VDD}
N 640 1280 720 1280 {lab=VDD}
N 640 1310 640 1410 {lab=en}
N 640 1360 1200 1360 {lab=en}
N 640 1470 640 1540 {lab=VSS}
N 960 1410 960 1360 {lab=en}
N 960 1470 960 1540 {lab=VSS}
N 640 1440 960 1440 {lab=VSS}
N 800 1440 800 1540 {lab=VSS}
N 1200 1160 1200 1440 {lab=en}
N 1240 1130 1240 1080 {lab=VDD}
N 1240 1160 1320 1160 {lab=VDD}
N 1320 1160 1320 1080 {lab=VDD}
N 1240 1470 1240 1540 {lab=VSS}
N 1240 1440 1320 1440 {lab=VSS}
N 1320 1440 1320 1540 {lab=VSS}
N 1240 1190 1240 1410 {lab=enb}
N 1240 1300 1400 1300 {lab=enb}
C {iopin.sym} 60 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 920 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1240 560 0 0 {name=p3 lab=VREF}
C {opin.sym} 3540 480 0 0 {name=p4 lab=VREFBUF}
C {ipin.sym} 1240 620 0 0 {name=p5 lab=sense}
C {ipin.sym} 60 1300 0 0 {name=p6 lab=bufen_level}
C {ipin.sym} 500 1160 0 0 {name=p7 lab=restart}
C {ipin.sym} 40 120 0 0 {name=p8 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 180 1440 0 0 {name=E1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 1160 0 0 {name=E2
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 1440 0 0 {name=E3
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 980 1440 0 1 {name=E4
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1440 2 0 {name=l26 lab=restart}
C {lab_wire.sym} 1120 1360 0 0 {name=l27 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 620 1280 0 0 {name=E5
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 1160 0 0 {name=E6
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1440 0 0 {name=E7
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1400 1300 2 0 {name=l28 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1160 0 0 {name=E8
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 120 0 0 {name=B1
W=7
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 120 0 1 {name=B2
W=7
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_wire.sym} 540 120 0 0 {name=l1 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 250 320 0 0 {name=B3
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 230 320 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 350 320 2 0 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 800 0 0 {name=B4
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 470 800 0 0 {name=B5
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 450 800 0 0 {name=l4 lab=enb}
C {lab_wire.sym} 400 700 0 0 {name=l5 lab=nb}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 560 0 0 {name=M1
W=5
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1480 560 2 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1820 560 0 1 {name=M2
W=5
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1720 560 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1840 560 2 0 {name=l16 lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 1420 800 0 1 {name=MT1
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1780 800 0 0 {name=MT2
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 1620 800 0 0 {name=l17 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MT3
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 800 0 0 {name=l9 lab=enb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 400 0 0 {name=MC1
W=8
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1480 400 2 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 400 0 1 {name=MC2
W=8
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 400 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1840 400 2 0 {name=l13 lab=vc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 120 0 0 {name=B6
W=7
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 320 0 0 {name=B7
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 320 0 0 {name=l6 lab=enb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 480 0 0 {name=MV
W=0.5
L=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1200 480 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 800 0 0 {name=MV2
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 800 0 0 {name=l7 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=CV
W=15
L=15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 120 0 1 {name=M3
W=2
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 120 0 0 {name=M4
W=2
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=M5
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 120 0 0 {name=l10 lab=en}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=CG1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 800 0 0 {name=CG2 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 800 0 0 {name=CG3 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 800 0 0 {name=CG4 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MG
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 800 0 0 {name=l18 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 2960 120 0 0 {name=MH
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2940 120 0 0 {name=l19 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 2960 260 0 0 {name=MF
W=20
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3060 260 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2960 800 0 0 {name=MQ
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2940 800 0 0 {name=l21 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 3160 800 0 0 {name=MQ2
W=68
L=8
nf=17
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3140 800 0 0 {name=l22 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 3360 800 0 0 {name=MO
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 800 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 100 1080 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 100 1540 0 0 {name=l25 lab=VSS}
C {lab_wire.sym} 210 220 0 0 {name=l29 lab=nleg}
C {lab_wire.sym} 640 220 0 0 {name=l30 lab=nvc}
C {lab_wire.sym} 1000 400 0 0 {name=l31 lab=vc}
C {lab_wire.sym} 1300 200 0 0 {name=l32 lab=pm}
C {lab_wire.sym} 1960 260 0 0 {name=l33 lab=g}
C {lab_wire.sym} 1400 500 0 0 {name=l34 lab=n1}
C {lab_wire.sym} 1800 500 0 0 {name=l35 lab=n2}
C {lab_wire.sym} 1620 680 0 0 {name=l36 lab=tail}
C {lab_wire.sym} 2980 190 0 0 {name=l37 lab=nh}
C {lab_wire.sym} 400 1280 0 0 {name=l38 lab=bufenb}
C {lab_wire.sym} 640 1220 0 0 {name=l39 lab=ne5}
