* ==============================================================================
* hdel.sp    half-period replica of the ring stages
* ==============================================================================

.subckt hdel d c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band dp dn hp hn vdd vss

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
xs2d d   sp  sn  vdd vss s2d

* Cross-coupled pull-downs hold each s2d output's rise until the other has
* fallen, so the driver gets the late rising leg that S3 gives S4. Without
* them the driver's outputs are 11 to 17 ps apart where ck and ckb are 8 to
* 12 ps apart, and the leg that starts with a falling driver output runs up
* to 2.9 ps longer than the other.
nksp sp  sn  vss vss nmos_lvt l=20n nfin=4 asej='4*1.188e-15' adej='4*1.188e-15' psej='4*88e-9' pdej='4*88e-9'  $ 4 fins, driver skew as at ck (2 left ff 3.2 % long)
nksn sn  sp  vss vss nmos_lvt l=20n nfin=4 asej='4*1.188e-15' adej='4*1.188e-15' psej='4*88e-9' pdej='4*88e-9'  $ 4 fins, driver skew as at ck (2 left ff 3.2 % long)

* A ring stage drives the first replica stage, as S4 drives S1, so the replica
* and the pulse start both run from an edge of the ring's own shape. Taken
* crossed, so dp keeps the data's polarity.
xdrv sn  sp  dp  dn  vss vss vdd vss gstage
xh1  dp  dn  h1p h1n vss vss vdd vss gstage
xh2  h1p h1n hp  hn  vss vss vdd vss gstage

* Dummy stage gives h2 the same fan-out as a ring stage.
xh3  hp  hn  h3p h3n vss vss vdd vss gstage

* ------------------------------------------------------------------------------
* Frequency DACs
* ------------------------------------------------------------------------------
xf0p dp  c7 c8 c9 c10 band vdd vss fdacc
xf0n dn  c7 c8 c9 c10 band vdd vss fdacc
xf1p h1p c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band vdd vss fdac
xf1n h1n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band vdd vss fdac
xf2p hp  c7 c8 c9 c10 band vdd vss fdacc
xf2n hn  c7 c8 c9 c10 band vdd vss fdacc

* ------------------------------------------------------------------------------
* Routes
* ------------------------------------------------------------------------------
cw_sp   sp   vss '2f*cscale*wscale'
cw_sn   sn   vss '2f*cscale*wscale'
cw_dp   dp   vss '2f*cscale*wscale'
cw_dn   dn   vss '2f*cscale*wscale'
cw_h1p  h1p  vss '2f*cscale*wscale'
cw_h1n  h1n  vss '2f*cscale*wscale'
cw_hp   hp   vss '2f*cscale*wscale'
cw_hn   hn   vss '2f*cscale*wscale'
cw_c0   c0   vss '2f*cscale*wscale'
cw_c1   c1   vss '2f*cscale*wscale'
cw_c2   c2   vss '2f*cscale*wscale'
cw_c3   c3   vss '2f*cscale*wscale'
cw_c4   c4   vss '2f*cscale*wscale'
cw_c5   c5   vss '2f*cscale*wscale'
cw_c6   c6   vss '2f*cscale*wscale'
cw_c7   c7   vss '2f*cscale*wscale'
cw_c8   c8   vss '2f*cscale*wscale'
cw_c9   c9   vss '2f*cscale*wscale'
cw_c10  c10  vss '2f*cscale*wscale'
cw_band band vss '2f*cscale*wscale'

.ends hdel
