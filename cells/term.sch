v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* term.sch    Thevenin 50 ohm pad termination
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {devices/res.sym} 200 100 0 0 {name=R1 value="'100*rscale'" m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=pad}
T {100 ohm to vdd} 230 140 0 0 0.2 0.2 {}
C {devices/res.sym} 480 100 0 0 {name=R2 value="'100*rscale'" m=1}
C {devices/lab_pin.sym} 480 70 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 480 130 0 0 {name=l4 lab=vss}
T {100 ohm to vss} 510 140 0 0 0.2 0.2 {}
T {Thevenin 50 ohm to vdd/2} -200 -190 0 0 0.3 0.3 {}
