* ==============================================================================
* dchain.sp    one toggle through a copy of the clock path
* ==============================================================================
* The copy holds the clock path less the half-UI replica: hdel's s2d and
* driver stage, a copy of pctl, the reset drivers under a ring's reset load, a
* ring stage released through its reset, the shaper, a dummy interpolator and
* c2c. A stage copies the ring's restart only on its release, so the chain has
* two stage copies, each held in reset for one level of the toggle, and the
* join passes the copy that was released last.

.subckt dchain t c7 c8 c9 c10 band nbias o ob vdd vss

* ------------------------------------------------------------------------------
* Replica driver copy
* ------------------------------------------------------------------------------

xs2d     t sp sn vdd vss s2d
nksp     sp sn vss vss nmos_lvt l=20n nfin=4 asej='4*1.188e-15' adej='4*1.188e-15' psej='4*88e-9' pdej='4*88e-9'  $ 4 fins, as in hdel
nksn     sn sp vss vss nmos_lvt l=20n nfin=4 asej='4*1.188e-15' adej='4*1.188e-15' psej='4*88e-9' pdej='4*88e-9'  $ 4 fins, as in hdel
xdrv     sn sp tp tn vss vss vdd vss gstage
xf0p     tp c7 c8 c9 c10 band vdd vss fdacd
xf0n     tn c7 c8 c9 c10 band vdd vss fdacd
csp      sp vss '2f*cscale*wscale'
csn      sn vss '2f*cscale*wscale'
ctp      tp vss '2f*cscale*wscale'
ctn      tn vss '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Pulse gate copies and reset drivers
* ------------------------------------------------------------------------------
* pctl's four small gate levels are matched by dxor's two levels behind the
* chain and one output inverter here, and a ring stage stands in for the
* fourth. Its DAC takes the upper coarse bits alone, with c7 and c8 parked,
* because the full coarse field left ddel 3 to 7 ps late and no DAC 6 to 17 ps
* early. gp follows the toggle and gn its complement.

xdel     tp tn up un vss vss vdd vss gstage
xf1p     up vss vss c9 c10 band vdd vss fdacc
xf1n     un vss vss c9 c10 band vdd vss fdacc
cup      up vss '2f*cscale*wscale'
cun      un vss '2f*cscale*wscale'
xcopyp   up gp vdd vss pcopy
xcopyn   un gn vdd vss pcopy
xdrvp    gp gpr vdd vss rdrv
xdrvn    gn gnr vdd vss rdrv
xloadgp  gpr vdd vss rload
xloadgn  gnr vdd vss rload
cgp      gp  vss '2f*cscale*wscale'
cgn      gn  vss '2f*cscale*wscale'
cgpr     gpr vss '2f*cscale*wscale'
cgnr     gnr vss '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Stage copies
* ------------------------------------------------------------------------------
* Each copy is preset with op high and released towards op low, as S4 is
* released from P. xfall is held while the toggle is high and xrise while it
* is low, so xfall's release follows a falling toggle and xrise's a rising one.
* Each output carries a ring node's loads: the coarse and band DAC, S1's input
* and a route.

xfall    vdd vss fp fn gpr vdd vdd vss gstage
xrise    vdd vss rp rn gnr vdd vdd vss gstage
xfl      fp fn flp fln vss vss vdd vss gstage
xrl      rp rn rlp rln vss vss vdd vss gstage
xffp     fp c7 c8 c9 c10 band vdd vss fdacc
xffn     fn c7 c8 c9 c10 band vdd vss fdacc
xfrp     rp c7 c8 c9 c10 band vdd vss fdacc
xfrn     rn c7 c8 c9 c10 band vdd vss fdacc
cfp      fp vss '2f*cscale*wscale'
cfn      fn vss '2f*cscale*wscale'
crp      rp vss '2f*cscale*wscale'
crn      rn vss '2f*cscale*wscale'

* join
* The reset nets select, so the presetting copy is already deselected when its
* preset edge comes, and only release edges reach the shaper.
xjoin    rn rp fp fn gpr gnr jp jn vdd vss cjoin
cjp      jp vss '0.15f*cscale*wscale'
cjn      jn vss '0.15f*cscale*wscale'

* ------------------------------------------------------------------------------
* Dummy interpolator and c2c
* ------------------------------------------------------------------------------

xshape   jp jn hp hn vdd vss shaper
xdummy   hp hn hp hn nbias ip in vdd vss interp
xc2c     ip in vss o ob vdd vss c2c
chp      hp vss '2f*cscale*wscale'
chn      hn vss '2f*cscale*wscale'
cip      ip vss '2f*cscale*wscale'
cin      in vss '2f*cscale*wscale'

.ends dchain
