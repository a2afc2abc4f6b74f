v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* cjoin.sch    select of two stage copies by their reset nets
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ap}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=an}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=bp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=s}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=sb}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=op}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=on}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
T {Ports} -360 -60 0 0 0.3 0.3 {}
T {Pass gates} 0 -260 0 0 0.3 0.3 {}
T {10 fins n and p: the shaper and a route behind the stage copy} 0 -230 0 0 0.18 0.18 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=10 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=op}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_lvt nfin=10 m=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=ap}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=sb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=op}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt nfin=10 m=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=an}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=s}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=on}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {pfet.sym} 600 0 0 0 {name=N4 model=pmos_lvt nfin=10 m=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=an}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=sb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=on}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N5 model=nmos_lvt nfin=10 m=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=bp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=sb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=op}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=N6 model=pmos_lvt nfin=10 m=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=bp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=s}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=op}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N7 model=nmos_lvt nfin=10 m=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=bn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=sb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=on}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {pfet.sym} 1400 0 0 0 {name=N8 model=pmos_lvt nfin=10 m=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=bn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=s}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=on}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=vdd}
