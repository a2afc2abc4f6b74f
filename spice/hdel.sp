* ==============================================================================
* hdel.sp    half-period replica of the ring stages
* ==============================================================================

* ------------------------------------------------------------------------------
* Driver DAC
* ------------------------------------------------------------------------------
* fdacc with 22 of the band element's 36 capacitor units, for the driver's
* outputs alone. The driver is fed by s2d's fast edges, so under a full band
* load its falling output leads its rising one by 6 to 12 ps more than ck's
* does in band 1, and the replica leg that starts with a falling driver output
* runs 5 to 8 % long. The coarse field and the band switches are fdacc's, so
* band 0 is unchanged. Copy any change of fdacc here.
.subckt fdacd n c7 c8 c9 c10 band vdd vss
NCS1 n c7 x1 vss nmos_lvt l=20n nfin=4 m=1 asej='4 *1.188e-15' adej='4 *1.188e-15' psej='4 *88e-9' pdej='4 *88e-9'
NCL1 vdd x1 vdd vdd pmos_lvt l=20n nfin=56 m=1 asej='56 *1.188e-15' adej='56 *1.188e-15' psej='56 *88e-9' pdej='56 *88e-9'
NCP1 x1 c7 vdd vdd pmos_lvt l=20n nfin=1 m=1 asej='1 *1.188e-15' adej='1 *1.188e-15' psej='1 *88e-9' pdej='1 *88e-9'
CX1 x1 vss '0.15f*cscale*wscale' m=1
NCS2 n c8 x2 vss nmos_lvt l=20n nfin=4 m=2 asej='4 *1.188e-15' adej='4 *1.188e-15' psej='4 *88e-9' pdej='4 *88e-9'
NCL2 vdd x2 vdd vdd pmos_lvt l=20n nfin=56 m=2 asej='56 *1.188e-15' adej='56 *1.188e-15' psej='56 *88e-9' pdej='56 *88e-9'
NCP2 x2 c8 vdd vdd pmos_lvt l=20n nfin=1 m=1 asej='1 *1.188e-15' adej='1 *1.188e-15' psej='1 *88e-9' pdej='1 *88e-9'
CX2 x2 vss '0.15f*cscale*wscale' m=1
NCS3 n c9 x3 vss nmos_lvt l=20n nfin=4 m=4 asej='4 *1.188e-15' adej='4 *1.188e-15' psej='4 *88e-9' pdej='4 *88e-9'
NCL3 vdd x3 vdd vdd pmos_lvt l=20n nfin=56 m=4 asej='56 *1.188e-15' adej='56 *1.188e-15' psej='56 *88e-9' pdej='56 *88e-9'
NCP3 x3 c9 vdd vdd pmos_lvt l=20n nfin=1 m=1 asej='1 *1.188e-15' adej='1 *1.188e-15' psej='1 *88e-9' pdej='1 *88e-9'
CX3 x3 vss '0.15f*cscale*wscale' m=1
NCS4 n c10 x4 vss nmos_lvt l=20n nfin=4 m=8 asej='4 *1.188e-15' adej='4 *1.188e-15' psej='4 *88e-9' pdej='4 *88e-9'
NCL4 vdd x4 vdd vdd pmos_lvt l=20n nfin=56 m=8 asej='56 *1.188e-15' adej='56 *1.188e-15' psej='56 *88e-9' pdej='56 *88e-9'
NCP4 x4 c10 vdd vdd pmos_lvt l=20n nfin=1 m=1 asej='1 *1.188e-15' adej='1 *1.188e-15' psej='1 *88e-9' pdej='1 *88e-9'
CX4 x4 vss '0.15f*cscale*wscale' m=1
NBS n band xb vss nmos_lvt l=20n nfin=4 m=6 asej='4 *1.188e-15' adej='4 *1.188e-15' psej='4 *88e-9' pdej='4 *88e-9'
NBL vdd xb vdd vdd pmos_lvt l=20n nfin=32 m=22 asej='32 *1.188e-15' adej='32 *1.188e-15' psej='32 *88e-9' pdej='32 *88e-9'
NBP xb band vdd vdd pmos_lvt l=20n nfin=1 m=1 asej='1 *1.188e-15' adej='1 *1.188e-15' psej='1 *88e-9' pdej='1 *88e-9'
CXB xb vss '0.15f*cscale*wscale' m=1
.ends fdacd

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
xf0p dp  c7 c8 c9 c10 band vdd vss fdacd
xf0n dn  c7 c8 c9 c10 band vdd vss fdacd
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
