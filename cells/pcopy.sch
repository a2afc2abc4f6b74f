v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* pcopy.sch    copy of the pulse gate output driver
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=r}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {Ports} -360 -60 0 0 0.3 0.3 {}
T {driver} 0 -260 0 0 0.3 0.3 {}
T {8/6 fins as pctl's output inverter, the reset driver's 22-fin input and a route} 0 -230 0 0 0.18 0.18 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=8 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=r}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt nfin=6 m=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=r}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
