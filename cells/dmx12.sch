v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* dmx12.sch    one-to-two demultiplexer on both clock edges
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -700 -160 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -700 -120 0 0 {name=p3 lab=ckb}
C {devices/opin.sym} -700 -80 0 0 {name=p4 lab=q0}
C {devices/opin.sym} -700 -40 0 0 {name=p5 lab=q1}
C {devices/iopin.sym} -700 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p7 lab=vss}
T {Clock and data buffers} -260 -340 0 0 0.4 0.4 {}
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=ckb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=ckb_1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=ckb_1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {three inverters per clock phase: they
hold the clock back by the latch setup,
which puts the sampling instant at the
ck edge} -60 -292 0 0 0.2 0.2 {}
C {pfet.sym} 280 -60 0 0 {name=N3 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l10 lab=ckb_1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l11 lab=ckb_2}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l12 lab=vdd}
C {nfet.sym} 280 60 0 0 {name=N4 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l13 lab=ckb_2}
C {devices/lab_pin.sym} 260 60 0 0 {name=l14 lab=ckb_1}
C {devices/lab_pin.sym} 300 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 300 60 0 1 {name=l16 lab=vss}
C {pfet.sym} 560 -60 0 0 {name=N5 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l18 lab=ckb_2}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l19 lab=clk}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l20 lab=vdd}
C {nfet.sym} 560 60 0 0 {name=N6 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 580 30 0 1 {name=l21 lab=clk}
C {devices/lab_pin.sym} 540 60 0 0 {name=l22 lab=ckb_2}
C {devices/lab_pin.sym} 580 90 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 580 60 0 1 {name=l24 lab=vss}
T {3 fins: five TGs
and five keepers} 500 -264 0 0 0.2 0.2 {}
C {pfet.sym} 840 -60 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 860 -90 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l27 lab=ck_1}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l28 lab=vdd}
C {nfet.sym} 840 60 0 0 {name=N8 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 860 30 0 1 {name=l29 lab=ck_1}
C {devices/lab_pin.sym} 820 60 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 860 90 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 860 60 0 1 {name=l32 lab=vss}
C {pfet.sym} 1120 -60 0 0 {name=N9 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1140 -90 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l34 lab=ck_1}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l35 lab=ck_2}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=l36 lab=vdd}
C {nfet.sym} 1120 60 0 0 {name=N10 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l37 lab=ck_2}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l38 lab=ck_1}
C {devices/lab_pin.sym} 1140 90 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1140 60 0 1 {name=l40 lab=vss}
C {pfet.sym} 1400 -60 0 0 {name=N11 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l42 lab=ck_2}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l43 lab=clkb}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l44 lab=vdd}
C {nfet.sym} 1400 60 0 0 {name=N12 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l45 lab=clkb}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l46 lab=ck_2}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l48 lab=vss}
C {pfet.sym} 1680 -60 0 0 {name=N13 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1700 -90 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1660 -60 0 0 {name=l50 lab=d}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l51 lab=db}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=l52 lab=vdd}
C {nfet.sym} 1680 60 0 0 {name=N14 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l53 lab=db}
C {devices/lab_pin.sym} 1660 60 0 0 {name=l54 lab=d}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l56 lab=vss}
T {2 fins: two TGs} 1620 -250 0 0 0.2 0.2 {}
T {Rising-edge flop (q1)} -260 220 0 0 0.4 0.4 {}
C {pfet.sym} 0 500 0 0 {name=N15 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l57 lab=db}
C {devices/lab_pin.sym} -20 500 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 20 530 0 1 {name=l59 lab=late_m}
C {devices/lab_pin.sym} 20 500 0 1 {name=l60 lab=vdd}
C {nfet.sym} 0 620 0 0 {name=N16 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 20 590 0 1 {name=l61 lab=late_m}
C {devices/lab_pin.sym} -20 620 0 0 {name=l62 lab=clkb}
C {devices/lab_pin.sym} 20 650 0 1 {name=l63 lab=db}
C {devices/lab_pin.sym} 20 620 0 1 {name=l64 lab=vss}
T {2 fins: master, open while ck low} -60 310 0 0 0.2 0.2 {}
C {pfet.sym} 280 500 0 0 {name=N17 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 300 470 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 260 500 0 0 {name=l66 lab=late_m}
C {devices/lab_pin.sym} 300 530 0 1 {name=l67 lab=late_mb}
C {devices/lab_pin.sym} 300 500 0 1 {name=l68 lab=vdd}
C {nfet.sym} 280 620 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 300 590 0 1 {name=l69 lab=late_mb}
C {devices/lab_pin.sym} 260 620 0 0 {name=l70 lab=late_m}
C {devices/lab_pin.sym} 300 650 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 300 620 0 1 {name=l72 lab=vss}
C {pfet.sym} 560 380 0 0 {name=N19 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 580 350 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 540 380 0 0 {name=l74 lab=late_mb}
C {devices/lab_pin.sym} 580 410 0 1 {name=l75 lab=late_m_pu}
C {devices/lab_pin.sym} 580 380 0 1 {name=l76 lab=vdd}
C {pfet.sym} 560 500 0 0 {name=N20 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 580 470 0 1 {name=l77 lab=late_m_pu}
C {devices/lab_pin.sym} 540 500 0 0 {name=l78 lab=clkb}
C {devices/lab_pin.sym} 580 530 0 1 {name=l79 lab=late_m}
C {devices/lab_pin.sym} 580 500 0 1 {name=l80 lab=vdd}
C {nfet.sym} 560 620 0 0 {name=N21 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 580 590 0 1 {name=l81 lab=late_m}
C {devices/lab_pin.sym} 540 620 0 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 580 650 0 1 {name=l83 lab=late_m_pd}
C {devices/lab_pin.sym} 580 620 0 1 {name=l84 lab=vss}
C {nfet.sym} 560 740 0 0 {name=N22 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 580 710 0 1 {name=l85 lab=late_m_pd}
C {devices/lab_pin.sym} 540 740 0 0 {name=l86 lab=late_mb}
C {devices/lab_pin.sym} 580 770 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 580 740 0 1 {name=l88 lab=vss}
T {1 fin: keeper} 500 310 0 0 0.2 0.2 {}
C {pfet.sym} 840 500 0 0 {name=N23 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 860 470 0 1 {name=l89 lab=late_mb}
C {devices/lab_pin.sym} 820 500 0 0 {name=l90 lab=clkb}
C {devices/lab_pin.sym} 860 530 0 1 {name=l91 lab=late_s}
C {devices/lab_pin.sym} 860 500 0 1 {name=l92 lab=vdd}
C {nfet.sym} 840 620 0 0 {name=N24 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 860 590 0 1 {name=l93 lab=late_s}
C {devices/lab_pin.sym} 820 620 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 860 650 0 1 {name=l95 lab=late_mb}
C {devices/lab_pin.sym} 860 620 0 1 {name=l96 lab=vss}
T {slave, open while ck high} 780 310 0 0 0.2 0.2 {}
C {pfet.sym} 1120 500 0 0 {name=N25 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1100 500 0 0 {name=l98 lab=late_s}
C {devices/lab_pin.sym} 1140 530 0 1 {name=l99 lab=late_sb}
C {devices/lab_pin.sym} 1140 500 0 1 {name=l100 lab=vdd}
C {nfet.sym} 1120 620 0 0 {name=N26 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1140 590 0 1 {name=l101 lab=late_sb}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l102 lab=late_s}
C {devices/lab_pin.sym} 1140 650 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1140 620 0 1 {name=l104 lab=vss}
C {pfet.sym} 1400 380 0 0 {name=N27 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l106 lab=late_sb}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l107 lab=late_s_pu}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l108 lab=vdd}
C {pfet.sym} 1400 500 0 0 {name=N28 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l109 lab=late_s_pu}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l110 lab=clk}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l111 lab=late_s}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l112 lab=vdd}
C {nfet.sym} 1400 620 0 0 {name=N29 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l113 lab=late_s}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l114 lab=clkb}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l115 lab=late_s_pd}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l116 lab=vss}
C {nfet.sym} 1400 740 0 0 {name=N30 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l117 lab=late_s_pd}
C {devices/lab_pin.sym} 1380 740 0 0 {name=l118 lab=late_sb}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1420 740 0 1 {name=l120 lab=vss}
T {1 fin: keeper} 1340 310 0 0 0.2 0.2 {}
C {pfet.sym} 1680 500 0 0 {name=N31 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1660 500 0 0 {name=l122 lab=late_sb}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l123 lab=q1}
C {devices/lab_pin.sym} 1700 500 0 1 {name=l124 lab=vdd}
C {nfet.sym} 1680 620 0 0 {name=N32 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1700 590 0 1 {name=l125 lab=q1}
C {devices/lab_pin.sym} 1660 620 0 0 {name=l126 lab=late_sb}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1700 620 0 1 {name=l128 lab=vss}
T {3 fins: 2 fF route
and the next input} 1620 296 0 0 0.2 0.2 {}
T {Falling-edge flop and retiming latch (q0)} -260 780 0 0 0.4 0.4 {}
C {pfet.sym} 0 1060 0 0 {name=N33 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l129 lab=db}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l130 lab=clkb}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l131 lab=early_a}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l132 lab=vdd}
C {nfet.sym} 0 1180 0 0 {name=N34 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l133 lab=early_a}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l134 lab=clk}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l135 lab=db}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l136 lab=vss}
T {2 fins: open while ck high} -60 870 0 0 0.2 0.2 {}
C {pfet.sym} 280 1060 0 0 {name=N35 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 260 1060 0 0 {name=l138 lab=early_a}
C {devices/lab_pin.sym} 300 1090 0 1 {name=l139 lab=early_ab}
C {devices/lab_pin.sym} 300 1060 0 1 {name=l140 lab=vdd}
C {nfet.sym} 280 1180 0 0 {name=N36 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l141 lab=early_ab}
C {devices/lab_pin.sym} 260 1180 0 0 {name=l142 lab=early_a}
C {devices/lab_pin.sym} 300 1210 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 300 1180 0 1 {name=l144 lab=vss}
C {pfet.sym} 560 940 0 0 {name=N37 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 580 910 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 540 940 0 0 {name=l146 lab=early_ab}
C {devices/lab_pin.sym} 580 970 0 1 {name=l147 lab=early_a_pu}
C {devices/lab_pin.sym} 580 940 0 1 {name=l148 lab=vdd}
C {pfet.sym} 560 1060 0 0 {name=N38 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 580 1030 0 1 {name=l149 lab=early_a_pu}
C {devices/lab_pin.sym} 540 1060 0 0 {name=l150 lab=clk}
C {devices/lab_pin.sym} 580 1090 0 1 {name=l151 lab=early_a}
C {devices/lab_pin.sym} 580 1060 0 1 {name=l152 lab=vdd}
C {nfet.sym} 560 1180 0 0 {name=N39 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 580 1150 0 1 {name=l153 lab=early_a}
C {devices/lab_pin.sym} 540 1180 0 0 {name=l154 lab=clkb}
C {devices/lab_pin.sym} 580 1210 0 1 {name=l155 lab=early_a_pd}
C {devices/lab_pin.sym} 580 1180 0 1 {name=l156 lab=vss}
C {nfet.sym} 560 1300 0 0 {name=N40 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 580 1270 0 1 {name=l157 lab=early_a_pd}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l158 lab=early_ab}
C {devices/lab_pin.sym} 580 1330 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l160 lab=vss}
T {1 fin: keeper} 500 870 0 0 0.2 0.2 {}
C {pfet.sym} 840 1060 0 0 {name=N41 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l161 lab=early_ab}
C {devices/lab_pin.sym} 820 1060 0 0 {name=l162 lab=clk}
C {devices/lab_pin.sym} 860 1090 0 1 {name=l163 lab=early_b}
C {devices/lab_pin.sym} 860 1060 0 1 {name=l164 lab=vdd}
C {nfet.sym} 840 1180 0 0 {name=N42 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l165 lab=early_b}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l166 lab=clkb}
C {devices/lab_pin.sym} 860 1210 0 1 {name=l167 lab=early_ab}
C {devices/lab_pin.sym} 860 1180 0 1 {name=l168 lab=vss}
T {open while ck low} 780 870 0 0 0.2 0.2 {}
C {pfet.sym} 1120 1060 0 0 {name=N43 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1100 1060 0 0 {name=l170 lab=early_b}
C {devices/lab_pin.sym} 1140 1090 0 1 {name=l171 lab=early_bb}
C {devices/lab_pin.sym} 1140 1060 0 1 {name=l172 lab=vdd}
C {nfet.sym} 1120 1180 0 0 {name=N44 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1140 1150 0 1 {name=l173 lab=early_bb}
C {devices/lab_pin.sym} 1100 1180 0 0 {name=l174 lab=early_b}
C {devices/lab_pin.sym} 1140 1210 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1140 1180 0 1 {name=l176 lab=vss}
C {pfet.sym} 1400 940 0 0 {name=N45 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1380 940 0 0 {name=l178 lab=early_bb}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l179 lab=early_b_pu}
C {devices/lab_pin.sym} 1420 940 0 1 {name=l180 lab=vdd}
C {pfet.sym} 1400 1060 0 0 {name=N46 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l181 lab=early_b_pu}
C {devices/lab_pin.sym} 1380 1060 0 0 {name=l182 lab=clkb}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l183 lab=early_b}
C {devices/lab_pin.sym} 1420 1060 0 1 {name=l184 lab=vdd}
C {nfet.sym} 1400 1180 0 0 {name=N47 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l185 lab=early_b}
C {devices/lab_pin.sym} 1380 1180 0 0 {name=l186 lab=clk}
C {devices/lab_pin.sym} 1420 1210 0 1 {name=l187 lab=early_b_pd}
C {devices/lab_pin.sym} 1420 1180 0 1 {name=l188 lab=vss}
C {nfet.sym} 1400 1300 0 0 {name=N48 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l189 lab=early_b_pd}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l190 lab=early_bb}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l192 lab=vss}
T {1 fin: keeper} 1340 870 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1060 0 0 {name=N49 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l193 lab=early_bb}
C {devices/lab_pin.sym} 1660 1060 0 0 {name=l194 lab=clkb}
C {devices/lab_pin.sym} 1700 1090 0 1 {name=l195 lab=early_c}
C {devices/lab_pin.sym} 1700 1060 0 1 {name=l196 lab=vdd}
C {nfet.sym} 1680 1180 0 0 {name=N50 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1700 1150 0 1 {name=l197 lab=early_c}
C {devices/lab_pin.sym} 1660 1180 0 0 {name=l198 lab=clk}
C {devices/lab_pin.sym} 1700 1210 0 1 {name=l199 lab=early_bb}
C {devices/lab_pin.sym} 1700 1180 0 1 {name=l200 lab=vss}
T {retiming latch,
open while ck high} 1620 856 0 0 0.2 0.2 {}
C {pfet.sym} 1960 1060 0 0 {name=N51 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1980 1030 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1940 1060 0 0 {name=l202 lab=early_c}
C {devices/lab_pin.sym} 1980 1090 0 1 {name=l203 lab=q0}
C {devices/lab_pin.sym} 1980 1060 0 1 {name=l204 lab=vdd}
C {nfet.sym} 1960 1180 0 0 {name=N52 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1980 1150 0 1 {name=l205 lab=q0}
C {devices/lab_pin.sym} 1940 1180 0 0 {name=l206 lab=early_c}
C {devices/lab_pin.sym} 1980 1210 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1980 1180 0 1 {name=l208 lab=vss}
T {3 fins: output driver,
also the latch's forward stage} 1900 856 0 0 0.2 0.2 {}
C {pfet.sym} 2240 940 0 0 {name=N53 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2260 910 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2220 940 0 0 {name=l210 lab=q0}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l211 lab=early_c_pu}
C {devices/lab_pin.sym} 2260 940 0 1 {name=l212 lab=vdd}
C {pfet.sym} 2240 1060 0 0 {name=N54 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l213 lab=early_c_pu}
C {devices/lab_pin.sym} 2220 1060 0 0 {name=l214 lab=clk}
C {devices/lab_pin.sym} 2260 1090 0 1 {name=l215 lab=early_c}
C {devices/lab_pin.sym} 2260 1060 0 1 {name=l216 lab=vdd}
C {nfet.sym} 2240 1180 0 0 {name=N55 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2260 1150 0 1 {name=l217 lab=early_c}
C {devices/lab_pin.sym} 2220 1180 0 0 {name=l218 lab=clkb}
C {devices/lab_pin.sym} 2260 1210 0 1 {name=l219 lab=early_c_pd}
C {devices/lab_pin.sym} 2260 1180 0 1 {name=l220 lab=vss}
C {nfet.sym} 2240 1300 0 0 {name=N56 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2260 1270 0 1 {name=l221 lab=early_c_pd}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l222 lab=q0}
C {devices/lab_pin.sym} 2260 1330 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 2260 1300 0 1 {name=l224 lab=vss}
T {1 fin: keeper} 2180 870 0 0 0.2 0.2 {}
T {Wire load, 0.15 fF on every local net} -260 1580 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1680 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l225 lab=ck_1}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l226 lab=vss}
C {devices/capa.sym} 140 1680 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 140 1650 0 1 {name=l227 lab=ck_2}
C {devices/lab_pin.sym} 140 1710 0 1 {name=l228 lab=vss}
C {devices/capa.sym} 280 1680 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 280 1650 0 1 {name=l229 lab=ckb_1}
C {devices/lab_pin.sym} 280 1710 0 1 {name=l230 lab=vss}
C {devices/capa.sym} 420 1680 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 420 1650 0 1 {name=l231 lab=ckb_2}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l232 lab=vss}
C {devices/capa.sym} 560 1680 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 1650 0 1 {name=l233 lab=clk}
C {devices/lab_pin.sym} 560 1710 0 1 {name=l234 lab=vss}
C {devices/capa.sym} 700 1680 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 700 1650 0 1 {name=l235 lab=clkb}
C {devices/lab_pin.sym} 700 1710 0 1 {name=l236 lab=vss}
C {devices/capa.sym} 840 1680 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 840 1650 0 1 {name=l237 lab=db}
C {devices/lab_pin.sym} 840 1710 0 1 {name=l238 lab=vss}
C {devices/capa.sym} 980 1680 0 0 {name=C8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 980 1650 0 1 {name=l239 lab=early_a}
C {devices/lab_pin.sym} 980 1710 0 1 {name=l240 lab=vss}
C {devices/capa.sym} 1120 1680 0 0 {name=C9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1120 1650 0 1 {name=l241 lab=early_a_pd}
C {devices/lab_pin.sym} 1120 1710 0 1 {name=l242 lab=vss}
C {devices/capa.sym} 1260 1680 0 0 {name=C10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1260 1650 0 1 {name=l243 lab=early_a_pu}
C {devices/lab_pin.sym} 1260 1710 0 1 {name=l244 lab=vss}
C {devices/capa.sym} 1400 1680 0 0 {name=C11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1400 1650 0 1 {name=l245 lab=early_ab}
C {devices/lab_pin.sym} 1400 1710 0 1 {name=l246 lab=vss}
C {devices/capa.sym} 1540 1680 0 0 {name=C12 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1540 1650 0 1 {name=l247 lab=early_b}
C {devices/lab_pin.sym} 1540 1710 0 1 {name=l248 lab=vss}
C {devices/capa.sym} 1680 1680 0 0 {name=C13 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1680 1650 0 1 {name=l249 lab=early_b_pd}
C {devices/lab_pin.sym} 1680 1710 0 1 {name=l250 lab=vss}
C {devices/capa.sym} 1820 1680 0 0 {name=C14 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l251 lab=early_b_pu}
C {devices/lab_pin.sym} 1820 1710 0 1 {name=l252 lab=vss}
C {devices/capa.sym} 1960 1680 0 0 {name=C15 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1960 1650 0 1 {name=l253 lab=early_bb}
C {devices/lab_pin.sym} 1960 1710 0 1 {name=l254 lab=vss}
C {devices/capa.sym} 2100 1680 0 0 {name=C16 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 2100 1650 0 1 {name=l255 lab=early_c}
C {devices/lab_pin.sym} 2100 1710 0 1 {name=l256 lab=vss}
C {devices/capa.sym} 0 1880 0 0 {name=C17 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l257 lab=early_c_pd}
C {devices/lab_pin.sym} 0 1910 0 1 {name=l258 lab=vss}
C {devices/capa.sym} 140 1880 0 0 {name=C18 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 140 1850 0 1 {name=l259 lab=early_c_pu}
C {devices/lab_pin.sym} 140 1910 0 1 {name=l260 lab=vss}
C {devices/capa.sym} 280 1880 0 0 {name=C19 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 280 1850 0 1 {name=l261 lab=late_m}
C {devices/lab_pin.sym} 280 1910 0 1 {name=l262 lab=vss}
C {devices/capa.sym} 420 1880 0 0 {name=C20 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 420 1850 0 1 {name=l263 lab=late_m_pd}
C {devices/lab_pin.sym} 420 1910 0 1 {name=l264 lab=vss}
C {devices/capa.sym} 560 1880 0 0 {name=C21 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 1850 0 1 {name=l265 lab=late_m_pu}
C {devices/lab_pin.sym} 560 1910 0 1 {name=l266 lab=vss}
C {devices/capa.sym} 700 1880 0 0 {name=C22 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 700 1850 0 1 {name=l267 lab=late_mb}
C {devices/lab_pin.sym} 700 1910 0 1 {name=l268 lab=vss}
C {devices/capa.sym} 840 1880 0 0 {name=C23 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 840 1850 0 1 {name=l269 lab=late_s}
C {devices/lab_pin.sym} 840 1910 0 1 {name=l270 lab=vss}
C {devices/capa.sym} 980 1880 0 0 {name=C24 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l271 lab=late_s_pd}
C {devices/lab_pin.sym} 980 1910 0 1 {name=l272 lab=vss}
C {devices/capa.sym} 1120 1880 0 0 {name=C25 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1120 1850 0 1 {name=l273 lab=late_s_pu}
C {devices/lab_pin.sym} 1120 1910 0 1 {name=l274 lab=vss}
C {devices/capa.sym} 1260 1880 0 0 {name=C26 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 1260 1850 0 1 {name=l275 lab=late_sb}
C {devices/lab_pin.sym} 1260 1910 0 1 {name=l276 lab=vss}
