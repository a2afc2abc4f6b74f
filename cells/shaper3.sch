v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* shaper3.sch  three-tap ring-timed clock drive for the interpolator
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=ip1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=ip2}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=in1}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=in2}
C {devices/ipin.sym} -200 240 0 0 {name=p11 lab=band}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=op}
C {devices/opin.sym} -200 320 0 0 {name=p8 lab=on}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p10 lab=vss}
C {nfet.sym} 150 60 0 0 {name=N1 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 170 30 0 1 {name=l1 lab=xp0}
C {devices/lab_pin.sym} 130 60 0 0 {name=l2 lab=ip}
C {devices/lab_pin.sym} 170 90 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 170 60 0 1 {name=l4 lab=vss}
T {2 fins n and p: light load on ck} 180 105 0 0 0.2 0.2 {}
C {pfet.sym} 450 60 0 0 {name=N2 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 470 90 0 1 {name=l5 lab=xp0}
C {devices/lab_pin.sym} 430 60 0 0 {name=l6 lab=ip}
C {devices/lab_pin.sym} 470 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 470 60 0 1 {name=l8 lab=vdd}
C {nfet.sym} 750 60 0 0 {name=N3 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 30 0 1 {name=l9 lab=yp0}
C {devices/lab_pin.sym} 730 60 0 0 {name=l10 lab=xp0}
C {devices/lab_pin.sym} 770 90 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 770 60 0 1 {name=l12 lab=vss}
T {tap driver, 2 fins n and p: its 7.5k is the only load} 780 105 0 0 0.2 0.2 {}
C {pfet.sym} 1050 60 0 0 {name=N4 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 90 0 1 {name=l13 lab=yp0}
C {devices/lab_pin.sym} 1030 60 0 0 {name=l14 lab=xp0}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1070 60 0 1 {name=l16 lab=vdd}
C {nfet.sym} 150 320 0 0 {name=N5 model=nmos_lvt nfin=2 m=1}
T {s1p tap, sized as the ck tap so the steps are equal} 180 365 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 290 0 1 {name=l17 lab=xp1}
C {devices/lab_pin.sym} 130 320 0 0 {name=l18 lab=ip1}
C {devices/lab_pin.sym} 170 350 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 170 320 0 1 {name=l20 lab=vss}
C {pfet.sym} 450 320 0 0 {name=N6 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 470 350 0 1 {name=l21 lab=xp1}
C {devices/lab_pin.sym} 430 320 0 0 {name=l22 lab=ip1}
C {devices/lab_pin.sym} 470 290 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 470 320 0 1 {name=l24 lab=vdd}
C {nfet.sym} 750 320 0 0 {name=N7 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 290 0 1 {name=l25 lab=yp1}
C {devices/lab_pin.sym} 730 320 0 0 {name=l26 lab=xp1}
C {devices/lab_pin.sym} 770 350 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 770 320 0 1 {name=l28 lab=vss}
C {pfet.sym} 1050 320 0 0 {name=N8 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 350 0 1 {name=l29 lab=yp1}
C {devices/lab_pin.sym} 1030 320 0 0 {name=l30 lab=xp1}
C {devices/lab_pin.sym} 1070 290 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1070 320 0 1 {name=l32 lab=vdd}
C {nfet.sym} 150 580 0 0 {name=N9 model=nmos_lvt nfin=2 m=1}
T {s2n tap, sized as the ck tap} 180 625 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 550 0 1 {name=l33 lab=xp2}
C {devices/lab_pin.sym} 130 580 0 0 {name=l34 lab=ip2}
C {devices/lab_pin.sym} 170 610 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 170 580 0 1 {name=l36 lab=vss}
C {pfet.sym} 450 580 0 0 {name=N10 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 470 610 0 1 {name=l37 lab=xp2}
C {devices/lab_pin.sym} 430 580 0 0 {name=l38 lab=ip2}
C {devices/lab_pin.sym} 470 550 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 470 580 0 1 {name=l40 lab=vdd}
C {nfet.sym} 750 580 0 0 {name=N11 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 550 0 1 {name=l41 lab=yp2}
C {devices/lab_pin.sym} 730 580 0 0 {name=l42 lab=xp2}
C {devices/lab_pin.sym} 770 610 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 770 580 0 1 {name=l44 lab=vss}
C {pfet.sym} 1050 580 0 0 {name=N12 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 610 0 1 {name=l45 lab=yp2}
C {devices/lab_pin.sym} 1030 580 0 0 {name=l46 lab=xp2}
C {devices/lab_pin.sym} 1070 550 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1070 580 0 1 {name=l48 lab=vdd}
C {nfet.sym} 150 840 0 0 {name=N13 model=nmos_lvt nfin=2 m=1}
T {ckb tap, sized as ck so on mirrors op} 180 885 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 810 0 1 {name=l49 lab=xn0}
C {devices/lab_pin.sym} 130 840 0 0 {name=l50 lab=in}
C {devices/lab_pin.sym} 170 870 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 170 840 0 1 {name=l52 lab=vss}
C {pfet.sym} 450 840 0 0 {name=N14 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 470 870 0 1 {name=l53 lab=xn0}
C {devices/lab_pin.sym} 430 840 0 0 {name=l54 lab=in}
C {devices/lab_pin.sym} 470 810 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 470 840 0 1 {name=l56 lab=vdd}
C {nfet.sym} 750 840 0 0 {name=N15 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 810 0 1 {name=l57 lab=yn0}
C {devices/lab_pin.sym} 730 840 0 0 {name=l58 lab=xn0}
C {devices/lab_pin.sym} 770 870 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 770 840 0 1 {name=l60 lab=vss}
C {pfet.sym} 1050 840 0 0 {name=N16 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 870 0 1 {name=l61 lab=yn0}
C {devices/lab_pin.sym} 1030 840 0 0 {name=l62 lab=xn0}
C {devices/lab_pin.sym} 1070 810 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1070 840 0 1 {name=l64 lab=vdd}
C {nfet.sym} 150 1100 0 0 {name=N17 model=nmos_lvt nfin=2 m=1}
T {s1n tap, sized as the ck tap} 180 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 1070 0 1 {name=l65 lab=xn1}
C {devices/lab_pin.sym} 130 1100 0 0 {name=l66 lab=in1}
C {devices/lab_pin.sym} 170 1130 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 170 1100 0 1 {name=l68 lab=vss}
C {pfet.sym} 450 1100 0 0 {name=N18 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 470 1130 0 1 {name=l69 lab=xn1}
C {devices/lab_pin.sym} 430 1100 0 0 {name=l70 lab=in1}
C {devices/lab_pin.sym} 470 1070 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 470 1100 0 1 {name=l72 lab=vdd}
C {nfet.sym} 750 1100 0 0 {name=N19 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 1070 0 1 {name=l73 lab=yn1}
C {devices/lab_pin.sym} 730 1100 0 0 {name=l74 lab=xn1}
C {devices/lab_pin.sym} 770 1130 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 770 1100 0 1 {name=l76 lab=vss}
C {pfet.sym} 1050 1100 0 0 {name=N20 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 1130 0 1 {name=l77 lab=yn1}
C {devices/lab_pin.sym} 1030 1100 0 0 {name=l78 lab=xn1}
C {devices/lab_pin.sym} 1070 1070 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1070 1100 0 1 {name=l80 lab=vdd}
C {nfet.sym} 150 1360 0 0 {name=N21 model=nmos_lvt nfin=2 m=1}
T {s2p tap, sized as the ck tap} 180 1405 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 1330 0 1 {name=l81 lab=xn2}
C {devices/lab_pin.sym} 130 1360 0 0 {name=l82 lab=in2}
C {devices/lab_pin.sym} 170 1390 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 170 1360 0 1 {name=l84 lab=vss}
C {pfet.sym} 450 1360 0 0 {name=N22 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 470 1390 0 1 {name=l85 lab=xn2}
C {devices/lab_pin.sym} 430 1360 0 0 {name=l86 lab=in2}
C {devices/lab_pin.sym} 470 1330 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 470 1360 0 1 {name=l88 lab=vdd}
C {nfet.sym} 750 1360 0 0 {name=N23 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 770 1330 0 1 {name=l89 lab=yn2}
C {devices/lab_pin.sym} 730 1360 0 0 {name=l90 lab=xn2}
C {devices/lab_pin.sym} 770 1390 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 770 1360 0 1 {name=l92 lab=vss}
C {pfet.sym} 1050 1360 0 0 {name=N24 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 1390 0 1 {name=l93 lab=yn2}
C {devices/lab_pin.sym} 1030 1360 0 0 {name=l94 lab=xn2}
C {devices/lab_pin.sym} 1070 1330 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1070 1360 0 1 {name=l96 lab=vdd}
C {devices/res.sym} 150 1620 0 0 {name=R1 value="'7.5k*rscale'" m=1}
C {devices/lab_pin.sym} 150 1590 0 1 {name=l97 lab=yp0}
C {devices/lab_pin.sym} 150 1650 0 1 {name=l98 lab=op}
T {7.5k: three equal taps sum into each output, 2.5k in all} 180 1665 0 0 0.2 0.2 {}
C {devices/res.sym} 450 1620 0 0 {name=R2 value="'7.5k*rscale'" m=1}
C {devices/lab_pin.sym} 450 1590 0 1 {name=l99 lab=yp1}
C {devices/lab_pin.sym} 450 1650 0 1 {name=l100 lab=op}
C {devices/res.sym} 750 1620 0 0 {name=R3 value="'7.5k*rscale'" m=1}
C {devices/lab_pin.sym} 750 1590 0 1 {name=l101 lab=yp2}
C {devices/lab_pin.sym} 750 1650 0 1 {name=l102 lab=op}
C {devices/res.sym} 1050 1620 0 0 {name=R4 value="'7.5k*rscale'" m=1}
C {devices/lab_pin.sym} 1050 1590 0 1 {name=l103 lab=yn0}
C {devices/lab_pin.sym} 1050 1650 0 1 {name=l104 lab=on}
C {devices/res.sym} 150 1880 0 0 {name=R5 value="'7.5k*rscale'" m=1}
C {devices/lab_pin.sym} 150 1850 0 1 {name=l105 lab=yn1}
C {devices/lab_pin.sym} 150 1910 0 1 {name=l106 lab=on}
C {devices/res.sym} 450 1880 0 0 {name=R6 value="'7.5k*rscale'" m=1}
C {devices/lab_pin.sym} 450 1850 0 1 {name=l107 lab=yn2}
C {devices/lab_pin.sym} 450 1910 0 1 {name=l108 lab=on}
C {devices/capa.sym} 750 1880 0 0 {name=C1 value="'4f*cscale'" m=1}
C {devices/lab_pin.sym} 750 1850 0 1 {name=l109 lab=op}
C {devices/lab_pin.sym} 750 1910 0 1 {name=l110 lab=vss}
T {4f: with the 2.5k, smooths band 0's 31.25 ps steps into one ramp} 780 1925 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 1880 0 0 {name=C2 value="'4f*cscale'" m=1}
C {devices/lab_pin.sym} 1050 1850 0 1 {name=l111 lab=on}
C {devices/lab_pin.sym} 1050 1910 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 150 2140 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 150 2110 0 1 {name=l113 lab=xp0}
C {devices/lab_pin.sym} 150 2170 0 1 {name=l114 lab=vss}
T {wire of each tap node} 180 2185 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 2140 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 450 2110 0 1 {name=l115 lab=yp0}
C {devices/lab_pin.sym} 450 2170 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 750 2140 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 750 2110 0 1 {name=l117 lab=xp1}
C {devices/lab_pin.sym} 750 2170 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 1050 2140 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1050 2110 0 1 {name=l119 lab=yp1}
C {devices/lab_pin.sym} 1050 2170 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 150 2400 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 150 2370 0 1 {name=l121 lab=xp2}
C {devices/lab_pin.sym} 150 2430 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 450 2400 0 0 {name=C8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 450 2370 0 1 {name=l123 lab=yp2}
C {devices/lab_pin.sym} 450 2430 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 750 2400 0 0 {name=C9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 750 2370 0 1 {name=l125 lab=xn0}
C {devices/lab_pin.sym} 750 2430 0 1 {name=l126 lab=vss}
C {devices/capa.sym} 1050 2400 0 0 {name=C10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1050 2370 0 1 {name=l127 lab=yn0}
C {devices/lab_pin.sym} 1050 2430 0 1 {name=l128 lab=vss}
C {devices/capa.sym} 150 2660 0 0 {name=C11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 150 2630 0 1 {name=l129 lab=xn1}
C {devices/lab_pin.sym} 150 2690 0 1 {name=l130 lab=vss}
C {devices/capa.sym} 450 2660 0 0 {name=C12 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 450 2630 0 1 {name=l131 lab=yn1}
C {devices/lab_pin.sym} 450 2690 0 1 {name=l132 lab=vss}
C {devices/capa.sym} 750 2660 0 0 {name=C13 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 750 2630 0 1 {name=l133 lab=xn2}
C {devices/lab_pin.sym} 750 2690 0 1 {name=l134 lab=vss}
C {devices/capa.sym} 1050 2660 0 0 {name=C14 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1050 2630 0 1 {name=l135 lab=yn2}
C {devices/lab_pin.sym} 1050 2690 0 1 {name=l136 lab=vss}
C {devices/capa.sym} 150 2920 0 0 {name=C15 value="'8f*cscale'" m=1}
C {devices/lab_pin.sym} 150 2890 0 1 {name=l137 lab=op}
C {devices/lab_pin.sym} 150 2950 0 1 {name=l138 lab=bandp}
T {8f, band 1 only: smooths the 62.5 ps steps, 7f left ff 2.2 ps late} 180 2965 0 0 0.2 0.2 {}
C {nfet.sym} 450 2920 0 0 {name=N25 model=nmos_lvt nfin=4 m=2}
T {8 fins: 0.66k on at tt, small beside the 2.5k, off in band 0} 480 2990 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 470 2890 0 1 {name=l139 lab=bandp}
C {devices/lab_pin.sym} 430 2920 0 0 {name=l140 lab=band}
C {devices/lab_pin.sym} 470 2950 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 470 2920 0 1 {name=l142 lab=vss}
C {devices/capa.sym} 750 2920 0 0 {name=C16 value="'8f*cscale'" m=1}
C {devices/lab_pin.sym} 750 2890 0 1 {name=l143 lab=on}
C {devices/lab_pin.sym} 750 2950 0 1 {name=l144 lab=bandn}
C {nfet.sym} 1050 2920 0 0 {name=N26 model=nmos_lvt nfin=4 m=2}
C {devices/lab_pin.sym} 1070 2890 0 1 {name=l145 lab=bandn}
C {devices/lab_pin.sym} 1030 2920 0 0 {name=l146 lab=band}
C {devices/lab_pin.sym} 1070 2950 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1070 2920 0 1 {name=l148 lab=vss}
