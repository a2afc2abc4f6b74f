v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* tog.sch    toggle flop on rising ck with clear
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=clr}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=clrb}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=q}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {clock phases} 0 -170 0 0 0.3 0.3 {}
T {2 fins: four pass gates and two keepers} 0 -140 0 0 0.2 0.2 {}
C {pfet.sym} 60 -40 0 0 {name=N1 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l4 lab=vdd}
C {nfet.sym} 260 80 0 0 {name=N2 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 80 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 280 50 0 1 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 280 110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 80 0 1 {name=l8 lab=vss}
C {pfet.sym} 460 -40 0 0 {name=N3 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l11 lab=cki}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l12 lab=vdd}
C {nfet.sym} 660 80 0 0 {name=N4 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 640 80 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 680 50 0 1 {name=l14 lab=cki}
C {devices/lab_pin.sym} 680 110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 680 80 0 1 {name=l16 lab=vss}
T {master} 0 230 0 0 0.3 0.3 {}
T {open while ck is low
nand p 1 fin, n 2 fins for its series pair
clear sets mx, so a clear released while ck is high does not toggle} 0 260 0 0 0.2 0.2 {}
C {pfet.sym} 60 360 0 0 {name=N5 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 360 0 0 {name=l17 lab=cki}
C {devices/lab_pin.sym} 80 330 0 1 {name=l18 lab=qb}
C {devices/lab_pin.sym} 80 390 0 1 {name=l19 lab=m}
C {devices/lab_pin.sym} 80 360 0 1 {name=l20 lab=vdd}
C {nfet.sym} 260 480 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l21 lab=ckb}
C {devices/lab_pin.sym} 280 450 0 1 {name=l22 lab=m}
C {devices/lab_pin.sym} 280 510 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 280 480 0 1 {name=l24 lab=vss}
C {pfet.sym} 460 360 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 360 0 0 {name=l25 lab=m}
C {devices/lab_pin.sym} 480 330 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 480 390 0 1 {name=l27 lab=mx}
C {devices/lab_pin.sym} 480 360 0 1 {name=l28 lab=vdd}
C {pfet.sym} 660 360 0 0 {name=N8 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 360 0 0 {name=l29 lab=clrb}
C {devices/lab_pin.sym} 680 330 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 680 390 0 1 {name=l31 lab=mx}
C {devices/lab_pin.sym} 680 360 0 1 {name=l32 lab=vdd}
C {nfet.sym} 860 480 0 0 {name=N9 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 840 480 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} 880 450 0 1 {name=l34 lab=mx}
C {devices/lab_pin.sym} 880 510 0 1 {name=l35 lab=mx_pd}
C {devices/lab_pin.sym} 880 480 0 1 {name=l36 lab=vss}
C {nfet.sym} 1060 480 0 0 {name=N10 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l37 lab=clrb}
C {devices/lab_pin.sym} 1080 450 0 1 {name=l38 lab=mx_pd}
C {devices/lab_pin.sym} 1080 510 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l40 lab=vss}
C {pfet.sym} 1260 360 0 0 {name=N11 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1240 360 0 0 {name=l41 lab=mx}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l43 lab=m_kpu}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1460 360 0 0 {name=N12 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l45 lab=ckb}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l46 lab=m_kpu}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l47 lab=m}
C {devices/lab_pin.sym} 1480 360 0 1 {name=l48 lab=vdd}
C {nfet.sym} 1660 480 0 0 {name=N13 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1640 480 0 0 {name=l49 lab=cki}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l50 lab=m}
C {devices/lab_pin.sym} 1680 510 0 1 {name=l51 lab=m_kpd}
C {devices/lab_pin.sym} 1680 480 0 1 {name=l52 lab=vss}
C {nfet.sym} 1860 480 0 0 {name=N14 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1840 480 0 0 {name=l53 lab=mx}
C {devices/lab_pin.sym} 1880 450 0 1 {name=l54 lab=m_kpd}
C {devices/lab_pin.sym} 1880 510 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1880 480 0 1 {name=l56 lab=vss}
T {slave} 0 630 0 0 0.3 0.3 {}
T {open while ck is high
nor p 2 fins for its series pair, clear holds qi low} 0 660 0 0 0.2 0.2 {}
C {pfet.sym} 60 760 0 0 {name=N15 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 760 0 0 {name=l57 lab=ckb}
C {devices/lab_pin.sym} 80 730 0 1 {name=l58 lab=mx}
C {devices/lab_pin.sym} 80 790 0 1 {name=l59 lab=s}
C {devices/lab_pin.sym} 80 760 0 1 {name=l60 lab=vdd}
C {nfet.sym} 260 880 0 0 {name=N16 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 880 0 0 {name=l61 lab=cki}
C {devices/lab_pin.sym} 280 850 0 1 {name=l62 lab=s}
C {devices/lab_pin.sym} 280 910 0 1 {name=l63 lab=mx}
C {devices/lab_pin.sym} 280 880 0 1 {name=l64 lab=vss}
C {pfet.sym} 460 760 0 0 {name=N17 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 760 0 0 {name=l65 lab=clr}
C {devices/lab_pin.sym} 480 730 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 480 790 0 1 {name=l67 lab=qi_pu}
C {devices/lab_pin.sym} 480 760 0 1 {name=l68 lab=vdd}
C {pfet.sym} 660 760 0 0 {name=N18 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 640 760 0 0 {name=l69 lab=s}
C {devices/lab_pin.sym} 680 730 0 1 {name=l70 lab=qi_pu}
C {devices/lab_pin.sym} 680 790 0 1 {name=l71 lab=qi}
C {devices/lab_pin.sym} 680 760 0 1 {name=l72 lab=vdd}
C {nfet.sym} 860 880 0 0 {name=N19 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 880 0 0 {name=l73 lab=s}
C {devices/lab_pin.sym} 880 850 0 1 {name=l74 lab=qi}
C {devices/lab_pin.sym} 880 910 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 880 880 0 1 {name=l76 lab=vss}
C {nfet.sym} 1060 880 0 0 {name=N20 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 880 0 0 {name=l77 lab=clr}
C {devices/lab_pin.sym} 1080 850 0 1 {name=l78 lab=qi}
C {devices/lab_pin.sym} 1080 910 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1080 880 0 1 {name=l80 lab=vss}
C {pfet.sym} 1260 760 0 0 {name=N21 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1240 760 0 0 {name=l81 lab=qi}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1280 790 0 1 {name=l83 lab=s_kpu}
C {devices/lab_pin.sym} 1280 760 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1460 760 0 0 {name=N22 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1440 760 0 0 {name=l85 lab=cki}
C {devices/lab_pin.sym} 1480 730 0 1 {name=l86 lab=s_kpu}
C {devices/lab_pin.sym} 1480 790 0 1 {name=l87 lab=s}
C {devices/lab_pin.sym} 1480 760 0 1 {name=l88 lab=vdd}
C {nfet.sym} 1660 880 0 0 {name=N23 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1640 880 0 0 {name=l89 lab=ckb}
C {devices/lab_pin.sym} 1680 850 0 1 {name=l90 lab=s}
C {devices/lab_pin.sym} 1680 910 0 1 {name=l91 lab=s_kpd}
C {devices/lab_pin.sym} 1680 880 0 1 {name=l92 lab=vss}
C {nfet.sym} 1860 880 0 0 {name=N24 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1840 880 0 0 {name=l93 lab=qi}
C {devices/lab_pin.sym} 1880 850 0 1 {name=l94 lab=s_kpd}
C {devices/lab_pin.sym} 1880 910 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1880 880 0 1 {name=l96 lab=vss}
T {outputs} 0 1030 0 0 0.3 0.3 {}
T {4 then 6 fins: s2d of hdel or of a ddel chain and a 2 fF route
at 2 fins the route left a single 1 11 ps narrow at dd at ss} 0 1060 0 0 0.2 0.2 {}
C {pfet.sym} 60 1160 0 0 {name=N25 model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 40 1160 0 0 {name=l97 lab=qi}
C {devices/lab_pin.sym} 80 1130 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 80 1190 0 1 {name=l99 lab=qb}
C {devices/lab_pin.sym} 80 1160 0 1 {name=l100 lab=vdd}
C {nfet.sym} 260 1280 0 0 {name=N26 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l101 lab=qi}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l102 lab=qb}
C {devices/lab_pin.sym} 280 1310 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 1280 0 1 {name=l104 lab=vss}
C {pfet.sym} 460 1160 0 0 {name=N27 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 440 1160 0 0 {name=l105 lab=qb}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 480 1190 0 1 {name=l107 lab=q}
C {devices/lab_pin.sym} 480 1160 0 1 {name=l108 lab=vdd}
C {nfet.sym} 660 1280 0 0 {name=N28 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 640 1280 0 0 {name=l109 lab=qb}
C {devices/lab_pin.sym} 680 1250 0 1 {name=l110 lab=q}
C {devices/lab_pin.sym} 680 1310 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 680 1280 0 1 {name=l112 lab=vss}
T {local net loads} 0 1430 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1600 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l113 lab=ckb}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 140 1600 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 140 1570 0 1 {name=l115 lab=cki}
C {devices/lab_pin.sym} 140 1630 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 280 1600 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l117 lab=m}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 420 1600 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l119 lab=m_kpd}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 560 1600 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 1570 0 1 {name=l121 lab=m_kpu}
C {devices/lab_pin.sym} 560 1630 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 700 1600 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l123 lab=mx}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 840 1600 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l125 lab=mx_pd}
C {devices/lab_pin.sym} 840 1630 0 1 {name=l126 lab=vss}
C {devices/capa.sym} 980 1600 0 0 {name=C8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l127 lab=qi}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l128 lab=vss}
C {devices/capa.sym} 1120 1600 0 0 {name=C9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l129 lab=qi_pu}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l130 lab=vss}
C {devices/capa.sym} 1260 1600 0 0 {name=C10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l131 lab=s}
C {devices/lab_pin.sym} 1260 1630 0 1 {name=l132 lab=vss}
C {devices/capa.sym} 1400 1600 0 0 {name=C11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l133 lab=s_kpd}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l134 lab=vss}
C {devices/capa.sym} 1540 1600 0 0 {name=C12 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1540 1570 0 1 {name=l135 lab=s_kpu}
C {devices/lab_pin.sym} 1540 1630 0 1 {name=l136 lab=vss}
