* ==============================================================================
* gro.sp    gated ring oscillator with polarity latch
* ==============================================================================

.subckt gro rst hold set c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band ck ckb vdd vss

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
* S1 takes S4 crossed. Presets hold S4 at P and point its input the other way,
* so the first edge after rst falls is one stage delay away.
xs1 ckb ck  s1p s1n rsti p  vdd vss gstage
xs2 s1p s1n s2p s2n rsti pb vdd vss gstage
xs3 s2p s2n s3p s3n rsti p  vdd vss gstage
xs4 s3p s3n ck  ckb rsti p  vdd vss gstage

* reset driver
* The latch closes on the same net that freezes the stages. On the bare pulse
* it closed while the stages were still running, so a ring edge in between
* left P stale and the presets pulled ck back.
xdrv rst rsti vdd vss rdrv

* polarity latch
* The latch follows s2p, the level that ck takes two stages later. With s3n,
* one stage ahead, a ring 28 ps late on its data edge at ss was frozen 24 ps
* after s3n moved, the latch missed it, and the ring restarted in antiphase.
* Two stages centre the window on the freeze, which lands about one stage after
* a ring edge.
xpol rsti hold set s2p p pb vdd vss pol

* ------------------------------------------------------------------------------
* Frequency DACs
* ------------------------------------------------------------------------------
* The fine field is on S1 and S3 only, and S2 and S4 carry the coarse and
* band loads alone, which halves the fine step against a field on every node.
* hdel's first stage carries the fine field in the same way, so its
* two stages stay half of this ring.
xf1p s1p c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band vdd vss fdac
xf1n s1n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band vdd vss fdac
xf2p s2p c7 c8 c9 c10 band vdd vss fdacc
xf2n s2n c7 c8 c9 c10 band vdd vss fdacc
xf3p s3p c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band vdd vss fdac
xf3n s3n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band vdd vss fdac
xf4p ck  c7 c8 c9 c10 band vdd vss fdacc
xf4n ckb c7 c8 c9 c10 band vdd vss fdacc

* ------------------------------------------------------------------------------
* Routes
* ------------------------------------------------------------------------------
cw_s1p  s1p  vss '2f*cscale*wscale'
cw_s1n  s1n  vss '2f*cscale*wscale'
cw_s2p  s2p  vss '2f*cscale*wscale'
cw_s2n  s2n  vss '2f*cscale*wscale'
cw_s3p  s3p  vss '2f*cscale*wscale'
cw_s3n  s3n  vss '2f*cscale*wscale'
cw_ck   ck   vss '2f*cscale*wscale'
cw_ckb  ckb  vss '2f*cscale*wscale'
cw_rst  rst  vss '2f*cscale*wscale'
cw_rsti rsti vss '2f*cscale*wscale'
cw_p    p    vss '2f*cscale*wscale'
cw_pb   pb   vss '2f*cscale*wscale'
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

.ends gro
