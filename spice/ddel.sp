* ==============================================================================
* ddel.sp    data delay matching the recovered clock path
* ==============================================================================
* The copy runs the same cells as the clock path after the half-UI replica:
* s2d, the pulse latches, the reset driver under a ring's reset load, ring
* stages with their fdac loads, shaper, dummy interpolator and c2c. Each data
* edge ends a pulse in the copy of edge, as a replica edge ends a ring's
* pulse, so each clock edge lands half a UI after the data edge it follows. A
* rising data edge also sets the other latch, which is one gate slower than a
* reset.

.subckt ddel d c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band nbias dd vdd vss

* pulse latch copy
xsplit   d sp sn vdd vss s2d
xgate    sn sp sp sn vss vss gn gp vdd vss edge
csp      sp vss '2f*cscale*wscale'
csn      sn vss '2f*cscale*wscale'
cgn      gn vss '2f*cscale*wscale'
cgp      gp vss '2f*cscale*wscale'

* delay trim
* Each latch output carries 2.6 fF beyond its route, which delays dd by 5 ps at
* tt and makes the worst opening and closing margins of the lane equal there.
ctrimn   gn vss '2.6f*cscale'
ctrimp   gp vss '2.6f*cscale'

* reset driver copies under the load of a ring's reset net
xdrvp    gp gpr vdd vss rdrv
xdrvn    gn gnr vdd vss rdrv
xloadgp  gpr vdd vss rload
xloadgn  gnr vdd vss rload
cgpr     gpr vss '2f*cscale*wscale'
cgnr     gnr vss '2f*cscale*wscale'

* ring stage copies
* A released ring reaches its first edge later than a stage passes an input
* edge. With one stage the clock sampled 31 ps after the middle of the eye at
* tt, so the copy has two.
xstage   gpr gnr op on vss vss vdd vss gstage
xloadp   op c7 c8 c9 c10 band vdd vss fdacc
xloadn   on c7 c8 c9 c10 band vdd vss fdacc
xstage2  op on op2 on2 vss vss vdd vss gstage
xload2p  op2 c7 c8 c9 c10 band vdd vss fdacc
xload2n  on2 c7 c8 c9 c10 band vdd vss fdacc
cop      op vss '2f*cscale*wscale'
con      on vss '2f*cscale*wscale'
cop2     op2 vss '2f*cscale*wscale'
con2     on2 vss '2f*cscale*wscale'

* dummy interpolator and c2c
xshape   op2 on2 hp hn vdd vss shaper
xdummy   hp hn hp hn nbias ip in vdd vss interp
xc2c     ip in vss dd ddb vdd vss c2c
chp      hp vss '2f*cscale*wscale'
chn      hn vss '2f*cscale*wscale'
cip      ip vss '2f*cscale*wscale'
cin      in vss '2f*cscale*wscale'
cddb     ddb vss '2f*cscale*wscale'

.ends ddel
