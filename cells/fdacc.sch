v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* fdacc.sch    coarse and band loads of the ring tuning
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=n}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=c7}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=c8}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=c9}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=c10}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=band}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
T {Coarse field} 0 200 0 0 0.3 0.3 {}
T {c7 to c10 switch 1, 2, 4 and 8 identical coarse elements (m), so the 15 steps are equal without a decoder} 0 240 0 0 0.18 0.18 {}
C {nfet.sym} 0 400 0 0 {name=NCS1 model=nmos_lvt nfin=7 m=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=c7}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=x1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
C {pfet.sym} 0 520 0 0 {name=NCL1 model=pmos_lvt nfin=68 m=1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l6 lab=x1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 0 {name=l8 lab=vdd}
C {pfet.sym} 0 640 0 0 {name=NCP1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l9 lab=x1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l10 lab=c7}
C {devices/lab_pin.sym} 20 610 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 0 {name=l12 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=NCS2 model=nmos_lvt nfin=7 m=2}
C {devices/lab_pin.sym} 420 370 0 0 {name=l13 lab=n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l14 lab=c8}
C {devices/lab_pin.sym} 420 430 0 0 {name=l15 lab=x2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l16 lab=vss}
C {pfet.sym} 400 520 0 0 {name=NCL2 model=pmos_lvt nfin=68 m=2}
C {devices/lab_pin.sym} 420 550 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 520 0 0 {name=l18 lab=x2}
C {devices/lab_pin.sym} 420 490 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 520 0 0 {name=l20 lab=vdd}
C {pfet.sym} 400 640 0 0 {name=NCP2 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 420 670 0 0 {name=l21 lab=x2}
C {devices/lab_pin.sym} 380 640 0 0 {name=l22 lab=c8}
C {devices/lab_pin.sym} 420 610 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l24 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=NCS3 model=nmos_lvt nfin=7 m=4}
C {devices/lab_pin.sym} 820 370 0 0 {name=l25 lab=n}
C {devices/lab_pin.sym} 780 400 0 0 {name=l26 lab=c9}
C {devices/lab_pin.sym} 820 430 0 0 {name=l27 lab=x3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l28 lab=vss}
C {pfet.sym} 800 520 0 0 {name=NCL3 model=pmos_lvt nfin=68 m=4}
C {devices/lab_pin.sym} 820 550 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 520 0 0 {name=l30 lab=x3}
C {devices/lab_pin.sym} 820 490 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 520 0 0 {name=l32 lab=vdd}
C {pfet.sym} 800 640 0 0 {name=NCP3 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 820 670 0 0 {name=l33 lab=x3}
C {devices/lab_pin.sym} 780 640 0 0 {name=l34 lab=c9}
C {devices/lab_pin.sym} 820 610 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 640 0 0 {name=l36 lab=vdd}
C {nfet.sym} 1200 400 0 0 {name=NCS4 model=nmos_lvt nfin=7 m=8}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l37 lab=n}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l38 lab=c10}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l39 lab=x4}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l40 lab=vss}
C {pfet.sym} 1200 520 0 0 {name=NCL4 model=pmos_lvt nfin=68 m=8}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l42 lab=x4}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l44 lab=vdd}
C {pfet.sym} 1200 640 0 0 {name=NCP4 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l45 lab=x4}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l46 lab=c10}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l48 lab=vdd}
T {7 fins: switch sized with the 68-fin load for one coarse step of about 4 %} 90 390 0 0 0.18 0.18 {}
T {68 fins: gate load behind the switch} 90 510 0 0 0.18 0.18 {}
T {1 fin: parks an idle load at vdd while its bit is low} 90 630 0 0 0.18 0.18 {}
T {Band} 0 800 0 0 0.3 0.3 {}
C {nfet.sym} 0 1000 0 0 {name=NBS model=nmos_lvt nfin=4 m=10}
C {devices/lab_pin.sym} 20 970 0 0 {name=l49 lab=n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l50 lab=band}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l51 lab=xb}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l52 lab=vss}
C {pfet.sym} 0 1120 0 0 {name=NBL model=pmos_lvt nfin=32 m=17}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l54 lab=xb}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l56 lab=vdd}
C {pfet.sym} 0 1240 0 0 {name=NBP model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l57 lab=xb}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l58 lab=band}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l60 lab=vdd}
T {40 fins: switch for the half-band load} 90 990 0 0 0.18 0.18 {}
T {544 fins: doubles the stage delay, 4 GHz to 2 GHz} 90 1110 0 0 0.18 0.18 {}
T {1 fin: parks the band load at vdd} 90 1230 0 0 0.18 0.18 {}
T {Wire load} 800 800 0 0 0.3 0.3 {}
C {devices/capa.sym} 800 1000 0 0 {name=C1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l61 lab=x1}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 950 1000 0 0 {name=C2 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 950 970 0 0 {name=l63 lab=x2}
C {devices/lab_pin.sym} 950 1030 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 1100 1000 0 0 {name=C3 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l65 lab=x3}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 1250 1000 0 0 {name=C4 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1250 970 0 0 {name=l67 lab=x4}
C {devices/lab_pin.sym} 1250 1030 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 1400 1000 0 0 {name=C5 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l69 lab=xb}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l70 lab=vss}
