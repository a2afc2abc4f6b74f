v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* pol.sch    polarity latch with static hold level
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=rst}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=hold}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=set}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=src}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=p}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=pb}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
T {Latch} 0 -360 0 0 0.3 0.3 {}
C {pfet.sym} 0 -270 0 0 {name=NIPA model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l2 lab=ip}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l3 lab=src}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 lab=vdd}
T {3 fins: x follows src within about one stage delay} 90 -280 0 0 0.18 0.18 {}
C {pfet.sym} 0 -170 0 0 {name=NIPE model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l5 lab=ip}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l6 lab=x}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l8 lab=vdd}
C {nfet.sym} 0 -30 0 0 {name=NINE model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=in}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 lab=vss}
C {nfet.sym} 0 70 0 0 {name=NINA model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 20 40 0 1 {name=l13 lab=in}
C {devices/lab_pin.sym} 20 100 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 70 0 0 {name=l15 lab=src}
C {devices/lab_pin.sym} 20 70 0 1 {name=l16 lab=vss}
C {pfet.sym} 400 -270 0 0 {name=NFPA model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l18 lab=fp}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l19 lab=p}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l20 lab=vdd}
T {1 fin: feedback} 490 -280 0 0 0.18 0.18 {}
C {pfet.sym} 400 -170 0 0 {name=NFPE model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l21 lab=fp}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l22 lab=x}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l23 lab=fbenb}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l24 lab=vdd}
C {nfet.sym} 400 -30 0 0 {name=NFNE model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 420 0 0 1 {name=l26 lab=fn}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l27 lab=fben}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l28 lab=vss}
C {nfet.sym} 400 70 0 0 {name=NFNA model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 420 40 0 1 {name=l29 lab=fn}
C {devices/lab_pin.sym} 420 100 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 380 70 0 0 {name=l31 lab=p}
C {devices/lab_pin.sym} 420 70 0 1 {name=l32 lab=vss}
C {pfet.sym} 800 -270 0 0 {name=NSPA model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l34 lab=sp}
C {devices/lab_pin.sym} 780 -270 0 0 {name=l35 lab=set}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l36 lab=vdd}
C {pfet.sym} 800 -170 0 0 {name=NSPE model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l37 lab=sp}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l38 lab=x}
C {devices/lab_pin.sym} 780 -170 0 0 {name=l39 lab=holdb}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l40 lab=vdd}
C {nfet.sym} 800 -30 0 0 {name=NSNE model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l41 lab=x}
C {devices/lab_pin.sym} 820 0 0 1 {name=l42 lab=sn}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l43 lab=hold}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l44 lab=vss}
C {nfet.sym} 800 70 0 0 {name=NSNA model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 820 40 0 1 {name=l45 lab=sn}
C {devices/lab_pin.sym} 820 100 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 780 70 0 0 {name=l47 lab=set}
C {devices/lab_pin.sym} 820 70 0 1 {name=l48 lab=vss}
T {Outputs} 1200 -360 0 0 0.3 0.3 {}
C {pfet.sym} 1200 -170 0 0 {name=NOP model=pmos_lvt nfin=16 m=1}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l50 lab=p}
C {devices/lab_pin.sym} 1180 -170 0 0 {name=l51 lab=x}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l52 lab=vdd}
T {16 fins: P drives three 24-fin preset pairs} 1290 -180 0 0 0.18 0.18 {}
C {nfet.sym} 1200 -30 0 0 {name=NON model=nmos_lvt nfin=16 m=1}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l53 lab=p}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l55 lab=x}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l56 lab=vss}
C {pfet.sym} 1500 -170 0 0 {name=NOBP model=pmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l58 lab=pb}
C {devices/lab_pin.sym} 1480 -170 0 0 {name=l59 lab=p}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l60 lab=vdd}
C {nfet.sym} 1500 -30 0 0 {name=NOBN model=nmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l61 lab=pb}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l63 lab=p}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l64 lab=vss}
T {Enables} 0 340 0 0 0.3 0.3 {}
C {pfet.sym} 0 500 0 0 {name=NEP1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l66 lab=e1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l67 lab=rst}
C {devices/lab_pin.sym} 20 500 0 1 {name=l68 lab=vdd}
C {pfet.sym} 0 600 0 0 {name=NEP2 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l69 lab=e1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l70 lab=en}
C {devices/lab_pin.sym} -20 600 0 0 {name=l71 lab=hold}
C {devices/lab_pin.sym} 20 600 0 1 {name=l72 lab=vdd}
T {en = NOR(rst, hold)} 90 590 0 0 0.18 0.18 {}
T {2-fin NEN1 and 4-fin NEBP: both input halves shut within a few ps on rsti's slow rise} 90 790 0 0 0.18 0.18 {}
C {nfet.sym} 0 740 0 0 {name=NEN1 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 20 710 0 1 {name=l73 lab=en}
C {devices/lab_pin.sym} 20 770 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} -20 740 0 0 {name=l75 lab=rst}
C {devices/lab_pin.sym} 20 740 0 1 {name=l76 lab=vss}
C {nfet.sym} 250 740 0 0 {name=NEN2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 270 710 0 1 {name=l77 lab=en}
C {devices/lab_pin.sym} 270 770 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 230 740 0 0 {name=l79 lab=hold}
C {devices/lab_pin.sym} 270 740 0 1 {name=l80 lab=vss}
C {pfet.sym} 550 550 0 0 {name=NEBP model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 570 520 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 570 580 0 1 {name=l82 lab=enb}
C {devices/lab_pin.sym} 530 550 0 0 {name=l83 lab=en}
C {devices/lab_pin.sym} 570 550 0 1 {name=l84 lab=vdd}
C {nfet.sym} 550 690 0 0 {name=NEBN model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 570 660 0 1 {name=l85 lab=enb}
C {devices/lab_pin.sym} 570 720 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 530 690 0 0 {name=l87 lab=en}
C {devices/lab_pin.sym} 570 690 0 1 {name=l88 lab=vss}
C {pfet.sym} 850 500 0 0 {name=NFP1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 870 470 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 870 530 0 1 {name=l90 lab=f1}
C {devices/lab_pin.sym} 830 500 0 0 {name=l91 lab=en}
C {devices/lab_pin.sym} 870 500 0 1 {name=l92 lab=vdd}
C {pfet.sym} 850 600 0 0 {name=NFP2 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 870 570 0 1 {name=l93 lab=f1}
C {devices/lab_pin.sym} 870 630 0 1 {name=l94 lab=fben}
C {devices/lab_pin.sym} 830 600 0 0 {name=l95 lab=hold}
C {devices/lab_pin.sym} 870 600 0 1 {name=l96 lab=vdd}
T {fben = NOR(en, hold)} 940 590 0 0 0.18 0.18 {}
C {nfet.sym} 850 740 0 0 {name=NFN1 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 870 710 0 1 {name=l97 lab=fben}
C {devices/lab_pin.sym} 870 770 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 830 740 0 0 {name=l99 lab=en}
C {devices/lab_pin.sym} 870 740 0 1 {name=l100 lab=vss}
C {nfet.sym} 1100 740 0 0 {name=NFN2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1120 710 0 1 {name=l101 lab=fben}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1080 740 0 0 {name=l103 lab=hold}
C {devices/lab_pin.sym} 1120 740 0 1 {name=l104 lab=vss}
C {pfet.sym} 1400 550 0 0 {name=NFBP model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l106 lab=fbenb}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l107 lab=fben}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l108 lab=vdd}
C {nfet.sym} 1400 690 0 0 {name=NFBN model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l109 lab=fbenb}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1380 690 0 0 {name=l111 lab=fben}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l112 lab=vss}
C {pfet.sym} 1700 550 0 0 {name=NHBP model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1720 580 0 1 {name=l114 lab=holdb}
C {devices/lab_pin.sym} 1680 550 0 0 {name=l115 lab=hold}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l116 lab=vdd}
C {nfet.sym} 1700 690 0 0 {name=NHBN model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1720 660 0 1 {name=l117 lab=holdb}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l119 lab=hold}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l120 lab=vss}
T {Ports} -260 -60 0 0 0.3 0.3 {}
T {Wire load on local nets} -20 920 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1000 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l121 lab=e1}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 80 1000 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 80 970 0 1 {name=l123 lab=en}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 160 1000 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 160 970 0 1 {name=l125 lab=enb}
C {devices/lab_pin.sym} 160 1030 0 1 {name=l126 lab=vss}
C {devices/capa.sym} 240 1000 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 240 970 0 1 {name=l127 lab=f1}
C {devices/lab_pin.sym} 240 1030 0 1 {name=l128 lab=vss}
C {devices/capa.sym} 320 1000 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 320 970 0 1 {name=l129 lab=fben}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l130 lab=vss}
C {devices/capa.sym} 400 1000 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 400 970 0 1 {name=l131 lab=fbenb}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l132 lab=vss}
C {devices/capa.sym} 480 1000 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 970 0 1 {name=l133 lab=fn}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l134 lab=vss}
C {devices/capa.sym} 560 1000 0 0 {name=C8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 970 0 1 {name=l135 lab=fp}
C {devices/lab_pin.sym} 560 1030 0 1 {name=l136 lab=vss}
C {devices/capa.sym} 640 1000 0 0 {name=C9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 640 970 0 1 {name=l137 lab=holdb}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l138 lab=vss}
C {devices/capa.sym} 720 1000 0 0 {name=C10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 720 970 0 1 {name=l139 lab=in}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l140 lab=vss}
C {devices/capa.sym} 800 1000 0 0 {name=C11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 800 970 0 1 {name=l141 lab=ip}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l142 lab=vss}
C {devices/capa.sym} 880 1000 0 0 {name=C12 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 880 970 0 1 {name=l143 lab=sn}
C {devices/lab_pin.sym} 880 1030 0 1 {name=l144 lab=vss}
C {devices/capa.sym} 960 1000 0 0 {name=C13 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 960 970 0 1 {name=l145 lab=sp}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l146 lab=vss}
C {devices/capa.sym} 1040 1000 0 0 {name=C14 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l147 lab=x}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l148 lab=vss}
