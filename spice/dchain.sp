* ==============================================================================
* dchain.sp    one toggle through a copy of the clock path
* ==============================================================================
* The copy holds the clock path after the half-UI replica: hdel's s2d, pctl's
* gates, the reset drivers under a ring's reset load, one ring stage with its
* coarse and band loads, the shaper, a dummy interpolator and c2c.

.subckt dchain t c7 c8 c9 c10 band nbias o ob vdd vss

xs2d     t tp tn vdd vss s2d
xcopyp   vss vdd tp tn gp vdd vss pcopy
xcopyn   vss vdd tn tp gn vdd vss pcopy
ctp      tp vss '2f*cscale*wscale'
ctn      tn vss '2f*cscale*wscale'
cgp      gp vss '2f*cscale*wscale'
cgn      gn vss '2f*cscale*wscale'

* delay trim
* 7 fF on each reset driver input brings the worst opening and closing
* margins of the lane within 6 ps of each other at tt.
ctrimp   gp vss '7f*cscale'
ctrimn   gn vss '7f*cscale'

* reset driver copies under the load of a ring's reset net
xdrvp    gp gpr vdd vss rdrv
xdrvn    gn gnr vdd vss rdrv
xloadgp  gpr vdd vss rload
xloadgn  gnr vdd vss rload
cgpr     gpr vss '2f*cscale*wscale'
cgnr     gnr vss '2f*cscale*wscale'

* ring stage copy
* One stage, taken crossed so that the chain keeps its polarity. With two
* stages and no trim the clock sampled 11 ps early at tt.
xstage   gpr gnr op on vss vss vdd vss gstage
xloadp   op c7 c8 c9 c10 band vdd vss fdacc
xloadn   on c7 c8 c9 c10 band vdd vss fdacc

* dummy interpolator and c2c
xshape   on op hp hn vdd vss shaper
xdummy   hp hn hp hn nbias ip in vdd vss interp
xc2c     ip in vss o ob vdd vss c2c
chp      hp vss '2f*cscale*wscale'
chn      hn vss '2f*cscale*wscale'
cip      ip vss '2f*cscale*wscale'
cin      in vss '2f*cscale*wscale'

.ends dchain
