v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* c2c.sch    CML to CMOS converter with clock gate
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=in}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=gate}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=outb}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {nfet.sym} 150 60 0 0 {name=N1 model=nmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 170 30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} 130 60 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 170 90 0 1 {name=l3 lab=t1}
C {devices/lab_pin.sym} 170 60 0 1 {name=l4 lab=vss}
T {4 fins: gain at 0.5 V common mode} 180 105 0 0 0.2 0.2 {}
C {nfet.sym} 450 60 0 0 {name=N2 model=nmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 470 30 0 1 {name=l5 lab=dx}
C {devices/lab_pin.sym} 430 60 0 0 {name=l6 lab=ip}
C {devices/lab_pin.sym} 470 90 0 1 {name=l7 lab=t1}
C {devices/lab_pin.sym} 470 60 0 1 {name=l8 lab=vss}
T {equal to N1} 480 105 0 0 0.2 0.2 {}
C {pfet.sym} 750 60 0 0 {name=N3 model=pmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 770 90 0 1 {name=l9 lab=dx}
C {devices/lab_pin.sym} 730 60 0 0 {name=l10 lab=dx}
C {devices/lab_pin.sym} 770 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 770 60 0 1 {name=l12 lab=vdd}
T {mirror sets x near the NAND threshold} 780 105 0 0 0.2 0.2 {}
C {pfet.sym} 1050 60 0 0 {name=N4 model=pmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 1070 90 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} 1030 60 0 0 {name=l14 lab=dx}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1070 60 0 1 {name=l16 lab=vdd}
T {equal to N3} 1080 105 0 0 0.2 0.2 {}
C {nfet.sym} 1350 60 0 0 {name=N5 model=nmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l17 lab=t1}
C {devices/lab_pin.sym} 1330 60 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1370 90 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1370 60 0 1 {name=l20 lab=vss}
T {self-biased tail, no nbias here} 1380 105 0 0 0.2 0.2 {}
C {nfet.sym} 150 320 0 0 {name=N6 model=nmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 170 290 0 1 {name=l21 lab=y}
C {devices/lab_pin.sym} 130 320 0 0 {name=l22 lab=ip}
C {devices/lab_pin.sym} 170 350 0 1 {name=l23 lab=t2}
C {devices/lab_pin.sym} 170 320 0 1 {name=l24 lab=vss}
T {copy of N1 with inputs swapped} 180 365 0 0 0.2 0.2 {}
C {nfet.sym} 450 320 0 0 {name=N7 model=nmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 470 290 0 1 {name=l25 lab=dy}
C {devices/lab_pin.sym} 430 320 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 470 350 0 1 {name=l27 lab=t2}
C {devices/lab_pin.sym} 470 320 0 1 {name=l28 lab=vss}
T {copy of N2} 480 365 0 0 0.2 0.2 {}
C {pfet.sym} 750 320 0 0 {name=N8 model=pmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 770 350 0 1 {name=l29 lab=dy}
C {devices/lab_pin.sym} 730 320 0 0 {name=l30 lab=dy}
C {devices/lab_pin.sym} 770 290 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 770 320 0 1 {name=l32 lab=vdd}
T {copy of N3} 780 365 0 0 0.2 0.2 {}
C {pfet.sym} 1050 320 0 0 {name=N9 model=pmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 1070 350 0 1 {name=l33 lab=y}
C {devices/lab_pin.sym} 1030 320 0 0 {name=l34 lab=dy}
C {devices/lab_pin.sym} 1070 290 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1070 320 0 1 {name=l36 lab=vdd}
T {copy of N4} 1080 365 0 0 0.2 0.2 {}
C {nfet.sym} 1350 320 0 0 {name=N10 model=nmos_lvt nfin=2 m=2}
C {devices/lab_pin.sym} 1370 290 0 1 {name=l37 lab=t2}
C {devices/lab_pin.sym} 1330 320 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1370 350 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1370 320 0 1 {name=l40 lab=vss}
T {copy of N5} 1380 365 0 0 0.2 0.2 {}
C {nfet.sym} 150 580 0 0 {name=N11 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 170 550 0 1 {name=l41 lab=gb}
C {devices/lab_pin.sym} 130 580 0 0 {name=l42 lab=gate}
C {devices/lab_pin.sym} 170 610 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 170 580 0 1 {name=l44 lab=vss}
T {static gate inverter} 180 625 0 0 0.2 0.2 {}
C {pfet.sym} 450 580 0 0 {name=N12 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 470 610 0 1 {name=l45 lab=gb}
C {devices/lab_pin.sym} 430 580 0 0 {name=l46 lab=gate}
C {devices/lab_pin.sym} 470 550 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 470 580 0 1 {name=l48 lab=vdd}
C {nfet.sym} 750 580 0 0 {name=N13 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 550 0 1 {name=l49 lab=na}
C {devices/lab_pin.sym} 730 580 0 0 {name=l50 lab=x}
C {devices/lab_pin.sym} 770 610 0 1 {name=l51 lab=s13}
C {devices/lab_pin.sym} 770 580 0 1 {name=l52 lab=vss}
T {NAND: gate forces out low} 780 625 0 0 0.2 0.2 {}
C {nfet.sym} 1050 580 0 0 {name=N14 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 550 0 1 {name=l53 lab=s13}
C {devices/lab_pin.sym} 1030 580 0 0 {name=l54 lab=gb}
C {devices/lab_pin.sym} 1070 610 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1070 580 0 1 {name=l56 lab=vss}
C {pfet.sym} 1350 580 0 0 {name=N15 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1370 610 0 1 {name=l57 lab=na}
C {devices/lab_pin.sym} 1330 580 0 0 {name=l58 lab=x}
C {devices/lab_pin.sym} 1370 550 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1370 580 0 1 {name=l60 lab=vdd}
C {pfet.sym} 150 840 0 0 {name=N16 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 170 870 0 1 {name=l61 lab=na}
C {devices/lab_pin.sym} 130 840 0 0 {name=l62 lab=gb}
C {devices/lab_pin.sym} 170 810 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 170 840 0 1 {name=l64 lab=vdd}
C {nfet.sym} 450 840 0 0 {name=N17 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 470 810 0 1 {name=l65 lab=nb}
C {devices/lab_pin.sym} 430 840 0 0 {name=l66 lab=y}
C {devices/lab_pin.sym} 470 870 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 470 840 0 1 {name=l68 lab=vss}
T {NOR: gate forces outb high} 480 885 0 0 0.2 0.2 {}
C {nfet.sym} 750 840 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 810 0 1 {name=l69 lab=nb}
C {devices/lab_pin.sym} 730 840 0 0 {name=l70 lab=gate}
C {devices/lab_pin.sym} 770 870 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 770 840 0 1 {name=l72 lab=vss}
C {pfet.sym} 1050 840 0 0 {name=N19 model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 1070 870 0 1 {name=l73 lab=nb}
C {devices/lab_pin.sym} 1030 840 0 0 {name=l74 lab=y}
C {devices/lab_pin.sym} 1070 810 0 1 {name=l75 lab=s19}
C {devices/lab_pin.sym} 1070 840 0 1 {name=l76 lab=vdd}
T {4 fins: stacked pull-up} 1080 885 0 0 0.2 0.2 {}
C {pfet.sym} 1350 840 0 0 {name=N20 model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 1370 870 0 1 {name=l77 lab=s19}
C {devices/lab_pin.sym} 1330 840 0 0 {name=l78 lab=gate}
C {devices/lab_pin.sym} 1370 810 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1370 840 0 1 {name=l80 lab=vdd}
C {nfet.sym} 150 1100 0 0 {name=N21 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 170 1070 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 130 1100 0 0 {name=l82 lab=na}
C {devices/lab_pin.sym} 170 1130 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 170 1100 0 1 {name=l84 lab=vss}
T {4 fins: drives 4 fF of ck load} 180 1145 0 0 0.2 0.2 {}
C {pfet.sym} 450 1100 0 0 {name=N22 model=pmos_lvt nfin=5 m=1}
C {devices/lab_pin.sym} 470 1130 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 430 1100 0 0 {name=l86 lab=na}
C {devices/lab_pin.sym} 470 1070 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 470 1100 0 1 {name=l88 lab=vdd}
T {5 fins: rise matched to fall} 480 1145 0 0 0.2 0.2 {}
C {nfet.sym} 750 1100 0 0 {name=N23 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 770 1070 0 1 {name=l89 lab=outb}
C {devices/lab_pin.sym} 730 1100 0 0 {name=l90 lab=nb}
C {devices/lab_pin.sym} 770 1130 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 770 1100 0 1 {name=l92 lab=vss}
T {equal to N21} 780 1145 0 0 0.2 0.2 {}
C {pfet.sym} 1050 1100 0 0 {name=N24 model=pmos_lvt nfin=5 m=1}
C {devices/lab_pin.sym} 1070 1130 0 1 {name=l93 lab=outb}
C {devices/lab_pin.sym} 1030 1100 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} 1070 1070 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1070 1100 0 1 {name=l96 lab=vdd}
T {equal to N22} 1080 1145 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 1100 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1350 1070 0 1 {name=l97 lab=x}
C {devices/lab_pin.sym} 1350 1130 0 1 {name=l98 lab=vss}
T {wire} 1380 1145 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 1360 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 150 1330 0 1 {name=l99 lab=dx}
C {devices/lab_pin.sym} 150 1390 0 1 {name=l100 lab=vss}
C {devices/capa.sym} 450 1360 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 450 1330 0 1 {name=l101 lab=t1}
C {devices/lab_pin.sym} 450 1390 0 1 {name=l102 lab=vss}
C {devices/capa.sym} 750 1360 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 750 1330 0 1 {name=l103 lab=y}
C {devices/lab_pin.sym} 750 1390 0 1 {name=l104 lab=vss}
C {devices/capa.sym} 1050 1360 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1050 1330 0 1 {name=l105 lab=dy}
C {devices/lab_pin.sym} 1050 1390 0 1 {name=l106 lab=vss}
C {devices/capa.sym} 1350 1360 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1350 1330 0 1 {name=l107 lab=t2}
C {devices/lab_pin.sym} 1350 1390 0 1 {name=l108 lab=vss}
C {devices/capa.sym} 150 1620 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 150 1590 0 1 {name=l109 lab=gb}
C {devices/lab_pin.sym} 150 1650 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 450 1620 0 0 {name=C8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 450 1590 0 1 {name=l111 lab=na}
C {devices/lab_pin.sym} 450 1650 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 750 1620 0 0 {name=C9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 750 1590 0 1 {name=l113 lab=s13}
C {devices/lab_pin.sym} 750 1650 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 1050 1620 0 0 {name=C10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1050 1590 0 1 {name=l115 lab=nb}
C {devices/lab_pin.sym} 1050 1650 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 1350 1620 0 0 {name=C11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1350 1590 0 1 {name=l117 lab=s19}
C {devices/lab_pin.sym} 1350 1650 0 1 {name=l118 lab=vss}
