* ==============================================================================
* rstgen.sp    half-UI replicas and ring reset pulses
* ==============================================================================
* Each ring's pulse is its toggle against the half-UI replica of that toggle,
* so the pulse starts on the data edge and ends half a UI later whatever the
* width of the bit. Ring A follows the rising edges and ring B the falling ones.

.subckt rstgen d hold free c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band rr rf vdd vss

xsplit d hold tr tf vdd vss esplit

* replicas
xhdela tr c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band tap tan thp thn vdd vss hdel
xhdelb tf c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band tbp tbn tfhp tfhn vdd vss hdel

* pulses
xpcta  tap tan thp thn hold free rr vdd vss pctl
xpctb  tbp tbn tfhp tfhn hold free rf vdd vss pctl

* routes
ctr    tr vss '2f*cscale*wscale'
ctf    tf vss '2f*cscale*wscale'

.ends rstgen
