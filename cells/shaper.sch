v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* shaper.sch    slew-shaped clock drive for the interpolator
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=in}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=op}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 150 60 0 0 {name=N1 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 170 30 0 1 {name=l1 lab=xa}
C {devices/lab_pin.sym} 130 60 0 0 {name=l2 lab=ip}
C {devices/lab_pin.sym} 170 90 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 170 60 0 1 {name=l4 lab=vss}
T {2 fins: light load on the ring} 180 105 0 0 0.2 0.2 {}
C {pfet.sym} 450 60 0 0 {name=N2 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 470 90 0 1 {name=l5 lab=xa}
C {devices/lab_pin.sym} 430 60 0 0 {name=l6 lab=ip}
C {devices/lab_pin.sym} 470 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 470 60 0 1 {name=l8 lab=vdd}
T {2 fins: light load on the ring} 480 105 0 0 0.2 0.2 {}
C {nfet.sym} 750 60 0 0 {name=N3 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 30 0 1 {name=l9 lab=xb}
C {devices/lab_pin.sym} 730 60 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 770 90 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 770 60 0 1 {name=l12 lab=vss}
T {mirror of N1} 780 105 0 0 0.2 0.2 {}
C {pfet.sym} 1050 60 0 0 {name=N4 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 90 0 1 {name=l13 lab=xb}
C {devices/lab_pin.sym} 1030 60 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1070 60 0 1 {name=l16 lab=vdd}
T {mirror of N2} 1080 105 0 0 0.2 0.2 {}
C {nfet.sym} 150 320 0 0 {name=N5 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 170 290 0 1 {name=l17 lab=yp}
C {devices/lab_pin.sym} 130 320 0 0 {name=l18 lab=xa}
C {devices/lab_pin.sym} 170 350 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 170 320 0 1 {name=l20 lab=vss}
T {4 fins: shares the edge with R1 and C1} 180 365 0 0 0.2 0.2 {}
C {pfet.sym} 450 320 0 0 {name=N6 model=pmos_lvt nfin=5 m=1}
C {devices/lab_pin.sym} 470 350 0 1 {name=l21 lab=yp}
C {devices/lab_pin.sym} 430 320 0 0 {name=l22 lab=xa}
C {devices/lab_pin.sym} 470 290 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 470 320 0 1 {name=l24 lab=vdd}
T {5 fins: pull-up equal to N5} 480 365 0 0 0.2 0.2 {}
C {nfet.sym} 750 320 0 0 {name=N7 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 770 290 0 1 {name=l25 lab=yn}
C {devices/lab_pin.sym} 730 320 0 0 {name=l26 lab=xb}
C {devices/lab_pin.sym} 770 350 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 770 320 0 1 {name=l28 lab=vss}
T {mirror of N5} 780 365 0 0 0.2 0.2 {}
C {pfet.sym} 1050 320 0 0 {name=N8 model=pmos_lvt nfin=5 m=1}
C {devices/lab_pin.sym} 1070 350 0 1 {name=l29 lab=yn}
C {devices/lab_pin.sym} 1030 320 0 0 {name=l30 lab=xb}
C {devices/lab_pin.sym} 1070 290 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1070 320 0 1 {name=l32 lab=vdd}
T {mirror of N6} 1080 365 0 0 0.2 0.2 {}
C {devices/res.sym} 150 580 0 0 {name=R1 value="'2.5k*rscale'" m=1}
C {devices/lab_pin.sym} 150 550 0 1 {name=l33 lab=yp}
C {devices/lab_pin.sym} 150 610 0 1 {name=l34 lab=op}
T {R1 and C1 set most of the slew} 180 625 0 0 0.2 0.2 {}
C {devices/res.sym} 450 580 0 0 {name=R2 value="'2.5k*rscale'" m=1}
C {devices/lab_pin.sym} 450 550 0 1 {name=l35 lab=yn}
C {devices/lab_pin.sym} 450 610 0 1 {name=l36 lab=on}
T {mirror of R1} 480 625 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 580 0 0 {name=C1 value="'4f*cscale'" m=1}
C {devices/lab_pin.sym} 750 550 0 1 {name=l37 lab=op}
C {devices/lab_pin.sym} 750 610 0 1 {name=l38 lab=vss}
T {with the 2 fF route, 20-80 % edge of 36 ps at tt, 55 ps at ss} 780 625 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 580 0 0 {name=C2 value="'4f*cscale'" m=1}
C {devices/lab_pin.sym} 1050 550 0 1 {name=l39 lab=on}
C {devices/lab_pin.sym} 1050 610 0 1 {name=l40 lab=vss}
T {mirror of C1} 1080 625 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 840 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 150 810 0 1 {name=l41 lab=xa}
C {devices/lab_pin.sym} 150 870 0 1 {name=l42 lab=vss}
T {wire} 180 885 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 840 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 450 810 0 1 {name=l43 lab=xb}
C {devices/lab_pin.sym} 450 870 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 750 840 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 750 810 0 1 {name=l45 lab=yp}
C {devices/lab_pin.sym} 750 870 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1050 840 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1050 810 0 1 {name=l47 lab=yn}
C {devices/lab_pin.sym} 1050 870 0 1 {name=l48 lab=vss}
