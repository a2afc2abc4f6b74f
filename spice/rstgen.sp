* ==============================================================================
* rstgen.sp    half-UI replica and ring reset pulses
* ==============================================================================
* The data and its half-UI copy reach edge as complementary pairs, so ring A's
* pulse ends on a rising edge of hp and ring B's on a rising edge of hn,
* through the same gates. The pulses start from a second s2d, because the
* replica's own s2d drives a 26-fin stage and its slow edges made the set
* detectors late enough to cut each pulse to 25 ps.

.subckt rstgen d hold free c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band rr rf vdd vss

xhdel   d c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band dp dn hp hn vdd vss hdel
xsplit  d sp sn vdd vss s2d
xedge   sp sn hp hn hold free rr rf vdd vss edge
csp     sp vss '2f*cscale*wscale'
csn     sn vss '2f*cscale*wscale'

.ends rstgen
