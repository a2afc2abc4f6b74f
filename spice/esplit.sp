* ==============================================================================
* esplit.sp    data split into rising and falling edge toggles
* ==============================================================================
* tr toggles on every rising data edge and tf on every falling one, so each
* level lasts at least two UI however narrow the bit, and d = tr xor tf. Both
* are cleared while hold is asserted and the line is low, which puts the pair
* back in step with the line in every hold.

.subckt esplit d hold tr tf vdd vss

xs2d   d sp sn vdd vss s2d
xclr   hold sp clr clrb vdd vss hclr
xtogr  sp clr clrb tr trb vdd vss tog
xtogf  sn clr clrb tf tfb vdd vss tog

* routes
csp    sp   vss '2f*cscale*wscale'
csn    sn   vss '2f*cscale*wscale'
cclr   clr  vss '2f*cscale*wscale'
cclrb  clrb vss '2f*cscale*wscale'

.ends esplit
