* ==============================================================================
* rstgen.sp    half-UI replicas and ring reset pulses
* ==============================================================================
* Each ring's pulse is its toggle against the half-UI replica of that toggle,
* so the pulse starts on the data edge and ends half a UI later whatever the
* width of the bit. Ring A follows the rising edges and ring B the falling ones,
* and each replica runs on its own ring's code.

.subckt rstgen d hold free ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 band rr rf vdd vss

xsplit d hold tr tf vdd vss esplit

* replicas
xhdela tr ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10 band tap tan thp thn vdd vss hdel
xhdelb tf cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 band tbp tbn tfhp tfhn vdd vss hdel

* pulses
xpcta  tap tan thp thn hold free rr vdd vss pctl
xpctb  tbp tbn tfhp tfhn hold free rf vdd vss pctl

* routes
ctr    tr vss '2f*cscale*wscale'
ctf    tf vss '2f*cscale*wscale'

.ends rstgen
