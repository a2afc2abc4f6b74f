v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* fdac.sch    switched FinFET-gate loads for ring tuning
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
T {Fine field} 0 -300 0 0 0.3 0.3 {}
T {bit i switches 2^i fine elements (m), each a 1-fin switch into a 1-fin gate load, so the code lines carry no ring current} 0 -260 0 0 0.18 0.18 {}
C {nfet.sym} 0 -160 0 0 {name=NFS0 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l1 lab=n}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 lab=c0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l3 lab=y0}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l4 lab=vss}
C {pfet.sym} 0 -40 0 0 {name=NFL0 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l6 lab=y0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l8 lab=vdd}
C {pfet.sym} 0 80 0 0 {name=NFP0 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 110 0 0 {name=l9 lab=y0}
C {devices/lab_pin.sym} -20 80 0 0 {name=l10 lab=c0}
C {devices/lab_pin.sym} 20 50 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 80 0 0 {name=l12 lab=vdd}
C {nfet.sym} 300 -160 0 0 {name=NFS1 model=nmos_lvt nfin=1 m=2}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l13 lab=n}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l14 lab=c1}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l15 lab=y1}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l16 lab=vss}
C {pfet.sym} 300 -40 0 0 {name=NFL1 model=pmos_lvt nfin=1 m=2}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l18 lab=y1}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l20 lab=vdd}
C {pfet.sym} 300 80 0 0 {name=NFP1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 320 110 0 0 {name=l21 lab=y1}
C {devices/lab_pin.sym} 280 80 0 0 {name=l22 lab=c1}
C {devices/lab_pin.sym} 320 50 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 320 80 0 0 {name=l24 lab=vdd}
C {nfet.sym} 600 -160 0 0 {name=NFS2 model=nmos_lvt nfin=1 m=4}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l25 lab=n}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l26 lab=c2}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l27 lab=y2}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l28 lab=vss}
C {pfet.sym} 600 -40 0 0 {name=NFL2 model=pmos_lvt nfin=1 m=4}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l30 lab=y2}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l32 lab=vdd}
C {pfet.sym} 600 80 0 0 {name=NFP2 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 620 110 0 0 {name=l33 lab=y2}
C {devices/lab_pin.sym} 580 80 0 0 {name=l34 lab=c2}
C {devices/lab_pin.sym} 620 50 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 80 0 0 {name=l36 lab=vdd}
C {nfet.sym} 900 -160 0 0 {name=NFS3 model=nmos_lvt nfin=1 m=8}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l37 lab=n}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l38 lab=c3}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l39 lab=y3}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l40 lab=vss}
C {pfet.sym} 900 -40 0 0 {name=NFL3 model=pmos_lvt nfin=1 m=8}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l42 lab=y3}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l44 lab=vdd}
C {pfet.sym} 900 80 0 0 {name=NFP3 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 920 110 0 0 {name=l45 lab=y3}
C {devices/lab_pin.sym} 880 80 0 0 {name=l46 lab=c3}
C {devices/lab_pin.sym} 920 50 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 920 80 0 0 {name=l48 lab=vdd}
C {nfet.sym} 1200 -160 0 0 {name=NFS4 model=nmos_lvt nfin=1 m=16}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=l49 lab=n}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l50 lab=c4}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l51 lab=y4}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l52 lab=vss}
C {pfet.sym} 1200 -40 0 0 {name=NFL4 model=pmos_lvt nfin=1 m=16}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l54 lab=y4}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1200 80 0 0 {name=NFP4 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l57 lab=y4}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l58 lab=c4}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1500 -160 0 0 {name=NFS5 model=nmos_lvt nfin=1 m=32}
C {devices/lab_pin.sym} 1520 -190 0 0 {name=l61 lab=n}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l62 lab=c5}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l63 lab=y5}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l64 lab=vss}
C {pfet.sym} 1500 -40 0 0 {name=NFL5 model=pmos_lvt nfin=1 m=32}
C {devices/lab_pin.sym} 1520 -10 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l66 lab=y5}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=l68 lab=vdd}
C {pfet.sym} 1500 80 0 0 {name=NFP5 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1520 110 0 0 {name=l69 lab=y5}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l70 lab=c5}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l72 lab=vdd}
C {nfet.sym} 1800 -160 0 0 {name=NFS6 model=nmos_lvt nfin=1 m=64}
C {devices/lab_pin.sym} 1820 -190 0 0 {name=l73 lab=n}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=l74 lab=c6}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l75 lab=y6}
C {devices/lab_pin.sym} 1820 -160 0 0 {name=l76 lab=vss}
C {pfet.sym} 1800 -40 0 0 {name=NFL6 model=pmos_lvt nfin=1 m=64}
C {devices/lab_pin.sym} 1820 -10 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l78 lab=y6}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1820 -40 0 0 {name=l80 lab=vdd}
C {pfet.sym} 1800 80 0 0 {name=NFP6 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1820 110 0 0 {name=l81 lab=y6}
C {devices/lab_pin.sym} 1780 80 0 0 {name=l82 lab=c6}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l84 lab=vdd}
T {1 fin: fine switch, one fine step of about 0.1 %} 90 -170 0 0 0.18 0.18 {}
T {1 fin: fine gate load} 90 -50 0 0 0.18 0.18 {}
T {1 fin: parks an idle load at vdd} 90 70 0 0 0.18 0.18 {}
T {Coarse field} 0 200 0 0 0.3 0.3 {}
T {c7 to c10 switch 1, 2, 4 and 8 identical coarse elements (m), so the 15 steps are equal without a decoder} 0 240 0 0 0.18 0.18 {}
C {nfet.sym} 0 400 0 0 {name=NCS1 model=nmos_lvt nfin=7 m=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l85 lab=n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l86 lab=c7}
C {devices/lab_pin.sym} 20 430 0 0 {name=l87 lab=x1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l88 lab=vss}
C {pfet.sym} 0 520 0 0 {name=NCL1 model=pmos_lvt nfin=68 m=1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l90 lab=x1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 0 {name=l92 lab=vdd}
C {pfet.sym} 0 640 0 0 {name=NCP1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l93 lab=x1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l94 lab=c7}
C {devices/lab_pin.sym} 20 610 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 0 {name=l96 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=NCS2 model=nmos_lvt nfin=7 m=2}
C {devices/lab_pin.sym} 420 370 0 0 {name=l97 lab=n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l98 lab=c8}
C {devices/lab_pin.sym} 420 430 0 0 {name=l99 lab=x2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l100 lab=vss}
C {pfet.sym} 400 520 0 0 {name=NCL2 model=pmos_lvt nfin=68 m=2}
C {devices/lab_pin.sym} 420 550 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 520 0 0 {name=l102 lab=x2}
C {devices/lab_pin.sym} 420 490 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 420 520 0 0 {name=l104 lab=vdd}
C {pfet.sym} 400 640 0 0 {name=NCP2 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 420 670 0 0 {name=l105 lab=x2}
C {devices/lab_pin.sym} 380 640 0 0 {name=l106 lab=c8}
C {devices/lab_pin.sym} 420 610 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l108 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=NCS3 model=nmos_lvt nfin=7 m=4}
C {devices/lab_pin.sym} 820 370 0 0 {name=l109 lab=n}
C {devices/lab_pin.sym} 780 400 0 0 {name=l110 lab=c9}
C {devices/lab_pin.sym} 820 430 0 0 {name=l111 lab=x3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l112 lab=vss}
C {pfet.sym} 800 520 0 0 {name=NCL3 model=pmos_lvt nfin=68 m=4}
C {devices/lab_pin.sym} 820 550 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 780 520 0 0 {name=l114 lab=x3}
C {devices/lab_pin.sym} 820 490 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 820 520 0 0 {name=l116 lab=vdd}
C {pfet.sym} 800 640 0 0 {name=NCP3 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 820 670 0 0 {name=l117 lab=x3}
C {devices/lab_pin.sym} 780 640 0 0 {name=l118 lab=c9}
C {devices/lab_pin.sym} 820 610 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 820 640 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1200 400 0 0 {name=NCS4 model=nmos_lvt nfin=7 m=8}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l121 lab=n}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l122 lab=c10}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l123 lab=x4}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l124 lab=vss}
C {pfet.sym} 1200 520 0 0 {name=NCL4 model=pmos_lvt nfin=68 m=8}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l126 lab=x4}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l128 lab=vdd}
C {pfet.sym} 1200 640 0 0 {name=NCP4 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l129 lab=x4}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l130 lab=c10}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l132 lab=vdd}
T {7 fins: switch sized with the 68-fin load for one coarse step of about 4 %} 90 390 0 0 0.18 0.18 {}
T {68 fins: gate load behind the switch} 90 510 0 0 0.18 0.18 {}
T {1 fin: parks an idle load at vdd while its bit is low} 90 630 0 0 0.18 0.18 {}
T {Band} 0 800 0 0 0.3 0.3 {}
C {nfet.sym} 0 1000 0 0 {name=NBS model=nmos_lvt nfin=4 m=10}
C {devices/lab_pin.sym} 20 970 0 0 {name=l133 lab=n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l134 lab=band}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l135 lab=xb}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l136 lab=vss}
C {pfet.sym} 0 1120 0 0 {name=NBL model=pmos_lvt nfin=32 m=17}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l138 lab=xb}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l140 lab=vdd}
C {pfet.sym} 0 1240 0 0 {name=NBP model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l141 lab=xb}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l142 lab=band}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l144 lab=vdd}
T {40 fins: switch for the half-band load} 90 990 0 0 0.18 0.18 {}
T {544 fins: doubles the stage delay, 4 GHz to 2 GHz} 90 1110 0 0 0.18 0.18 {}
T {1 fin: parks the band load at vdd} 90 1230 0 0 0.18 0.18 {}
T {Wire load} 800 800 0 0 0.3 0.3 {}
C {devices/capa.sym} 800 1000 0 0 {name=C1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l145 lab=y0}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 950 1000 0 0 {name=C2 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 950 970 0 0 {name=l147 lab=y1}
C {devices/lab_pin.sym} 950 1030 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 1100 1000 0 0 {name=C3 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l149 lab=y2}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 1250 1000 0 0 {name=C4 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1250 970 0 0 {name=l151 lab=y3}
C {devices/lab_pin.sym} 1250 1030 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 1400 1000 0 0 {name=C5 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l153 lab=y4}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 1550 1000 0 0 {name=C6 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1550 970 0 0 {name=l155 lab=y5}
C {devices/lab_pin.sym} 1550 1030 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 1700 1000 0 0 {name=C7 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l157 lab=y6}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 1850 1000 0 0 {name=C8 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1850 970 0 0 {name=l159 lab=x1}
C {devices/lab_pin.sym} 1850 1030 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 2000 1000 0 0 {name=C9 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l161 lab=x2}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 2150 1000 0 0 {name=C10 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 2150 970 0 0 {name=l163 lab=x3}
C {devices/lab_pin.sym} 2150 1030 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 2300 1000 0 0 {name=C11 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 2300 970 0 0 {name=l165 lab=x4}
C {devices/lab_pin.sym} 2300 1030 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 2450 1000 0 0 {name=C12 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 2450 970 0 0 {name=l167 lab=xb}
C {devices/lab_pin.sym} 2450 1030 0 0 {name=l168 lab=vss}
