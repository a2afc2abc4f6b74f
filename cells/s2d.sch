v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* s2d.sch    single-ended to differential with matched paths
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=op}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
T {True path} 0 -260 0 0 0.3 0.3 {}
C {pfet.sym} 0 -70 0 0 {name=NT1P model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 lab=vdd}
T {2 fins: one gate load} 90 -80 0 0 0.18 0.18 {}
C {nfet.sym} 0 70 0 0 {name=NT1N model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 20 40 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 70 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 70 0 1 {name=l8 lab=vss}
C {pfet.sym} 300 -70 0 0 {name=NT2P model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l10 lab=op}
C {devices/lab_pin.sym} 280 -70 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l12 lab=vdd}
T {4 fins: gstage inputs plus route} 390 -80 0 0 0.18 0.18 {}
C {nfet.sym} 300 70 0 0 {name=NT2N model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 320 40 0 1 {name=l13 lab=op}
C {devices/lab_pin.sym} 320 100 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 70 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 320 70 0 1 {name=l16 lab=vss}
T {Inverted path} 700 -260 0 0 0.3 0.3 {}
C {pfet.sym} 700 -70 0 0 {name=NCP model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l17 lab=in}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l18 lab=b}
C {devices/lab_pin.sym} 680 -70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l20 lab=vdd}
T {2 fins: pass gate delay equals one inverter} 790 -80 0 0 0.18 0.18 {}
C {nfet.sym} 700 70 0 0 {name=NCN model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 720 40 0 1 {name=l21 lab=in}
C {devices/lab_pin.sym} 720 100 0 1 {name=l22 lab=b}
C {devices/lab_pin.sym} 680 70 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 720 70 0 1 {name=l24 lab=vss}
C {pfet.sym} 1000 -70 0 0 {name=NC2P model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l26 lab=on}
C {devices/lab_pin.sym} 980 -70 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l28 lab=vdd}
C {nfet.sym} 1000 70 0 0 {name=NC2N model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l29 lab=on}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 980 70 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l32 lab=vss}
T {Skew keeper} 1400 -260 0 0 0.3 0.3 {}
C {pfet.sym} 1400 -70 0 0 {name=NKOP model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l34 lab=on}
C {devices/lab_pin.sym} 1380 -70 0 0 {name=l35 lab=op}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l36 lab=vdd}
T {1 fin: pulls the crossings together} 1490 -80 0 0 0.18 0.18 {}
C {nfet.sym} 1400 70 0 0 {name=NKON model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l37 lab=on}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l39 lab=op}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l40 lab=vss}
C {pfet.sym} 1700 -70 0 0 {name=NKBP model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l42 lab=op}
C {devices/lab_pin.sym} 1680 -70 0 0 {name=l43 lab=on}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l44 lab=vdd}
C {nfet.sym} 1700 70 0 0 {name=NKBN model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1720 40 0 1 {name=l45 lab=op}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1680 70 0 0 {name=l47 lab=on}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l48 lab=vss}
T {Ports} -260 -60 0 0 0.3 0.3 {}
T {Wire load on local nets} -20 220 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 300 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l49 lab=a}
C {devices/lab_pin.sym} 0 330 0 1 {name=l50 lab=vss}
C {devices/capa.sym} 80 300 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 80 270 0 1 {name=l51 lab=b}
C {devices/lab_pin.sym} 80 330 0 1 {name=l52 lab=vss}
