v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* hctl.sch    hold entry, time-out and clock gate release
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=free}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=bclk}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=cka}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=holdi}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=gate}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {ck buffer} 0 -170 0 0 0.3 0.3 {}
T {1 fin: local clock phases} 0 -140 0 0 0.2 0.2 {}
C {pfet.sym} 60 -40 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l4 lab=vdd}
C {nfet.sym} 260 80 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 80 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 280 50 0 1 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 280 110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 80 0 1 {name=l8 lab=vss}
C {pfet.sym} 460 -40 0 0 {name=N3 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l11 lab=ckd}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l12 lab=vdd}
C {nfet.sym} 660 80 0 0 {name=N4 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 80 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 680 50 0 1 {name=l14 lab=ckd}
C {devices/lab_pin.sym} 680 110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 680 80 0 1 {name=l16 lab=vss}
T {hold request} 0 230 0 0 0.3 0.3 {}
T {1 fin: light loads
request is hold with bclk low} 0 260 0 0 0.2 0.2 {}
C {pfet.sym} 60 360 0 0 {name=N5 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 360 0 0 {name=l17 lab=hold}
C {devices/lab_pin.sym} 80 330 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 80 390 0 1 {name=l19 lab=holdb}
C {devices/lab_pin.sym} 80 360 0 1 {name=l20 lab=vdd}
C {nfet.sym} 260 480 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 280 450 0 1 {name=l22 lab=holdb}
C {devices/lab_pin.sym} 280 510 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=l24 lab=vss}
C {pfet.sym} 460 360 0 0 {name=N7 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 360 0 0 {name=l25 lab=bclk}
C {devices/lab_pin.sym} 480 330 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 480 390 0 1 {name=l27 lab=request_pu}
C {devices/lab_pin.sym} 480 360 0 1 {name=l28 lab=vdd}
C {pfet.sym} 660 360 0 0 {name=N8 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 640 360 0 0 {name=l29 lab=holdb}
C {devices/lab_pin.sym} 680 330 0 1 {name=l30 lab=request_pu}
C {devices/lab_pin.sym} 680 390 0 1 {name=l31 lab=request}
C {devices/lab_pin.sym} 680 360 0 1 {name=l32 lab=vdd}
C {nfet.sym} 860 480 0 0 {name=N9 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 480 0 0 {name=l33 lab=holdb}
C {devices/lab_pin.sym} 880 450 0 1 {name=l34 lab=request}
C {devices/lab_pin.sym} 880 510 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 880 480 0 1 {name=l36 lab=vss}
C {nfet.sym} 1060 480 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l37 lab=bclk}
C {devices/lab_pin.sym} 1080 450 0 1 {name=l38 lab=request}
C {devices/lab_pin.sym} 1080 510 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l40 lab=vss}
T {hold master} 0 630 0 0 0.3 0.3 {}
T {open while ck is high, nand clears it} 0 660 0 0 0.2 0.2 {}
C {pfet.sym} 60 760 0 0 {name=N11 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 760 0 0 {name=l41 lab=ckb}
C {devices/lab_pin.sym} 80 730 0 1 {name=l42 lab=request}
C {devices/lab_pin.sym} 80 790 0 1 {name=l43 lab=holdm}
C {devices/lab_pin.sym} 80 760 0 1 {name=l44 lab=vdd}
C {nfet.sym} 260 880 0 0 {name=N12 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 880 0 0 {name=l45 lab=ckd}
C {devices/lab_pin.sym} 280 850 0 1 {name=l46 lab=holdm}
C {devices/lab_pin.sym} 280 910 0 1 {name=l47 lab=request}
C {devices/lab_pin.sym} 280 880 0 1 {name=l48 lab=vss}
C {pfet.sym} 460 760 0 0 {name=N13 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 760 0 0 {name=l49 lab=holdm}
C {devices/lab_pin.sym} 480 730 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 480 790 0 1 {name=l51 lab=holdmb}
C {devices/lab_pin.sym} 480 760 0 1 {name=l52 lab=vdd}
C {pfet.sym} 660 760 0 0 {name=N14 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 760 0 0 {name=l53 lab=hold}
C {devices/lab_pin.sym} 680 730 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 680 790 0 1 {name=l55 lab=holdmb}
C {devices/lab_pin.sym} 680 760 0 1 {name=l56 lab=vdd}
C {nfet.sym} 860 880 0 0 {name=N15 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 880 0 0 {name=l57 lab=holdm}
C {devices/lab_pin.sym} 880 850 0 1 {name=l58 lab=holdmb}
C {devices/lab_pin.sym} 880 910 0 1 {name=l59 lab=holdmb_pd}
C {devices/lab_pin.sym} 880 880 0 1 {name=l60 lab=vss}
C {nfet.sym} 1060 880 0 0 {name=N16 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 880 0 0 {name=l61 lab=hold}
C {devices/lab_pin.sym} 1080 850 0 1 {name=l62 lab=holdmb_pd}
C {devices/lab_pin.sym} 1080 910 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1080 880 0 1 {name=l64 lab=vss}
C {pfet.sym} 1260 760 0 0 {name=N17 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1240 760 0 0 {name=l65 lab=holdmb}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1280 790 0 1 {name=l67 lab=holdm_kpu}
C {devices/lab_pin.sym} 1280 760 0 1 {name=l68 lab=vdd}
C {pfet.sym} 1460 760 0 0 {name=N18 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1440 760 0 0 {name=l69 lab=ckd}
C {devices/lab_pin.sym} 1480 730 0 1 {name=l70 lab=holdm_kpu}
C {devices/lab_pin.sym} 1480 790 0 1 {name=l71 lab=holdm}
C {devices/lab_pin.sym} 1480 760 0 1 {name=l72 lab=vdd}
C {nfet.sym} 1660 880 0 0 {name=N19 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1640 880 0 0 {name=l73 lab=ckb}
C {devices/lab_pin.sym} 1680 850 0 1 {name=l74 lab=holdm}
C {devices/lab_pin.sym} 1680 910 0 1 {name=l75 lab=holdm_kpd}
C {devices/lab_pin.sym} 1680 880 0 1 {name=l76 lab=vss}
C {nfet.sym} 1860 880 0 0 {name=N20 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1840 880 0 0 {name=l77 lab=holdmb}
C {devices/lab_pin.sym} 1880 850 0 1 {name=l78 lab=holdm_kpd}
C {devices/lab_pin.sym} 1880 910 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1880 880 0 1 {name=l80 lab=vss}
T {hold slave} 0 1030 0 0 0.3 0.3 {}
T {pass gate takes ck itself to save a stage} 0 1060 0 0 0.2 0.2 {}
C {pfet.sym} 60 1160 0 0 {name=N21 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 1160 0 0 {name=l81 lab=ck}
C {devices/lab_pin.sym} 80 1130 0 1 {name=l82 lab=holdmb}
C {devices/lab_pin.sym} 80 1190 0 1 {name=l83 lab=holds}
C {devices/lab_pin.sym} 80 1160 0 1 {name=l84 lab=vdd}
C {nfet.sym} 260 1280 0 0 {name=N22 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l85 lab=ckb}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l86 lab=holds}
C {devices/lab_pin.sym} 280 1310 0 1 {name=l87 lab=holdmb}
C {devices/lab_pin.sym} 280 1280 0 1 {name=l88 lab=vss}
C {pfet.sym} 460 1160 0 0 {name=N23 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 1160 0 0 {name=l89 lab=holdq}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 480 1190 0 1 {name=l91 lab=holds_kpu}
C {devices/lab_pin.sym} 480 1160 0 1 {name=l92 lab=vdd}
C {pfet.sym} 660 1160 0 0 {name=N24 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 1160 0 0 {name=l93 lab=ckb}
C {devices/lab_pin.sym} 680 1130 0 1 {name=l94 lab=holds_kpu}
C {devices/lab_pin.sym} 680 1190 0 1 {name=l95 lab=holds}
C {devices/lab_pin.sym} 680 1160 0 1 {name=l96 lab=vdd}
C {nfet.sym} 860 1280 0 0 {name=N25 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 1280 0 0 {name=l97 lab=ckd}
C {devices/lab_pin.sym} 880 1250 0 1 {name=l98 lab=holds}
C {devices/lab_pin.sym} 880 1310 0 1 {name=l99 lab=holds_kpd}
C {devices/lab_pin.sym} 880 1280 0 1 {name=l100 lab=vss}
C {nfet.sym} 1060 1280 0 0 {name=N26 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 1280 0 0 {name=l101 lab=holdq}
C {devices/lab_pin.sym} 1080 1250 0 1 {name=l102 lab=holds_kpd}
C {devices/lab_pin.sym} 1080 1310 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l104 lab=vss}
T {hold latch} 0 1430 0 0 0.3 0.3 {}
T {2 fins on the entry path, 1 fin in the set NOR
holdq = hold and (holds low or free or timeout or holdq)} 0 1460 0 0 0.2 0.2 {}
C {pfet.sym} 60 1560 0 0 {name=N27 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 40 1560 0 0 {name=l105 lab=holdb}
C {devices/lab_pin.sym} 80 1530 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 80 1590 0 1 {name=l107 lab=holdq_pu}
C {devices/lab_pin.sym} 80 1560 0 1 {name=l108 lab=vdd}
C {pfet.sym} 260 1560 0 0 {name=N28 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 1560 0 0 {name=l109 lab=holds}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l110 lab=holdq_pu}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l111 lab=holdq}
C {devices/lab_pin.sym} 280 1560 0 1 {name=l112 lab=vdd}
C {pfet.sym} 460 1560 0 0 {name=N29 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l113 lab=setb}
C {devices/lab_pin.sym} 480 1530 0 1 {name=l114 lab=holdq_pu}
C {devices/lab_pin.sym} 480 1590 0 1 {name=l115 lab=holdq}
C {devices/lab_pin.sym} 480 1560 0 1 {name=l116 lab=vdd}
C {nfet.sym} 660 1680 0 0 {name=N30 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 1680 0 0 {name=l117 lab=holdb}
C {devices/lab_pin.sym} 680 1650 0 1 {name=l118 lab=holdq}
C {devices/lab_pin.sym} 680 1710 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 680 1680 0 1 {name=l120 lab=vss}
C {nfet.sym} 860 1680 0 0 {name=N31 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 1680 0 0 {name=l121 lab=holds}
C {devices/lab_pin.sym} 880 1650 0 1 {name=l122 lab=holdq}
C {devices/lab_pin.sym} 880 1710 0 1 {name=l123 lab=holdq_pd}
C {devices/lab_pin.sym} 880 1680 0 1 {name=l124 lab=vss}
C {nfet.sym} 1060 1680 0 0 {name=N32 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 1680 0 0 {name=l125 lab=setb}
C {devices/lab_pin.sym} 1080 1650 0 1 {name=l126 lab=holdq_pd}
C {devices/lab_pin.sym} 1080 1710 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1080 1680 0 1 {name=l128 lab=vss}
C {pfet.sym} 1260 1560 0 0 {name=N33 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l129 lab=free}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l131 lab=setb_pu1}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l132 lab=vdd}
C {pfet.sym} 1460 1560 0 0 {name=N34 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1440 1560 0 0 {name=l133 lab=timeout}
C {devices/lab_pin.sym} 1480 1530 0 1 {name=l134 lab=setb_pu1}
C {devices/lab_pin.sym} 1480 1590 0 1 {name=l135 lab=setb_pu2}
C {devices/lab_pin.sym} 1480 1560 0 1 {name=l136 lab=vdd}
C {pfet.sym} 1660 1560 0 0 {name=N35 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1640 1560 0 0 {name=l137 lab=holdq}
C {devices/lab_pin.sym} 1680 1530 0 1 {name=l138 lab=setb_pu2}
C {devices/lab_pin.sym} 1680 1590 0 1 {name=l139 lab=setb}
C {devices/lab_pin.sym} 1680 1560 0 1 {name=l140 lab=vdd}
C {nfet.sym} 1860 1680 0 0 {name=N36 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1840 1680 0 0 {name=l141 lab=free}
C {devices/lab_pin.sym} 1880 1650 0 1 {name=l142 lab=setb}
C {devices/lab_pin.sym} 1880 1710 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1880 1680 0 1 {name=l144 lab=vss}
C {nfet.sym} 2060 1680 0 0 {name=N37 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2040 1680 0 0 {name=l145 lab=timeout}
C {devices/lab_pin.sym} 2080 1650 0 1 {name=l146 lab=setb}
C {devices/lab_pin.sym} 2080 1710 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2080 1680 0 1 {name=l148 lab=vss}
C {nfet.sym} 2260 1680 0 0 {name=N38 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2240 1680 0 0 {name=l149 lab=holdq}
C {devices/lab_pin.sym} 2280 1650 0 1 {name=l150 lab=setb}
C {devices/lab_pin.sym} 2280 1710 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2280 1680 0 1 {name=l152 lab=vss}
T {ck activity time-out} 0 1830 0 0 0.3 0.3 {}
T {1 fin: tlow charges while ck stays low, thigh while ck stays high
both only while hold is set} 0 1860 0 0 0.2 0.2 {}
C {pfet.sym} 60 1960 0 0 {name=N39 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 1960 0 0 {name=l153 lab=holdb}
C {devices/lab_pin.sym} 80 1930 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 80 1990 0 1 {name=l155 lab=tsupply}
C {devices/lab_pin.sym} 80 1960 0 1 {name=l156 lab=vdd}
C {nfet.sym} 260 2080 0 0 {name=N40 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 2080 0 0 {name=l157 lab=holdb}
C {devices/lab_pin.sym} 280 2050 0 1 {name=l158 lab=tsupply}
C {devices/lab_pin.sym} 280 2110 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 280 2080 0 1 {name=l160 lab=vss}
C {devices/res.sym} 460 2020 0 0 {name=R1 value="'300k*rscale'" m=1}
C {devices/lab_pin.sym} 460 1990 0 1 {name=l161 lab=tsupply}
C {devices/lab_pin.sym} 460 2050 0 1 {name=l162 lab=tlow}
C {devices/res.sym} 660 2020 0 0 {name=R2 value="'300k*rscale'" m=1}
C {devices/lab_pin.sym} 660 1990 0 1 {name=l163 lab=tsupply}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l164 lab=thigh}
C {devices/capa.sym} 860 2020 0 0 {name=C1 value="'20f*cscale'" m=1}
C {devices/lab_pin.sym} 860 1990 0 1 {name=l165 lab=tlow}
C {devices/lab_pin.sym} 860 2050 0 1 {name=l166 lab=vss}
C {devices/capa.sym} 1060 2020 0 0 {name=C2 value="'20f*cscale'" m=1}
C {devices/lab_pin.sym} 1060 1990 0 1 {name=l167 lab=thigh}
C {devices/lab_pin.sym} 1060 2050 0 1 {name=l168 lab=vss}
C {nfet.sym} 1260 2080 0 0 {name=N41 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1240 2080 0 0 {name=l169 lab=ckd}
C {devices/lab_pin.sym} 1280 2050 0 1 {name=l170 lab=tlow}
C {devices/lab_pin.sym} 1280 2110 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1280 2080 0 1 {name=l172 lab=vss}
C {nfet.sym} 1460 2080 0 0 {name=N42 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1440 2080 0 0 {name=l173 lab=holdb}
C {devices/lab_pin.sym} 1480 2050 0 1 {name=l174 lab=tlow}
C {devices/lab_pin.sym} 1480 2110 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1480 2080 0 1 {name=l176 lab=vss}
C {nfet.sym} 1660 2080 0 0 {name=N43 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1640 2080 0 0 {name=l177 lab=ckb}
C {devices/lab_pin.sym} 1680 2050 0 1 {name=l178 lab=thigh}
C {devices/lab_pin.sym} 1680 2110 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1680 2080 0 1 {name=l180 lab=vss}
C {nfet.sym} 1860 2080 0 0 {name=N44 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1840 2080 0 0 {name=l181 lab=holdb}
C {devices/lab_pin.sym} 1880 2050 0 1 {name=l182 lab=thigh}
C {devices/lab_pin.sym} 1880 2110 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1880 2080 0 1 {name=l184 lab=vss}
C {pfet.sym} 2060 1960 0 0 {name=N45 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2040 1960 0 0 {name=l185 lab=tlow}
C {devices/lab_pin.sym} 2080 1930 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 2080 1990 0 1 {name=l187 lab=tlowb}
C {devices/lab_pin.sym} 2080 1960 0 1 {name=l188 lab=vdd}
C {nfet.sym} 2260 2080 0 0 {name=N46 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2240 2080 0 0 {name=l189 lab=tlow}
C {devices/lab_pin.sym} 2280 2050 0 1 {name=l190 lab=tlowb}
C {devices/lab_pin.sym} 2280 2110 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2280 2080 0 1 {name=l192 lab=vss}
C {pfet.sym} 2460 1960 0 0 {name=N47 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2440 1960 0 0 {name=l193 lab=thigh}
C {devices/lab_pin.sym} 2480 1930 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 2480 1990 0 1 {name=l195 lab=thighb}
C {devices/lab_pin.sym} 2480 1960 0 1 {name=l196 lab=vdd}
C {nfet.sym} 2660 2080 0 0 {name=N48 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2640 2080 0 0 {name=l197 lab=thigh}
C {devices/lab_pin.sym} 2680 2050 0 1 {name=l198 lab=thighb}
C {devices/lab_pin.sym} 2680 2110 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2680 2080 0 1 {name=l200 lab=vss}
C {pfet.sym} 2860 1960 0 0 {name=N49 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2840 1960 0 0 {name=l201 lab=tlowb}
C {devices/lab_pin.sym} 2880 1930 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 2880 1990 0 1 {name=l203 lab=timeout}
C {devices/lab_pin.sym} 2880 1960 0 1 {name=l204 lab=vdd}
C {pfet.sym} 3060 1960 0 0 {name=N50 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3040 1960 0 0 {name=l205 lab=thighb}
C {devices/lab_pin.sym} 3080 1930 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 3080 1990 0 1 {name=l207 lab=timeout}
C {devices/lab_pin.sym} 3080 1960 0 1 {name=l208 lab=vdd}
C {nfet.sym} 3260 2080 0 0 {name=N51 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3240 2080 0 0 {name=l209 lab=tlowb}
C {devices/lab_pin.sym} 3280 2050 0 1 {name=l210 lab=timeout}
C {devices/lab_pin.sym} 3280 2110 0 1 {name=l211 lab=timeout_pd}
C {devices/lab_pin.sym} 3280 2080 0 1 {name=l212 lab=vss}
C {nfet.sym} 3460 2080 0 0 {name=N52 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3440 2080 0 0 {name=l213 lab=thighb}
C {devices/lab_pin.sym} 3480 2050 0 1 {name=l214 lab=timeout_pd}
C {devices/lab_pin.sym} 3480 2110 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 3480 2080 0 1 {name=l216 lab=vss}
T {holdi driver} 0 2230 0 0 0.3 0.3 {}
T {2x3 fins: edge, two polarity latches, routes} 0 2260 0 0 0.2 0.2 {}
C {pfet.sym} 60 2360 0 0 {name=N53 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 40 2360 0 0 {name=l217 lab=holdq}
C {devices/lab_pin.sym} 80 2330 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 80 2390 0 1 {name=l219 lab=holdib}
C {devices/lab_pin.sym} 80 2360 0 1 {name=l220 lab=vdd}
C {nfet.sym} 260 2480 0 0 {name=N54 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 2480 0 0 {name=l221 lab=holdq}
C {devices/lab_pin.sym} 280 2450 0 1 {name=l222 lab=holdib}
C {devices/lab_pin.sym} 280 2510 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 280 2480 0 1 {name=l224 lab=vss}
C {pfet.sym} 460 2360 0 0 {name=N55 model=pmos_lvt nfin=3 m=2}
C {devices/lab_pin.sym} 440 2360 0 0 {name=l225 lab=holdib}
C {devices/lab_pin.sym} 480 2330 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 480 2390 0 1 {name=l227 lab=holdi}
C {devices/lab_pin.sym} 480 2360 0 1 {name=l228 lab=vdd}
C {nfet.sym} 660 2480 0 0 {name=N56 model=nmos_lvt nfin=3 m=2}
C {devices/lab_pin.sym} 640 2480 0 0 {name=l229 lab=holdib}
C {devices/lab_pin.sym} 680 2450 0 1 {name=l230 lab=holdi}
C {devices/lab_pin.sym} 680 2510 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 680 2480 0 1 {name=l232 lab=vss}
T {stop} 0 2630 0 0 0.3 0.3 {}
T {1 fin: hold entered or free} 0 2660 0 0 0.2 0.2 {}
C {pfet.sym} 60 2760 0 0 {name=N57 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 40 2760 0 0 {name=l233 lab=free}
C {devices/lab_pin.sym} 80 2730 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 80 2790 0 1 {name=l235 lab=stopb_pu}
C {devices/lab_pin.sym} 80 2760 0 1 {name=l236 lab=vdd}
C {pfet.sym} 260 2760 0 0 {name=N58 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 240 2760 0 0 {name=l237 lab=holdq}
C {devices/lab_pin.sym} 280 2730 0 1 {name=l238 lab=stopb_pu}
C {devices/lab_pin.sym} 280 2790 0 1 {name=l239 lab=stopb}
C {devices/lab_pin.sym} 280 2760 0 1 {name=l240 lab=vdd}
C {nfet.sym} 460 2880 0 0 {name=N59 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 2880 0 0 {name=l241 lab=holdq}
C {devices/lab_pin.sym} 480 2850 0 1 {name=l242 lab=stopb}
C {devices/lab_pin.sym} 480 2910 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 480 2880 0 1 {name=l244 lab=vss}
C {nfet.sym} 660 2880 0 0 {name=N60 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 2880 0 0 {name=l245 lab=free}
C {devices/lab_pin.sym} 680 2850 0 1 {name=l246 lab=stopb}
C {devices/lab_pin.sym} 680 2910 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 680 2880 0 1 {name=l248 lab=vss}
C {pfet.sym} 860 2760 0 0 {name=N61 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 2760 0 0 {name=l249 lab=stopb}
C {devices/lab_pin.sym} 880 2730 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 880 2790 0 1 {name=l251 lab=stop}
C {devices/lab_pin.sym} 880 2760 0 1 {name=l252 lab=vdd}
C {nfet.sym} 1060 2880 0 0 {name=N62 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 2880 0 0 {name=l253 lab=stopb}
C {devices/lab_pin.sym} 1080 2850 0 1 {name=l254 lab=stop}
C {devices/lab_pin.sym} 1080 2910 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1080 2880 0 1 {name=l256 lab=vss}
T {cka buffer} 0 3030 0 0 0.3 0.3 {}
T {1 fin: local clock phases} 0 3060 0 0 0.2 0.2 {}
C {pfet.sym} 60 3160 0 0 {name=N63 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 3160 0 0 {name=l257 lab=cka}
C {devices/lab_pin.sym} 80 3130 0 1 {name=l258 lab=vdd}
C {devices/lab_pin.sym} 80 3190 0 1 {name=l259 lab=ckab}
C {devices/lab_pin.sym} 80 3160 0 1 {name=l260 lab=vdd}
C {nfet.sym} 260 3280 0 0 {name=N64 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 3280 0 0 {name=l261 lab=cka}
C {devices/lab_pin.sym} 280 3250 0 1 {name=l262 lab=ckab}
C {devices/lab_pin.sym} 280 3310 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 280 3280 0 1 {name=l264 lab=vss}
C {pfet.sym} 460 3160 0 0 {name=N65 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 3160 0 0 {name=l265 lab=ckab}
C {devices/lab_pin.sym} 480 3130 0 1 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 480 3190 0 1 {name=l267 lab=ckad}
C {devices/lab_pin.sym} 480 3160 0 1 {name=l268 lab=vdd}
C {nfet.sym} 660 3280 0 0 {name=N66 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 3280 0 0 {name=l269 lab=ckab}
C {devices/lab_pin.sym} 680 3250 0 1 {name=l270 lab=ckad}
C {devices/lab_pin.sym} 680 3310 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 680 3280 0 1 {name=l272 lab=vss}
T {release master} 0 3430 0 0 0.3 0.3 {}
T {open while cka is low, nand sets it} 0 3460 0 0 0.2 0.2 {}
C {pfet.sym} 60 3560 0 0 {name=N67 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 3560 0 0 {name=l273 lab=ckad}
C {devices/lab_pin.sym} 80 3530 0 1 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 80 3590 0 1 {name=l275 lab=relm}
C {devices/lab_pin.sym} 80 3560 0 1 {name=l276 lab=vdd}
C {nfet.sym} 260 3680 0 0 {name=N68 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 3680 0 0 {name=l277 lab=ckab}
C {devices/lab_pin.sym} 280 3650 0 1 {name=l278 lab=relm}
C {devices/lab_pin.sym} 280 3710 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 280 3680 0 1 {name=l280 lab=vss}
C {pfet.sym} 460 3560 0 0 {name=N69 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 3560 0 0 {name=l281 lab=relm}
C {devices/lab_pin.sym} 480 3530 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 480 3590 0 1 {name=l283 lab=relmb}
C {devices/lab_pin.sym} 480 3560 0 1 {name=l284 lab=vdd}
C {pfet.sym} 660 3560 0 0 {name=N70 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 3560 0 0 {name=l285 lab=stopb}
C {devices/lab_pin.sym} 680 3530 0 1 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 680 3590 0 1 {name=l287 lab=relmb}
C {devices/lab_pin.sym} 680 3560 0 1 {name=l288 lab=vdd}
C {nfet.sym} 860 3680 0 0 {name=N71 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 3680 0 0 {name=l289 lab=relm}
C {devices/lab_pin.sym} 880 3650 0 1 {name=l290 lab=relmb}
C {devices/lab_pin.sym} 880 3710 0 1 {name=l291 lab=relmb_pd}
C {devices/lab_pin.sym} 880 3680 0 1 {name=l292 lab=vss}
C {nfet.sym} 1060 3680 0 0 {name=N72 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 3680 0 0 {name=l293 lab=stopb}
C {devices/lab_pin.sym} 1080 3650 0 1 {name=l294 lab=relmb_pd}
C {devices/lab_pin.sym} 1080 3710 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1080 3680 0 1 {name=l296 lab=vss}
C {pfet.sym} 1260 3560 0 0 {name=N73 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1240 3560 0 0 {name=l297 lab=relmb}
C {devices/lab_pin.sym} 1280 3530 0 1 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 1280 3590 0 1 {name=l299 lab=relm_kpu}
C {devices/lab_pin.sym} 1280 3560 0 1 {name=l300 lab=vdd}
C {pfet.sym} 1460 3560 0 0 {name=N74 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1440 3560 0 0 {name=l301 lab=ckab}
C {devices/lab_pin.sym} 1480 3530 0 1 {name=l302 lab=relm_kpu}
C {devices/lab_pin.sym} 1480 3590 0 1 {name=l303 lab=relm}
C {devices/lab_pin.sym} 1480 3560 0 1 {name=l304 lab=vdd}
C {nfet.sym} 1660 3680 0 0 {name=N75 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1640 3680 0 0 {name=l305 lab=ckad}
C {devices/lab_pin.sym} 1680 3650 0 1 {name=l306 lab=relm}
C {devices/lab_pin.sym} 1680 3710 0 1 {name=l307 lab=relm_kpd}
C {devices/lab_pin.sym} 1680 3680 0 1 {name=l308 lab=vss}
C {nfet.sym} 1860 3680 0 0 {name=N76 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1840 3680 0 0 {name=l309 lab=relmb}
C {devices/lab_pin.sym} 1880 3650 0 1 {name=l310 lab=relm_kpd}
C {devices/lab_pin.sym} 1880 3710 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1880 3680 0 1 {name=l312 lab=vss}
T {release slave} 0 3830 0 0 0.3 0.3 {}
T {pass gate takes cka itself to save a stage} 0 3860 0 0 0.2 0.2 {}
C {pfet.sym} 60 3960 0 0 {name=N77 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 3960 0 0 {name=l313 lab=ckab}
C {devices/lab_pin.sym} 80 3930 0 1 {name=l314 lab=relmb}
C {devices/lab_pin.sym} 80 3990 0 1 {name=l315 lab=rels}
C {devices/lab_pin.sym} 80 3960 0 1 {name=l316 lab=vdd}
C {nfet.sym} 260 4080 0 0 {name=N78 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 4080 0 0 {name=l317 lab=cka}
C {devices/lab_pin.sym} 280 4050 0 1 {name=l318 lab=rels}
C {devices/lab_pin.sym} 280 4110 0 1 {name=l319 lab=relmb}
C {devices/lab_pin.sym} 280 4080 0 1 {name=l320 lab=vss}
C {pfet.sym} 460 3960 0 0 {name=N79 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 3960 0 0 {name=l321 lab=stop}
C {devices/lab_pin.sym} 480 3930 0 1 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 480 3990 0 1 {name=l323 lab=relq_pu}
C {devices/lab_pin.sym} 480 3960 0 1 {name=l324 lab=vdd}
C {pfet.sym} 660 3960 0 0 {name=N80 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 640 3960 0 0 {name=l325 lab=rels}
C {devices/lab_pin.sym} 680 3930 0 1 {name=l326 lab=relq_pu}
C {devices/lab_pin.sym} 680 3990 0 1 {name=l327 lab=relq}
C {devices/lab_pin.sym} 680 3960 0 1 {name=l328 lab=vdd}
C {nfet.sym} 860 4080 0 0 {name=N81 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 4080 0 0 {name=l329 lab=rels}
C {devices/lab_pin.sym} 880 4050 0 1 {name=l330 lab=relq}
C {devices/lab_pin.sym} 880 4110 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 880 4080 0 1 {name=l332 lab=vss}
C {nfet.sym} 1060 4080 0 0 {name=N82 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 4080 0 0 {name=l333 lab=stop}
C {devices/lab_pin.sym} 1080 4050 0 1 {name=l334 lab=relq}
C {devices/lab_pin.sym} 1080 4110 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1080 4080 0 1 {name=l336 lab=vss}
C {pfet.sym} 1260 3960 0 0 {name=N83 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1240 3960 0 0 {name=l337 lab=relq}
C {devices/lab_pin.sym} 1280 3930 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 1280 3990 0 1 {name=l339 lab=rels_kpu}
C {devices/lab_pin.sym} 1280 3960 0 1 {name=l340 lab=vdd}
C {pfet.sym} 1460 3960 0 0 {name=N84 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1440 3960 0 0 {name=l341 lab=ckad}
C {devices/lab_pin.sym} 1480 3930 0 1 {name=l342 lab=rels_kpu}
C {devices/lab_pin.sym} 1480 3990 0 1 {name=l343 lab=rels}
C {devices/lab_pin.sym} 1480 3960 0 1 {name=l344 lab=vdd}
C {nfet.sym} 1660 4080 0 0 {name=N85 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1640 4080 0 0 {name=l345 lab=ckab}
C {devices/lab_pin.sym} 1680 4050 0 1 {name=l346 lab=rels}
C {devices/lab_pin.sym} 1680 4110 0 1 {name=l347 lab=rels_kpd}
C {devices/lab_pin.sym} 1680 4080 0 1 {name=l348 lab=vss}
C {nfet.sym} 1860 4080 0 0 {name=N86 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1840 4080 0 0 {name=l349 lab=relq}
C {devices/lab_pin.sym} 1880 4050 0 1 {name=l350 lab=rels_kpd}
C {devices/lab_pin.sym} 1880 4110 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1880 4080 0 1 {name=l352 lab=vss}
T {gate} 0 4230 0 0 0.3 0.3 {}
T {5/6 fins: c2c and cdiv routes} 0 4260 0 0 0.2 0.2 {}
C {pfet.sym} 60 4360 0 0 {name=N87 model=pmos_lvt nfin=5 m=1}
C {devices/lab_pin.sym} 40 4360 0 0 {name=l353 lab=relq}
C {devices/lab_pin.sym} 80 4330 0 1 {name=l354 lab=vdd}
C {devices/lab_pin.sym} 80 4390 0 1 {name=l355 lab=gate}
C {devices/lab_pin.sym} 80 4360 0 1 {name=l356 lab=vdd}
C {pfet.sym} 260 4360 0 0 {name=N88 model=pmos_lvt nfin=5 m=1}
C {devices/lab_pin.sym} 240 4360 0 0 {name=l357 lab=stopb}
C {devices/lab_pin.sym} 280 4330 0 1 {name=l358 lab=vdd}
C {devices/lab_pin.sym} 280 4390 0 1 {name=l359 lab=gate}
C {devices/lab_pin.sym} 280 4360 0 1 {name=l360 lab=vdd}
C {nfet.sym} 460 4480 0 0 {name=N89 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 440 4480 0 0 {name=l361 lab=relq}
C {devices/lab_pin.sym} 480 4450 0 1 {name=l362 lab=gate}
C {devices/lab_pin.sym} 480 4510 0 1 {name=l363 lab=gate_pd}
C {devices/lab_pin.sym} 480 4480 0 1 {name=l364 lab=vss}
C {nfet.sym} 660 4480 0 0 {name=N90 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 640 4480 0 0 {name=l365 lab=stopb}
C {devices/lab_pin.sym} 680 4450 0 1 {name=l366 lab=gate_pd}
C {devices/lab_pin.sym} 680 4510 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 680 4480 0 1 {name=l368 lab=vss}
T {local net loads} 0 4630 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 4800 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 4770 0 1 {name=l369 lab=ckab}
C {devices/lab_pin.sym} 0 4830 0 1 {name=l370 lab=vss}
C {devices/capa.sym} 140 4800 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 140 4770 0 1 {name=l371 lab=ckad}
C {devices/lab_pin.sym} 140 4830 0 1 {name=l372 lab=vss}
C {devices/capa.sym} 280 4800 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 280 4770 0 1 {name=l373 lab=ckb}
C {devices/lab_pin.sym} 280 4830 0 1 {name=l374 lab=vss}
C {devices/capa.sym} 420 4800 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 420 4770 0 1 {name=l375 lab=ckd}
C {devices/lab_pin.sym} 420 4830 0 1 {name=l376 lab=vss}
C {devices/capa.sym} 560 4800 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 4770 0 1 {name=l377 lab=gate_pd}
C {devices/lab_pin.sym} 560 4830 0 1 {name=l378 lab=vss}
C {devices/capa.sym} 700 4800 0 0 {name=C8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 700 4770 0 1 {name=l379 lab=holdb}
C {devices/lab_pin.sym} 700 4830 0 1 {name=l380 lab=vss}
C {devices/capa.sym} 840 4800 0 0 {name=C9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 840 4770 0 1 {name=l381 lab=holdib}
C {devices/lab_pin.sym} 840 4830 0 1 {name=l382 lab=vss}
C {devices/capa.sym} 980 4800 0 0 {name=C10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 980 4770 0 1 {name=l383 lab=holdm}
C {devices/lab_pin.sym} 980 4830 0 1 {name=l384 lab=vss}
C {devices/capa.sym} 1120 4800 0 0 {name=C11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1120 4770 0 1 {name=l385 lab=holdm_kpd}
C {devices/lab_pin.sym} 1120 4830 0 1 {name=l386 lab=vss}
C {devices/capa.sym} 1260 4800 0 0 {name=C12 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1260 4770 0 1 {name=l387 lab=holdm_kpu}
C {devices/lab_pin.sym} 1260 4830 0 1 {name=l388 lab=vss}
C {devices/capa.sym} 1400 4800 0 0 {name=C13 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1400 4770 0 1 {name=l389 lab=holdmb}
C {devices/lab_pin.sym} 1400 4830 0 1 {name=l390 lab=vss}
C {devices/capa.sym} 1540 4800 0 0 {name=C14 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1540 4770 0 1 {name=l391 lab=holdmb_pd}
C {devices/lab_pin.sym} 1540 4830 0 1 {name=l392 lab=vss}
C {devices/capa.sym} 1680 4800 0 0 {name=C15 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1680 4770 0 1 {name=l393 lab=holdq}
C {devices/lab_pin.sym} 1680 4830 0 1 {name=l394 lab=vss}
C {devices/capa.sym} 1820 4800 0 0 {name=C16 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1820 4770 0 1 {name=l395 lab=holdq_pd}
C {devices/lab_pin.sym} 1820 4830 0 1 {name=l396 lab=vss}
C {devices/capa.sym} 1960 4800 0 0 {name=C17 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1960 4770 0 1 {name=l397 lab=holdq_pu}
C {devices/lab_pin.sym} 1960 4830 0 1 {name=l398 lab=vss}
C {devices/capa.sym} 2100 4800 0 0 {name=C18 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2100 4770 0 1 {name=l399 lab=holds}
C {devices/lab_pin.sym} 2100 4830 0 1 {name=l400 lab=vss}
C {devices/capa.sym} 2240 4800 0 0 {name=C19 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2240 4770 0 1 {name=l401 lab=holds_kpd}
C {devices/lab_pin.sym} 2240 4830 0 1 {name=l402 lab=vss}
C {devices/capa.sym} 2380 4800 0 0 {name=C20 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2380 4770 0 1 {name=l403 lab=holds_kpu}
C {devices/lab_pin.sym} 2380 4830 0 1 {name=l404 lab=vss}
C {devices/capa.sym} 2520 4800 0 0 {name=C21 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2520 4770 0 1 {name=l405 lab=relm}
C {devices/lab_pin.sym} 2520 4830 0 1 {name=l406 lab=vss}
C {devices/capa.sym} 2660 4800 0 0 {name=C22 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2660 4770 0 1 {name=l407 lab=relm_kpd}
C {devices/lab_pin.sym} 2660 4830 0 1 {name=l408 lab=vss}
C {devices/capa.sym} 2800 4800 0 0 {name=C23 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2800 4770 0 1 {name=l409 lab=relm_kpu}
C {devices/lab_pin.sym} 2800 4830 0 1 {name=l410 lab=vss}
C {devices/capa.sym} 0 5000 0 0 {name=C24 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 4970 0 1 {name=l411 lab=relmb}
C {devices/lab_pin.sym} 0 5030 0 1 {name=l412 lab=vss}
C {devices/capa.sym} 140 5000 0 0 {name=C25 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 140 4970 0 1 {name=l413 lab=relmb_pd}
C {devices/lab_pin.sym} 140 5030 0 1 {name=l414 lab=vss}
C {devices/capa.sym} 280 5000 0 0 {name=C26 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 280 4970 0 1 {name=l415 lab=relq}
C {devices/lab_pin.sym} 280 5030 0 1 {name=l416 lab=vss}
C {devices/capa.sym} 420 5000 0 0 {name=C27 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 420 4970 0 1 {name=l417 lab=relq_pu}
C {devices/lab_pin.sym} 420 5030 0 1 {name=l418 lab=vss}
C {devices/capa.sym} 560 5000 0 0 {name=C28 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 4970 0 1 {name=l419 lab=rels}
C {devices/lab_pin.sym} 560 5030 0 1 {name=l420 lab=vss}
C {devices/capa.sym} 700 5000 0 0 {name=C29 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 700 4970 0 1 {name=l421 lab=rels_kpd}
C {devices/lab_pin.sym} 700 5030 0 1 {name=l422 lab=vss}
C {devices/capa.sym} 840 5000 0 0 {name=C30 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 840 4970 0 1 {name=l423 lab=rels_kpu}
C {devices/lab_pin.sym} 840 5030 0 1 {name=l424 lab=vss}
C {devices/capa.sym} 980 5000 0 0 {name=C31 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 980 4970 0 1 {name=l425 lab=request}
C {devices/lab_pin.sym} 980 5030 0 1 {name=l426 lab=vss}
C {devices/capa.sym} 1120 5000 0 0 {name=C32 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1120 4970 0 1 {name=l427 lab=request_pu}
C {devices/lab_pin.sym} 1120 5030 0 1 {name=l428 lab=vss}
C {devices/capa.sym} 1260 5000 0 0 {name=C33 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1260 4970 0 1 {name=l429 lab=setb}
C {devices/lab_pin.sym} 1260 5030 0 1 {name=l430 lab=vss}
C {devices/capa.sym} 1400 5000 0 0 {name=C34 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1400 4970 0 1 {name=l431 lab=setb_pu1}
C {devices/lab_pin.sym} 1400 5030 0 1 {name=l432 lab=vss}
C {devices/capa.sym} 1540 5000 0 0 {name=C35 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1540 4970 0 1 {name=l433 lab=setb_pu2}
C {devices/lab_pin.sym} 1540 5030 0 1 {name=l434 lab=vss}
C {devices/capa.sym} 1680 5000 0 0 {name=C36 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1680 4970 0 1 {name=l435 lab=stop}
C {devices/lab_pin.sym} 1680 5030 0 1 {name=l436 lab=vss}
C {devices/capa.sym} 1820 5000 0 0 {name=C37 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1820 4970 0 1 {name=l437 lab=stopb}
C {devices/lab_pin.sym} 1820 5030 0 1 {name=l438 lab=vss}
C {devices/capa.sym} 1960 5000 0 0 {name=C38 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1960 4970 0 1 {name=l439 lab=stopb_pu}
C {devices/lab_pin.sym} 1960 5030 0 1 {name=l440 lab=vss}
C {devices/capa.sym} 2100 5000 0 0 {name=C39 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2100 4970 0 1 {name=l441 lab=thigh}
C {devices/lab_pin.sym} 2100 5030 0 1 {name=l442 lab=vss}
C {devices/capa.sym} 2240 5000 0 0 {name=C40 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2240 4970 0 1 {name=l443 lab=thighb}
C {devices/lab_pin.sym} 2240 5030 0 1 {name=l444 lab=vss}
C {devices/capa.sym} 2380 5000 0 0 {name=C41 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2380 4970 0 1 {name=l445 lab=timeout}
C {devices/lab_pin.sym} 2380 5030 0 1 {name=l446 lab=vss}
C {devices/capa.sym} 2520 5000 0 0 {name=C42 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2520 4970 0 1 {name=l447 lab=timeout_pd}
C {devices/lab_pin.sym} 2520 5030 0 1 {name=l448 lab=vss}
C {devices/capa.sym} 2660 5000 0 0 {name=C43 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2660 4970 0 1 {name=l449 lab=tlow}
C {devices/lab_pin.sym} 2660 5030 0 1 {name=l450 lab=vss}
C {devices/capa.sym} 2800 5000 0 0 {name=C44 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2800 4970 0 1 {name=l451 lab=tlowb}
C {devices/lab_pin.sym} 2800 5030 0 1 {name=l452 lab=vss}
C {devices/capa.sym} 0 5200 0 0 {name=C45 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 5170 0 1 {name=l453 lab=tsupply}
C {devices/lab_pin.sym} 0 5230 0 1 {name=l454 lab=vss}
