* ==============================================================================
* rstgen.sp    ring reset pulses from data and half-UI replica
* ==============================================================================

.subckt rstgen d hold free c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band rr rf vdd vss

* half-UI replica
xhdel  d c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band dh vdd vss hdel

* pulse gates
xedge  d dh hold free rr rf vdd vss edge

* routes
cdh    dh  vss  '2f*cscale*wscale'

.ends rstgen
