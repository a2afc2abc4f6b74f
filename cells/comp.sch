v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* comp.sch    continuous-time comparator of pad against vref
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=cal}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=tp}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=tn}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=nbias}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=calb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=cal}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {cal inverter} 230 140 0 0 0.2 0.2 {}
C {nfet.sym} 480 100 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l5 lab=calb}
C {devices/lab_pin.sym} 460 100 0 0 {name=l6 lab=cal}
C {devices/lab_pin.sym} 500 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 100 0 0 {name=l8 lab=vss}
C {nfet.sym} 760 100 0 0 {name=N3 model=nmos_lvt nfin=4 m=3}
C {devices/lab_pin.sym} 780 70 0 0 {name=l9 lab=pad}
C {devices/lab_pin.sym} 740 100 0 0 {name=l10 lab=calb}
C {devices/lab_pin.sym} 780 130 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 780 100 0 0 {name=l12 lab=vss}
T {12 + 12 fins: about 3 ps into the pair} 790 140 0 0 0.2 0.2 {}
C {pfet.sym} 1040 100 0 0 {name=N4 model=pmos_lvt nfin=4 m=3}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l14 lab=pad}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l15 lab=cal}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1320 100 0 0 {name=N5 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l17 lab=vref}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l18 lab=cal}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l20 lab=vss}
T {ties inp to vref in cal, static} 1350 140 0 0 0.2 0.2 {}
C {pfet.sym} 1600 100 0 0 {name=N6 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l22 lab=vref}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l23 lab=calb}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l24 lab=vdd}
C {nfet.sym} 200 320 0 0 {name=N7 model=nmos_lvt nfin=4 m=14}
C {devices/lab_pin.sym} 220 290 0 0 {name=l25 lab=tn}
C {devices/lab_pin.sym} 180 320 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 220 350 0 0 {name=l27 lab=tailp}
C {devices/lab_pin.sym} 220 320 0 0 {name=l28 lab=vss}
T {56 fins: tail headroom for code 0 at ss and 0 C} 230 360 0 0 0.2 0.2 {}
C {nfet.sym} 480 320 0 0 {name=N8 model=nmos_lvt nfin=4 m=14}
C {devices/lab_pin.sym} 500 290 0 0 {name=l29 lab=tp}
C {devices/lab_pin.sym} 460 320 0 0 {name=l30 lab=vref}
C {devices/lab_pin.sym} 500 350 0 0 {name=l31 lab=tailn}
C {devices/lab_pin.sym} 500 320 0 0 {name=l32 lab=vss}
C {devices/res.sym} 760 320 0 0 {name=R1 value="'1.2k*rscale'" m=1}
C {devices/lab_pin.sym} 760 290 0 0 {name=l33 lab=tailp}
C {devices/lab_pin.sym} 760 350 0 0 {name=l34 lab=tailn}
T {1.2 kohm: trim LSB and range against the 56-fin gm} 790 360 0 0 0.2 0.2 {}
C {nfet.sym} 1040 320 0 0 {name=N9 model=nmos_lvt nfin=2 m=12}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l35 lab=tailp}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l38 lab=vss}
T {split tails, near triode at 0.1 V} 1070 360 0 0 0.2 0.2 {}
C {nfet.sym} 1320 320 0 0 {name=N10 model=nmos_lvt nfin=2 m=12}
C {devices/lab_pin.sym} 1340 290 0 0 {name=l39 lab=tailn}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l40 lab=nbias}
C {devices/lab_pin.sym} 1340 350 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l42 lab=vss}
C {devices/res.sym} 1600 320 0 0 {name=R2 value="'1.2k*rscale'" m=1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l44 lab=tn}
T {first stage loads} 1630 360 0 0 0.2 0.2 {}
C {devices/res.sym} 200 540 0 0 {name=R3 value="'1.2k*rscale'" m=1}
C {devices/lab_pin.sym} 200 510 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 200 570 0 0 {name=l46 lab=tp}
C {nfet.sym} 480 540 0 0 {name=N11 model=nmos_lvt nfin=2 m=4}
C {devices/lab_pin.sym} 500 510 0 0 {name=l47 lab=o2n}
C {devices/lab_pin.sym} 460 540 0 0 {name=l48 lab=tp}
C {devices/lab_pin.sym} 500 570 0 0 {name=l49 lab=tail2}
C {devices/lab_pin.sym} 500 540 0 0 {name=l50 lab=vss}
T {8 fins: gain 1.6} 510 580 0 0 0.2 0.2 {}
C {nfet.sym} 760 540 0 0 {name=N12 model=nmos_lvt nfin=2 m=4}
C {devices/lab_pin.sym} 780 510 0 0 {name=l51 lab=o2p}
C {devices/lab_pin.sym} 740 540 0 0 {name=l52 lab=tn}
C {devices/lab_pin.sym} 780 570 0 0 {name=l53 lab=tail2}
C {devices/lab_pin.sym} 780 540 0 0 {name=l54 lab=vss}
C {nfet.sym} 1040 540 0 0 {name=N13 model=nmos_lvt nfin=2 m=8}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l55 lab=tail2}
C {devices/lab_pin.sym} 1020 540 0 0 {name=l56 lab=nbias}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l58 lab=vss}
T {160 uA tail} 1070 580 0 0 0.2 0.2 {}
C {devices/res.sym} 1320 540 0 0 {name=R4 value="'2.4k*rscale'" m=1}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l60 lab=o2n}
T {0.38 V swing} 1350 580 0 0 0.2 0.2 {}
C {devices/res.sym} 1600 540 0 0 {name=R5 value="'2.4k*rscale'" m=1}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l62 lab=o2p}
C {nfet.sym} 200 760 0 0 {name=N14 model=nmos_lvt nfin=2 m=4}
C {devices/lab_pin.sym} 220 730 0 0 {name=l63 lab=o3n}
C {devices/lab_pin.sym} 180 760 0 0 {name=l64 lab=o2p}
C {devices/lab_pin.sym} 220 790 0 0 {name=l65 lab=tail3}
C {devices/lab_pin.sym} 220 760 0 0 {name=l66 lab=vss}
T {8 fins: gain 1.6} 230 800 0 0 0.2 0.2 {}
C {nfet.sym} 480 760 0 0 {name=N15 model=nmos_lvt nfin=2 m=4}
C {devices/lab_pin.sym} 500 730 0 0 {name=l67 lab=o3p}
C {devices/lab_pin.sym} 460 760 0 0 {name=l68 lab=o2n}
C {devices/lab_pin.sym} 500 790 0 0 {name=l69 lab=tail3}
C {devices/lab_pin.sym} 500 760 0 0 {name=l70 lab=vss}
C {nfet.sym} 760 760 0 0 {name=N16 model=nmos_lvt nfin=2 m=8}
C {devices/lab_pin.sym} 780 730 0 0 {name=l71 lab=tail3}
C {devices/lab_pin.sym} 740 760 0 0 {name=l72 lab=nbias}
C {devices/lab_pin.sym} 780 790 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 780 760 0 0 {name=l74 lab=vss}
T {160 uA tail} 790 800 0 0 0.2 0.2 {}
C {devices/res.sym} 1040 760 0 0 {name=R6 value="'2.4k*rscale'" m=1}
C {devices/lab_pin.sym} 1040 730 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1040 790 0 0 {name=l76 lab=o3n}
T {0.38 V swing} 1070 800 0 0 0.2 0.2 {}
C {devices/res.sym} 1320 760 0 0 {name=R7 value="'2.4k*rscale'" m=1}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1320 790 0 0 {name=l78 lab=o3p}
C {nfet.sym} 1600 760 0 0 {name=N17 model=nmos_lvt nfin=2 m=6}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l79 lab=mirror}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l80 lab=o3p}
C {devices/lab_pin.sym} 1620 790 0 0 {name=l81 lab=tail4}
C {devices/lab_pin.sym} 1620 760 0 0 {name=l82 lab=vss}
T {12 fins: CML to CMOS pair} 1630 800 0 0 0.2 0.2 {}
C {nfet.sym} 200 980 0 0 {name=N18 model=nmos_lvt nfin=2 m=6}
C {devices/lab_pin.sym} 220 950 0 0 {name=l83 lab=single}
C {devices/lab_pin.sym} 180 980 0 0 {name=l84 lab=o3n}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l85 lab=tail4}
C {devices/lab_pin.sym} 220 980 0 0 {name=l86 lab=vss}
C {nfet.sym} 480 980 0 0 {name=N19 model=nmos_lvt nfin=2 m=12}
C {devices/lab_pin.sym} 500 950 0 0 {name=l87 lab=tail4}
C {devices/lab_pin.sym} 460 980 0 0 {name=l88 lab=nbias}
C {devices/lab_pin.sym} 500 1010 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 500 980 0 0 {name=l90 lab=vss}
T {240 uA: slew into the inverter} 510 1020 0 0 0.2 0.2 {}
C {pfet.sym} 760 980 0 0 {name=N20 model=pmos_lvt nfin=2 m=8}
C {devices/lab_pin.sym} 780 950 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 780 1010 0 0 {name=l92 lab=mirror}
C {devices/lab_pin.sym} 740 980 0 0 {name=l93 lab=mirror}
C {devices/lab_pin.sym} 780 980 0 0 {name=l94 lab=vdd}
T {16 fins: mirror level near the trip point} 790 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1040 980 0 0 {name=N21 model=pmos_lvt nfin=2 m=8}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l96 lab=single}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l97 lab=mirror}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l98 lab=vdd}
C {nfet.sym} 1320 980 0 0 {name=N22 model=nmos_lvt nfin=2 m=3}
C {devices/lab_pin.sym} 1340 950 0 0 {name=l99 lab=singleb}
C {devices/lab_pin.sym} 1300 980 0 0 {name=l100 lab=single}
C {devices/lab_pin.sym} 1340 1010 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1340 980 0 0 {name=l102 lab=vss}
T {6 + 10 fins: trip near the mirror level} 1350 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1600 980 0 0 {name=N23 model=pmos_lvt nfin=2 m=5}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l104 lab=singleb}
C {devices/lab_pin.sym} 1580 980 0 0 {name=l105 lab=single}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l106 lab=vdd}
C {nfet.sym} 200 1200 0 0 {name=N24 model=nmos_lvt nfin=2 m=5}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l107 lab=out}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l108 lab=singleb}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l110 lab=vss}
T {10 + 12 fins: 4 gates and 2 fF, equal edges} 230 1240 0 0 0.2 0.2 {}
C {pfet.sym} 480 1200 0 0 {name=N25 model=pmos_lvt nfin=2 m=6}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l112 lab=out}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l113 lab=singleb}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l114 lab=vdd}
C {devices/capa.sym} 760 1200 0 0 {name=CW1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 1170 0 0 {name=l115 lab=calb}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 1040 1200 0 0 {name=CW2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l117 lab=inp}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1320 1200 0 0 {name=CW3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l119 lab=mirror}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=CW4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l121 lab=o2n}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 200 1420 0 0 {name=CW5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 200 1390 0 0 {name=l123 lab=o2p}
C {devices/lab_pin.sym} 200 1450 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 480 1420 0 0 {name=CW6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 1390 0 0 {name=l125 lab=o3n}
C {devices/lab_pin.sym} 480 1450 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 760 1420 0 0 {name=CW7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 1390 0 0 {name=l127 lab=o3p}
C {devices/lab_pin.sym} 760 1450 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 1040 1420 0 0 {name=CW8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 1390 0 0 {name=l129 lab=single}
C {devices/lab_pin.sym} 1040 1450 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1320 1420 0 0 {name=CW9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1320 1390 0 0 {name=l131 lab=singleb}
C {devices/lab_pin.sym} 1320 1450 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 1600 1420 0 0 {name=CW10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1600 1390 0 0 {name=l133 lab=tail2}
C {devices/lab_pin.sym} 1600 1450 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 200 1640 0 0 {name=CW11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 200 1610 0 0 {name=l135 lab=tail3}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 480 1640 0 0 {name=CW12 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 1610 0 0 {name=l137 lab=tail4}
C {devices/lab_pin.sym} 480 1670 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 760 1640 0 0 {name=CW13 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 1610 0 0 {name=l139 lab=tailn}
C {devices/lab_pin.sym} 760 1670 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1040 1640 0 0 {name=CW14 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 1610 0 0 {name=l141 lab=tailp}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l142 lab=vss}
T {The input common mode is vdd/2 (0.33 V at ss), so the NMOS pair is made wide to keep Vgs near 0.3 V.} -200 -280 0 0 0.3 0.3 {}
T {The split tails then keep under 0.1 V and run partly in triode, so the pair current falls as the pad falls.} -200 -250 0 0 0.3 0.3 {}
T {R1 sets the transconductance that the trim steps are referred to. cal opens N3/N4 and ties inp to vref.} -200 -220 0 0 0.3 0.3 {}
T {CW*: 0.15 fF wire load on each local net} -200 -190 0 0 0.3 0.3 {}
