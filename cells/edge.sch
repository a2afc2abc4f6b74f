v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* edge.sch    edge-set pulse latches for the gated rings
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=hp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=hn}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=free}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=rr}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=rf}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
T {Rising-edge detectors} 0 -400 0 0 0.3 0.3 {}
T {each gives a low pulse five inverter delays long (about 40 ps) on a rising input, long enough to flip a latch} 0 -360 0 0 0.2 0.2 {}
C {pfet.sym} 0 -220 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l1 lab=dp1}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l2 lab=dp}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 -80 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l5 lab=dp1}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 lab=dp}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l8 lab=vss}
T {1 fin: delay unit} 50 -160 0 0 0.2 0.2 {}
C {pfet.sym} 200 -220 0 0 {name=N3 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l9 lab=dp2}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l10 lab=dp1}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l12 lab=vdd}
C {nfet.sym} 200 -80 0 0 {name=N4 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l13 lab=dp2}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l14 lab=dp1}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l16 lab=vss}
C {pfet.sym} 400 -220 0 0 {name=N5 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l17 lab=dp3}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l18 lab=dp2}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l20 lab=vdd}
C {nfet.sym} 400 -80 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l21 lab=dp3}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l22 lab=dp2}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l24 lab=vss}
C {pfet.sym} 600 -220 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l25 lab=dp4}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l26 lab=dp3}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l28 lab=vdd}
C {nfet.sym} 600 -80 0 0 {name=N8 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l29 lab=dp4}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l30 lab=dp3}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l32 lab=vss}
C {pfet.sym} 800 -220 0 0 {name=N9 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l33 lab=dp5}
C {devices/lab_pin.sym} 780 -220 0 0 {name=l34 lab=dp4}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l36 lab=vdd}
C {nfet.sym} 800 -80 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l37 lab=dp5}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l38 lab=dp4}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l40 lab=vss}
C {pfet.sym} 1050 -220 0 0 {name=N11 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 -190 0 0 {name=l41 lab=sa_n}
C {devices/lab_pin.sym} 1030 -220 0 0 {name=l42 lab=dp}
C {devices/lab_pin.sym} 1070 -250 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1070 -220 0 0 {name=l44 lab=vdd}
C {pfet.sym} 1140 -220 0 0 {name=N12 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1160 -190 0 0 {name=l45 lab=sa_n}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l46 lab=dp5}
C {devices/lab_pin.sym} 1160 -250 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l48 lab=vdd}
C {nfet.sym} 1050 -80 0 0 {name=N13 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 -110 0 0 {name=l49 lab=sa_n}
C {devices/lab_pin.sym} 1030 -80 0 0 {name=l50 lab=dp}
C {devices/lab_pin.sym} 1070 -50 0 0 {name=l51 lab=sa_n_s1}
C {devices/lab_pin.sym} 1070 -80 0 0 {name=l52 lab=vss}
C {nfet.sym} 1050 10 0 0 {name=N14 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1070 -20 0 0 {name=l53 lab=sa_n_s1}
C {devices/lab_pin.sym} 1030 10 0 0 {name=l54 lab=dp5}
C {devices/lab_pin.sym} 1070 40 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1070 10 0 0 {name=l56 lab=vss}
T {2 fins: sets rr} 1100 -160 0 0 0.2 0.2 {}
C {pfet.sym} 1800 -220 0 0 {name=N15 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1820 -190 0 0 {name=l57 lab=dn1}
C {devices/lab_pin.sym} 1780 -220 0 0 {name=l58 lab=dn}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1800 -80 0 0 {name=N16 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1820 -110 0 0 {name=l61 lab=dn1}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l62 lab=dn}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l64 lab=vss}
C {pfet.sym} 2000 -220 0 0 {name=N17 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2020 -190 0 0 {name=l65 lab=dn2}
C {devices/lab_pin.sym} 1980 -220 0 0 {name=l66 lab=dn1}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2020 -220 0 0 {name=l68 lab=vdd}
C {nfet.sym} 2000 -80 0 0 {name=N18 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2020 -110 0 0 {name=l69 lab=dn2}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l70 lab=dn1}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 -80 0 0 {name=l72 lab=vss}
C {pfet.sym} 2200 -220 0 0 {name=N19 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2220 -190 0 0 {name=l73 lab=dn3}
C {devices/lab_pin.sym} 2180 -220 0 0 {name=l74 lab=dn2}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2220 -220 0 0 {name=l76 lab=vdd}
C {nfet.sym} 2200 -80 0 0 {name=N20 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2220 -110 0 0 {name=l77 lab=dn3}
C {devices/lab_pin.sym} 2180 -80 0 0 {name=l78 lab=dn2}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l80 lab=vss}
C {pfet.sym} 2400 -220 0 0 {name=N21 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2420 -190 0 0 {name=l81 lab=dn4}
C {devices/lab_pin.sym} 2380 -220 0 0 {name=l82 lab=dn3}
C {devices/lab_pin.sym} 2420 -250 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2420 -220 0 0 {name=l84 lab=vdd}
C {nfet.sym} 2400 -80 0 0 {name=N22 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l85 lab=dn4}
C {devices/lab_pin.sym} 2380 -80 0 0 {name=l86 lab=dn3}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l88 lab=vss}
C {pfet.sym} 2600 -220 0 0 {name=N23 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2620 -190 0 0 {name=l89 lab=dn5}
C {devices/lab_pin.sym} 2580 -220 0 0 {name=l90 lab=dn4}
C {devices/lab_pin.sym} 2620 -250 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2620 -220 0 0 {name=l92 lab=vdd}
C {nfet.sym} 2600 -80 0 0 {name=N24 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2620 -110 0 0 {name=l93 lab=dn5}
C {devices/lab_pin.sym} 2580 -80 0 0 {name=l94 lab=dn4}
C {devices/lab_pin.sym} 2620 -50 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2620 -80 0 0 {name=l96 lab=vss}
C {pfet.sym} 2850 -220 0 0 {name=N25 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2870 -190 0 0 {name=l97 lab=sb_n}
C {devices/lab_pin.sym} 2830 -220 0 0 {name=l98 lab=dn}
C {devices/lab_pin.sym} 2870 -250 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2870 -220 0 0 {name=l100 lab=vdd}
C {pfet.sym} 2940 -220 0 0 {name=N26 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2960 -190 0 0 {name=l101 lab=sb_n}
C {devices/lab_pin.sym} 2920 -220 0 0 {name=l102 lab=dn5}
C {devices/lab_pin.sym} 2960 -250 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2960 -220 0 0 {name=l104 lab=vdd}
C {nfet.sym} 2850 -80 0 0 {name=N27 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2870 -110 0 0 {name=l105 lab=sb_n}
C {devices/lab_pin.sym} 2830 -80 0 0 {name=l106 lab=dn}
C {devices/lab_pin.sym} 2870 -50 0 0 {name=l107 lab=sb_n_s1}
C {devices/lab_pin.sym} 2870 -80 0 0 {name=l108 lab=vss}
C {nfet.sym} 2850 10 0 0 {name=N28 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 2870 -20 0 0 {name=l109 lab=sb_n_s1}
C {devices/lab_pin.sym} 2830 10 0 0 {name=l110 lab=dn5}
C {devices/lab_pin.sym} 2870 40 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2870 10 0 0 {name=l112 lab=vss}
T {sets rf} 2900 -160 0 0 0.2 0.2 {}
C {pfet.sym} 3600 -220 0 0 {name=N29 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3620 -190 0 0 {name=l113 lab=hp1}
C {devices/lab_pin.sym} 3580 -220 0 0 {name=l114 lab=hp}
C {devices/lab_pin.sym} 3620 -250 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 3620 -220 0 0 {name=l116 lab=vdd}
C {nfet.sym} 3600 -80 0 0 {name=N30 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3620 -110 0 0 {name=l117 lab=hp1}
C {devices/lab_pin.sym} 3580 -80 0 0 {name=l118 lab=hp}
C {devices/lab_pin.sym} 3620 -50 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3620 -80 0 0 {name=l120 lab=vss}
C {pfet.sym} 3800 -220 0 0 {name=N31 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3820 -190 0 0 {name=l121 lab=hp2}
C {devices/lab_pin.sym} 3780 -220 0 0 {name=l122 lab=hp1}
C {devices/lab_pin.sym} 3820 -250 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 3820 -220 0 0 {name=l124 lab=vdd}
C {nfet.sym} 3800 -80 0 0 {name=N32 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3820 -110 0 0 {name=l125 lab=hp2}
C {devices/lab_pin.sym} 3780 -80 0 0 {name=l126 lab=hp1}
C {devices/lab_pin.sym} 3820 -50 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3820 -80 0 0 {name=l128 lab=vss}
C {pfet.sym} 4000 -220 0 0 {name=N33 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 4020 -190 0 0 {name=l129 lab=hp3}
C {devices/lab_pin.sym} 3980 -220 0 0 {name=l130 lab=hp2}
C {devices/lab_pin.sym} 4020 -250 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 4020 -220 0 0 {name=l132 lab=vdd}
C {nfet.sym} 4000 -80 0 0 {name=N34 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 4020 -110 0 0 {name=l133 lab=hp3}
C {devices/lab_pin.sym} 3980 -80 0 0 {name=l134 lab=hp2}
C {devices/lab_pin.sym} 4020 -50 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 4020 -80 0 0 {name=l136 lab=vss}
C {pfet.sym} 4200 -220 0 0 {name=N35 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 4220 -190 0 0 {name=l137 lab=hp4}
C {devices/lab_pin.sym} 4180 -220 0 0 {name=l138 lab=hp3}
C {devices/lab_pin.sym} 4220 -250 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 4220 -220 0 0 {name=l140 lab=vdd}
C {nfet.sym} 4200 -80 0 0 {name=N36 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 4220 -110 0 0 {name=l141 lab=hp4}
C {devices/lab_pin.sym} 4180 -80 0 0 {name=l142 lab=hp3}
C {devices/lab_pin.sym} 4220 -50 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 4220 -80 0 0 {name=l144 lab=vss}
C {pfet.sym} 4400 -220 0 0 {name=N37 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 4420 -190 0 0 {name=l145 lab=hp5}
C {devices/lab_pin.sym} 4380 -220 0 0 {name=l146 lab=hp4}
C {devices/lab_pin.sym} 4420 -250 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 4420 -220 0 0 {name=l148 lab=vdd}
C {nfet.sym} 4400 -80 0 0 {name=N38 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 4420 -110 0 0 {name=l149 lab=hp5}
C {devices/lab_pin.sym} 4380 -80 0 0 {name=l150 lab=hp4}
C {devices/lab_pin.sym} 4420 -50 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 4420 -80 0 0 {name=l152 lab=vss}
C {pfet.sym} 4650 -220 0 0 {name=N39 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 4670 -190 0 0 {name=l153 lab=ra_n}
C {devices/lab_pin.sym} 4630 -220 0 0 {name=l154 lab=hp}
C {devices/lab_pin.sym} 4670 -250 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 4670 -220 0 0 {name=l156 lab=vdd}
C {pfet.sym} 4740 -220 0 0 {name=N40 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 4760 -190 0 0 {name=l157 lab=ra_n}
C {devices/lab_pin.sym} 4720 -220 0 0 {name=l158 lab=hp5}
C {devices/lab_pin.sym} 4760 -250 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 4760 -220 0 0 {name=l160 lab=vdd}
C {nfet.sym} 4650 -80 0 0 {name=N41 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 4670 -110 0 0 {name=l161 lab=ra_n}
C {devices/lab_pin.sym} 4630 -80 0 0 {name=l162 lab=hp}
C {devices/lab_pin.sym} 4670 -50 0 0 {name=l163 lab=ra_n_s1}
C {devices/lab_pin.sym} 4670 -80 0 0 {name=l164 lab=vss}
C {nfet.sym} 4650 10 0 0 {name=N42 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 4670 -20 0 0 {name=l165 lab=ra_n_s1}
C {devices/lab_pin.sym} 4630 10 0 0 {name=l166 lab=hp5}
C {devices/lab_pin.sym} 4670 40 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 4670 10 0 0 {name=l168 lab=vss}
T {2 fins: ends rr} 4700 -160 0 0 0.2 0.2 {}
C {pfet.sym} 5400 -220 0 0 {name=N43 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 5420 -190 0 0 {name=l169 lab=hn1}
C {devices/lab_pin.sym} 5380 -220 0 0 {name=l170 lab=hn}
C {devices/lab_pin.sym} 5420 -250 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 5420 -220 0 0 {name=l172 lab=vdd}
C {nfet.sym} 5400 -80 0 0 {name=N44 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 5420 -110 0 0 {name=l173 lab=hn1}
C {devices/lab_pin.sym} 5380 -80 0 0 {name=l174 lab=hn}
C {devices/lab_pin.sym} 5420 -50 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 5420 -80 0 0 {name=l176 lab=vss}
C {pfet.sym} 5600 -220 0 0 {name=N45 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 5620 -190 0 0 {name=l177 lab=hn2}
C {devices/lab_pin.sym} 5580 -220 0 0 {name=l178 lab=hn1}
C {devices/lab_pin.sym} 5620 -250 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 5620 -220 0 0 {name=l180 lab=vdd}
C {nfet.sym} 5600 -80 0 0 {name=N46 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 5620 -110 0 0 {name=l181 lab=hn2}
C {devices/lab_pin.sym} 5580 -80 0 0 {name=l182 lab=hn1}
C {devices/lab_pin.sym} 5620 -50 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 5620 -80 0 0 {name=l184 lab=vss}
C {pfet.sym} 5800 -220 0 0 {name=N47 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 5820 -190 0 0 {name=l185 lab=hn3}
C {devices/lab_pin.sym} 5780 -220 0 0 {name=l186 lab=hn2}
C {devices/lab_pin.sym} 5820 -250 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 5820 -220 0 0 {name=l188 lab=vdd}
C {nfet.sym} 5800 -80 0 0 {name=N48 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 5820 -110 0 0 {name=l189 lab=hn3}
C {devices/lab_pin.sym} 5780 -80 0 0 {name=l190 lab=hn2}
C {devices/lab_pin.sym} 5820 -50 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 5820 -80 0 0 {name=l192 lab=vss}
C {pfet.sym} 6000 -220 0 0 {name=N49 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 6020 -190 0 0 {name=l193 lab=hn4}
C {devices/lab_pin.sym} 5980 -220 0 0 {name=l194 lab=hn3}
C {devices/lab_pin.sym} 6020 -250 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 6020 -220 0 0 {name=l196 lab=vdd}
C {nfet.sym} 6000 -80 0 0 {name=N50 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 6020 -110 0 0 {name=l197 lab=hn4}
C {devices/lab_pin.sym} 5980 -80 0 0 {name=l198 lab=hn3}
C {devices/lab_pin.sym} 6020 -50 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 6020 -80 0 0 {name=l200 lab=vss}
C {pfet.sym} 6200 -220 0 0 {name=N51 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 6220 -190 0 0 {name=l201 lab=hn5}
C {devices/lab_pin.sym} 6180 -220 0 0 {name=l202 lab=hn4}
C {devices/lab_pin.sym} 6220 -250 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 6220 -220 0 0 {name=l204 lab=vdd}
C {nfet.sym} 6200 -80 0 0 {name=N52 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 6220 -110 0 0 {name=l205 lab=hn5}
C {devices/lab_pin.sym} 6180 -80 0 0 {name=l206 lab=hn4}
C {devices/lab_pin.sym} 6220 -50 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 6220 -80 0 0 {name=l208 lab=vss}
C {pfet.sym} 6450 -220 0 0 {name=N53 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 6470 -190 0 0 {name=l209 lab=rb_n}
C {devices/lab_pin.sym} 6430 -220 0 0 {name=l210 lab=hn}
C {devices/lab_pin.sym} 6470 -250 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 6470 -220 0 0 {name=l212 lab=vdd}
C {pfet.sym} 6540 -220 0 0 {name=N54 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 6560 -190 0 0 {name=l213 lab=rb_n}
C {devices/lab_pin.sym} 6520 -220 0 0 {name=l214 lab=hn5}
C {devices/lab_pin.sym} 6560 -250 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 6560 -220 0 0 {name=l216 lab=vdd}
C {nfet.sym} 6450 -80 0 0 {name=N55 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 6470 -110 0 0 {name=l217 lab=rb_n}
C {devices/lab_pin.sym} 6430 -80 0 0 {name=l218 lab=hn}
C {devices/lab_pin.sym} 6470 -50 0 0 {name=l219 lab=rb_n_s1}
C {devices/lab_pin.sym} 6470 -80 0 0 {name=l220 lab=vss}
C {nfet.sym} 6450 10 0 0 {name=N56 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 6470 -20 0 0 {name=l221 lab=rb_n_s1}
C {devices/lab_pin.sym} 6430 10 0 0 {name=l222 lab=hn5}
C {devices/lab_pin.sym} 6470 40 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 6470 10 0 0 {name=l224 lab=vss}
T {ends rf} 6500 -160 0 0 0.2 0.2 {}
T {Pulse latches} 0 250 0 0 0.3 0.3 {}
T {hold sets both latches, so each pulse stays high after hold until the end of its own first edge} 0 290 0 0 0.2 0.2 {}
C {pfet.sym} 0 430 0 0 {name=N57 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 460 0 0 {name=l225 lab=hold_n}
C {devices/lab_pin.sym} -20 430 0 0 {name=l226 lab=hold}
C {devices/lab_pin.sym} 20 400 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l228 lab=vdd}
C {nfet.sym} 0 570 0 0 {name=N58 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 20 540 0 0 {name=l229 lab=hold_n}
C {devices/lab_pin.sym} -20 570 0 0 {name=l230 lab=hold}
C {devices/lab_pin.sym} 20 600 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 20 570 0 0 {name=l232 lab=vss}
C {pfet.sym} 300 430 0 0 {name=N59 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 320 460 0 0 {name=l233 lab=qa}
C {devices/lab_pin.sym} 280 430 0 0 {name=l234 lab=sa_n}
C {devices/lab_pin.sym} 320 400 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 320 430 0 0 {name=l236 lab=vdd}
C {pfet.sym} 390 430 0 0 {name=N60 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 410 460 0 0 {name=l237 lab=qa}
C {devices/lab_pin.sym} 370 430 0 0 {name=l238 lab=hold_n}
C {devices/lab_pin.sym} 410 400 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 410 430 0 0 {name=l240 lab=vdd}
C {pfet.sym} 480 430 0 0 {name=N61 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 500 460 0 0 {name=l241 lab=qa}
C {devices/lab_pin.sym} 460 430 0 0 {name=l242 lab=qab}
C {devices/lab_pin.sym} 500 400 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 500 430 0 0 {name=l244 lab=vdd}
C {nfet.sym} 300 570 0 0 {name=N62 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 320 540 0 0 {name=l245 lab=qa}
C {devices/lab_pin.sym} 280 570 0 0 {name=l246 lab=sa_n}
C {devices/lab_pin.sym} 320 600 0 0 {name=l247 lab=qa_s1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l248 lab=vss}
C {nfet.sym} 300 660 0 0 {name=N63 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l249 lab=qa_s1}
C {devices/lab_pin.sym} 280 660 0 0 {name=l250 lab=hold_n}
C {devices/lab_pin.sym} 320 690 0 0 {name=l251 lab=qa_s2}
C {devices/lab_pin.sym} 320 660 0 0 {name=l252 lab=vss}
C {nfet.sym} 300 750 0 0 {name=N64 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 320 720 0 0 {name=l253 lab=qa_s2}
C {devices/lab_pin.sym} 280 750 0 0 {name=l254 lab=qab}
C {devices/lab_pin.sym} 320 780 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 320 750 0 0 {name=l256 lab=vss}
T {3 fins: three in series, fast set} 350 490 0 0 0.2 0.2 {}
C {pfet.sym} 800 430 0 0 {name=N65 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 820 460 0 0 {name=l257 lab=qab}
C {devices/lab_pin.sym} 780 430 0 0 {name=l258 lab=ra_n}
C {devices/lab_pin.sym} 820 400 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 0 {name=l260 lab=vdd}
C {pfet.sym} 890 430 0 0 {name=N66 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 910 460 0 0 {name=l261 lab=qab}
C {devices/lab_pin.sym} 870 430 0 0 {name=l262 lab=qa}
C {devices/lab_pin.sym} 910 400 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 910 430 0 0 {name=l264 lab=vdd}
C {nfet.sym} 800 570 0 0 {name=N67 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 820 540 0 0 {name=l265 lab=qab}
C {devices/lab_pin.sym} 780 570 0 0 {name=l266 lab=ra_n}
C {devices/lab_pin.sym} 820 600 0 0 {name=l267 lab=qab_s1}
C {devices/lab_pin.sym} 820 570 0 0 {name=l268 lab=vss}
C {nfet.sym} 800 660 0 0 {name=N68 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 820 630 0 0 {name=l269 lab=qab_s1}
C {devices/lab_pin.sym} 780 660 0 0 {name=l270 lab=qa}
C {devices/lab_pin.sym} 820 690 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 820 660 0 0 {name=l272 lab=vss}
T {2 fins: latch} 850 490 0 0 0.2 0.2 {}
C {pfet.sym} 1300 430 0 0 {name=N69 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1320 460 0 0 {name=l273 lab=qb}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l274 lab=sb_n}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l276 lab=vdd}
C {pfet.sym} 1390 430 0 0 {name=N70 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1410 460 0 0 {name=l277 lab=qb}
C {devices/lab_pin.sym} 1370 430 0 0 {name=l278 lab=hold_n}
C {devices/lab_pin.sym} 1410 400 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1410 430 0 0 {name=l280 lab=vdd}
C {pfet.sym} 1480 430 0 0 {name=N71 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l281 lab=qb}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l282 lab=qbb}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l284 lab=vdd}
C {nfet.sym} 1300 570 0 0 {name=N72 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1320 540 0 0 {name=l285 lab=qb}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l286 lab=sb_n}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l287 lab=qb_s1}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l288 lab=vss}
C {nfet.sym} 1300 660 0 0 {name=N73 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l289 lab=qb_s1}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l290 lab=hold_n}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l291 lab=qb_s2}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l292 lab=vss}
C {nfet.sym} 1300 750 0 0 {name=N74 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l293 lab=qb_s2}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l294 lab=qbb}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l296 lab=vss}
C {pfet.sym} 1800 430 0 0 {name=N75 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l297 lab=qbb}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l298 lab=rb_n}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l300 lab=vdd}
C {pfet.sym} 1890 430 0 0 {name=N76 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1910 460 0 0 {name=l301 lab=qbb}
C {devices/lab_pin.sym} 1870 430 0 0 {name=l302 lab=qb}
C {devices/lab_pin.sym} 1910 400 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1910 430 0 0 {name=l304 lab=vdd}
C {nfet.sym} 1800 570 0 0 {name=N77 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l305 lab=qbb}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l306 lab=rb_n}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l307 lab=qbb_s1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l308 lab=vss}
C {nfet.sym} 1800 660 0 0 {name=N78 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l309 lab=qbb_s1}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l310 lab=qb}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l312 lab=vss}
T {Output drivers} 0 900 0 0 0.3 0.3 {}
T {free forces both pulses low; the last inverter drives eight ring stages and a latch} 0 940 0 0 0.2 0.2 {}
C {pfet.sym} 0 1040 0 0 {name=N79 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l313 lab=ga_s1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l314 lab=free}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l316 lab=vdd}
C {pfet.sym} 0 1130 0 0 {name=N80 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l317 lab=ga}
C {devices/lab_pin.sym} -20 1130 0 0 {name=l318 lab=qab}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l319 lab=ga_s1}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l320 lab=vdd}
C {nfet.sym} 0 1270 0 0 {name=N81 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l321 lab=ga}
C {devices/lab_pin.sym} -20 1270 0 0 {name=l322 lab=free}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l324 lab=vss}
C {nfet.sym} 90 1270 0 0 {name=N82 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 110 1240 0 0 {name=l325 lab=ga}
C {devices/lab_pin.sym} 70 1270 0 0 {name=l326 lab=qab}
C {devices/lab_pin.sym} 110 1300 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 110 1270 0 0 {name=l328 lab=vss}
T {6 fins up: two in series, fast pulse start} 50 1190 0 0 0.2 0.2 {}
C {pfet.sym} 400 1130 0 0 {name=N83 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l329 lab=gab}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l330 lab=ga}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l332 lab=vdd}
C {nfet.sym} 400 1270 0 0 {name=N84 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 420 1240 0 0 {name=l333 lab=gab}
C {devices/lab_pin.sym} 380 1270 0 0 {name=l334 lab=ga}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l336 lab=vss}
C {pfet.sym} 650 1130 0 0 {name=N85 model=pmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 670 1160 0 0 {name=l337 lab=rr}
C {devices/lab_pin.sym} 630 1130 0 0 {name=l338 lab=gab}
C {devices/lab_pin.sym} 670 1100 0 0 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 670 1130 0 0 {name=l340 lab=vdd}
C {nfet.sym} 650 1270 0 0 {name=N86 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 670 1240 0 0 {name=l341 lab=rr}
C {devices/lab_pin.sym} 630 1270 0 0 {name=l342 lab=gab}
C {devices/lab_pin.sym} 670 1300 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 670 1270 0 0 {name=l344 lab=vss}
T {6n / 8p fins: about 6 fF of load} 700 1190 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1040 0 0 {name=N87 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 1320 1070 0 0 {name=l345 lab=gb_s1}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l346 lab=free}
C {devices/lab_pin.sym} 1320 1010 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 1320 1040 0 0 {name=l348 lab=vdd}
C {pfet.sym} 1300 1130 0 0 {name=N88 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 1320 1160 0 0 {name=l349 lab=gb}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l350 lab=qbb}
C {devices/lab_pin.sym} 1320 1100 0 0 {name=l351 lab=gb_s1}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l352 lab=vdd}
C {nfet.sym} 1300 1270 0 0 {name=N89 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1320 1240 0 0 {name=l353 lab=gb}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l354 lab=free}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l355 lab=vss}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l356 lab=vss}
C {nfet.sym} 1390 1270 0 0 {name=N90 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1410 1240 0 0 {name=l357 lab=gb}
C {devices/lab_pin.sym} 1370 1270 0 0 {name=l358 lab=qbb}
C {devices/lab_pin.sym} 1410 1300 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 1410 1270 0 0 {name=l360 lab=vss}
C {pfet.sym} 1700 1130 0 0 {name=N91 model=pmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1720 1160 0 0 {name=l361 lab=gbb}
C {devices/lab_pin.sym} 1680 1130 0 0 {name=l362 lab=gb}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l364 lab=vdd}
C {nfet.sym} 1700 1270 0 0 {name=N92 model=nmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 1720 1240 0 0 {name=l365 lab=gbb}
C {devices/lab_pin.sym} 1680 1270 0 0 {name=l366 lab=gb}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l368 lab=vss}
C {pfet.sym} 1950 1130 0 0 {name=N93 model=pmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 1970 1160 0 0 {name=l369 lab=rf}
C {devices/lab_pin.sym} 1930 1130 0 0 {name=l370 lab=gbb}
C {devices/lab_pin.sym} 1970 1100 0 0 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 1970 1130 0 0 {name=l372 lab=vdd}
C {nfet.sym} 1950 1270 0 0 {name=N94 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 1970 1240 0 0 {name=l373 lab=rf}
C {devices/lab_pin.sym} 1930 1270 0 0 {name=l374 lab=gbb}
C {devices/lab_pin.sym} 1970 1300 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 1970 1270 0 0 {name=l376 lab=vss}
T {Wire load} 0 1500 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1700 0 0 {name=C1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l377 lab=dn1}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l378 lab=vss}
C {devices/capa.sym} 120 1700 0 0 {name=C2 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l379 lab=dn2}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l380 lab=vss}
C {devices/capa.sym} 240 1700 0 0 {name=C3 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 240 1670 0 0 {name=l381 lab=dn3}
C {devices/lab_pin.sym} 240 1730 0 0 {name=l382 lab=vss}
C {devices/capa.sym} 360 1700 0 0 {name=C4 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 360 1670 0 0 {name=l383 lab=dn4}
C {devices/lab_pin.sym} 360 1730 0 0 {name=l384 lab=vss}
C {devices/capa.sym} 480 1700 0 0 {name=C5 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 480 1670 0 0 {name=l385 lab=dn5}
C {devices/lab_pin.sym} 480 1730 0 0 {name=l386 lab=vss}
C {devices/capa.sym} 600 1700 0 0 {name=C6 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 600 1670 0 0 {name=l387 lab=dp1}
C {devices/lab_pin.sym} 600 1730 0 0 {name=l388 lab=vss}
C {devices/capa.sym} 720 1700 0 0 {name=C7 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l389 lab=dp2}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l390 lab=vss}
C {devices/capa.sym} 840 1700 0 0 {name=C8 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 840 1670 0 0 {name=l391 lab=dp3}
C {devices/lab_pin.sym} 840 1730 0 0 {name=l392 lab=vss}
C {devices/capa.sym} 960 1700 0 0 {name=C9 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 960 1670 0 0 {name=l393 lab=dp4}
C {devices/lab_pin.sym} 960 1730 0 0 {name=l394 lab=vss}
C {devices/capa.sym} 1080 1700 0 0 {name=C10 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l395 lab=dp5}
C {devices/lab_pin.sym} 1080 1730 0 0 {name=l396 lab=vss}
C {devices/capa.sym} 0 1840 0 0 {name=C11 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 1810 0 0 {name=l397 lab=ga}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l398 lab=vss}
C {devices/capa.sym} 120 1840 0 0 {name=C12 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 120 1810 0 0 {name=l399 lab=ga_s1}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l400 lab=vss}
C {devices/capa.sym} 240 1840 0 0 {name=C13 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 240 1810 0 0 {name=l401 lab=gab}
C {devices/lab_pin.sym} 240 1870 0 0 {name=l402 lab=vss}
C {devices/capa.sym} 360 1840 0 0 {name=C14 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 360 1810 0 0 {name=l403 lab=gb}
C {devices/lab_pin.sym} 360 1870 0 0 {name=l404 lab=vss}
C {devices/capa.sym} 480 1840 0 0 {name=C15 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 480 1810 0 0 {name=l405 lab=gb_s1}
C {devices/lab_pin.sym} 480 1870 0 0 {name=l406 lab=vss}
C {devices/capa.sym} 600 1840 0 0 {name=C16 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 600 1810 0 0 {name=l407 lab=gbb}
C {devices/lab_pin.sym} 600 1870 0 0 {name=l408 lab=vss}
C {devices/capa.sym} 720 1840 0 0 {name=C17 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 720 1810 0 0 {name=l409 lab=hn1}
C {devices/lab_pin.sym} 720 1870 0 0 {name=l410 lab=vss}
C {devices/capa.sym} 840 1840 0 0 {name=C18 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 840 1810 0 0 {name=l411 lab=hn2}
C {devices/lab_pin.sym} 840 1870 0 0 {name=l412 lab=vss}
C {devices/capa.sym} 960 1840 0 0 {name=C19 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 960 1810 0 0 {name=l413 lab=hn3}
C {devices/lab_pin.sym} 960 1870 0 0 {name=l414 lab=vss}
C {devices/capa.sym} 1080 1840 0 0 {name=C20 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1080 1810 0 0 {name=l415 lab=hn4}
C {devices/lab_pin.sym} 1080 1870 0 0 {name=l416 lab=vss}
C {devices/capa.sym} 0 1980 0 0 {name=C21 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l417 lab=hn5}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l418 lab=vss}
C {devices/capa.sym} 120 1980 0 0 {name=C22 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 120 1950 0 0 {name=l419 lab=hold_n}
C {devices/lab_pin.sym} 120 2010 0 0 {name=l420 lab=vss}
C {devices/capa.sym} 240 1980 0 0 {name=C23 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 240 1950 0 0 {name=l421 lab=hp1}
C {devices/lab_pin.sym} 240 2010 0 0 {name=l422 lab=vss}
C {devices/capa.sym} 360 1980 0 0 {name=C24 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 360 1950 0 0 {name=l423 lab=hp2}
C {devices/lab_pin.sym} 360 2010 0 0 {name=l424 lab=vss}
C {devices/capa.sym} 480 1980 0 0 {name=C25 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 480 1950 0 0 {name=l425 lab=hp3}
C {devices/lab_pin.sym} 480 2010 0 0 {name=l426 lab=vss}
C {devices/capa.sym} 600 1980 0 0 {name=C26 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 600 1950 0 0 {name=l427 lab=hp4}
C {devices/lab_pin.sym} 600 2010 0 0 {name=l428 lab=vss}
C {devices/capa.sym} 720 1980 0 0 {name=C27 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 720 1950 0 0 {name=l429 lab=hp5}
C {devices/lab_pin.sym} 720 2010 0 0 {name=l430 lab=vss}
C {devices/capa.sym} 840 1980 0 0 {name=C28 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 840 1950 0 0 {name=l431 lab=qa}
C {devices/lab_pin.sym} 840 2010 0 0 {name=l432 lab=vss}
C {devices/capa.sym} 960 1980 0 0 {name=C29 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 960 1950 0 0 {name=l433 lab=qa_s1}
C {devices/lab_pin.sym} 960 2010 0 0 {name=l434 lab=vss}
C {devices/capa.sym} 1080 1980 0 0 {name=C30 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1080 1950 0 0 {name=l435 lab=qa_s2}
C {devices/lab_pin.sym} 1080 2010 0 0 {name=l436 lab=vss}
C {devices/capa.sym} 0 2120 0 0 {name=C31 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 2090 0 0 {name=l437 lab=qab}
C {devices/lab_pin.sym} 0 2150 0 0 {name=l438 lab=vss}
C {devices/capa.sym} 120 2120 0 0 {name=C32 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 120 2090 0 0 {name=l439 lab=qab_s1}
C {devices/lab_pin.sym} 120 2150 0 0 {name=l440 lab=vss}
C {devices/capa.sym} 240 2120 0 0 {name=C33 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 240 2090 0 0 {name=l441 lab=qb}
C {devices/lab_pin.sym} 240 2150 0 0 {name=l442 lab=vss}
C {devices/capa.sym} 360 2120 0 0 {name=C34 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 360 2090 0 0 {name=l443 lab=qb_s1}
C {devices/lab_pin.sym} 360 2150 0 0 {name=l444 lab=vss}
C {devices/capa.sym} 480 2120 0 0 {name=C35 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 480 2090 0 0 {name=l445 lab=qb_s2}
C {devices/lab_pin.sym} 480 2150 0 0 {name=l446 lab=vss}
C {devices/capa.sym} 600 2120 0 0 {name=C36 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 600 2090 0 0 {name=l447 lab=qbb}
C {devices/lab_pin.sym} 600 2150 0 0 {name=l448 lab=vss}
C {devices/capa.sym} 720 2120 0 0 {name=C37 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 720 2090 0 0 {name=l449 lab=qbb_s1}
C {devices/lab_pin.sym} 720 2150 0 0 {name=l450 lab=vss}
C {devices/capa.sym} 840 2120 0 0 {name=C38 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 840 2090 0 0 {name=l451 lab=ra_n}
C {devices/lab_pin.sym} 840 2150 0 0 {name=l452 lab=vss}
C {devices/capa.sym} 960 2120 0 0 {name=C39 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 960 2090 0 0 {name=l453 lab=ra_n_s1}
C {devices/lab_pin.sym} 960 2150 0 0 {name=l454 lab=vss}
C {devices/capa.sym} 1080 2120 0 0 {name=C40 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1080 2090 0 0 {name=l455 lab=rb_n}
C {devices/lab_pin.sym} 1080 2150 0 0 {name=l456 lab=vss}
C {devices/capa.sym} 0 2260 0 0 {name=C41 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l457 lab=rb_n_s1}
C {devices/lab_pin.sym} 0 2290 0 0 {name=l458 lab=vss}
C {devices/capa.sym} 120 2260 0 0 {name=C42 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 120 2230 0 0 {name=l459 lab=sa_n}
C {devices/lab_pin.sym} 120 2290 0 0 {name=l460 lab=vss}
C {devices/capa.sym} 240 2260 0 0 {name=C43 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 240 2230 0 0 {name=l461 lab=sa_n_s1}
C {devices/lab_pin.sym} 240 2290 0 0 {name=l462 lab=vss}
C {devices/capa.sym} 360 2260 0 0 {name=C44 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 360 2230 0 0 {name=l463 lab=sb_n}
C {devices/lab_pin.sym} 360 2290 0 0 {name=l464 lab=vss}
C {devices/capa.sym} 480 2260 0 0 {name=C45 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 480 2230 0 0 {name=l465 lab=sb_n_s1}
C {devices/lab_pin.sym} 480 2290 0 0 {name=l466 lab=vss}
