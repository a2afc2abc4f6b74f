* ==============================================================================
* dchain.sp    one toggle through a copy of the clock path
* ==============================================================================
* The copy holds the clock path less the half-UI replica: hdel's s2d and
* driver stage, a copy of pctl's comparing gate and output inverter, the reset
* drivers under a ring's reset load, a ring stage released through its reset,
* the shaper, a dummy interpolator and c2c. A stage copies the ring's restart only on its release, so the chain has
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
xf0p     tp c7 c8 c9 c10 band vdd vss fdacc
xf0n     tn c7 c8 c9 c10 band vdd vss fdacc
csp      sp vss '2f*cscale*wscale'
csn      sn vss '2f*cscale*wscale'
ctp      tp vss '2f*cscale*wscale'
ctn      tn vss '2f*cscale*wscale'

* The driver's outputs stand for the replica's output in pctl, and carry a
* ring node's loads as hdel's do: the coarse and band DAC, a dummy stage as
* the next stage's input and a route.
xtl      tp tn tlp tln vss vss vdd vss gstage

* ------------------------------------------------------------------------------
* Pulse gate copies and reset drivers
* ------------------------------------------------------------------------------
* pctl's four small gate levels are matched by a copy of its comparing gate
* (pcmp) and of its output inverter (pcopy) here, and by dxor's two levels
* behind the chain. Each pcmp takes the toggle where pctl takes its replica,
* so it rises as pctl's xn does when the replica catches up. Only ring node
* copies carry DAC and band loads, so no gate of the chain follows the code
* but through a ring node. gp follows the toggle and gn its complement.

xcmpp    tp tn up vdd vss pcmp
xcmpn    tn tp un vdd vss pcmp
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

* ==============================================================================
* Copy of pctl's comparing gate
* ==============================================================================
* The gate of pctl with t held low, so td alone switches it, through the same
* stack positions as in pctl: rail side in one half, output side in the other.
* x drives pcopy in place of pctl's pulse gate, 14 fins against 6, and the
* arm latch's inputs as in pctl.

.subckt pcmp td tdb x vdd vss

* half with td at the output side
nnt0     x   vss d01 vss nmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl, t held low
nntdb0   d01 tdb vss vss nmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl
nntb0    x   vdd d02 vss nmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl, tb held high
nntd0    d02 td  vss vss nmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl
npt0     u0  vss vdd vdd pmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl, t held low
nptdb0   u0  tdb vdd vdd pmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl
nptb0    x   vdd u0  vdd pmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl, tb held high
nptd0    x   td  u0  vdd pmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl

* half with td at the rail side
nntd1    x   td  d11 vss nmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl
nntb1    d11 vdd vss vss nmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl, tb held high
nntdb1   x   tdb d12 vss nmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl
nnt1     d12 vss vss vss nmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl, t held low
nptd1    u1  td  vdd vdd pmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl
nptb1    u1  vdd vdd vdd pmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl, tb held high
nptdb1   x   tdb u1  vdd pmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl
npt1     x   vss u1  vdd pmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin as pctl, t held low

* arm latch inputs that xn drives in pctl
nnarm    vss x   vss vss nmos_lvt l=20n nfin=1 asej='1*1.188e-15' adej='1*1.188e-15' psej='1*88e-9' pdej='1*88e-9'  $ 1 fin, as the arm latch's pull-down
nparm    vdd x   vdd vdd pmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'  $ 2 fins, as the arm latch's pull-up

* local nets as in pctl
cx       x   vss '0.15f*cscale*wscale'
cd01     d01 vss '0.15f*cscale*wscale'
cd02     d02 vss '0.15f*cscale*wscale'
cd11     d11 vss '0.15f*cscale*wscale'
cd12     d12 vss '0.15f*cscale*wscale'
cu0      u0  vss '0.15f*cscale*wscale'
cu1      u1  vss '0.15f*cscale*wscale'

.ends pcmp
