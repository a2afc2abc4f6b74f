v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* pcopy.sch    pulse gates of pctl without the hold latch
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=t}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=tb}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=td}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=tdb}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=r}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {toggle against replica} 0 -170 0 0 0.3 0.3 {}
T {sizes as in pctl} 0 -140 0 0 0.2 0.2 {}
C {nfet.sym} 60 80 0 0 {name=N1 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 80 0 0 {name=l1 lab=t}
C {devices/lab_pin.sym} 80 50 0 1 {name=l2 lab=xn}
C {devices/lab_pin.sym} 80 110 0 1 {name=l3 lab=xn_d01}
C {devices/lab_pin.sym} 80 80 0 1 {name=l4 lab=vss}
C {nfet.sym} 260 80 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 80 0 0 {name=l5 lab=tdb}
C {devices/lab_pin.sym} 280 50 0 1 {name=l6 lab=xn_d01}
C {devices/lab_pin.sym} 280 110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 80 0 1 {name=l8 lab=vss}
C {nfet.sym} 460 80 0 0 {name=N3 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 80 0 0 {name=l9 lab=tb}
C {devices/lab_pin.sym} 480 50 0 1 {name=l10 lab=xn}
C {devices/lab_pin.sym} 480 110 0 1 {name=l11 lab=xn_d02}
C {devices/lab_pin.sym} 480 80 0 1 {name=l12 lab=vss}
C {nfet.sym} 660 80 0 0 {name=N4 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 80 0 0 {name=l13 lab=td}
C {devices/lab_pin.sym} 680 50 0 1 {name=l14 lab=xn_d02}
C {devices/lab_pin.sym} 680 110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 680 80 0 1 {name=l16 lab=vss}
C {pfet.sym} 860 -40 0 0 {name=N5 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 -40 0 0 {name=l17 lab=t}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 880 -10 0 1 {name=l19 lab=xn_u0}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l20 lab=vdd}
C {pfet.sym} 1060 -40 0 0 {name=N6 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 -40 0 0 {name=l21 lab=tdb}
C {devices/lab_pin.sym} 1080 -70 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1080 -10 0 1 {name=l23 lab=xn_u0}
C {devices/lab_pin.sym} 1080 -40 0 1 {name=l24 lab=vdd}
C {pfet.sym} 1260 -40 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1240 -40 0 0 {name=l25 lab=tb}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l26 lab=xn_u0}
C {devices/lab_pin.sym} 1280 -10 0 1 {name=l27 lab=xn}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l28 lab=vdd}
C {pfet.sym} 1460 -40 0 0 {name=N8 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l29 lab=td}
C {devices/lab_pin.sym} 1480 -70 0 1 {name=l30 lab=xn_u0}
C {devices/lab_pin.sym} 1480 -10 0 1 {name=l31 lab=xn}
C {devices/lab_pin.sym} 1480 -40 0 1 {name=l32 lab=vdd}
C {nfet.sym} 1660 80 0 0 {name=N9 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1640 80 0 0 {name=l33 lab=td}
C {devices/lab_pin.sym} 1680 50 0 1 {name=l34 lab=xn}
C {devices/lab_pin.sym} 1680 110 0 1 {name=l35 lab=xn_d11}
C {devices/lab_pin.sym} 1680 80 0 1 {name=l36 lab=vss}
C {nfet.sym} 1860 80 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1840 80 0 0 {name=l37 lab=tb}
C {devices/lab_pin.sym} 1880 50 0 1 {name=l38 lab=xn_d11}
C {devices/lab_pin.sym} 1880 110 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1880 80 0 1 {name=l40 lab=vss}
C {nfet.sym} 2060 80 0 0 {name=N11 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2040 80 0 0 {name=l41 lab=tdb}
C {devices/lab_pin.sym} 2080 50 0 1 {name=l42 lab=xn}
C {devices/lab_pin.sym} 2080 110 0 1 {name=l43 lab=xn_d12}
C {devices/lab_pin.sym} 2080 80 0 1 {name=l44 lab=vss}
C {nfet.sym} 2260 80 0 0 {name=N12 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2240 80 0 0 {name=l45 lab=t}
C {devices/lab_pin.sym} 2280 50 0 1 {name=l46 lab=xn_d12}
C {devices/lab_pin.sym} 2280 110 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2280 80 0 1 {name=l48 lab=vss}
C {pfet.sym} 2460 -40 0 0 {name=N13 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2440 -40 0 0 {name=l49 lab=td}
C {devices/lab_pin.sym} 2480 -70 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2480 -10 0 1 {name=l51 lab=xn_u1}
C {devices/lab_pin.sym} 2480 -40 0 1 {name=l52 lab=vdd}
C {pfet.sym} 2660 -40 0 0 {name=N14 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2640 -40 0 0 {name=l53 lab=tb}
C {devices/lab_pin.sym} 2680 -70 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2680 -10 0 1 {name=l55 lab=xn_u1}
C {devices/lab_pin.sym} 2680 -40 0 1 {name=l56 lab=vdd}
C {pfet.sym} 2860 -40 0 0 {name=N15 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2840 -40 0 0 {name=l57 lab=tdb}
C {devices/lab_pin.sym} 2880 -70 0 1 {name=l58 lab=xn_u1}
C {devices/lab_pin.sym} 2880 -10 0 1 {name=l59 lab=xn}
C {devices/lab_pin.sym} 2880 -40 0 1 {name=l60 lab=vdd}
C {pfet.sym} 3060 -40 0 0 {name=N16 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3040 -40 0 0 {name=l61 lab=t}
C {devices/lab_pin.sym} 3080 -70 0 1 {name=l62 lab=xn_u1}
C {devices/lab_pin.sym} 3080 -10 0 1 {name=l63 lab=xn}
C {devices/lab_pin.sym} 3080 -40 0 1 {name=l64 lab=vdd}
T {pulse} 0 230 0 0 0.3 0.3 {}
T {as pctl's with free low and the latch cleared
the tied devices keep pctl's stack} 0 260 0 0 0.2 0.2 {}
C {nfet.sym} 60 480 0 0 {name=N17 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 40 480 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 80 450 0 1 {name=l66 lab=ga}
C {devices/lab_pin.sym} 80 510 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 80 480 0 1 {name=l68 lab=vss}
C {nfet.sym} 260 480 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l69 lab=xn}
C {devices/lab_pin.sym} 280 450 0 1 {name=l70 lab=ga}
C {devices/lab_pin.sym} 280 510 0 1 {name=l71 lab=ga_pd}
C {devices/lab_pin.sym} 280 480 0 1 {name=l72 lab=vss}
C {nfet.sym} 460 480 0 0 {name=N19 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 480 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 480 450 0 1 {name=l74 lab=ga_pd}
C {devices/lab_pin.sym} 480 510 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 480 480 0 1 {name=l76 lab=vss}
C {pfet.sym} 660 360 0 0 {name=N20 model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 640 360 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 680 330 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 680 390 0 1 {name=l79 lab=ga_pu}
C {devices/lab_pin.sym} 680 360 0 1 {name=l80 lab=vdd}
C {pfet.sym} 860 360 0 0 {name=N21 model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 840 360 0 0 {name=l81 lab=xn}
C {devices/lab_pin.sym} 880 330 0 1 {name=l82 lab=ga_pu}
C {devices/lab_pin.sym} 880 390 0 1 {name=l83 lab=ga}
C {devices/lab_pin.sym} 880 360 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1060 360 0 0 {name=N22 model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 1040 360 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l86 lab=ga_pu}
C {devices/lab_pin.sym} 1080 390 0 1 {name=l87 lab=ga}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l88 lab=vdd}
T {driver} 0 630 0 0 0.3 0.3 {}
T {as in pctl} 0 660 0 0 0.2 0.2 {}
C {pfet.sym} 60 760 0 0 {name=N23 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 40 760 0 0 {name=l89 lab=ga}
C {devices/lab_pin.sym} 80 730 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 80 790 0 1 {name=l91 lab=gab}
C {devices/lab_pin.sym} 80 760 0 1 {name=l92 lab=vdd}
C {nfet.sym} 260 880 0 0 {name=N24 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 880 0 0 {name=l93 lab=ga}
C {devices/lab_pin.sym} 280 850 0 1 {name=l94 lab=gab}
C {devices/lab_pin.sym} 280 910 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 280 880 0 1 {name=l96 lab=vss}
C {pfet.sym} 460 760 0 0 {name=N25 model=pmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 440 760 0 0 {name=l97 lab=gab}
C {devices/lab_pin.sym} 480 730 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 480 790 0 1 {name=l99 lab=r}
C {devices/lab_pin.sym} 480 760 0 1 {name=l100 lab=vdd}
C {nfet.sym} 660 880 0 0 {name=N26 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 640 880 0 0 {name=l101 lab=gab}
C {devices/lab_pin.sym} 680 850 0 1 {name=l102 lab=r}
C {devices/lab_pin.sym} 680 910 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 680 880 0 1 {name=l104 lab=vss}
T {local net loads} 0 1030 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1200 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l105 lab=ga}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l106 lab=vss}
C {devices/capa.sym} 140 1200 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 140 1170 0 1 {name=l107 lab=ga_pd}
C {devices/lab_pin.sym} 140 1230 0 1 {name=l108 lab=vss}
C {devices/capa.sym} 280 1200 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l109 lab=ga_pu}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 420 1200 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l111 lab=gab}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 560 1200 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 1170 0 1 {name=l113 lab=xn}
C {devices/lab_pin.sym} 560 1230 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 700 1200 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l115 lab=xn_d01}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 840 1200 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l117 lab=xn_d02}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 980 1200 0 0 {name=C8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l119 lab=xn_d11}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 1120 1200 0 0 {name=C9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l121 lab=xn_d12}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 1260 1200 0 0 {name=C10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l123 lab=xn_u0}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=C11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l125 lab=xn_u1}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l126 lab=vss}
