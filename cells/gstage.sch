v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* gstage.sch    preset pseudo-differential ring stage
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=in}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=op}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=on}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=pv}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
T {Main inverters} 0 -360 0 0 0.3 0.3 {}
C {pfet.sym} 0 -270 0 0 {name=NMPA model=pmos_lvt nfin=30 m=1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l2 lab=ap}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l3 lab=ip}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 lab=vdd}
T {30 fins: code 0 runs 12 % above 4 GHz at ss under the full DAC off-state} 90 -280 0 0 0.18 0.18 {}
C {pfet.sym} 0 -170 0 0 {name=NMPE model=pmos_lvt nfin=30 m=1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l5 lab=ap}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l6 lab=op}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l7 lab=rstd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l8 lab=vdd}
C {nfet.sym} 0 -30 0 0 {name=NMNE model=nmos_lvt nfin=30 m=1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l9 lab=op}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=an}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l11 lab=rstb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 lab=vss}
C {nfet.sym} 0 70 0 0 {name=NMNA model=nmos_lvt nfin=30 m=1}
C {devices/lab_pin.sym} 20 40 0 1 {name=l13 lab=an}
C {devices/lab_pin.sym} 20 100 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 70 0 0 {name=l15 lab=ip}
C {devices/lab_pin.sym} 20 70 0 1 {name=l16 lab=vss}
C {pfet.sym} 400 -270 0 0 {name=NBPA model=pmos_lvt nfin=30 m=1}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l18 lab=bp}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l20 lab=vdd}
C {pfet.sym} 400 -170 0 0 {name=NBPE model=pmos_lvt nfin=30 m=1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l21 lab=bp}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l22 lab=on}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l23 lab=rstd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l24 lab=vdd}
C {nfet.sym} 400 -30 0 0 {name=NBNE model=nmos_lvt nfin=30 m=1}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l25 lab=on}
C {devices/lab_pin.sym} 420 0 0 1 {name=l26 lab=bn}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l27 lab=rstb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l28 lab=vss}
C {nfet.sym} 400 70 0 0 {name=NBNA model=nmos_lvt nfin=30 m=1}
C {devices/lab_pin.sym} 420 40 0 1 {name=l29 lab=bn}
C {devices/lab_pin.sym} 420 100 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 380 70 0 0 {name=l31 lab=in}
C {devices/lab_pin.sym} 420 70 0 1 {name=l32 lab=vss}
T {Keeper} 800 -360 0 0 0.3 0.3 {}
C {pfet.sym} 800 -170 0 0 {name=NKOP model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l34 lab=on}
C {devices/lab_pin.sym} 780 -170 0 0 {name=l35 lab=op}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l36 lab=vdd}
T {4 fins: keeps op and on complementary under full fdac load, well below the 24-fin presets} 890 -180 0 0 0.18 0.18 {}
C {nfet.sym} 800 -30 0 0 {name=NKON model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l37 lab=on}
C {devices/lab_pin.sym} 820 0 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l39 lab=op}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l40 lab=vss}
C {pfet.sym} 1100 -170 0 0 {name=NKBP model=pmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l42 lab=op}
C {devices/lab_pin.sym} 1080 -170 0 0 {name=l43 lab=on}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l44 lab=vdd}
C {nfet.sym} 1100 -30 0 0 {name=NKBN model=nmos_lvt nfin=4 m=1}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l45 lab=op}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l47 lab=on}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l48 lab=vss}
T {Preset drivers} 0 340 0 0 0.3 0.3 {}
C {pfet.sym} 0 430 0 0 {name=NPOPA model=pmos_lvt nfin=24 m=1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 460 0 1 {name=l50 lab=cp}
C {devices/lab_pin.sym} -20 430 0 0 {name=l51 lab=pvb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l52 lab=vdd}
T {24 fins: flips a loaded node against the keeper in half the pulse} 90 420 0 0 0.18 0.18 {}
C {pfet.sym} 0 530 0 0 {name=NPOPE model=pmos_lvt nfin=24 m=1}
C {devices/lab_pin.sym} 20 500 0 1 {name=l53 lab=cp}
C {devices/lab_pin.sym} 20 560 0 1 {name=l54 lab=op}
C {devices/lab_pin.sym} -20 530 0 0 {name=l55 lab=rstb}
C {devices/lab_pin.sym} 20 530 0 1 {name=l56 lab=vdd}
C {nfet.sym} 0 670 0 0 {name=NPONE model=nmos_lvt nfin=24 m=1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l57 lab=op}
C {devices/lab_pin.sym} 20 700 0 1 {name=l58 lab=cn}
C {devices/lab_pin.sym} -20 670 0 0 {name=l59 lab=rstd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l60 lab=vss}
C {nfet.sym} 0 770 0 0 {name=NPONA model=nmos_lvt nfin=24 m=1}
C {devices/lab_pin.sym} 20 740 0 1 {name=l61 lab=cn}
C {devices/lab_pin.sym} 20 800 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} -20 770 0 0 {name=l63 lab=pvb}
C {devices/lab_pin.sym} 20 770 0 1 {name=l64 lab=vss}
C {pfet.sym} 400 430 0 0 {name=NPBPA model=pmos_lvt nfin=24 m=1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 420 460 0 1 {name=l66 lab=dp}
C {devices/lab_pin.sym} 380 430 0 0 {name=l67 lab=pv}
C {devices/lab_pin.sym} 420 430 0 1 {name=l68 lab=vdd}
C {pfet.sym} 400 530 0 0 {name=NPBPE model=pmos_lvt nfin=24 m=1}
C {devices/lab_pin.sym} 420 500 0 1 {name=l69 lab=dp}
C {devices/lab_pin.sym} 420 560 0 1 {name=l70 lab=on}
C {devices/lab_pin.sym} 380 530 0 0 {name=l71 lab=rstb}
C {devices/lab_pin.sym} 420 530 0 1 {name=l72 lab=vdd}
C {nfet.sym} 400 670 0 0 {name=NPBNE model=nmos_lvt nfin=24 m=1}
C {devices/lab_pin.sym} 420 640 0 1 {name=l73 lab=on}
C {devices/lab_pin.sym} 420 700 0 1 {name=l74 lab=dn}
C {devices/lab_pin.sym} 380 670 0 0 {name=l75 lab=rstd}
C {devices/lab_pin.sym} 420 670 0 1 {name=l76 lab=vss}
C {nfet.sym} 400 770 0 0 {name=NPBNA model=nmos_lvt nfin=24 m=1}
C {devices/lab_pin.sym} 420 740 0 1 {name=l77 lab=dn}
C {devices/lab_pin.sym} 420 800 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 380 770 0 0 {name=l79 lab=pv}
C {devices/lab_pin.sym} 420 770 0 1 {name=l80 lab=vss}
T {Enables and preset level} 800 340 0 0 0.3 0.3 {}
C {pfet.sym} 800 530 0 0 {name=NRBP model=pmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 820 500 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 820 560 0 1 {name=l82 lab=rstb}
C {devices/lab_pin.sym} 780 530 0 0 {name=l83 lab=rst}
C {devices/lab_pin.sym} 820 530 0 1 {name=l84 lab=vdd}
T {8 fins: enables of four drivers} 890 520 0 0 0.18 0.18 {}
C {nfet.sym} 800 670 0 0 {name=NRBN model=nmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 820 640 0 1 {name=l85 lab=rstb}
C {devices/lab_pin.sym} 820 700 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 780 670 0 0 {name=l87 lab=rst}
C {devices/lab_pin.sym} 820 670 0 1 {name=l88 lab=vss}
C {pfet.sym} 1100 530 0 0 {name=NRTP model=pmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l89 lab=rst}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l90 lab=rstd}
C {devices/lab_pin.sym} 1080 530 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l92 lab=vdd}
T {pass gate matches rstd to rstb} 1190 520 0 0 0.18 0.18 {}
C {nfet.sym} 1100 670 0 0 {name=NRTN model=nmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l93 lab=rst}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l94 lab=rstd}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l96 lab=vss}
C {pfet.sym} 1400 530 0 0 {name=NPVP model=pmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l98 lab=pvb}
C {devices/lab_pin.sym} 1380 530 0 0 {name=l99 lab=pv}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l100 lab=vdd}
T {8 fins: P follows the ring between pulses and must settle before the next} 1490 520 0 0 0.18 0.18 {}
C {nfet.sym} 1400 670 0 0 {name=NPVN model=nmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l101 lab=pvb}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l103 lab=pv}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l104 lab=vss}
T {Ports} -260 -60 0 0 0.3 0.3 {}
T {Wire load on local nets} -20 920 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1000 0 0 {name=C1 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l105 lab=an}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l106 lab=vss}
C {devices/capa.sym} 80 1000 0 0 {name=C2 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 80 970 0 1 {name=l107 lab=ap}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l108 lab=vss}
C {devices/capa.sym} 160 1000 0 0 {name=C3 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 160 970 0 1 {name=l109 lab=bn}
C {devices/lab_pin.sym} 160 1030 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 240 1000 0 0 {name=C4 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 240 970 0 1 {name=l111 lab=bp}
C {devices/lab_pin.sym} 240 1030 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 320 1000 0 0 {name=C5 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 320 970 0 1 {name=l113 lab=cn}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 400 1000 0 0 {name=C6 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 400 970 0 1 {name=l115 lab=cp}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 480 1000 0 0 {name=C7 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 480 970 0 1 {name=l117 lab=dn}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 560 1000 0 0 {name=C8 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 560 970 0 1 {name=l119 lab=dp}
C {devices/lab_pin.sym} 560 1030 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 640 1000 0 0 {name=C9 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 640 970 0 1 {name=l121 lab=pvb}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 720 1000 0 0 {name=C10 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 720 970 0 1 {name=l123 lab=rstb}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 800 1000 0 0 {name=C11 value="'0.15f*cscale*wscale'" m=1}
C {devices/lab_pin.sym} 800 970 0 1 {name=l125 lab=rstd}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l126 lab=vss}
