v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* trimdac.sch offset trim current into the first stage loads
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=t1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=t2}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=t3}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=t4}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=t5}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=tp}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=tn}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vss}
C {pfet.sym} 200 100 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=t0b}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=t0}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {code inverters} 230 140 0 0 0.2 0.2 {}
C {nfet.sym} 480 100 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l5 lab=t0b}
C {devices/lab_pin.sym} 460 100 0 0 {name=l6 lab=t0}
C {devices/lab_pin.sym} 500 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 100 0 0 {name=l8 lab=vss}
C {pfet.sym} 760 100 0 0 {name=N3 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 130 0 0 {name=l10 lab=t1b}
C {devices/lab_pin.sym} 740 100 0 0 {name=l11 lab=t1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l12 lab=vdd}
C {nfet.sym} 1040 100 0 0 {name=N4 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l13 lab=t1b}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l14 lab=t1}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l16 lab=vss}
C {pfet.sym} 1320 100 0 0 {name=N5 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l18 lab=t2b}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l19 lab=t2}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1600 100 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l21 lab=t2b}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l22 lab=t2}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l24 lab=vss}
C {pfet.sym} 200 320 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 220 350 0 0 {name=l26 lab=t3b}
C {devices/lab_pin.sym} 180 320 0 0 {name=l27 lab=t3}
C {devices/lab_pin.sym} 220 320 0 0 {name=l28 lab=vdd}
C {nfet.sym} 480 320 0 0 {name=N8 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 290 0 0 {name=l29 lab=t3b}
C {devices/lab_pin.sym} 460 320 0 0 {name=l30 lab=t3}
C {devices/lab_pin.sym} 500 350 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 500 320 0 0 {name=l32 lab=vss}
C {pfet.sym} 760 320 0 0 {name=N9 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 290 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 350 0 0 {name=l34 lab=t4b}
C {devices/lab_pin.sym} 740 320 0 0 {name=l35 lab=t4}
C {devices/lab_pin.sym} 780 320 0 0 {name=l36 lab=vdd}
C {nfet.sym} 1040 320 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l37 lab=t4b}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l38 lab=t4}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l40 lab=vss}
C {pfet.sym} 1320 320 0 0 {name=N11 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 290 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1340 350 0 0 {name=l42 lab=t5b}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l43 lab=t5}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1600 320 0 0 {name=N12 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l45 lab=t5b}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l46 lab=t5}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l48 lab=vss}
C {pfet.sym} 200 540 0 0 {name=N20 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 510 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 220 570 0 0 {name=l50 lab=norup0}
C {devices/lab_pin.sym} 180 540 0 0 {name=l51 lab=t5b}
C {devices/lab_pin.sym} 220 540 0 0 {name=l52 lab=vdd}
T {up = t5 and bit} 230 580 0 0 0.2 0.2 {}
C {pfet.sym} 480 540 0 0 {name=N21 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 510 0 0 {name=l53 lab=norup0}
C {devices/lab_pin.sym} 500 570 0 0 {name=l54 lab=up0}
C {devices/lab_pin.sym} 460 540 0 0 {name=l55 lab=t0b}
C {devices/lab_pin.sym} 500 540 0 0 {name=l56 lab=vdd}
C {nfet.sym} 760 540 0 0 {name=N22 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 510 0 0 {name=l57 lab=up0}
C {devices/lab_pin.sym} 740 540 0 0 {name=l58 lab=t5b}
C {devices/lab_pin.sym} 780 570 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 780 540 0 0 {name=l60 lab=vss}
C {nfet.sym} 1040 540 0 0 {name=N23 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l61 lab=up0}
C {devices/lab_pin.sym} 1020 540 0 0 {name=l62 lab=t0b}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l64 lab=vss}
C {pfet.sym} 1320 540 0 0 {name=N24 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 510 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l66 lab=nordown0}
C {devices/lab_pin.sym} 1300 540 0 0 {name=l67 lab=t5}
C {devices/lab_pin.sym} 1340 540 0 0 {name=l68 lab=vdd}
T {down = neither t5 nor bit} 1350 580 0 0 0.2 0.2 {}
C {pfet.sym} 1600 540 0 0 {name=N25 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l69 lab=nordown0}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l70 lab=down0}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l71 lab=t0}
C {devices/lab_pin.sym} 1620 540 0 0 {name=l72 lab=vdd}
C {nfet.sym} 200 760 0 0 {name=N26 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 730 0 0 {name=l73 lab=down0}
C {devices/lab_pin.sym} 180 760 0 0 {name=l74 lab=t5}
C {devices/lab_pin.sym} 220 790 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 760 0 0 {name=l76 lab=vss}
C {nfet.sym} 480 760 0 0 {name=N27 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 730 0 0 {name=l77 lab=down0}
C {devices/lab_pin.sym} 460 760 0 0 {name=l78 lab=t0}
C {devices/lab_pin.sym} 500 790 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 500 760 0 0 {name=l80 lab=vss}
C {pfet.sym} 760 760 0 0 {name=N40 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 730 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 790 0 0 {name=l82 lab=norup1}
C {devices/lab_pin.sym} 740 760 0 0 {name=l83 lab=t5b}
C {devices/lab_pin.sym} 780 760 0 0 {name=l84 lab=vdd}
C {pfet.sym} 1040 760 0 0 {name=N41 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l85 lab=norup1}
C {devices/lab_pin.sym} 1060 790 0 0 {name=l86 lab=up1}
C {devices/lab_pin.sym} 1020 760 0 0 {name=l87 lab=t1b}
C {devices/lab_pin.sym} 1060 760 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1320 760 0 0 {name=N42 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 730 0 0 {name=l89 lab=up1}
C {devices/lab_pin.sym} 1300 760 0 0 {name=l90 lab=t5b}
C {devices/lab_pin.sym} 1340 790 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1340 760 0 0 {name=l92 lab=vss}
C {nfet.sym} 1600 760 0 0 {name=N43 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l93 lab=up1}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l94 lab=t1b}
C {devices/lab_pin.sym} 1620 790 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1620 760 0 0 {name=l96 lab=vss}
C {pfet.sym} 200 980 0 0 {name=N44 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 950 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l98 lab=nordown1}
C {devices/lab_pin.sym} 180 980 0 0 {name=l99 lab=t5}
C {devices/lab_pin.sym} 220 980 0 0 {name=l100 lab=vdd}
C {pfet.sym} 480 980 0 0 {name=N45 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 950 0 0 {name=l101 lab=nordown1}
C {devices/lab_pin.sym} 500 1010 0 0 {name=l102 lab=down1}
C {devices/lab_pin.sym} 460 980 0 0 {name=l103 lab=t1}
C {devices/lab_pin.sym} 500 980 0 0 {name=l104 lab=vdd}
C {nfet.sym} 760 980 0 0 {name=N46 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 950 0 0 {name=l105 lab=down1}
C {devices/lab_pin.sym} 740 980 0 0 {name=l106 lab=t5}
C {devices/lab_pin.sym} 780 1010 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 780 980 0 0 {name=l108 lab=vss}
C {nfet.sym} 1040 980 0 0 {name=N47 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l109 lab=down1}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l110 lab=t1}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l112 lab=vss}
C {pfet.sym} 1320 980 0 0 {name=N60 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 950 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1340 1010 0 0 {name=l114 lab=norup2}
C {devices/lab_pin.sym} 1300 980 0 0 {name=l115 lab=t5b}
C {devices/lab_pin.sym} 1340 980 0 0 {name=l116 lab=vdd}
C {pfet.sym} 1600 980 0 0 {name=N61 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l117 lab=norup2}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l118 lab=up2}
C {devices/lab_pin.sym} 1580 980 0 0 {name=l119 lab=t2b}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l120 lab=vdd}
C {nfet.sym} 200 1200 0 0 {name=N62 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l121 lab=up2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l122 lab=t5b}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l124 lab=vss}
C {nfet.sym} 480 1200 0 0 {name=N63 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l125 lab=up2}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l126 lab=t2b}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l128 lab=vss}
C {pfet.sym} 760 1200 0 0 {name=N64 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l130 lab=nordown2}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l131 lab=t5}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l132 lab=vdd}
C {pfet.sym} 1040 1200 0 0 {name=N65 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l133 lab=nordown2}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l134 lab=down2}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l135 lab=t2}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l136 lab=vdd}
C {nfet.sym} 1320 1200 0 0 {name=N66 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 1170 0 0 {name=l137 lab=down2}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l138 lab=t5}
C {devices/lab_pin.sym} 1340 1230 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l140 lab=vss}
C {nfet.sym} 1600 1200 0 0 {name=N67 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l141 lab=down2}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l142 lab=t2}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l144 lab=vss}
C {pfet.sym} 200 1420 0 0 {name=N80 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 1390 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 220 1450 0 0 {name=l146 lab=norup3}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l147 lab=t5b}
C {devices/lab_pin.sym} 220 1420 0 0 {name=l148 lab=vdd}
C {pfet.sym} 480 1420 0 0 {name=N81 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 1390 0 0 {name=l149 lab=norup3}
C {devices/lab_pin.sym} 500 1450 0 0 {name=l150 lab=up3}
C {devices/lab_pin.sym} 460 1420 0 0 {name=l151 lab=t3b}
C {devices/lab_pin.sym} 500 1420 0 0 {name=l152 lab=vdd}
C {nfet.sym} 760 1420 0 0 {name=N82 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 1390 0 0 {name=l153 lab=up3}
C {devices/lab_pin.sym} 740 1420 0 0 {name=l154 lab=t5b}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 780 1420 0 0 {name=l156 lab=vss}
C {nfet.sym} 1040 1420 0 0 {name=N83 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1060 1390 0 0 {name=l157 lab=up3}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l158 lab=t3b}
C {devices/lab_pin.sym} 1060 1450 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1060 1420 0 0 {name=l160 lab=vss}
C {pfet.sym} 1320 1420 0 0 {name=N84 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 1390 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1340 1450 0 0 {name=l162 lab=nordown3}
C {devices/lab_pin.sym} 1300 1420 0 0 {name=l163 lab=t5}
C {devices/lab_pin.sym} 1340 1420 0 0 {name=l164 lab=vdd}
C {pfet.sym} 1600 1420 0 0 {name=N85 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 1390 0 0 {name=l165 lab=nordown3}
C {devices/lab_pin.sym} 1620 1450 0 0 {name=l166 lab=down3}
C {devices/lab_pin.sym} 1580 1420 0 0 {name=l167 lab=t3}
C {devices/lab_pin.sym} 1620 1420 0 0 {name=l168 lab=vdd}
C {nfet.sym} 200 1640 0 0 {name=N86 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 1610 0 0 {name=l169 lab=down3}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l170 lab=t5}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 220 1640 0 0 {name=l172 lab=vss}
C {nfet.sym} 480 1640 0 0 {name=N87 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 1610 0 0 {name=l173 lab=down3}
C {devices/lab_pin.sym} 460 1640 0 0 {name=l174 lab=t3}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 500 1640 0 0 {name=l176 lab=vss}
C {pfet.sym} 760 1640 0 0 {name=N100 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 1610 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 780 1670 0 0 {name=l178 lab=norup4}
C {devices/lab_pin.sym} 740 1640 0 0 {name=l179 lab=t5b}
C {devices/lab_pin.sym} 780 1640 0 0 {name=l180 lab=vdd}
C {pfet.sym} 1040 1640 0 0 {name=N101 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1060 1610 0 0 {name=l181 lab=norup4}
C {devices/lab_pin.sym} 1060 1670 0 0 {name=l182 lab=up4}
C {devices/lab_pin.sym} 1020 1640 0 0 {name=l183 lab=t4b}
C {devices/lab_pin.sym} 1060 1640 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1320 1640 0 0 {name=N102 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 1610 0 0 {name=l185 lab=up4}
C {devices/lab_pin.sym} 1300 1640 0 0 {name=l186 lab=t5b}
C {devices/lab_pin.sym} 1340 1670 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1340 1640 0 0 {name=l188 lab=vss}
C {nfet.sym} 1600 1640 0 0 {name=N103 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 1610 0 0 {name=l189 lab=up4}
C {devices/lab_pin.sym} 1580 1640 0 0 {name=l190 lab=t4b}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1620 1640 0 0 {name=l192 lab=vss}
C {pfet.sym} 200 1860 0 0 {name=N104 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 220 1890 0 0 {name=l194 lab=nordown4}
C {devices/lab_pin.sym} 180 1860 0 0 {name=l195 lab=t5}
C {devices/lab_pin.sym} 220 1860 0 0 {name=l196 lab=vdd}
C {pfet.sym} 480 1860 0 0 {name=N105 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l197 lab=nordown4}
C {devices/lab_pin.sym} 500 1890 0 0 {name=l198 lab=down4}
C {devices/lab_pin.sym} 460 1860 0 0 {name=l199 lab=t4}
C {devices/lab_pin.sym} 500 1860 0 0 {name=l200 lab=vdd}
C {nfet.sym} 760 1860 0 0 {name=N106 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l201 lab=down4}
C {devices/lab_pin.sym} 740 1860 0 0 {name=l202 lab=t5}
C {devices/lab_pin.sym} 780 1890 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 780 1860 0 0 {name=l204 lab=vss}
C {nfet.sym} 1040 1860 0 0 {name=N107 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l205 lab=down4}
C {devices/lab_pin.sym} 1020 1860 0 0 {name=l206 lab=t4}
C {devices/lab_pin.sym} 1060 1890 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1060 1860 0 0 {name=l208 lab=vss}
C {nfet.sym} 1320 1860 0 0 {name=N130 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 1830 0 0 {name=l209 lab=unit0}
C {devices/lab_pin.sym} 1300 1860 0 0 {name=l210 lab=nbias}
C {devices/lab_pin.sym} 1340 1890 0 0 {name=l211 lab=stack0}
C {devices/lab_pin.sym} 1340 1860 0 0 {name=l212 lab=vss}
T {two 1-fin devices in series: 5 uA unit} 1350 1900 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1860 0 0 {name=N131 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l213 lab=stack0}
C {devices/lab_pin.sym} 1580 1860 0 0 {name=l214 lab=nbias}
C {devices/lab_pin.sym} 1620 1890 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1620 1860 0 0 {name=l216 lab=vss}
C {nfet.sym} 200 2080 0 0 {name=N132 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l217 lab=tp}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l218 lab=up0}
C {devices/lab_pin.sym} 220 2110 0 0 {name=l219 lab=unit0}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l220 lab=vss}
T {1 fin a unit: source settles near 0.3 V} 230 2120 0 0 0.2 0.2 {}
C {nfet.sym} 480 2080 0 0 {name=N133 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 2050 0 0 {name=l221 lab=tn}
C {devices/lab_pin.sym} 460 2080 0 0 {name=l222 lab=down0}
C {devices/lab_pin.sym} 500 2110 0 0 {name=l223 lab=unit0}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l224 lab=vss}
C {nfet.sym} 760 2080 0 0 {name=N140 model=nmos_lvt nfin=1 m=2}
C {devices/lab_pin.sym} 780 2050 0 0 {name=l225 lab=unit1}
C {devices/lab_pin.sym} 740 2080 0 0 {name=l226 lab=nbias}
C {devices/lab_pin.sym} 780 2110 0 0 {name=l227 lab=stack1}
C {devices/lab_pin.sym} 780 2080 0 0 {name=l228 lab=vss}
C {nfet.sym} 1040 2080 0 0 {name=N141 model=nmos_lvt nfin=1 m=2}
C {devices/lab_pin.sym} 1060 2050 0 0 {name=l229 lab=stack1}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l230 lab=nbias}
C {devices/lab_pin.sym} 1060 2110 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1060 2080 0 0 {name=l232 lab=vss}
C {nfet.sym} 1320 2080 0 0 {name=N142 model=nmos_lvt nfin=1 m=2}
C {devices/lab_pin.sym} 1340 2050 0 0 {name=l233 lab=tp}
C {devices/lab_pin.sym} 1300 2080 0 0 {name=l234 lab=up1}
C {devices/lab_pin.sym} 1340 2110 0 0 {name=l235 lab=unit1}
C {devices/lab_pin.sym} 1340 2080 0 0 {name=l236 lab=vss}
C {nfet.sym} 1600 2080 0 0 {name=N143 model=nmos_lvt nfin=1 m=2}
C {devices/lab_pin.sym} 1620 2050 0 0 {name=l237 lab=tn}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l238 lab=down1}
C {devices/lab_pin.sym} 1620 2110 0 0 {name=l239 lab=unit1}
C {devices/lab_pin.sym} 1620 2080 0 0 {name=l240 lab=vss}
C {nfet.sym} 200 2300 0 0 {name=N150 model=nmos_lvt nfin=1 m=4}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l241 lab=unit2}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l242 lab=nbias}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l243 lab=stack2}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l244 lab=vss}
C {nfet.sym} 480 2300 0 0 {name=N151 model=nmos_lvt nfin=1 m=4}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l245 lab=stack2}
C {devices/lab_pin.sym} 460 2300 0 0 {name=l246 lab=nbias}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l248 lab=vss}
C {nfet.sym} 760 2300 0 0 {name=N152 model=nmos_lvt nfin=1 m=4}
C {devices/lab_pin.sym} 780 2270 0 0 {name=l249 lab=tp}
C {devices/lab_pin.sym} 740 2300 0 0 {name=l250 lab=up2}
C {devices/lab_pin.sym} 780 2330 0 0 {name=l251 lab=unit2}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l252 lab=vss}
C {nfet.sym} 1040 2300 0 0 {name=N153 model=nmos_lvt nfin=1 m=4}
C {devices/lab_pin.sym} 1060 2270 0 0 {name=l253 lab=tn}
C {devices/lab_pin.sym} 1020 2300 0 0 {name=l254 lab=down2}
C {devices/lab_pin.sym} 1060 2330 0 0 {name=l255 lab=unit2}
C {devices/lab_pin.sym} 1060 2300 0 0 {name=l256 lab=vss}
C {nfet.sym} 1320 2300 0 0 {name=N160 model=nmos_lvt nfin=1 m=8}
C {devices/lab_pin.sym} 1340 2270 0 0 {name=l257 lab=unit3}
C {devices/lab_pin.sym} 1300 2300 0 0 {name=l258 lab=nbias}
C {devices/lab_pin.sym} 1340 2330 0 0 {name=l259 lab=stack3}
C {devices/lab_pin.sym} 1340 2300 0 0 {name=l260 lab=vss}
C {nfet.sym} 1600 2300 0 0 {name=N161 model=nmos_lvt nfin=1 m=8}
C {devices/lab_pin.sym} 1620 2270 0 0 {name=l261 lab=stack3}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l262 lab=nbias}
C {devices/lab_pin.sym} 1620 2330 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1620 2300 0 0 {name=l264 lab=vss}
C {nfet.sym} 200 2520 0 0 {name=N162 model=nmos_lvt nfin=1 m=8}
C {devices/lab_pin.sym} 220 2490 0 0 {name=l265 lab=tp}
C {devices/lab_pin.sym} 180 2520 0 0 {name=l266 lab=up3}
C {devices/lab_pin.sym} 220 2550 0 0 {name=l267 lab=unit3}
C {devices/lab_pin.sym} 220 2520 0 0 {name=l268 lab=vss}
C {nfet.sym} 480 2520 0 0 {name=N163 model=nmos_lvt nfin=1 m=8}
C {devices/lab_pin.sym} 500 2490 0 0 {name=l269 lab=tn}
C {devices/lab_pin.sym} 460 2520 0 0 {name=l270 lab=down3}
C {devices/lab_pin.sym} 500 2550 0 0 {name=l271 lab=unit3}
C {devices/lab_pin.sym} 500 2520 0 0 {name=l272 lab=vss}
C {nfet.sym} 760 2520 0 0 {name=N170 model=nmos_lvt nfin=1 m=16}
C {devices/lab_pin.sym} 780 2490 0 0 {name=l273 lab=unit4}
C {devices/lab_pin.sym} 740 2520 0 0 {name=l274 lab=nbias}
C {devices/lab_pin.sym} 780 2550 0 0 {name=l275 lab=stack4}
C {devices/lab_pin.sym} 780 2520 0 0 {name=l276 lab=vss}
C {nfet.sym} 1040 2520 0 0 {name=N171 model=nmos_lvt nfin=1 m=16}
C {devices/lab_pin.sym} 1060 2490 0 0 {name=l277 lab=stack4}
C {devices/lab_pin.sym} 1020 2520 0 0 {name=l278 lab=nbias}
C {devices/lab_pin.sym} 1060 2550 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1060 2520 0 0 {name=l280 lab=vss}
C {nfet.sym} 1320 2520 0 0 {name=N172 model=nmos_lvt nfin=1 m=16}
C {devices/lab_pin.sym} 1340 2490 0 0 {name=l281 lab=tp}
C {devices/lab_pin.sym} 1300 2520 0 0 {name=l282 lab=up4}
C {devices/lab_pin.sym} 1340 2550 0 0 {name=l283 lab=unit4}
C {devices/lab_pin.sym} 1340 2520 0 0 {name=l284 lab=vss}
C {nfet.sym} 1600 2520 0 0 {name=N173 model=nmos_lvt nfin=1 m=16}
C {devices/lab_pin.sym} 1620 2490 0 0 {name=l285 lab=tn}
C {devices/lab_pin.sym} 1580 2520 0 0 {name=l286 lab=down4}
C {devices/lab_pin.sym} 1620 2550 0 0 {name=l287 lab=unit4}
C {devices/lab_pin.sym} 1620 2520 0 0 {name=l288 lab=vss}
C {nfet.sym} 200 2740 0 0 {name=N180 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 2710 0 0 {name=l289 lab=unit5}
C {devices/lab_pin.sym} 180 2740 0 0 {name=l290 lab=nbias}
C {devices/lab_pin.sym} 220 2770 0 0 {name=l291 lab=stack5}
C {devices/lab_pin.sym} 220 2740 0 0 {name=l292 lab=vss}
T {extra unit on tn while t5 = 0} 230 2780 0 0 0.2 0.2 {}
C {nfet.sym} 480 2740 0 0 {name=N181 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 500 2710 0 0 {name=l293 lab=stack5}
C {devices/lab_pin.sym} 460 2740 0 0 {name=l294 lab=nbias}
C {devices/lab_pin.sym} 500 2770 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 500 2740 0 0 {name=l296 lab=vss}
C {nfet.sym} 760 2740 0 0 {name=N182 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 780 2710 0 0 {name=l297 lab=tn}
C {devices/lab_pin.sym} 740 2740 0 0 {name=l298 lab=t5b}
C {devices/lab_pin.sym} 780 2770 0 0 {name=l299 lab=unit5}
C {devices/lab_pin.sym} 780 2740 0 0 {name=l300 lab=vss}
C {devices/capa.sym} 1040 2740 0 0 {name=CW1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 2710 0 0 {name=l301 lab=down0}
C {devices/lab_pin.sym} 1040 2770 0 0 {name=l302 lab=vss}
C {devices/capa.sym} 1320 2740 0 0 {name=CW2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1320 2710 0 0 {name=l303 lab=down1}
C {devices/lab_pin.sym} 1320 2770 0 0 {name=l304 lab=vss}
C {devices/capa.sym} 1600 2740 0 0 {name=CW3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1600 2710 0 0 {name=l305 lab=down2}
C {devices/lab_pin.sym} 1600 2770 0 0 {name=l306 lab=vss}
C {devices/capa.sym} 200 2960 0 0 {name=CW4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 200 2930 0 0 {name=l307 lab=down3}
C {devices/lab_pin.sym} 200 2990 0 0 {name=l308 lab=vss}
C {devices/capa.sym} 480 2960 0 0 {name=CW5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 2930 0 0 {name=l309 lab=down4}
C {devices/lab_pin.sym} 480 2990 0 0 {name=l310 lab=vss}
C {devices/capa.sym} 760 2960 0 0 {name=CW6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 2930 0 0 {name=l311 lab=nordown0}
C {devices/lab_pin.sym} 760 2990 0 0 {name=l312 lab=vss}
C {devices/capa.sym} 1040 2960 0 0 {name=CW7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 2930 0 0 {name=l313 lab=nordown1}
C {devices/lab_pin.sym} 1040 2990 0 0 {name=l314 lab=vss}
C {devices/capa.sym} 1320 2960 0 0 {name=CW8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1320 2930 0 0 {name=l315 lab=nordown2}
C {devices/lab_pin.sym} 1320 2990 0 0 {name=l316 lab=vss}
C {devices/capa.sym} 1600 2960 0 0 {name=CW9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1600 2930 0 0 {name=l317 lab=nordown3}
C {devices/lab_pin.sym} 1600 2990 0 0 {name=l318 lab=vss}
C {devices/capa.sym} 200 3180 0 0 {name=CW10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 200 3150 0 0 {name=l319 lab=nordown4}
C {devices/lab_pin.sym} 200 3210 0 0 {name=l320 lab=vss}
C {devices/capa.sym} 480 3180 0 0 {name=CW11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 3150 0 0 {name=l321 lab=norup0}
C {devices/lab_pin.sym} 480 3210 0 0 {name=l322 lab=vss}
C {devices/capa.sym} 760 3180 0 0 {name=CW12 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 3150 0 0 {name=l323 lab=norup1}
C {devices/lab_pin.sym} 760 3210 0 0 {name=l324 lab=vss}
C {devices/capa.sym} 1040 3180 0 0 {name=CW13 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 3150 0 0 {name=l325 lab=norup2}
C {devices/lab_pin.sym} 1040 3210 0 0 {name=l326 lab=vss}
C {devices/capa.sym} 1320 3180 0 0 {name=CW14 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1320 3150 0 0 {name=l327 lab=norup3}
C {devices/lab_pin.sym} 1320 3210 0 0 {name=l328 lab=vss}
C {devices/capa.sym} 1600 3180 0 0 {name=CW15 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1600 3150 0 0 {name=l329 lab=norup4}
C {devices/lab_pin.sym} 1600 3210 0 0 {name=l330 lab=vss}
C {devices/capa.sym} 200 3400 0 0 {name=CW16 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 200 3370 0 0 {name=l331 lab=stack0}
C {devices/lab_pin.sym} 200 3430 0 0 {name=l332 lab=vss}
C {devices/capa.sym} 480 3400 0 0 {name=CW17 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 3370 0 0 {name=l333 lab=stack1}
C {devices/lab_pin.sym} 480 3430 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 760 3400 0 0 {name=CW18 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 3370 0 0 {name=l335 lab=stack2}
C {devices/lab_pin.sym} 760 3430 0 0 {name=l336 lab=vss}
C {devices/capa.sym} 1040 3400 0 0 {name=CW19 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 3370 0 0 {name=l337 lab=stack3}
C {devices/lab_pin.sym} 1040 3430 0 0 {name=l338 lab=vss}
C {devices/capa.sym} 1320 3400 0 0 {name=CW20 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1320 3370 0 0 {name=l339 lab=stack4}
C {devices/lab_pin.sym} 1320 3430 0 0 {name=l340 lab=vss}
C {devices/capa.sym} 1600 3400 0 0 {name=CW21 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1600 3370 0 0 {name=l341 lab=stack5}
C {devices/lab_pin.sym} 1600 3430 0 0 {name=l342 lab=vss}
C {devices/capa.sym} 200 3620 0 0 {name=CW22 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 200 3590 0 0 {name=l343 lab=t0b}
C {devices/lab_pin.sym} 200 3650 0 0 {name=l344 lab=vss}
C {devices/capa.sym} 480 3620 0 0 {name=CW23 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 3590 0 0 {name=l345 lab=t1b}
C {devices/lab_pin.sym} 480 3650 0 0 {name=l346 lab=vss}
C {devices/capa.sym} 760 3620 0 0 {name=CW24 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 3590 0 0 {name=l347 lab=t2b}
C {devices/lab_pin.sym} 760 3650 0 0 {name=l348 lab=vss}
C {devices/capa.sym} 1040 3620 0 0 {name=CW25 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 3590 0 0 {name=l349 lab=t3b}
C {devices/lab_pin.sym} 1040 3650 0 0 {name=l350 lab=vss}
C {devices/capa.sym} 1320 3620 0 0 {name=CW26 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1320 3590 0 0 {name=l351 lab=t4b}
C {devices/lab_pin.sym} 1320 3650 0 0 {name=l352 lab=vss}
C {devices/capa.sym} 1600 3620 0 0 {name=CW27 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1600 3590 0 0 {name=l353 lab=t5b}
C {devices/lab_pin.sym} 1600 3650 0 0 {name=l354 lab=vss}
C {devices/capa.sym} 200 3840 0 0 {name=CW28 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 200 3810 0 0 {name=l355 lab=unit0}
C {devices/lab_pin.sym} 200 3870 0 0 {name=l356 lab=vss}
C {devices/capa.sym} 480 3840 0 0 {name=CW29 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 3810 0 0 {name=l357 lab=unit1}
C {devices/lab_pin.sym} 480 3870 0 0 {name=l358 lab=vss}
C {devices/capa.sym} 760 3840 0 0 {name=CW30 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 3810 0 0 {name=l359 lab=unit2}
C {devices/lab_pin.sym} 760 3870 0 0 {name=l360 lab=vss}
C {devices/capa.sym} 1040 3840 0 0 {name=CW31 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 3810 0 0 {name=l361 lab=unit3}
C {devices/lab_pin.sym} 1040 3870 0 0 {name=l362 lab=vss}
C {devices/capa.sym} 1320 3840 0 0 {name=CW32 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1320 3810 0 0 {name=l363 lab=unit4}
C {devices/lab_pin.sym} 1320 3870 0 0 {name=l364 lab=vss}
C {devices/capa.sym} 1600 3840 0 0 {name=CW33 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1600 3810 0 0 {name=l365 lab=unit5}
C {devices/lab_pin.sym} 1600 3870 0 0 {name=l366 lab=vss}
C {devices/capa.sym} 200 4060 0 0 {name=CW34 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 200 4030 0 0 {name=l367 lab=up0}
C {devices/lab_pin.sym} 200 4090 0 0 {name=l368 lab=vss}
C {devices/capa.sym} 480 4060 0 0 {name=CW35 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 4030 0 0 {name=l369 lab=up1}
C {devices/lab_pin.sym} 480 4090 0 0 {name=l370 lab=vss}
C {devices/capa.sym} 760 4060 0 0 {name=CW36 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 760 4030 0 0 {name=l371 lab=up2}
C {devices/lab_pin.sym} 760 4090 0 0 {name=l372 lab=vss}
C {devices/capa.sym} 1040 4060 0 0 {name=CW37 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 4030 0 0 {name=l373 lab=up3}
C {devices/lab_pin.sym} 1040 4090 0 0 {name=l374 lab=vss}
C {devices/capa.sym} 1320 4060 0 0 {name=CW38 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1320 4030 0 0 {name=l375 lab=up4}
C {devices/lab_pin.sym} 1320 4090 0 0 {name=l376 lab=vss}
T {Sign and magnitude from offset binary. While t5 = 1, bit k sinks 2^k units of 5 uA from tp.} -200 -280 0 0 0.3 0.3 {}
T {While t5 = 0, each cleared bit sinks its units from tn, plus one unit, so code 31 is one unit on tn.} -200 -250 0 0 0.3 0.3 {}
T {Code 32 draws nothing and the load common mode moves least near it. A higher code raises the trip point.} -200 -220 0 0 0.3 0.3 {}
T {CW*: 0.15 fF wire load on each local net} -200 -190 0 0 0.3 0.3 {}
