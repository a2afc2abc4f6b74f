* ==============================================================================
* dmx14.sp    one-to-four demultiplexer tree
* ==============================================================================

.subckt dmx14 d ck2 ck2b ck4 ck4b q0 q1 q2 q3 vdd vss

* first level at 2 GHz
xfirst  d      ck2  ck2b  early  late  vdd  vss  dmx12

* second level at 1 GHz
xearly  early  ck4  ck4b  q0     q2    vdd  vss  dmx12
xlate   late   ck4  ck4b  q1     q3    vdd  vss  dmx12

* routes
cearly  early  vss  '2f*cscale*wscale'
clate   late   vss  '2f*cscale*wscale'

.ends dmx14
