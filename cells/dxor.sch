v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* dxor.sch    data from the two delayed toggles
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=ab}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=b}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=bb}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {xnor} 0 -170 0 0 0.3 0.3 {}
T {2 fins p, 2 fins n a half, halves with the inputs swapped
p and n sized so a rising and a falling data edge take the same time} 0 -140 0 0 0.2 0.2 {}
C {nfet.sym} 60 80 0 0 {name=N1 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 40 80 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 80 50 0 1 {name=l2 lab=yn}
C {devices/lab_pin.sym} 80 110 0 1 {name=l3 lab=yn_d01}
C {devices/lab_pin.sym} 80 80 0 1 {name=l4 lab=vss}
C {nfet.sym} 260 80 0 0 {name=N2 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 80 0 0 {name=l5 lab=bb}
C {devices/lab_pin.sym} 280 50 0 1 {name=l6 lab=yn_d01}
C {devices/lab_pin.sym} 280 110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 80 0 1 {name=l8 lab=vss}
C {nfet.sym} 460 80 0 0 {name=N3 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 80 0 0 {name=l9 lab=ab}
C {devices/lab_pin.sym} 480 50 0 1 {name=l10 lab=yn}
C {devices/lab_pin.sym} 480 110 0 1 {name=l11 lab=yn_d02}
C {devices/lab_pin.sym} 480 80 0 1 {name=l12 lab=vss}
C {nfet.sym} 660 80 0 0 {name=N4 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 640 80 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 680 50 0 1 {name=l14 lab=yn_d02}
C {devices/lab_pin.sym} 680 110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 680 80 0 1 {name=l16 lab=vss}
C {pfet.sym} 860 -40 0 0 {name=N5 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 840 -40 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 880 -10 0 1 {name=l19 lab=yn_u0}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l20 lab=vdd}
C {pfet.sym} 1060 -40 0 0 {name=N6 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1040 -40 0 0 {name=l21 lab=bb}
C {devices/lab_pin.sym} 1080 -70 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1080 -10 0 1 {name=l23 lab=yn_u0}
C {devices/lab_pin.sym} 1080 -40 0 1 {name=l24 lab=vdd}
C {pfet.sym} 1260 -40 0 0 {name=N7 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1240 -40 0 0 {name=l25 lab=ab}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l26 lab=yn_u0}
C {devices/lab_pin.sym} 1280 -10 0 1 {name=l27 lab=yn}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l28 lab=vdd}
C {pfet.sym} 1460 -40 0 0 {name=N8 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 1480 -70 0 1 {name=l30 lab=yn_u0}
C {devices/lab_pin.sym} 1480 -10 0 1 {name=l31 lab=yn}
C {devices/lab_pin.sym} 1480 -40 0 1 {name=l32 lab=vdd}
C {nfet.sym} 1660 80 0 0 {name=N9 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1640 80 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 1680 50 0 1 {name=l34 lab=yn}
C {devices/lab_pin.sym} 1680 110 0 1 {name=l35 lab=yn_d11}
C {devices/lab_pin.sym} 1680 80 0 1 {name=l36 lab=vss}
C {nfet.sym} 1860 80 0 0 {name=N10 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1840 80 0 0 {name=l37 lab=ab}
C {devices/lab_pin.sym} 1880 50 0 1 {name=l38 lab=yn_d11}
C {devices/lab_pin.sym} 1880 110 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1880 80 0 1 {name=l40 lab=vss}
C {nfet.sym} 2060 80 0 0 {name=N11 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2040 80 0 0 {name=l41 lab=bb}
C {devices/lab_pin.sym} 2080 50 0 1 {name=l42 lab=yn}
C {devices/lab_pin.sym} 2080 110 0 1 {name=l43 lab=yn_d12}
C {devices/lab_pin.sym} 2080 80 0 1 {name=l44 lab=vss}
C {nfet.sym} 2260 80 0 0 {name=N12 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2240 80 0 0 {name=l45 lab=a}
C {devices/lab_pin.sym} 2280 50 0 1 {name=l46 lab=yn_d12}
C {devices/lab_pin.sym} 2280 110 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2280 80 0 1 {name=l48 lab=vss}
C {pfet.sym} 2460 -40 0 0 {name=N13 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2440 -40 0 0 {name=l49 lab=b}
C {devices/lab_pin.sym} 2480 -70 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2480 -10 0 1 {name=l51 lab=yn_u1}
C {devices/lab_pin.sym} 2480 -40 0 1 {name=l52 lab=vdd}
C {pfet.sym} 2660 -40 0 0 {name=N14 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2640 -40 0 0 {name=l53 lab=ab}
C {devices/lab_pin.sym} 2680 -70 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2680 -10 0 1 {name=l55 lab=yn_u1}
C {devices/lab_pin.sym} 2680 -40 0 1 {name=l56 lab=vdd}
C {pfet.sym} 2860 -40 0 0 {name=N15 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2840 -40 0 0 {name=l57 lab=bb}
C {devices/lab_pin.sym} 2880 -70 0 1 {name=l58 lab=yn_u1}
C {devices/lab_pin.sym} 2880 -10 0 1 {name=l59 lab=yn}
C {devices/lab_pin.sym} 2880 -40 0 1 {name=l60 lab=vdd}
C {pfet.sym} 3060 -40 0 0 {name=N16 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 3040 -40 0 0 {name=l61 lab=a}
C {devices/lab_pin.sym} 3080 -70 0 1 {name=l62 lab=yn_u1}
C {devices/lab_pin.sym} 3080 -10 0 1 {name=l63 lab=yn}
C {devices/lab_pin.sym} 3080 -40 0 1 {name=l64 lab=vdd}
T {output} 0 230 0 0 0.3 0.3 {}
T {3/4 fins: retime flop and route, rise and fall matched} 0 260 0 0 0.2 0.2 {}
C {pfet.sym} 60 360 0 0 {name=N17 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 40 360 0 0 {name=l65 lab=yn}
C {devices/lab_pin.sym} 80 330 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 80 390 0 1 {name=l67 lab=y}
C {devices/lab_pin.sym} 80 360 0 1 {name=l68 lab=vdd}
C {nfet.sym} 260 480 0 0 {name=N18 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l69 lab=yn}
C {devices/lab_pin.sym} 280 450 0 1 {name=l70 lab=y}
C {devices/lab_pin.sym} 280 510 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=l72 lab=vss}
T {local net loads} 0 630 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 800 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l73 lab=yn}
C {devices/lab_pin.sym} 0 830 0 1 {name=l74 lab=vss}
C {devices/capa.sym} 140 800 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 140 770 0 1 {name=l75 lab=yn_d01}
C {devices/lab_pin.sym} 140 830 0 1 {name=l76 lab=vss}
C {devices/capa.sym} 280 800 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 280 770 0 1 {name=l77 lab=yn_d02}
C {devices/lab_pin.sym} 280 830 0 1 {name=l78 lab=vss}
C {devices/capa.sym} 420 800 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l79 lab=yn_d11}
C {devices/lab_pin.sym} 420 830 0 1 {name=l80 lab=vss}
C {devices/capa.sym} 560 800 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 770 0 1 {name=l81 lab=yn_d12}
C {devices/lab_pin.sym} 560 830 0 1 {name=l82 lab=vss}
C {devices/capa.sym} 700 800 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l83 lab=yn_u0}
C {devices/lab_pin.sym} 700 830 0 1 {name=l84 lab=vss}
C {devices/capa.sym} 840 800 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 840 770 0 1 {name=l85 lab=yn_u1}
C {devices/lab_pin.sym} 840 830 0 1 {name=l86 lab=vss}
