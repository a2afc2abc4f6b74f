v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* fdac.sch    switched ring loads, fine, coarse and band
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=n}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=c0}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=c1}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=c2}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=c3}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=c4}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=c5}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=c6}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=c7}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=c8}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=c9}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=c10}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=band}
C {devices/iopin.sym} -200 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -200 560 0 0 {name=p15 lab=vss}
T {Ports} -260 -60 0 0 0.3 0.3 {}
T {Fine field} 0 -300 0 0 0.3 0.3 {}
T {Each element is a capacitor from the node into its own net, which a 1-fin switch grounds while the bit is set. Off, the capacitor sits in series with the net, so a step is far below a switched gate load and the code lines carry only gate charge.} 0 -260 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 -120 0 0 {name=CF0 m=1 value="'0.147f*cscale'"}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 lab=n}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l2 lab=y0}
C {nfet.sym} 0 0 0 0 {name=NFS0 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=y0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=c0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l6 lab=vss}
C {devices/capa.sym} 150 0 0 0 {name=CY0 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l7 lab=y0}
C {devices/lab_pin.sym} 150 30 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 300 -120 0 0 {name=CF1 m=1 value="'0.234f*cscale'"}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l9 lab=n}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l10 lab=y1}
C {nfet.sym} 300 0 0 0 {name=NFS1 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=y1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=c1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 lab=vss}
C {devices/capa.sym} 450 0 0 0 {name=CY1 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l15 lab=y1}
C {devices/lab_pin.sym} 450 30 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 600 -120 0 0 {name=CF2 m=1 value="'0.385f*cscale'"}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l17 lab=n}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l18 lab=y2}
C {nfet.sym} 600 0 0 0 {name=NFS2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l19 lab=y2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20 lab=c2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l22 lab=vss}
C {devices/capa.sym} 750 0 0 0 {name=CY2 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l23 lab=y2}
C {devices/lab_pin.sym} 750 30 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 900 -120 0 0 {name=CF3 m=1 value="'0.667f*cscale'"}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l25 lab=n}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l26 lab=y3}
C {nfet.sym} 900 0 0 0 {name=NFS3 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 lab=y3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l28 lab=c3}
C {devices/lab_pin.sym} 920 30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l30 lab=vss}
C {devices/capa.sym} 1050 0 0 0 {name=CY3 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l31 lab=y3}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 1200 -120 0 0 {name=CF4 m=2 value="'0.667f*cscale'"}
C {devices/lab_pin.sym} 1200 -150 0 0 {name=l33 lab=n}
C {devices/lab_pin.sym} 1200 -90 0 0 {name=l34 lab=y4}
C {nfet.sym} 1200 0 0 0 {name=NFS4 model=nmos_lvt nfin=1 m=2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l35 lab=y4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=c4}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l38 lab=vss}
C {devices/capa.sym} 1350 0 0 0 {name=CY4 m=2 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l39 lab=y4}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 1500 -120 0 0 {name=CF5 m=4 value="'0.667f*cscale'"}
C {devices/lab_pin.sym} 1500 -150 0 0 {name=l41 lab=n}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l42 lab=y5}
C {nfet.sym} 1500 0 0 0 {name=NFS5 model=nmos_lvt nfin=1 m=4}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l43 lab=y5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l44 lab=c5}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1650 0 0 0 {name=CY5 m=4 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l47 lab=y5}
C {devices/lab_pin.sym} 1650 30 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 1800 -120 0 0 {name=CF6 m=8 value="'0.667f*cscale'"}
C {devices/lab_pin.sym} 1800 -150 0 0 {name=l49 lab=n}
C {devices/lab_pin.sym} 1800 -90 0 0 {name=l50 lab=y6}
C {nfet.sym} 1800 0 0 0 {name=NFS6 model=nmos_lvt nfin=1 m=8}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l51 lab=y6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l52 lab=c6}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l54 lab=vss}
C {devices/capa.sym} 1950 0 0 0 {name=CY6 m=8 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1950 -30 0 0 {name=l55 lab=y6}
C {devices/lab_pin.sym} 1950 30 0 0 {name=l56 lab=vss}
T {0.147, 0.234 and 0.385 fF: one, two and four fine steps of about 0.08 % at 4 GHz, tt, against the 0.15 fF of the net} 0 100 0 0 0.18 0.18 {}
T {0.667 fF: one element of eight steps, taken once by c3 and 2, 4 and 8 times (m, each on its own net) by c4 to c6} 0 130 0 0 0.18 0.18 {}
T {1 fin: grounds the net, 10 kohm against 0.7 fF is far faster than a stage} 0 160 0 0 0.18 0.18 {}
T {Coarse field} 0 300 0 0 0.3 0.3 {}
T {c7 to c10 switch 1, 2, 4 and 8 identical coarse elements (m), so the 15 steps are equal without a decoder} 0 340 0 0 0.18 0.18 {}
C {nfet.sym} 0 460 0 0 {name=NCS1 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l57 lab=n}
C {devices/lab_pin.sym} -20 460 0 0 {name=l58 lab=c7}
C {devices/lab_pin.sym} 20 490 0 1 {name=l59 lab=x1}
C {devices/lab_pin.sym} 20 460 0 1 {name=l60 lab=vss}
C {pfet.sym} 0 580 0 0 {name=NCL1 model=pmos_lvt nfin=56 m=1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 580 0 0 {name=l62 lab=x1}
C {devices/lab_pin.sym} 20 610 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 580 0 1 {name=l64 lab=vdd}
C {pfet.sym} 0 700 0 0 {name=NCP1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l66 lab=c7}
C {devices/lab_pin.sym} 20 730 0 1 {name=l67 lab=x1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l68 lab=vdd}
C {devices/capa.sym} 150 580 0 0 {name=CX1 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 150 550 0 0 {name=l69 lab=x1}
C {devices/lab_pin.sym} 150 610 0 0 {name=l70 lab=vss}
C {nfet.sym} 300 460 0 0 {name=NCS2 model=nmos_lvt nfin=4 m=2}
C {devices/lab_pin.sym} 320 430 0 1 {name=l71 lab=n}
C {devices/lab_pin.sym} 280 460 0 0 {name=l72 lab=c8}
C {devices/lab_pin.sym} 320 490 0 1 {name=l73 lab=x2}
C {devices/lab_pin.sym} 320 460 0 1 {name=l74 lab=vss}
C {pfet.sym} 300 580 0 0 {name=NCL2 model=pmos_lvt nfin=56 m=2}
C {devices/lab_pin.sym} 320 550 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 280 580 0 0 {name=l76 lab=x2}
C {devices/lab_pin.sym} 320 610 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 320 580 0 1 {name=l78 lab=vdd}
C {pfet.sym} 300 700 0 0 {name=NCP2 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 320 670 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 280 700 0 0 {name=l80 lab=c8}
C {devices/lab_pin.sym} 320 730 0 1 {name=l81 lab=x2}
C {devices/lab_pin.sym} 320 700 0 1 {name=l82 lab=vdd}
C {devices/capa.sym} 450 580 0 0 {name=CX2 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 450 550 0 0 {name=l83 lab=x2}
C {devices/lab_pin.sym} 450 610 0 0 {name=l84 lab=vss}
C {nfet.sym} 600 460 0 0 {name=NCS3 model=nmos_lvt nfin=4 m=4}
C {devices/lab_pin.sym} 620 430 0 1 {name=l85 lab=n}
C {devices/lab_pin.sym} 580 460 0 0 {name=l86 lab=c9}
C {devices/lab_pin.sym} 620 490 0 1 {name=l87 lab=x3}
C {devices/lab_pin.sym} 620 460 0 1 {name=l88 lab=vss}
C {pfet.sym} 600 580 0 0 {name=NCL3 model=pmos_lvt nfin=56 m=4}
C {devices/lab_pin.sym} 620 550 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 580 580 0 0 {name=l90 lab=x3}
C {devices/lab_pin.sym} 620 610 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 620 580 0 1 {name=l92 lab=vdd}
C {pfet.sym} 600 700 0 0 {name=NCP3 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 620 670 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 580 700 0 0 {name=l94 lab=c9}
C {devices/lab_pin.sym} 620 730 0 1 {name=l95 lab=x3}
C {devices/lab_pin.sym} 620 700 0 1 {name=l96 lab=vdd}
C {devices/capa.sym} 750 580 0 0 {name=CX3 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 750 550 0 0 {name=l97 lab=x3}
C {devices/lab_pin.sym} 750 610 0 0 {name=l98 lab=vss}
C {nfet.sym} 900 460 0 0 {name=NCS4 model=nmos_lvt nfin=4 m=8}
C {devices/lab_pin.sym} 920 430 0 1 {name=l99 lab=n}
C {devices/lab_pin.sym} 880 460 0 0 {name=l100 lab=c10}
C {devices/lab_pin.sym} 920 490 0 1 {name=l101 lab=x4}
C {devices/lab_pin.sym} 920 460 0 1 {name=l102 lab=vss}
C {pfet.sym} 900 580 0 0 {name=NCL4 model=pmos_lvt nfin=56 m=8}
C {devices/lab_pin.sym} 920 550 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 880 580 0 0 {name=l104 lab=x4}
C {devices/lab_pin.sym} 920 610 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 920 580 0 1 {name=l106 lab=vdd}
C {pfet.sym} 900 700 0 0 {name=NCP4 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 920 670 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l108 lab=c10}
C {devices/lab_pin.sym} 920 730 0 1 {name=l109 lab=x4}
C {devices/lab_pin.sym} 920 700 0 1 {name=l110 lab=vdd}
C {devices/capa.sym} 1050 580 0 0 {name=CX4 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1050 550 0 0 {name=l111 lab=x4}
C {devices/lab_pin.sym} 1050 610 0 0 {name=l112 lab=vss}
T {4 fins: small off-state on the ring node, about 7 % a coarse step at 4 GHz} 90 490 0 0 0.18 0.18 {}
T {56 fins: gate load, 15 steps span the ff band below 3.8 GHz} 90 610 0 0 0.18 0.18 {}
T {1 fin: parks an idle load at vdd while its bit is low} 90 730 0 0 0.18 0.18 {}
T {Band} 0 900 0 0 0.3 0.3 {}
C {nfet.sym} 0 1060 0 0 {name=NBS model=nmos_lvt nfin=4 m=6}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l113 lab=n}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l114 lab=band}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l115 lab=xb}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l116 lab=vss}
C {pfet.sym} 0 1180 0 0 {name=NBL model=pmos_lvt nfin=32 m=36}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l118 lab=xb}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l120 lab=vdd}
C {pfet.sym} 0 1300 0 0 {name=NBP model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 lab=band}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l123 lab=xb}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
C {devices/capa.sym} 150 1180 0 0 {name=CXB m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 150 1150 0 0 {name=l125 lab=xb}
C {devices/lab_pin.sym} 150 1210 0 0 {name=l126 lab=vss}
T {24 fins: band switch, about 1.2 fF of off-state on the node} 90 1090 0 0 0.18 0.18 {}
T {1152 fins: 2 GHz 8 % inside both ends of band 1 from ss to ff} 90 1210 0 0 0.18 0.18 {}
T {1 fin: parks the band load at vdd} 90 1330 0 0 0.18 0.18 {}
