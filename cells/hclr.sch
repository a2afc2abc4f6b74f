v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* hclr.sch    toggle clear while hold is asserted and the line is low
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=dp}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=clr}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=clrb}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {clear} 0 -170 0 0 0.3 0.3 {}
T {1 fin inverter, nor p 2 fins for its series pair
a rising line releases the clear at once} 0 -140 0 0 0.2 0.2 {}
C {pfet.sym} 60 -40 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l1 lab=hold}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l3 lab=holdb}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l4 lab=vdd}
C {nfet.sym} 260 80 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 80 0 0 {name=l5 lab=hold}
C {devices/lab_pin.sym} 280 50 0 1 {name=l6 lab=holdb}
C {devices/lab_pin.sym} 280 110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 80 0 1 {name=l8 lab=vss}
C {pfet.sym} 460 -40 0 0 {name=N3 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l9 lab=dp}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l11 lab=clr_pu}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l12 lab=vdd}
C {pfet.sym} 660 -40 0 0 {name=N4 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 640 -40 0 0 {name=l13 lab=holdb}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l14 lab=clr_pu}
C {devices/lab_pin.sym} 680 -10 0 1 {name=l15 lab=clr}
C {devices/lab_pin.sym} 680 -40 0 1 {name=l16 lab=vdd}
C {nfet.sym} 860 80 0 0 {name=N5 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 80 0 0 {name=l17 lab=holdb}
C {devices/lab_pin.sym} 880 50 0 1 {name=l18 lab=clr}
C {devices/lab_pin.sym} 880 110 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 880 80 0 1 {name=l20 lab=vss}
C {nfet.sym} 1060 80 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 80 0 0 {name=l21 lab=dp}
C {devices/lab_pin.sym} 1080 50 0 1 {name=l22 lab=clr}
C {devices/lab_pin.sym} 1080 110 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1080 80 0 1 {name=l24 lab=vss}
T {clear complement} 0 230 0 0 0.3 0.3 {}
T {2 fins: two master nands} 0 260 0 0 0.2 0.2 {}
C {pfet.sym} 60 360 0 0 {name=N7 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 40 360 0 0 {name=l25 lab=clr}
C {devices/lab_pin.sym} 80 330 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 80 390 0 1 {name=l27 lab=clrb}
C {devices/lab_pin.sym} 80 360 0 1 {name=l28 lab=vdd}
C {nfet.sym} 260 480 0 0 {name=N8 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l29 lab=clr}
C {devices/lab_pin.sym} 280 450 0 1 {name=l30 lab=clrb}
C {devices/lab_pin.sym} 280 510 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=l32 lab=vss}
T {local net loads} 0 630 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 800 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l33 lab=clr_pu}
C {devices/lab_pin.sym} 0 830 0 1 {name=l34 lab=vss}
C {devices/capa.sym} 140 800 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 140 770 0 1 {name=l35 lab=holdb}
C {devices/lab_pin.sym} 140 830 0 1 {name=l36 lab=vss}
