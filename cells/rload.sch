v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* rload.sch    gate load equal to a ring's reset net
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vss}
T {Ports} -360 -60 0 0 0.3 0.3 {}
T {Gate load} 0 -260 0 0 0.3 0.3 {}
C {pfet.sym} 0 -70 0 0 {name=N1 model=pmos_lvt nfin=4 m=36}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 lab=vdd}
T {with the stage copy, the enables, presets and reset inverters of four stages} 90 -80 0 0 0.18 0.18 {}
C {nfet.sym} 300 70 0 0 {name=N2 model=nmos_lvt nfin=4 m=36}
C {devices/lab_pin.sym} 320 40 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 320 70 0 1 {name=l8 lab=vss}
T {Wire load on local nets} -20 420 0 0 0.3 0.3 {}
