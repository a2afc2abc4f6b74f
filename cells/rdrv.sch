v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* rdrv.sch    reset driver for the gated ring stages
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {Ports} -360 -60 0 0 0.3 0.3 {}
T {First stage} 0 -260 0 0 0.3 0.3 {}
C {pfet.sym} 0 -70 0 0 {name=N1 model=pmos_lvt nfin=12 m=1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l2 lab=mid}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 lab=vdd}
T {12 fins: a fan-out of three into the output stage} 90 -80 0 0 0.18 0.18 {}
C {nfet.sym} 300 70 0 0 {name=N2 model=nmos_lvt nfin=10 m=1}
C {devices/lab_pin.sym} 320 40 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 320 100 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 320 70 0 1 {name=l8 lab=vss}
T {Output stage} 800 -260 0 0 0.3 0.3 {}
C {pfet.sym} 800 -70 0 0 {name=N3 model=pmos_lvt nfin=18 m=2}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l12 lab=vdd}
T {36 fins: drives four stage enables and the polarity latch} 890 -80 0 0 0.18 0.18 {}
C {nfet.sym} 1100 70 0 0 {name=N4 model=nmos_lvt nfin=15 m=2}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l16 lab=vss}
T {Wire load on local nets} -20 420 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 500 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 0 530 0 1 {name=l18 lab=vss}
