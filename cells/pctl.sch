v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* pctl.sch    ring pulse from a toggle and its replica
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
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=free}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=r}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {toggle against replica} 0 -170 0 0 0.3 0.3 {}
T {1 fin a half: two halves with the inputs swapped,
so t and td see the same stack positions
xn low while the replica lags its toggle} 0 -140 0 0 0.2 0.2 {}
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
T {arm after hold} 0 230 0 0 0.3 0.3 {}
T {1 fin: set by hold, cleared while xn is low,
so the pulse stays high until the first replica edge} 0 260 0 0 0.2 0.2 {}
C {nfet.sym} 60 480 0 0 {name=N17 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 480 0 0 {name=l65 lab=hold}
C {devices/lab_pin.sym} 80 450 0 1 {name=l66 lab=hlb}
C {devices/lab_pin.sym} 80 510 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 80 480 0 1 {name=l68 lab=vss}
C {nfet.sym} 260 480 0 0 {name=N18 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l69 lab=hlq}
C {devices/lab_pin.sym} 280 450 0 1 {name=l70 lab=hlb}
C {devices/lab_pin.sym} 280 510 0 1 {name=l71 lab=hlb_pd}
C {devices/lab_pin.sym} 280 480 0 1 {name=l72 lab=vss}
C {nfet.sym} 460 480 0 0 {name=N19 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 480 0 0 {name=l73 lab=xn}
C {devices/lab_pin.sym} 480 450 0 1 {name=l74 lab=hlb_pd}
C {devices/lab_pin.sym} 480 510 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 480 480 0 1 {name=l76 lab=vss}
C {pfet.sym} 660 360 0 0 {name=N20 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 640 360 0 0 {name=l77 lab=hold}
C {devices/lab_pin.sym} 680 330 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 680 390 0 1 {name=l79 lab=hlb_pu}
C {devices/lab_pin.sym} 680 360 0 1 {name=l80 lab=vdd}
C {pfet.sym} 860 360 0 0 {name=N21 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 840 360 0 0 {name=l81 lab=hlq}
C {devices/lab_pin.sym} 880 330 0 1 {name=l82 lab=hlb_pu}
C {devices/lab_pin.sym} 880 390 0 1 {name=l83 lab=hlb}
C {devices/lab_pin.sym} 880 360 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1060 360 0 0 {name=N22 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1040 360 0 0 {name=l85 lab=xn}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l86 lab=hlb_pu}
C {devices/lab_pin.sym} 1080 390 0 1 {name=l87 lab=hlb}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l88 lab=vdd}
C {pfet.sym} 1260 360 0 0 {name=N23 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1240 360 0 0 {name=l89 lab=hlb}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l91 lab=hlq}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l92 lab=vdd}
C {nfet.sym} 1460 480 0 0 {name=N24 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l93 lab=hlb}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l94 lab=hlq}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l96 lab=vss}
T {pulse} 0 630 0 0 0.3 0.3 {}
T {aoi p 4 fins for its series pair, n 2 fins
free forces the pulse low} 0 660 0 0 0.2 0.2 {}
C {nfet.sym} 60 880 0 0 {name=N25 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 40 880 0 0 {name=l97 lab=free}
C {devices/lab_pin.sym} 80 850 0 1 {name=l98 lab=ga}
C {devices/lab_pin.sym} 80 910 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 80 880 0 1 {name=l100 lab=vss}
C {nfet.sym} 260 880 0 0 {name=N26 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 880 0 0 {name=l101 lab=xn}
C {devices/lab_pin.sym} 280 850 0 1 {name=l102 lab=ga}
C {devices/lab_pin.sym} 280 910 0 1 {name=l103 lab=ga_pd}
C {devices/lab_pin.sym} 280 880 0 1 {name=l104 lab=vss}
C {nfet.sym} 460 880 0 0 {name=N27 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 880 0 0 {name=l105 lab=hlb}
C {devices/lab_pin.sym} 480 850 0 1 {name=l106 lab=ga_pd}
C {devices/lab_pin.sym} 480 910 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 480 880 0 1 {name=l108 lab=vss}
C {pfet.sym} 660 760 0 0 {name=N28 model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 640 760 0 0 {name=l109 lab=free}
C {devices/lab_pin.sym} 680 730 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 680 790 0 1 {name=l111 lab=ga_pu}
C {devices/lab_pin.sym} 680 760 0 1 {name=l112 lab=vdd}
C {pfet.sym} 860 760 0 0 {name=N29 model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 840 760 0 0 {name=l113 lab=xn}
C {devices/lab_pin.sym} 880 730 0 1 {name=l114 lab=ga_pu}
C {devices/lab_pin.sym} 880 790 0 1 {name=l115 lab=ga}
C {devices/lab_pin.sym} 880 760 0 1 {name=l116 lab=vdd}
C {pfet.sym} 1060 760 0 0 {name=N30 model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l117 lab=hlb}
C {devices/lab_pin.sym} 1080 730 0 1 {name=l118 lab=ga_pu}
C {devices/lab_pin.sym} 1080 790 0 1 {name=l119 lab=ga}
C {devices/lab_pin.sym} 1080 760 0 1 {name=l120 lab=vdd}
T {driver} 0 1030 0 0 0.3 0.3 {}
T {3/2 then 8/6 fins: the reset driver's 22-fin input} 0 1060 0 0 0.2 0.2 {}
C {pfet.sym} 60 1160 0 0 {name=N31 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 40 1160 0 0 {name=l121 lab=ga}
C {devices/lab_pin.sym} 80 1130 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 80 1190 0 1 {name=l123 lab=gab}
C {devices/lab_pin.sym} 80 1160 0 1 {name=l124 lab=vdd}
C {nfet.sym} 260 1280 0 0 {name=N32 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l125 lab=ga}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l126 lab=gab}
C {devices/lab_pin.sym} 280 1310 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 280 1280 0 1 {name=l128 lab=vss}
C {pfet.sym} 460 1160 0 0 {name=N33 model=pmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 440 1160 0 0 {name=l129 lab=gab}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 480 1190 0 1 {name=l131 lab=r}
C {devices/lab_pin.sym} 480 1160 0 1 {name=l132 lab=vdd}
C {nfet.sym} 660 1280 0 0 {name=N34 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 640 1280 0 0 {name=l133 lab=gab}
C {devices/lab_pin.sym} 680 1250 0 1 {name=l134 lab=r}
C {devices/lab_pin.sym} 680 1310 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 680 1280 0 1 {name=l136 lab=vss}
T {local net loads} 0 1430 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1600 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l137 lab=ga}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l138 lab=vss}
C {devices/capa.sym} 140 1600 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 140 1570 0 1 {name=l139 lab=ga_pd}
C {devices/lab_pin.sym} 140 1630 0 1 {name=l140 lab=vss}
C {devices/capa.sym} 280 1600 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l141 lab=ga_pu}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l142 lab=vss}
C {devices/capa.sym} 420 1600 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l143 lab=gab}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l144 lab=vss}
C {devices/capa.sym} 560 1600 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 1570 0 1 {name=l145 lab=hlb}
C {devices/lab_pin.sym} 560 1630 0 1 {name=l146 lab=vss}
C {devices/capa.sym} 700 1600 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l147 lab=hlb_pd}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l148 lab=vss}
C {devices/capa.sym} 840 1600 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l149 lab=hlb_pu}
C {devices/lab_pin.sym} 840 1630 0 1 {name=l150 lab=vss}
C {devices/capa.sym} 980 1600 0 0 {name=C8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l151 lab=hlq}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l152 lab=vss}
C {devices/capa.sym} 1120 1600 0 0 {name=C9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l153 lab=xn}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l154 lab=vss}
C {devices/capa.sym} 1260 1600 0 0 {name=C10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l155 lab=xn_d01}
C {devices/lab_pin.sym} 1260 1630 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 1400 1600 0 0 {name=C11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l157 lab=xn_d02}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l158 lab=vss}
C {devices/capa.sym} 1540 1600 0 0 {name=C12 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1540 1570 0 1 {name=l159 lab=xn_d11}
C {devices/lab_pin.sym} 1540 1630 0 1 {name=l160 lab=vss}
C {devices/capa.sym} 1680 1600 0 0 {name=C13 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1680 1570 0 1 {name=l161 lab=xn_d12}
C {devices/lab_pin.sym} 1680 1630 0 1 {name=l162 lab=vss}
C {devices/capa.sym} 1820 1600 0 0 {name=C14 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l163 lab=xn_u0}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 1960 1600 0 0 {name=C15 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1960 1570 0 1 {name=l165 lab=xn_u1}
C {devices/lab_pin.sym} 1960 1630 0 1 {name=l166 lab=vss}
