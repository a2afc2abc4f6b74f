v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* bias.sch    tail reference for the CML stages
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=nbias}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {enable inverter} 230 140 0 0 0.2 0.2 {}
C {nfet.sym} 480 100 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 460 100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 500 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 100 0 0 {name=l8 lab=vss}
C {pfet.sym} 760 100 0 0 {name=N3 model=pmos_lvt nfin=2 m=4}
C {devices/lab_pin.sym} 780 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 130 0 0 {name=l10 lab=top}
C {devices/lab_pin.sym} 740 100 0 0 {name=l11 lab=enb}
C {devices/lab_pin.sym} 780 100 0 0 {name=l12 lab=vdd}
T {8 fins: under 20 mV drop} 790 140 0 0 0.2 0.2 {}
C {devices/res.sym} 1040 100 0 0 {name=R1 value="'14k*rscale'" m=1}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l14 lab=nbias}
T {20 uA at tt} 1070 140 0 0 0.2 0.2 {}
C {nfet.sym} 1320 100 0 0 {name=N4 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l18 lab=vss}
T {reference diode: tail of 2 fins = 20 uA} 1350 140 0 0 0.2 0.2 {}
C {nfet.sym} 1600 100 0 0 {name=N5 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l20 lab=enb}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l22 lab=vss}
T {holds nbias low when off} 1630 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 320 0 0 {name=C1 value="'100f*cscale'" m=1}
C {devices/lab_pin.sym} 200 290 0 0 {name=l23 lab=nbias}
C {devices/lab_pin.sym} 200 350 0 0 {name=l24 lab=vss}
T {holds nbias against tail kicks} 230 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 320 0 0 {name=CW1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 290 0 0 {name=l25 lab=enb}
C {devices/lab_pin.sym} 480 350 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 760 320 0 0 {name=CW2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 290 0 0 {name=l27 lab=top}
C {devices/lab_pin.sym} 760 350 0 0 {name=l28 lab=vss}
T {nbias feeds every CML tail of the lane through 2 fF routes} -200 -220 0 0 0.3 0.3 {}
T {CW*: 0.15 fF wire load on each local net} -200 -190 0 0 0.3 0.3 {}
