v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* edge.sch     reset pulse gates with hold arming
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=dh}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=hold}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=free}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=rr}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=rf}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {rr = not free and (d and not dh or armA)} 0 -400 0 0 0.3 0.3 {}
T {rf = not free and (not d and dh or armB)} 0 -360 0 0 0.3 0.3 {}
T {armA and armB are set while hold is high and cleared by their own raw pulse.} 0 -320 0 0 0.3 0.3 {}
T {free} 0 -170 0 0 0.3 0.3 {}
T {1 fin: static control} 0 -140 0 0 0.2 0.2 {}
C {pfet.sym} 60 -40 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l1 lab=free}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l3 lab=freeb}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l4 lab=vdd}
C {nfet.sym} 60 80 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 80 0 0 {name=l5 lab=free}
C {devices/lab_pin.sym} 80 50 0 1 {name=l6 lab=freeb}
C {devices/lab_pin.sym} 80 110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 80 80 0 1 {name=l8 lab=vss}
T {d split} 1100 -170 0 0 0.3 0.3 {}
T {nor 3/6 fins takes free in, 1-fin pass gate matches its delay} 1100 -140 0 0 0.2 0.2 {}
C {pfet.sym} 1160 -40 0 0 {name=N3 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l9 lab=free}
C {devices/lab_pin.sym} 1180 -70 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1180 -10 0 1 {name=l11 lab=db_stack}
C {devices/lab_pin.sym} 1180 -40 0 1 {name=l12 lab=vdd}
C {pfet.sym} 1360 -40 0 0 {name=N4 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 1340 -40 0 0 {name=l13 lab=d}
C {devices/lab_pin.sym} 1380 -70 0 1 {name=l14 lab=db_stack}
C {devices/lab_pin.sym} 1380 -10 0 1 {name=l15 lab=db}
C {devices/lab_pin.sym} 1380 -40 0 1 {name=l16 lab=vdd}
C {nfet.sym} 1160 80 0 0 {name=N5 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1140 80 0 0 {name=l17 lab=free}
C {devices/lab_pin.sym} 1180 50 0 1 {name=l18 lab=db}
C {devices/lab_pin.sym} 1180 110 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l20 lab=vss}
C {nfet.sym} 1360 80 0 0 {name=N6 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 1340 80 0 0 {name=l21 lab=d}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l22 lab=db}
C {devices/lab_pin.sym} 1380 110 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1380 80 0 1 {name=l24 lab=vss}
C {pfet.sym} 1560 -40 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l26 lab=d}
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l27 lab=dpass}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l28 lab=vdd}
C {nfet.sym} 1560 80 0 0 {name=N8 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l30 lab=dpass}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l31 lab=d}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l32 lab=vss}
T {dh split} 2200 -170 0 0 0.3 0.3 {}
T {copy of d split, so rr and rf end alike} 2200 -140 0 0 0.2 0.2 {}
C {pfet.sym} 2260 -40 0 0 {name=N9 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 2240 -40 0 0 {name=l33 lab=free}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2280 -10 0 1 {name=l35 lab=dhb_stack}
C {devices/lab_pin.sym} 2280 -40 0 1 {name=l36 lab=vdd}
C {pfet.sym} 2460 -40 0 0 {name=N10 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 2440 -40 0 0 {name=l37 lab=dh}
C {devices/lab_pin.sym} 2480 -70 0 1 {name=l38 lab=dhb_stack}
C {devices/lab_pin.sym} 2480 -10 0 1 {name=l39 lab=dhb}
C {devices/lab_pin.sym} 2480 -40 0 1 {name=l40 lab=vdd}
C {nfet.sym} 2260 80 0 0 {name=N11 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 2240 80 0 0 {name=l41 lab=free}
C {devices/lab_pin.sym} 2280 50 0 1 {name=l42 lab=dhb}
C {devices/lab_pin.sym} 2280 110 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2280 80 0 1 {name=l44 lab=vss}
C {nfet.sym} 2460 80 0 0 {name=N12 model=nmos_lvt nfin=3 m=1}
C {devices/lab_pin.sym} 2440 80 0 0 {name=l45 lab=dh}
C {devices/lab_pin.sym} 2480 50 0 1 {name=l46 lab=dhb}
C {devices/lab_pin.sym} 2480 110 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2480 80 0 1 {name=l48 lab=vss}
C {pfet.sym} 2660 -40 0 0 {name=N13 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2640 -40 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2680 -70 0 1 {name=l50 lab=dh}
C {devices/lab_pin.sym} 2680 -10 0 1 {name=l51 lab=dhpass}
C {devices/lab_pin.sym} 2680 -40 0 1 {name=l52 lab=vdd}
C {nfet.sym} 2660 80 0 0 {name=N14 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 2640 80 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2680 50 0 1 {name=l54 lab=dhpass}
C {devices/lab_pin.sym} 2680 110 0 1 {name=l55 lab=dh}
C {devices/lab_pin.sym} 2680 80 0 1 {name=l56 lab=vss}
T {rise gate} 3300 -170 0 0 0.3 0.3 {}
T {4/6 fins: 2-stack into the output inverter} 3300 -140 0 0 0.2 0.2 {}
C {pfet.sym} 3360 -40 0 0 {name=N15 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 3340 -40 0 0 {name=l57 lab=dpass}
C {devices/lab_pin.sym} 3380 -70 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 3380 -10 0 1 {name=l59 lab=rrb_up}
C {devices/lab_pin.sym} 3380 -40 0 1 {name=l60 lab=vdd}
C {pfet.sym} 3560 -40 0 0 {name=N16 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 3540 -40 0 0 {name=l61 lab=dhb}
C {devices/lab_pin.sym} 3580 -70 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 3580 -10 0 1 {name=l63 lab=rrb_up}
C {devices/lab_pin.sym} 3580 -40 0 1 {name=l64 lab=vdd}
C {pfet.sym} 3760 -40 0 0 {name=N17 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 3740 -40 0 0 {name=l65 lab=armA}
C {devices/lab_pin.sym} 3780 -70 0 1 {name=l66 lab=rrb_up}
C {devices/lab_pin.sym} 3780 -10 0 1 {name=l67 lab=rrb}
C {devices/lab_pin.sym} 3780 -40 0 1 {name=l68 lab=vdd}
C {pfet.sym} 3960 -40 0 0 {name=N18 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 3940 -40 0 0 {name=l69 lab=freeb}
C {devices/lab_pin.sym} 3980 -70 0 1 {name=l70 lab=rrb_up}
C {devices/lab_pin.sym} 3980 -10 0 1 {name=l71 lab=rrb}
C {devices/lab_pin.sym} 3980 -40 0 1 {name=l72 lab=vdd}
C {nfet.sym} 3360 80 0 0 {name=N19 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 3340 80 0 0 {name=l73 lab=dpass}
C {devices/lab_pin.sym} 3380 50 0 1 {name=l74 lab=rrb}
C {devices/lab_pin.sym} 3380 110 0 1 {name=l75 lab=rrb_data}
C {devices/lab_pin.sym} 3380 80 0 1 {name=l76 lab=vss}
C {nfet.sym} 3560 80 0 0 {name=N20 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 3540 80 0 0 {name=l77 lab=dhb}
C {devices/lab_pin.sym} 3580 50 0 1 {name=l78 lab=rrb_data}
C {devices/lab_pin.sym} 3580 110 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3580 80 0 1 {name=l80 lab=vss}
C {nfet.sym} 3760 80 0 0 {name=N21 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3740 80 0 0 {name=l81 lab=armA}
C {devices/lab_pin.sym} 3780 50 0 1 {name=l82 lab=rrb}
C {devices/lab_pin.sym} 3780 110 0 1 {name=l83 lab=rrb_arm}
C {devices/lab_pin.sym} 3780 80 0 1 {name=l84 lab=vss}
C {nfet.sym} 3960 80 0 0 {name=N22 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3940 80 0 0 {name=l85 lab=freeb}
C {devices/lab_pin.sym} 3980 50 0 1 {name=l86 lab=rrb_arm}
C {devices/lab_pin.sym} 3980 110 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3980 80 0 1 {name=l88 lab=vss}
T {fall gate} 0 330 0 0 0.3 0.3 {}
T {copy of rise gate} 0 360 0 0 0.2 0.2 {}
C {pfet.sym} 60 460 0 0 {name=N23 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 40 460 0 0 {name=l89 lab=db}
C {devices/lab_pin.sym} 80 430 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 80 490 0 1 {name=l91 lab=rfb_up}
C {devices/lab_pin.sym} 80 460 0 1 {name=l92 lab=vdd}
C {pfet.sym} 260 460 0 0 {name=N24 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 240 460 0 0 {name=l93 lab=dhpass}
C {devices/lab_pin.sym} 280 430 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 280 490 0 1 {name=l95 lab=rfb_up}
C {devices/lab_pin.sym} 280 460 0 1 {name=l96 lab=vdd}
C {pfet.sym} 460 460 0 0 {name=N25 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 440 460 0 0 {name=l97 lab=armB}
C {devices/lab_pin.sym} 480 430 0 1 {name=l98 lab=rfb_up}
C {devices/lab_pin.sym} 480 490 0 1 {name=l99 lab=rfb}
C {devices/lab_pin.sym} 480 460 0 1 {name=l100 lab=vdd}
C {pfet.sym} 660 460 0 0 {name=N26 model=pmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 640 460 0 0 {name=l101 lab=freeb}
C {devices/lab_pin.sym} 680 430 0 1 {name=l102 lab=rfb_up}
C {devices/lab_pin.sym} 680 490 0 1 {name=l103 lab=rfb}
C {devices/lab_pin.sym} 680 460 0 1 {name=l104 lab=vdd}
C {nfet.sym} 60 580 0 0 {name=N27 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 40 580 0 0 {name=l105 lab=db}
C {devices/lab_pin.sym} 80 550 0 1 {name=l106 lab=rfb}
C {devices/lab_pin.sym} 80 610 0 1 {name=l107 lab=rfb_data}
C {devices/lab_pin.sym} 80 580 0 1 {name=l108 lab=vss}
C {nfet.sym} 260 580 0 0 {name=N28 model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 240 580 0 0 {name=l109 lab=dhpass}
C {devices/lab_pin.sym} 280 550 0 1 {name=l110 lab=rfb_data}
C {devices/lab_pin.sym} 280 610 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 280 580 0 1 {name=l112 lab=vss}
C {nfet.sym} 460 580 0 0 {name=N29 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 580 0 0 {name=l113 lab=armB}
C {devices/lab_pin.sym} 480 550 0 1 {name=l114 lab=rfb}
C {devices/lab_pin.sym} 480 610 0 1 {name=l115 lab=rfb_arm}
C {devices/lab_pin.sym} 480 580 0 1 {name=l116 lab=vss}
C {nfet.sym} 660 580 0 0 {name=N30 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 580 0 0 {name=l117 lab=freeb}
C {devices/lab_pin.sym} 680 550 0 1 {name=l118 lab=rfb_arm}
C {devices/lab_pin.sym} 680 610 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 680 580 0 1 {name=l120 lab=vss}
T {rr driver} 1100 330 0 0 0.3 0.3 {}
T {3x3 fins: 8 stage resets, a latch and a 2 fF route} 1100 360 0 0 0.2 0.2 {}
C {pfet.sym} 1160 460 0 0 {name=N31 model=pmos_lvt nfin=3 m=3}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l121 lab=rrb}
C {devices/lab_pin.sym} 1180 430 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1180 490 0 1 {name=l123 lab=rr}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l124 lab=vdd}
C {nfet.sym} 1160 580 0 0 {name=N32 model=nmos_lvt nfin=3 m=3}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l125 lab=rrb}
C {devices/lab_pin.sym} 1180 550 0 1 {name=l126 lab=rr}
C {devices/lab_pin.sym} 1180 610 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1180 580 0 1 {name=l128 lab=vss}
T {rf driver} 2200 330 0 0 0.3 0.3 {}
T {copy of rr driver} 2200 360 0 0 0.2 0.2 {}
C {pfet.sym} 2260 460 0 0 {name=N33 model=pmos_lvt nfin=3 m=3}
C {devices/lab_pin.sym} 2240 460 0 0 {name=l129 lab=rfb}
C {devices/lab_pin.sym} 2280 430 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2280 490 0 1 {name=l131 lab=rf}
C {devices/lab_pin.sym} 2280 460 0 1 {name=l132 lab=vdd}
C {nfet.sym} 2260 580 0 0 {name=N34 model=nmos_lvt nfin=3 m=3}
C {devices/lab_pin.sym} 2240 580 0 0 {name=l133 lab=rfb}
C {devices/lab_pin.sym} 2280 550 0 1 {name=l134 lab=rf}
C {devices/lab_pin.sym} 2280 610 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2280 580 0 1 {name=l136 lab=vss}
T {arm A} 3300 330 0 0 0.3 0.3 {}
T {1 fin: set while hold, cleared by the first rise} 3300 360 0 0 0.2 0.2 {}
C {pfet.sym} 3360 460 0 0 {name=N35 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3340 460 0 0 {name=l137 lab=dpass}
C {devices/lab_pin.sym} 3380 430 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 3380 490 0 1 {name=l139 lab=riseb}
C {devices/lab_pin.sym} 3380 460 0 1 {name=l140 lab=vdd}
C {pfet.sym} 3560 460 0 0 {name=N36 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3540 460 0 0 {name=l141 lab=dhb}
C {devices/lab_pin.sym} 3580 430 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 3580 490 0 1 {name=l143 lab=riseb}
C {devices/lab_pin.sym} 3580 460 0 1 {name=l144 lab=vdd}
C {nfet.sym} 3360 580 0 0 {name=N37 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3340 580 0 0 {name=l145 lab=dpass}
C {devices/lab_pin.sym} 3380 550 0 1 {name=l146 lab=riseb}
C {devices/lab_pin.sym} 3380 610 0 1 {name=l147 lab=riseb_stack}
C {devices/lab_pin.sym} 3380 580 0 1 {name=l148 lab=vss}
C {nfet.sym} 3560 580 0 0 {name=N38 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3540 580 0 0 {name=l149 lab=dhb}
C {devices/lab_pin.sym} 3580 550 0 1 {name=l150 lab=riseb_stack}
C {devices/lab_pin.sym} 3580 610 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3580 580 0 1 {name=l152 lab=vss}
C {pfet.sym} 3760 460 0 0 {name=N39 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 3740 460 0 0 {name=l153 lab=armA}
C {devices/lab_pin.sym} 3780 430 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 3780 490 0 1 {name=l155 lab=armAb_pstack}
C {devices/lab_pin.sym} 3780 460 0 1 {name=l156 lab=vdd}
C {pfet.sym} 3960 460 0 0 {name=N40 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 3940 460 0 0 {name=l157 lab=riseb}
C {devices/lab_pin.sym} 3980 430 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 3980 490 0 1 {name=l159 lab=armAb_pstack}
C {devices/lab_pin.sym} 3980 460 0 1 {name=l160 lab=vdd}
C {pfet.sym} 4160 460 0 0 {name=N41 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 4140 460 0 0 {name=l161 lab=hold}
C {devices/lab_pin.sym} 4180 430 0 1 {name=l162 lab=armAb_pstack}
C {devices/lab_pin.sym} 4180 490 0 1 {name=l163 lab=armAb}
C {devices/lab_pin.sym} 4180 460 0 1 {name=l164 lab=vdd}
C {nfet.sym} 3760 580 0 0 {name=N42 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3740 580 0 0 {name=l165 lab=armA}
C {devices/lab_pin.sym} 3780 550 0 1 {name=l166 lab=armAb}
C {devices/lab_pin.sym} 3780 610 0 1 {name=l167 lab=armAb_nstack}
C {devices/lab_pin.sym} 3780 580 0 1 {name=l168 lab=vss}
C {nfet.sym} 3960 580 0 0 {name=N43 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 3940 580 0 0 {name=l169 lab=riseb}
C {devices/lab_pin.sym} 3980 550 0 1 {name=l170 lab=armAb_nstack}
C {devices/lab_pin.sym} 3980 610 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 3980 580 0 1 {name=l172 lab=vss}
C {nfet.sym} 4160 580 0 0 {name=N44 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 4140 580 0 0 {name=l173 lab=hold}
C {devices/lab_pin.sym} 4180 550 0 1 {name=l174 lab=armAb}
C {devices/lab_pin.sym} 4180 610 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 4180 580 0 1 {name=l176 lab=vss}
C {pfet.sym} 4360 460 0 0 {name=N45 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 4340 460 0 0 {name=l177 lab=armAb}
C {devices/lab_pin.sym} 4380 430 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 4380 490 0 1 {name=l179 lab=armA}
C {devices/lab_pin.sym} 4380 460 0 1 {name=l180 lab=vdd}
C {nfet.sym} 4360 580 0 0 {name=N46 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 4340 580 0 0 {name=l181 lab=armAb}
C {devices/lab_pin.sym} 4380 550 0 1 {name=l182 lab=armA}
C {devices/lab_pin.sym} 4380 610 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 4380 580 0 1 {name=l184 lab=vss}
T {arm B} 0 830 0 0 0.3 0.3 {}
T {1 fin: set while hold, cleared by the first fall} 0 860 0 0 0.2 0.2 {}
C {pfet.sym} 60 960 0 0 {name=N47 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 960 0 0 {name=l185 lab=db}
C {devices/lab_pin.sym} 80 930 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 80 990 0 1 {name=l187 lab=fallb}
C {devices/lab_pin.sym} 80 960 0 1 {name=l188 lab=vdd}
C {pfet.sym} 260 960 0 0 {name=N48 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 960 0 0 {name=l189 lab=dhpass}
C {devices/lab_pin.sym} 280 930 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 280 990 0 1 {name=l191 lab=fallb}
C {devices/lab_pin.sym} 280 960 0 1 {name=l192 lab=vdd}
C {nfet.sym} 60 1080 0 0 {name=N49 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l193 lab=db}
C {devices/lab_pin.sym} 80 1050 0 1 {name=l194 lab=fallb}
C {devices/lab_pin.sym} 80 1110 0 1 {name=l195 lab=fallb_stack}
C {devices/lab_pin.sym} 80 1080 0 1 {name=l196 lab=vss}
C {nfet.sym} 260 1080 0 0 {name=N50 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 240 1080 0 0 {name=l197 lab=dhpass}
C {devices/lab_pin.sym} 280 1050 0 1 {name=l198 lab=fallb_stack}
C {devices/lab_pin.sym} 280 1110 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 280 1080 0 1 {name=l200 lab=vss}
C {pfet.sym} 460 960 0 0 {name=N51 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 440 960 0 0 {name=l201 lab=armB}
C {devices/lab_pin.sym} 480 930 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 480 990 0 1 {name=l203 lab=armBb_pstack}
C {devices/lab_pin.sym} 480 960 0 1 {name=l204 lab=vdd}
C {pfet.sym} 660 960 0 0 {name=N52 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 640 960 0 0 {name=l205 lab=fallb}
C {devices/lab_pin.sym} 680 930 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 680 990 0 1 {name=l207 lab=armBb_pstack}
C {devices/lab_pin.sym} 680 960 0 1 {name=l208 lab=vdd}
C {pfet.sym} 860 960 0 0 {name=N53 model=pmos_lvt nfin=2 m=1}
C {devices/lab_pin.sym} 840 960 0 0 {name=l209 lab=hold}
C {devices/lab_pin.sym} 880 930 0 1 {name=l210 lab=armBb_pstack}
C {devices/lab_pin.sym} 880 990 0 1 {name=l211 lab=armBb}
C {devices/lab_pin.sym} 880 960 0 1 {name=l212 lab=vdd}
C {nfet.sym} 460 1080 0 0 {name=N54 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 440 1080 0 0 {name=l213 lab=armB}
C {devices/lab_pin.sym} 480 1050 0 1 {name=l214 lab=armBb}
C {devices/lab_pin.sym} 480 1110 0 1 {name=l215 lab=armBb_nstack}
C {devices/lab_pin.sym} 480 1080 0 1 {name=l216 lab=vss}
C {nfet.sym} 660 1080 0 0 {name=N55 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 640 1080 0 0 {name=l217 lab=fallb}
C {devices/lab_pin.sym} 680 1050 0 1 {name=l218 lab=armBb_nstack}
C {devices/lab_pin.sym} 680 1110 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 680 1080 0 1 {name=l220 lab=vss}
C {nfet.sym} 860 1080 0 0 {name=N56 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 840 1080 0 0 {name=l221 lab=hold}
C {devices/lab_pin.sym} 880 1050 0 1 {name=l222 lab=armBb}
C {devices/lab_pin.sym} 880 1110 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 880 1080 0 1 {name=l224 lab=vss}
C {pfet.sym} 1060 960 0 0 {name=N57 model=pmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 960 0 0 {name=l225 lab=armBb}
C {devices/lab_pin.sym} 1080 930 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 1080 990 0 1 {name=l227 lab=armB}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l228 lab=vdd}
C {nfet.sym} 1060 1080 0 0 {name=N58 model=nmos_lvt nfin=1 m=1}
C {devices/lab_pin.sym} 1040 1080 0 0 {name=l229 lab=armBb}
C {devices/lab_pin.sym} 1080 1050 0 1 {name=l230 lab=armB}
C {devices/lab_pin.sym} 1080 1110 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l232 lab=vss}
T {wire load} 0 1520 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1600 0 0 {name=C1 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l233 lab=armA}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l234 lab=vss}
C {devices/capa.sym} 140 1600 0 0 {name=C2 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 140 1570 0 1 {name=l235 lab=armAb}
C {devices/lab_pin.sym} 140 1630 0 1 {name=l236 lab=vss}
C {devices/capa.sym} 280 1600 0 0 {name=C3 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l237 lab=armAb_nstack}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l238 lab=vss}
C {devices/capa.sym} 420 1600 0 0 {name=C4 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l239 lab=armAb_pstack}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l240 lab=vss}
C {devices/capa.sym} 560 1600 0 0 {name=C5 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 560 1570 0 1 {name=l241 lab=armB}
C {devices/lab_pin.sym} 560 1630 0 1 {name=l242 lab=vss}
C {devices/capa.sym} 700 1600 0 0 {name=C6 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l243 lab=armBb}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l244 lab=vss}
C {devices/capa.sym} 840 1600 0 0 {name=C7 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l245 lab=armBb_nstack}
C {devices/lab_pin.sym} 840 1630 0 1 {name=l246 lab=vss}
C {devices/capa.sym} 980 1600 0 0 {name=C8 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l247 lab=armBb_pstack}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l248 lab=vss}
C {devices/capa.sym} 1120 1600 0 0 {name=C9 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l249 lab=db}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l250 lab=vss}
C {devices/capa.sym} 1260 1600 0 0 {name=C10 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l251 lab=db_stack}
C {devices/lab_pin.sym} 1260 1630 0 1 {name=l252 lab=vss}
C {devices/capa.sym} 1400 1600 0 0 {name=C11 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l253 lab=dhb}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l254 lab=vss}
C {devices/capa.sym} 1540 1600 0 0 {name=C12 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1540 1570 0 1 {name=l255 lab=dhb_stack}
C {devices/lab_pin.sym} 1540 1630 0 1 {name=l256 lab=vss}
C {devices/capa.sym} 0 1760 0 0 {name=C13 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l257 lab=dhpass}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l258 lab=vss}
C {devices/capa.sym} 140 1760 0 0 {name=C14 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 140 1730 0 1 {name=l259 lab=dpass}
C {devices/lab_pin.sym} 140 1790 0 1 {name=l260 lab=vss}
C {devices/capa.sym} 280 1760 0 0 {name=C15 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l261 lab=fallb}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l262 lab=vss}
C {devices/capa.sym} 420 1760 0 0 {name=C16 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l263 lab=fallb_stack}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l264 lab=vss}
C {devices/capa.sym} 560 1760 0 0 {name=C17 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 560 1730 0 1 {name=l265 lab=freeb}
C {devices/lab_pin.sym} 560 1790 0 1 {name=l266 lab=vss}
C {devices/capa.sym} 700 1760 0 0 {name=C18 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l267 lab=rfb}
C {devices/lab_pin.sym} 700 1790 0 1 {name=l268 lab=vss}
C {devices/capa.sym} 840 1760 0 0 {name=C19 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 840 1730 0 1 {name=l269 lab=rfb_arm}
C {devices/lab_pin.sym} 840 1790 0 1 {name=l270 lab=vss}
C {devices/capa.sym} 980 1760 0 0 {name=C20 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 980 1730 0 1 {name=l271 lab=rfb_data}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l272 lab=vss}
C {devices/capa.sym} 1120 1760 0 0 {name=C21 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=l273 lab=rfb_up}
C {devices/lab_pin.sym} 1120 1790 0 1 {name=l274 lab=vss}
C {devices/capa.sym} 1260 1760 0 0 {name=C22 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1260 1730 0 1 {name=l275 lab=riseb}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l276 lab=vss}
C {devices/capa.sym} 1400 1760 0 0 {name=C23 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1400 1730 0 1 {name=l277 lab=riseb_stack}
C {devices/lab_pin.sym} 1400 1790 0 1 {name=l278 lab=vss}
C {devices/capa.sym} 1540 1760 0 0 {name=C24 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 1540 1730 0 1 {name=l279 lab=rrb}
C {devices/lab_pin.sym} 1540 1790 0 1 {name=l280 lab=vss}
C {devices/capa.sym} 0 1920 0 0 {name=C25 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l281 lab=rrb_arm}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l282 lab=vss}
C {devices/capa.sym} 140 1920 0 0 {name=C26 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 140 1890 0 1 {name=l283 lab=rrb_data}
C {devices/lab_pin.sym} 140 1950 0 1 {name=l284 lab=vss}
C {devices/capa.sym} 280 1920 0 0 {name=C27 m=1 value="'0.15f*cscale*wscale'"}
C {devices/lab_pin.sym} 280 1890 0 1 {name=l285 lab=rrb_up}
C {devices/lab_pin.sym} 280 1950 0 1 {name=l286 lab=vss}
