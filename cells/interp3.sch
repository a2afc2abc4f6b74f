v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* interp3.sch  interpolator with degenerated pairs and no output pole
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ap}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=an}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=bp}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=op}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=on}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {nfet.sym} 150 60 0 0 {name=N1 model=nmos_lvt nfin=2 m=3}
C {devices/lab_pin.sym} 170 30 0 1 {name=l1 lab=on}
C {devices/lab_pin.sym} 130 60 0 0 {name=l2 lab=ap}
C {devices/lab_pin.sym} 170 90 0 1 {name=l3 lab=sa1}
C {devices/lab_pin.sym} 170 60 0 1 {name=l4 lab=vss}
T {6 fins as in interp} 180 105 0 0 0.2 0.2 {}
C {nfet.sym} 450 60 0 0 {name=N2 model=nmos_lvt nfin=2 m=3}
C {devices/lab_pin.sym} 470 30 0 1 {name=l5 lab=op}
C {devices/lab_pin.sym} 430 60 0 0 {name=l6 lab=an}
C {devices/lab_pin.sym} 470 90 0 1 {name=l7 lab=sa2}
C {devices/lab_pin.sym} 470 60 0 1 {name=l8 lab=vss}
C {nfet.sym} 750 60 0 0 {name=N3 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 30 0 1 {name=l9 lab=sa1}
C {devices/lab_pin.sym} 730 60 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 770 90 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 770 60 0 1 {name=l12 lab=vss}
T {20 uA, half of the pair's tail} 780 105 0 0 0.2 0.2 {}
C {nfet.sym} 1050 60 0 0 {name=N4 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l13 lab=sa2}
C {devices/lab_pin.sym} 1030 60 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1070 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1070 60 0 1 {name=l16 lab=vss}
C {nfet.sym} 150 320 0 0 {name=N5 model=nmos_lvt nfin=2 m=3}
C {devices/lab_pin.sym} 170 290 0 1 {name=l17 lab=on}
C {devices/lab_pin.sym} 130 320 0 0 {name=l18 lab=bp}
C {devices/lab_pin.sym} 170 350 0 1 {name=l19 lab=sb1}
C {devices/lab_pin.sym} 170 320 0 1 {name=l20 lab=vss}
C {nfet.sym} 450 320 0 0 {name=N6 model=nmos_lvt nfin=2 m=3}
C {devices/lab_pin.sym} 470 290 0 1 {name=l21 lab=op}
C {devices/lab_pin.sym} 430 320 0 0 {name=l22 lab=bn}
C {devices/lab_pin.sym} 470 350 0 1 {name=l23 lab=sb2}
C {devices/lab_pin.sym} 470 320 0 1 {name=l24 lab=vss}
C {nfet.sym} 750 320 0 0 {name=N7 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 290 0 1 {name=l25 lab=sb1}
C {devices/lab_pin.sym} 730 320 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 770 350 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 770 320 0 1 {name=l28 lab=vss}
C {nfet.sym} 1050 320 0 0 {name=N8 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 290 0 1 {name=l29 lab=sb2}
C {devices/lab_pin.sym} 1030 320 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 1070 350 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1070 320 0 1 {name=l32 lab=vss}
C {devices/res.sym} 150 580 0 0 {name=R1 value="'12k*rscale'" m=1}
C {devices/lab_pin.sym} 150 550 0 1 {name=l33 lab=sa1}
C {devices/lab_pin.sym} 150 610 0 1 {name=l34 lab=sa2}
T {degeneration widens the range the pair follows} 180 625 0 0 0.2 0.2 {}
C {devices/res.sym} 450 580 0 0 {name=R2 value="'12k*rscale'" m=1}
C {devices/lab_pin.sym} 450 550 0 1 {name=l35 lab=sb1}
C {devices/lab_pin.sym} 450 610 0 1 {name=l36 lab=sb2}
C {devices/res.sym} 750 580 0 0 {name=R3 value="'7k*rscale'" m=1}
C {devices/lab_pin.sym} 750 550 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 750 610 0 1 {name=l38 lab=op}
T {loads as in interp} 780 625 0 0 0.2 0.2 {}
C {devices/res.sym} 1050 580 0 0 {name=R4 value="'7k*rscale'" m=1}
C {devices/lab_pin.sym} 1050 550 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1050 610 0 1 {name=l40 lab=on}
C {devices/capa.sym} 150 840 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 150 810 0 1 {name=l41 lab=sa1}
C {devices/lab_pin.sym} 150 870 0 1 {name=l42 lab=vss}
T {wire} 180 885 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 840 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 450 810 0 1 {name=l43 lab=sa2}
C {devices/lab_pin.sym} 450 870 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 750 840 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 750 810 0 1 {name=l45 lab=sb1}
C {devices/lab_pin.sym} 750 870 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1050 840 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1050 810 0 1 {name=l47 lab=sb2}
C {devices/lab_pin.sym} 1050 870 0 1 {name=l48 lab=vss}
