v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* fdacc.sch    switched ring loads, coarse and band only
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
T {Ports} -260 -60 0 0 0.3 0.3 {}
T {Coarse field} 0 0 0 0 0.3 0.3 {}
T {c7 to c10 switch 1, 2, 4 and 8 identical coarse elements (m), so the 15 steps are equal without a decoder} 0 40 0 0 0.18 0.18 {}
C {nfet.sym} 0 160 0 0 {name=NCS1 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 lab=n}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2 lab=c7}
C {devices/lab_pin.sym} 20 190 0 1 {name=l3 lab=x1}
C {devices/lab_pin.sym} 20 160 0 1 {name=l4 lab=vss}
C {pfet.sym} 0 280 0 0 {name=NCL1 model=pmos_lvt nfin=56 m=1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=l6 lab=x1}
C {devices/lab_pin.sym} 20 310 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l8 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=NCP1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=c7}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=x1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
C {devices/capa.sym} 150 280 0 0 {name=CX1 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 150 250 0 0 {name=l13 lab=x1}
C {devices/lab_pin.sym} 150 310 0 0 {name=l14 lab=vss}
C {nfet.sym} 300 160 0 0 {name=NCS2 model=nmos_lvt nfin=4 m=2}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=n}
C {devices/lab_pin.sym} 280 160 0 0 {name=l16 lab=c8}
C {devices/lab_pin.sym} 320 190 0 1 {name=l17 lab=x2}
C {devices/lab_pin.sym} 320 160 0 1 {name=l18 lab=vss}
C {pfet.sym} 300 280 0 0 {name=NCL2 model=pmos_lvt nfin=56 m=2}
C {devices/lab_pin.sym} 320 250 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 280 0 0 {name=l20 lab=x2}
C {devices/lab_pin.sym} 320 310 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 280 0 1 {name=l22 lab=vdd}
C {pfet.sym} 300 400 0 0 {name=NCP2 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 320 370 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l24 lab=c8}
C {devices/lab_pin.sym} 320 430 0 1 {name=l25 lab=x2}
C {devices/lab_pin.sym} 320 400 0 1 {name=l26 lab=vdd}
C {devices/capa.sym} 450 280 0 0 {name=CX2 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 450 250 0 0 {name=l27 lab=x2}
C {devices/lab_pin.sym} 450 310 0 0 {name=l28 lab=vss}
C {nfet.sym} 600 160 0 0 {name=NCS3 model=nmos_lvt nfin=4 m=4}
C {devices/lab_pin.sym} 620 130 0 1 {name=l29 lab=n}
C {devices/lab_pin.sym} 580 160 0 0 {name=l30 lab=c9}
C {devices/lab_pin.sym} 620 190 0 1 {name=l31 lab=x3}
C {devices/lab_pin.sym} 620 160 0 1 {name=l32 lab=vss}
C {pfet.sym} 600 280 0 0 {name=NCL3 model=pmos_lvt nfin=56 m=4}
C {devices/lab_pin.sym} 620 250 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 280 0 0 {name=l34 lab=x3}
C {devices/lab_pin.sym} 620 310 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 280 0 1 {name=l36 lab=vdd}
C {pfet.sym} 600 400 0 0 {name=NCP3 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l38 lab=c9}
C {devices/lab_pin.sym} 620 430 0 1 {name=l39 lab=x3}
C {devices/lab_pin.sym} 620 400 0 1 {name=l40 lab=vdd}
C {devices/capa.sym} 750 280 0 0 {name=CX3 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 750 250 0 0 {name=l41 lab=x3}
C {devices/lab_pin.sym} 750 310 0 0 {name=l42 lab=vss}
C {nfet.sym} 900 160 0 0 {name=NCS4 model=nmos_lvt nfin=4 m=8}
C {devices/lab_pin.sym} 920 130 0 1 {name=l43 lab=n}
C {devices/lab_pin.sym} 880 160 0 0 {name=l44 lab=c10}
C {devices/lab_pin.sym} 920 190 0 1 {name=l45 lab=x4}
C {devices/lab_pin.sym} 920 160 0 1 {name=l46 lab=vss}
C {pfet.sym} 900 280 0 0 {name=NCL4 model=pmos_lvt nfin=56 m=8}
C {devices/lab_pin.sym} 920 250 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 880 280 0 0 {name=l48 lab=x4}
C {devices/lab_pin.sym} 920 310 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 920 280 0 1 {name=l50 lab=vdd}
C {pfet.sym} 900 400 0 0 {name=NCP4 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 920 370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 880 400 0 0 {name=l52 lab=c10}
C {devices/lab_pin.sym} 920 430 0 1 {name=l53 lab=x4}
C {devices/lab_pin.sym} 920 400 0 1 {name=l54 lab=vdd}
C {devices/capa.sym} 1050 280 0 0 {name=CX4 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1050 250 0 0 {name=l55 lab=x4}
C {devices/lab_pin.sym} 1050 310 0 0 {name=l56 lab=vss}
T {4 fins: small off-state on the ring node, about 7 % a coarse step at 4 GHz} 90 190 0 0 0.18 0.18 {}
T {56 fins: gate load, 15 steps span the ff band below 3.8 GHz} 90 310 0 0 0.18 0.18 {}
T {1 fin: parks an idle load at vdd while its bit is low} 90 430 0 0 0.18 0.18 {}
T {Band} 0 600 0 0 0.3 0.3 {}
C {nfet.sym} 0 760 0 0 {name=NBS model=nmos_lvt nfin=4 m=6}
C {devices/lab_pin.sym} 20 730 0 1 {name=l57 lab=n}
C {devices/lab_pin.sym} -20 760 0 0 {name=l58 lab=band}
C {devices/lab_pin.sym} 20 790 0 1 {name=l59 lab=xb}
C {devices/lab_pin.sym} 20 760 0 1 {name=l60 lab=vss}
C {pfet.sym} 0 880 0 0 {name=NBL model=pmos_lvt nfin=32 m=36}
C {devices/lab_pin.sym} 20 850 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 880 0 0 {name=l62 lab=xb}
C {devices/lab_pin.sym} 20 910 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l64 lab=vdd}
C {pfet.sym} 0 1000 0 0 {name=NBP model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 lab=band}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l67 lab=xb}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l68 lab=vdd}
C {devices/capa.sym} 150 880 0 0 {name=CXB m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 150 850 0 0 {name=l69 lab=xb}
C {devices/lab_pin.sym} 150 910 0 0 {name=l70 lab=vss}
T {24 fins: band switch, about 1.2 fF of off-state on the node} 90 790 0 0 0.18 0.18 {}
T {1152 fins: 2 GHz 8 % inside both ends of band 1 from ss to ff} 90 910 0 0 0.18 0.18 {}
T {1 fin: parks the band load at vdd} 90 1030 0 0 0.18 0.18 {}
