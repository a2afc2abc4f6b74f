v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* interp.sch    half-phase interpolator, two pairs into shared loads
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
C {devices/lab_pin.sym} 170 90 0 1 {name=l3 lab=ta}
C {devices/lab_pin.sym} 170 60 0 1 {name=l4 lab=vss}
T {6 fins: low Vgs leaves the tail in saturation at ss} 180 105 0 0 0.2 0.2 {}
C {nfet.sym} 450 60 0 0 {name=N2 model=nmos_lvt nfin=2 m=3}
C {devices/lab_pin.sym} 470 30 0 1 {name=l5 lab=op}
C {devices/lab_pin.sym} 430 60 0 0 {name=l6 lab=an}
C {devices/lab_pin.sym} 470 90 0 1 {name=l7 lab=ta}
C {devices/lab_pin.sym} 470 60 0 1 {name=l8 lab=vss}
T {equal to N1} 480 105 0 0 0.2 0.2 {}
C {nfet.sym} 750 60 0 0 {name=N3 model=nmos_lvt nfin=2 m=3}
C {devices/lab_pin.sym} 770 30 0 1 {name=l9 lab=on}
C {devices/lab_pin.sym} 730 60 0 0 {name=l10 lab=bp}
C {devices/lab_pin.sym} 770 90 0 1 {name=l11 lab=tb}
C {devices/lab_pin.sym} 770 60 0 1 {name=l12 lab=vss}
T {equal to N1} 780 105 0 0 0.2 0.2 {}
C {nfet.sym} 1050 60 0 0 {name=N4 model=nmos_lvt nfin=2 m=3}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l13 lab=op}
C {devices/lab_pin.sym} 1030 60 0 0 {name=l14 lab=bn}
C {devices/lab_pin.sym} 1070 90 0 1 {name=l15 lab=tb}
C {devices/lab_pin.sym} 1070 60 0 1 {name=l16 lab=vss}
T {equal to N1} 1080 105 0 0 0.2 0.2 {}
C {nfet.sym} 150 320 0 0 {name=N5 model=nmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 170 290 0 1 {name=l17 lab=ta}
C {devices/lab_pin.sym} 130 320 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 170 350 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 170 320 0 1 {name=l20 lab=vss}
T {40 uA tail for pair A} 180 365 0 0 0.2 0.2 {}
C {nfet.sym} 450 320 0 0 {name=N6 model=nmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 470 290 0 1 {name=l21 lab=tb}
C {devices/lab_pin.sym} 430 320 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 470 350 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 470 320 0 1 {name=l24 lab=vss}
T {40 uA tail for pair B} 480 365 0 0 0.2 0.2 {}
C {devices/res.sym} 750 320 0 0 {name=R1 value="'7k*rscale'" m=1}
C {devices/lab_pin.sym} 750 290 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 750 350 0 1 {name=l26 lab=op}
T {about 0.45 V differential at zero spacing} 780 365 0 0 0.2 0.2 {}
C {devices/res.sym} 1050 320 0 0 {name=R2 value="'7k*rscale'" m=1}
C {devices/lab_pin.sym} 1050 290 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1050 350 0 1 {name=l28 lab=on}
T {equal to R1} 1080 365 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 580 0 0 {name=C1 value="'2f*cscale'" m=1}
C {devices/lab_pin.sym} 150 550 0 1 {name=l29 lab=op}
C {devices/lab_pin.sym} 150 610 0 1 {name=l30 lab=vss}
T {output pole slows the sum so the crossing interpolates} 180 625 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 580 0 0 {name=C2 value="'2f*cscale'" m=1}
C {devices/lab_pin.sym} 450 550 0 1 {name=l31 lab=on}
C {devices/lab_pin.sym} 450 610 0 1 {name=l32 lab=vss}
T {equal to C1} 480 625 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 580 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 750 550 0 1 {name=l33 lab=ta}
C {devices/lab_pin.sym} 750 610 0 1 {name=l34 lab=vss}
T {wire} 780 625 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 580 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1050 550 0 1 {name=l35 lab=tb}
C {devices/lab_pin.sym} 1050 610 0 1 {name=l36 lab=vss}
