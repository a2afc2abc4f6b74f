* ==============================================================================
* rx_lane.sp    receive lane from pad to 8-bit word
* ==============================================================================

.subckt rx_lane pad vref hold free cal den band t0 t1 t2 t3 t4 t5
+ ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10
+ cmp q0 q1 q2 q3 q4 q5 q6 q7 bclk fa fb vdd vss

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

xterm    pad vdd vss term
xbias    den nbias vdd vss bias
xcomp    pad vref cal tp tn nbias cmp vdd vss comp
xtrim    t0 t1 t2 t3 t4 t5 nbias tp tn vdd vss trimdac
cnbias   nbias vss '2f*cscale*wscale'
ccmp     cmp   vss '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Clock recovery
* ------------------------------------------------------------------------------

xrst     cmp holdi free ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10
+        cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 band rr rf vdd vss rstgen
xringa   rr holdi vss ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10 band cka ckab vdd vss gro
xringb   rf holdi vdd cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 band ckb ckbb vdd vss gro
xshapea  cka ckab sap san vdd vss shaper
xshapeb  ckb ckbb sbp sbn vdd vss shaper
xinterp  sap san sbp sbn nbias ip in vdd vss interp
xc2c     ip in gate ck ckn vdd vss c2c
xhctl    hold free ck bclk cka holdi gate vdd vss hctl
csap     sap   vss '2f*cscale*wscale'
csan     san   vss '2f*cscale*wscale'
csbp     sbp   vss '2f*cscale*wscale'
csbn     sbn   vss '2f*cscale*wscale'
cip      ip    vss '2f*cscale*wscale'
cin      in    vss '2f*cscale*wscale'
cck      ck    vss '2f*cscale*wscale'
cckn     ckn   vss '2f*cscale*wscale'
choldi   holdi vss '2f*cscale*wscale'
cgate    gate  vss '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Ring counters for the trim
* ------------------------------------------------------------------------------
* The dividers run only while free is set and stay cleared in mission mode.
xdiva    cka free fa vdd vss div32
xdivb    ckb free fb vdd vss div32

* ------------------------------------------------------------------------------
* Data path
* ------------------------------------------------------------------------------

xddel    cmp holdi ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10
+        cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 band nbias dd vdd vss ddel
xretime  dd ck ckn qe qo vdd vss retime
xcdiv    ck gate ck2 ck2b ck4 ck4b bclk vdd vss cdiv
* qo carries the bit just before qe's, so the odd tree gives q0, q2, q4 and q6.
xdmxe    qe ck2 ck2b ck4 ck4b q1 q3 q5 q7 vdd vss dmx14
xdmxo    qo ck2 ck2b ck4 ck4b q0 q2 q4 q6 vdd vss dmx14
cdd      dd    vss '2f*cscale*wscale'
cqe      qe    vss '2f*cscale*wscale'
cqo      qo    vss '2f*cscale*wscale'
cck2     ck2   vss '2f*cscale*wscale'
cck2b    ck2b  vss '2f*cscale*wscale'
cck4     ck4   vss '2f*cscale*wscale'
cck4b    ck4b  vss '2f*cscale*wscale'
cbclk    bclk  vss '2f*cscale*wscale'

.ends rx_lane
