v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* hctl.sch     hold flop and clock gate release
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=cka}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=holdi}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=gate}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {holdi samples hold on falling ck and clears while hold is low.} 0 -400 0 0 0.3 0.3 {}
T {gate follows holdi high and falls after the first rising cka edge once holdi is low.} 0 -360 0 0 0.3 0.3 {}
T {ck buffer} 0 -170 0 0 0.3 0.3 {}
T {1 fin: local clock phases} 0 -140 0 0 0.2 0.2 {}
C {pfet.sym} 60 -40 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l4 lab=vdd}
C {nfet.sym} 60 80 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 80 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 80 50 0 1 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 80 110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 80 80 0 1 {name=l8 lab=vss}
C {pfet.sym} 260 -40 0 0 {name=N3 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l11 lab=ckd}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l12 lab=vdd}
C {nfet.sym} 260 80 0 0 {name=N4 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 80 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 280 50 0 1 {name=l14 lab=ckd}
C {devices/lab_pin.sym} 280 110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 280 80 0 1 {name=l16 lab=vss}
T {hold master} 1100 -170 0 0 0.3 0.3 {}
T {open while ck is high, nand clears it} 1100 -140 0 0 0.2 0.2 {}
C {pfet.sym} 1160 -40 0 0 {name=N5 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l17 lab=ckb}
C {devices/lab_pin.sym} 1180 -70 0 1 {name=l18 lab=hold}
C {devices/lab_pin.sym} 1180 -10 0 1 {name=l19 lab=holdm}
C {devices/lab_pin.sym} 1180 -40 0 1 {name=l20 lab=vdd}
C {nfet.sym} 1160 80 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1140 80 0 0 {name=l21 lab=ckd}
C {devices/lab_pin.sym} 1180 50 0 1 {name=l22 lab=holdm}
C {devices/lab_pin.sym} 1180 110 0 1 {name=l23 lab=hold}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l24 lab=vss}
C {pfet.sym} 1360 -40 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 -40 0 0 {name=l25 lab=holdm}
C {devices/lab_pin.sym} 1380 -70 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1380 -10 0 1 {name=l27 lab=holdmb}
C {devices/lab_pin.sym} 1380 -40 0 1 {name=l28 lab=vdd}
C {pfet.sym} 1560 -40 0 0 {name=N8 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l29 lab=hold}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l31 lab=holdmb}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l32 lab=vdd}
C {nfet.sym} 1360 80 0 0 {name=N9 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 80 0 0 {name=l33 lab=holdm}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l34 lab=holdmb}
C {devices/lab_pin.sym} 1380 110 0 1 {name=l35 lab=holdmb_stack}
C {devices/lab_pin.sym} 1380 80 0 1 {name=l36 lab=vss}
C {nfet.sym} 1560 80 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l37 lab=hold}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l38 lab=holdmb_stack}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l40 lab=vss}
C {pfet.sym} 1760 -40 0 0 {name=N11 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1740 -40 0 0 {name=l41 lab=holdmb}
C {devices/lab_pin.sym} 1780 -70 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1780 -10 0 1 {name=l43 lab=holdm_ckb_pstack}
C {devices/lab_pin.sym} 1780 -40 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1960 -40 0 0 {name=N12 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1940 -40 0 0 {name=l45 lab=ckd}
C {devices/lab_pin.sym} 1980 -70 0 1 {name=l46 lab=holdm_ckb_pstack}
C {devices/lab_pin.sym} 1980 -10 0 1 {name=l47 lab=holdm}
C {devices/lab_pin.sym} 1980 -40 0 1 {name=l48 lab=vdd}
C {nfet.sym} 1760 80 0 0 {name=N13 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1740 80 0 0 {name=l49 lab=ckb}
C {devices/lab_pin.sym} 1780 50 0 1 {name=l50 lab=holdm}
C {devices/lab_pin.sym} 1780 110 0 1 {name=l51 lab=holdm_ckb_nstack}
C {devices/lab_pin.sym} 1780 80 0 1 {name=l52 lab=vss}
C {nfet.sym} 1960 80 0 0 {name=N14 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1940 80 0 0 {name=l53 lab=holdmb}
C {devices/lab_pin.sym} 1980 50 0 1 {name=l54 lab=holdm_ckb_nstack}
C {devices/lab_pin.sym} 1980 110 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1980 80 0 1 {name=l56 lab=vss}
T {hold slave} 2200 -170 0 0 0.3 0.3 {}
T {pass gate takes ck itself to save a stage} 2200 -140 0 0 0.2 0.2 {}
C {pfet.sym} 2260 -40 0 0 {name=N15 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2240 -40 0 0 {name=l57 lab=ck}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l58 lab=holdmb}
C {devices/lab_pin.sym} 2280 -10 0 1 {name=l59 lab=holds}
C {devices/lab_pin.sym} 2280 -40 0 1 {name=l60 lab=vdd}
C {nfet.sym} 2260 80 0 0 {name=N16 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2240 80 0 0 {name=l61 lab=ckb}
C {devices/lab_pin.sym} 2280 50 0 1 {name=l62 lab=holds}
C {devices/lab_pin.sym} 2280 110 0 1 {name=l63 lab=holdmb}
C {devices/lab_pin.sym} 2280 80 0 1 {name=l64 lab=vss}
C {pfet.sym} 2460 -40 0 0 {name=N17 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2440 -40 0 0 {name=l65 lab=hold}
C {devices/lab_pin.sym} 2480 -70 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2480 -10 0 1 {name=l67 lab=holdb}
C {devices/lab_pin.sym} 2480 -40 0 1 {name=l68 lab=vdd}
C {nfet.sym} 2460 80 0 0 {name=N18 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2440 80 0 0 {name=l69 lab=hold}
C {devices/lab_pin.sym} 2480 50 0 1 {name=l70 lab=holdb}
C {devices/lab_pin.sym} 2480 110 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2480 80 0 1 {name=l72 lab=vss}
C {pfet.sym} 2660 -40 0 0 {name=N19 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2640 -40 0 0 {name=l73 lab=holdb}
C {devices/lab_pin.sym} 2680 -70 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 2680 -10 0 1 {name=l75 lab=holdq_stack}
C {devices/lab_pin.sym} 2680 -40 0 1 {name=l76 lab=vdd}
C {pfet.sym} 2860 -40 0 0 {name=N20 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2840 -40 0 0 {name=l77 lab=holds}
C {devices/lab_pin.sym} 2880 -70 0 1 {name=l78 lab=holdq_stack}
C {devices/lab_pin.sym} 2880 -10 0 1 {name=l79 lab=holdq}
C {devices/lab_pin.sym} 2880 -40 0 1 {name=l80 lab=vdd}
C {nfet.sym} 2660 80 0 0 {name=N21 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2640 80 0 0 {name=l81 lab=holdb}
C {devices/lab_pin.sym} 2680 50 0 1 {name=l82 lab=holdq}
C {devices/lab_pin.sym} 2680 110 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2680 80 0 1 {name=l84 lab=vss}
C {nfet.sym} 2860 80 0 0 {name=N22 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2840 80 0 0 {name=l85 lab=holds}
C {devices/lab_pin.sym} 2880 50 0 1 {name=l86 lab=holdq}
C {devices/lab_pin.sym} 2880 110 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2880 80 0 1 {name=l88 lab=vss}
C {pfet.sym} 3060 -40 0 0 {name=N23 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3040 -40 0 0 {name=l89 lab=holdq}
C {devices/lab_pin.sym} 3080 -70 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 3080 -10 0 1 {name=l91 lab=holds_ckd_pstack}
C {devices/lab_pin.sym} 3080 -40 0 1 {name=l92 lab=vdd}
C {pfet.sym} 3260 -40 0 0 {name=N24 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3240 -40 0 0 {name=l93 lab=ckb}
C {devices/lab_pin.sym} 3280 -70 0 1 {name=l94 lab=holds_ckd_pstack}
C {devices/lab_pin.sym} 3280 -10 0 1 {name=l95 lab=holds}
C {devices/lab_pin.sym} 3280 -40 0 1 {name=l96 lab=vdd}
C {nfet.sym} 3060 80 0 0 {name=N25 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3040 80 0 0 {name=l97 lab=ckd}
C {devices/lab_pin.sym} 3080 50 0 1 {name=l98 lab=holds}
C {devices/lab_pin.sym} 3080 110 0 1 {name=l99 lab=holds_ckd_nstack}
C {devices/lab_pin.sym} 3080 80 0 1 {name=l100 lab=vss}
C {nfet.sym} 3260 80 0 0 {name=N26 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3240 80 0 0 {name=l101 lab=holdq}
C {devices/lab_pin.sym} 3280 50 0 1 {name=l102 lab=holds_ckd_nstack}
C {devices/lab_pin.sym} 3280 110 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3280 80 0 1 {name=l104 lab=vss}
T {holdi driver} 3300 -170 0 0 0.3 0.3 {}
T {2x3 fins: edge, two polarity latches, routes} 3300 -140 0 0 0.2 0.2 {}
C {pfet.sym} 3360 -40 0 0 {name=N27 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 3340 -40 0 0 {name=l105 lab=holdq}
C {devices/lab_pin.sym} 3380 -70 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 3380 -10 0 1 {name=l107 lab=holdib}
C {devices/lab_pin.sym} 3380 -40 0 1 {name=l108 lab=vdd}
C {nfet.sym} 3360 80 0 0 {name=N28 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 3340 80 0 0 {name=l109 lab=holdq}
C {devices/lab_pin.sym} 3380 50 0 1 {name=l110 lab=holdib}
C {devices/lab_pin.sym} 3380 110 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3380 80 0 1 {name=l112 lab=vss}
C {pfet.sym} 3560 -40 0 0 {name=N29 model=pmos_lvt nfin=3 m=2}
C {devices/lab_pin.sym} 3540 -40 0 0 {name=l113 lab=holdib}
C {devices/lab_pin.sym} 3580 -70 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 3580 -10 0 1 {name=l115 lab=holdi}
C {devices/lab_pin.sym} 3580 -40 0 1 {name=l116 lab=vdd}
C {nfet.sym} 3560 80 0 0 {name=N30 model=nmos_lvt nfin=3 m=2}
C {devices/lab_pin.sym} 3540 80 0 0 {name=l117 lab=holdib}
C {devices/lab_pin.sym} 3580 50 0 1 {name=l118 lab=holdi}
C {devices/lab_pin.sym} 3580 110 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3580 80 0 1 {name=l120 lab=vss}
T {cka buffer} 0 330 0 0 0.3 0.3 {}
T {1 fin: local clock phases} 0 360 0 0 0.2 0.2 {}
C {pfet.sym} 60 460 0 0 {name=N31 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 460 0 0 {name=l121 lab=cka}
C {devices/lab_pin.sym} 80 430 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 80 490 0 1 {name=l123 lab=ckab}
C {devices/lab_pin.sym} 80 460 0 1 {name=l124 lab=vdd}
C {nfet.sym} 60 580 0 0 {name=N32 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 580 0 0 {name=l125 lab=cka}
C {devices/lab_pin.sym} 80 550 0 1 {name=l126 lab=ckab}
C {devices/lab_pin.sym} 80 610 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 80 580 0 1 {name=l128 lab=vss}
C {pfet.sym} 260 460 0 0 {name=N33 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 460 0 0 {name=l129 lab=ckab}
C {devices/lab_pin.sym} 280 430 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 280 490 0 1 {name=l131 lab=ckad}
C {devices/lab_pin.sym} 280 460 0 1 {name=l132 lab=vdd}
C {nfet.sym} 260 580 0 0 {name=N34 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 580 0 0 {name=l133 lab=ckab}
C {devices/lab_pin.sym} 280 550 0 1 {name=l134 lab=ckad}
C {devices/lab_pin.sym} 280 610 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 280 580 0 1 {name=l136 lab=vss}
T {release master} 1100 330 0 0 0.3 0.3 {}
T {open while cka is low, nand sets it} 1100 360 0 0 0.2 0.2 {}
C {pfet.sym} 1160 460 0 0 {name=N35 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l137 lab=ckad}
C {devices/lab_pin.sym} 1180 430 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1180 490 0 1 {name=l139 lab=relm}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l140 lab=vdd}
C {nfet.sym} 1160 580 0 0 {name=N36 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l141 lab=ckab}
C {devices/lab_pin.sym} 1180 550 0 1 {name=l142 lab=relm}
C {devices/lab_pin.sym} 1180 610 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l144 lab=vss}
C {pfet.sym} 1360 460 0 0 {name=N37 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 460 0 0 {name=l145 lab=relm}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l147 lab=relmb}
C {devices/lab_pin.sym} 1380 460 0 1 {name=l148 lab=vdd}
C {pfet.sym} 1560 460 0 0 {name=N38 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1540 460 0 0 {name=l149 lab=holdib}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l151 lab=relmb}
C {devices/lab_pin.sym} 1580 460 0 1 {name=l152 lab=vdd}
C {nfet.sym} 1360 580 0 0 {name=N39 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1340 580 0 0 {name=l153 lab=relm}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l154 lab=relmb}
C {devices/lab_pin.sym} 1380 610 0 1 {name=l155 lab=relmb_stack}
C {devices/lab_pin.sym} 1380 580 0 1 {name=l156 lab=vss}
C {nfet.sym} 1560 580 0 0 {name=N40 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l157 lab=holdib}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l158 lab=relmb_stack}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1580 580 0 1 {name=l160 lab=vss}
C {pfet.sym} 1760 460 0 0 {name=N41 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1740 460 0 0 {name=l161 lab=relmb}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1780 490 0 1 {name=l163 lab=relm_ckad_pstack}
C {devices/lab_pin.sym} 1780 460 0 1 {name=l164 lab=vdd}
C {pfet.sym} 1960 460 0 0 {name=N42 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1940 460 0 0 {name=l165 lab=ckab}
C {devices/lab_pin.sym} 1980 430 0 1 {name=l166 lab=relm_ckad_pstack}
C {devices/lab_pin.sym} 1980 490 0 1 {name=l167 lab=relm}
C {devices/lab_pin.sym} 1980 460 0 1 {name=l168 lab=vdd}
C {nfet.sym} 1760 580 0 0 {name=N43 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l169 lab=ckad}
C {devices/lab_pin.sym} 1780 550 0 1 {name=l170 lab=relm}
C {devices/lab_pin.sym} 1780 610 0 1 {name=l171 lab=relm_ckad_nstack}
C {devices/lab_pin.sym} 1780 580 0 1 {name=l172 lab=vss}
C {nfet.sym} 1960 580 0 0 {name=N44 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1940 580 0 0 {name=l173 lab=relmb}
C {devices/lab_pin.sym} 1980 550 0 1 {name=l174 lab=relm_ckad_nstack}
C {devices/lab_pin.sym} 1980 610 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1980 580 0 1 {name=l176 lab=vss}
T {release slave} 2200 330 0 0 0.3 0.3 {}
T {pass gate takes cka itself to save a stage} 2200 360 0 0 0.2 0.2 {}
C {pfet.sym} 2260 460 0 0 {name=N45 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2240 460 0 0 {name=l177 lab=ckab}
C {devices/lab_pin.sym} 2280 430 0 1 {name=l178 lab=relmb}
C {devices/lab_pin.sym} 2280 490 0 1 {name=l179 lab=rels}
C {devices/lab_pin.sym} 2280 460 0 1 {name=l180 lab=vdd}
C {nfet.sym} 2260 580 0 0 {name=N46 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2240 580 0 0 {name=l181 lab=cka}
C {devices/lab_pin.sym} 2280 550 0 1 {name=l182 lab=rels}
C {devices/lab_pin.sym} 2280 610 0 1 {name=l183 lab=relmb}
C {devices/lab_pin.sym} 2280 580 0 1 {name=l184 lab=vss}
C {pfet.sym} 2460 460 0 0 {name=N47 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2440 460 0 0 {name=l185 lab=holdi}
C {devices/lab_pin.sym} 2480 430 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 2480 490 0 1 {name=l187 lab=relq_stack}
C {devices/lab_pin.sym} 2480 460 0 1 {name=l188 lab=vdd}
C {pfet.sym} 2660 460 0 0 {name=N48 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2640 460 0 0 {name=l189 lab=rels}
C {devices/lab_pin.sym} 2680 430 0 1 {name=l190 lab=relq_stack}
C {devices/lab_pin.sym} 2680 490 0 1 {name=l191 lab=relq}
C {devices/lab_pin.sym} 2680 460 0 1 {name=l192 lab=vdd}
C {nfet.sym} 2460 580 0 0 {name=N49 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2440 580 0 0 {name=l193 lab=holdi}
C {devices/lab_pin.sym} 2480 550 0 1 {name=l194 lab=relq}
C {devices/lab_pin.sym} 2480 610 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2480 580 0 1 {name=l196 lab=vss}
C {nfet.sym} 2660 580 0 0 {name=N50 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2640 580 0 0 {name=l197 lab=rels}
C {devices/lab_pin.sym} 2680 550 0 1 {name=l198 lab=relq}
C {devices/lab_pin.sym} 2680 610 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2680 580 0 1 {name=l200 lab=vss}
C {pfet.sym} 2860 460 0 0 {name=N51 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2840 460 0 0 {name=l201 lab=relq}
C {devices/lab_pin.sym} 2880 430 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 2880 490 0 1 {name=l203 lab=rels_ckab_pstack}
C {devices/lab_pin.sym} 2880 460 0 1 {name=l204 lab=vdd}
C {pfet.sym} 3060 460 0 0 {name=N52 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3040 460 0 0 {name=l205 lab=ckad}
C {devices/lab_pin.sym} 3080 430 0 1 {name=l206 lab=rels_ckab_pstack}
C {devices/lab_pin.sym} 3080 490 0 1 {name=l207 lab=rels}
C {devices/lab_pin.sym} 3080 460 0 1 {name=l208 lab=vdd}
C {nfet.sym} 2860 580 0 0 {name=N53 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2840 580 0 0 {name=l209 lab=ckab}
C {devices/lab_pin.sym} 2880 550 0 1 {name=l210 lab=rels}
C {devices/lab_pin.sym} 2880 610 0 1 {name=l211 lab=rels_ckab_nstack}
C {devices/lab_pin.sym} 2880 580 0 1 {name=l212 lab=vss}
C {nfet.sym} 3060 580 0 0 {name=N54 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3040 580 0 0 {name=l213 lab=relq}
C {devices/lab_pin.sym} 3080 550 0 1 {name=l214 lab=rels_ckab_nstack}
C {devices/lab_pin.sym} 3080 610 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 3080 580 0 1 {name=l216 lab=vss}
T {gate driver} 3300 330 0 0 0.3 0.3 {}
T {6/5 fins: c2c and cdiv routes, holdib sets gate at once} 3300 360 0 0 0.2 0.2 {}
C {pfet.sym} 3360 460 0 0 {name=N55 model=pmos_lvt nfin=5 m=1}
C {devices/lab_pin.sym} 3340 460 0 0 {name=l217 lab=relq}
C {devices/lab_pin.sym} 3380 430 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 3380 490 0 1 {name=l219 lab=gate}
C {devices/lab_pin.sym} 3380 460 0 1 {name=l220 lab=vdd}
C {pfet.sym} 3560 460 0 0 {name=N56 model=pmos_lvt nfin=5 m=1}
C {devices/lab_pin.sym} 3540 460 0 0 {name=l221 lab=holdib}
C {devices/lab_pin.sym} 3580 430 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 3580 490 0 1 {name=l223 lab=gate}
C {devices/lab_pin.sym} 3580 460 0 1 {name=l224 lab=vdd}
C {nfet.sym} 3360 580 0 0 {name=N57 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 3340 580 0 0 {name=l225 lab=relq}
C {devices/lab_pin.sym} 3380 550 0 1 {name=l226 lab=gate}
C {devices/lab_pin.sym} 3380 610 0 1 {name=l227 lab=gate_stack}
C {devices/lab_pin.sym} 3380 580 0 1 {name=l228 lab=vss}
C {nfet.sym} 3560 580 0 0 {name=N58 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 3540 580 0 0 {name=l229 lab=holdib}
C {devices/lab_pin.sym} 3580 550 0 1 {name=l230 lab=gate_stack}
C {devices/lab_pin.sym} 3580 610 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 3580 580 0 1 {name=l232 lab=vss}
T {wire load} 0 1020 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1100 0 0 {name=C1 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l233 lab=ckab}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l234 lab=vss}
C {devices/capa.sym} 140 1100 0 0 {name=C2 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 140 1070 0 1 {name=l235 lab=ckad}
C {devices/lab_pin.sym} 140 1130 0 1 {name=l236 lab=vss}
C {devices/capa.sym} 280 1100 0 0 {name=C3 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l237 lab=ckb}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l238 lab=vss}
C {devices/capa.sym} 420 1100 0 0 {name=C4 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l239 lab=ckd}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l240 lab=vss}
C {devices/capa.sym} 560 1100 0 0 {name=C5 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l241 lab=gate_stack}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l242 lab=vss}
C {devices/capa.sym} 700 1100 0 0 {name=C6 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l243 lab=holdb}
C {devices/lab_pin.sym} 700 1130 0 1 {name=l244 lab=vss}
C {devices/capa.sym} 840 1100 0 0 {name=C7 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 840 1070 0 1 {name=l245 lab=holdib}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l246 lab=vss}
C {devices/capa.sym} 980 1100 0 0 {name=C8 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l247 lab=holdm}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l248 lab=vss}
C {devices/capa.sym} 1120 1100 0 0 {name=C9 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l249 lab=holdm_ckb_nstack}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l250 lab=vss}
C {devices/capa.sym} 1260 1100 0 0 {name=C10 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l251 lab=holdm_ckb_pstack}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l252 lab=vss}
C {devices/capa.sym} 1400 1100 0 0 {name=C11 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1400 1070 0 1 {name=l253 lab=holdmb}
C {devices/lab_pin.sym} 1400 1130 0 1 {name=l254 lab=vss}
C {devices/capa.sym} 1540 1100 0 0 {name=C12 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1540 1070 0 1 {name=l255 lab=holdmb_stack}
C {devices/lab_pin.sym} 1540 1130 0 1 {name=l256 lab=vss}
C {devices/capa.sym} 0 1260 0 0 {name=C13 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l257 lab=holdq}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l258 lab=vss}
C {devices/capa.sym} 140 1260 0 0 {name=C14 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 140 1230 0 1 {name=l259 lab=holdq_stack}
C {devices/lab_pin.sym} 140 1290 0 1 {name=l260 lab=vss}
C {devices/capa.sym} 280 1260 0 0 {name=C15 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l261 lab=holds}
C {devices/lab_pin.sym} 280 1290 0 1 {name=l262 lab=vss}
C {devices/capa.sym} 420 1260 0 0 {name=C16 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l263 lab=holds_ckd_nstack}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l264 lab=vss}
C {devices/capa.sym} 560 1260 0 0 {name=C17 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 560 1230 0 1 {name=l265 lab=holds_ckd_pstack}
C {devices/lab_pin.sym} 560 1290 0 1 {name=l266 lab=vss}
C {devices/capa.sym} 700 1260 0 0 {name=C18 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l267 lab=relm}
C {devices/lab_pin.sym} 700 1290 0 1 {name=l268 lab=vss}
C {devices/capa.sym} 840 1260 0 0 {name=C19 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l269 lab=relm_ckad_nstack}
C {devices/lab_pin.sym} 840 1290 0 1 {name=l270 lab=vss}
C {devices/capa.sym} 980 1260 0 0 {name=C20 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l271 lab=relm_ckad_pstack}
C {devices/lab_pin.sym} 980 1290 0 1 {name=l272 lab=vss}
C {devices/capa.sym} 1120 1260 0 0 {name=C21 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l273 lab=relmb}
C {devices/lab_pin.sym} 1120 1290 0 1 {name=l274 lab=vss}
C {devices/capa.sym} 1260 1260 0 0 {name=C22 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l275 lab=relmb_stack}
C {devices/lab_pin.sym} 1260 1290 0 1 {name=l276 lab=vss}
C {devices/capa.sym} 1400 1260 0 0 {name=C23 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l277 lab=relq}
C {devices/lab_pin.sym} 1400 1290 0 1 {name=l278 lab=vss}
C {devices/capa.sym} 1540 1260 0 0 {name=C24 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1540 1230 0 1 {name=l279 lab=relq_stack}
C {devices/lab_pin.sym} 1540 1290 0 1 {name=l280 lab=vss}
C {devices/capa.sym} 0 1420 0 0 {name=C25 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l281 lab=rels}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l282 lab=vss}
C {devices/capa.sym} 140 1420 0 0 {name=C26 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 140 1390 0 1 {name=l283 lab=rels_ckab_nstack}
C {devices/lab_pin.sym} 140 1450 0 1 {name=l284 lab=vss}
C {devices/capa.sym} 280 1420 0 0 {name=C27 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 280 1390 0 1 {name=l285 lab=rels_ckab_pstack}
C {devices/lab_pin.sym} 280 1450 0 1 {name=l286 lab=vss}
