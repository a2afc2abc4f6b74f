* ==============================================================================
* ddel.sp    data delay matching the recovered clock path
* ==============================================================================
* The copy runs the same cells as the clock path from the pulse gate on:
* gate, s2d, one ring stage with its fdac loads, shaper, dummy interpolator
* and c2c.  The half-UI replica is left out, so each clock edge lands half a
* UI after the data edge it follows.

.subckt ddel d c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band nbias dd vdd vss

* pulse gate copy
xgate    d vss vss vss gd gdf vdd vss edge
cgd      gd  vss '2f*cscale*wscale'
cgdf     gdf vss '0.3f*cscale*wscale'

* ring stage copy
xsplit   gd sp sn vdd vss s2d
xstage   sp sn op on vss vss vdd vss gstage
xloadp   op c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band vdd vss fdac
xloadn   on c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band vdd vss fdac
csp      sp vss '2f*cscale*wscale'
csn      sn vss '2f*cscale*wscale'
cop      op vss '2f*cscale*wscale'
con      on vss '2f*cscale*wscale'

* dummy interpolator and c2c
xshape   on op hp hn vdd vss shaper
xdummy   hp hn hp hn nbias ip in vdd vss interp
xc2c     ip in vss dd ddb vdd vss c2c
chp      hp vss '2f*cscale*wscale'
chn      hn vss '2f*cscale*wscale'
cip      ip vss '2f*cscale*wscale'
cin      in vss '2f*cscale*wscale'
cddb     ddb vss '2f*cscale*wscale'

.ends ddel
