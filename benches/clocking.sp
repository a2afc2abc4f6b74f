* clocking bench: retime, cdiv, dmx14 and hctl at 8 Gb/s
* ==============================================================================
* clocking.sp    retime, dividers, demultiplexer and hold control
* ==============================================================================

.include spice/dmx14.sp

* defaults for hand runs, overridden at each corner
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param route='2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Supplies, clock, hold and data
* ------------------------------------------------------------------------------

vmain  vdd  0  {vdd}
vaux   vaux 0  {vdd}

* ck starts with a rising edge at the centre of bit 10, 312.5 ps after hold falls
vck    ck_src   0  PULSE(0 {vdd} 1302.5p 20p 20p 105p 250p)
vckb   ckb_src  0  PULSE({vdd} 0 1302.5p 20p 20p 105p 250p)
vhold  hold_src 0  PWL(0 {vdd} 990p {vdd} 1010p 0)
rck    ck_src   ck    100
rckb   ckb_src  ckb   100
rhold  hold_src hold  100

* word 0xD6B1 repeated, first bit first, edges at bit boundaries
vdata  data_src 0  PWL( 0p {vdd} 240p {vdd} 260p 0 365p 0 385p {vdd} 490p {vdd} 510p 0
+ 615p 0 635p {vdd} 865p {vdd} 885p 0 990p 0 1010p {vdd} 1115p {vdd} 1135p 0 1240p 0
+ 1260p {vdd} 1490p {vdd} 1510p 0 1865p 0 1885p {vdd} 2000p {vdd}) r=0
rdata  data_src d  100

* ------------------------------------------------------------------------------
* Receive path
* ------------------------------------------------------------------------------

xretime  d  ck  ckb  qe  qo  vdd  0  retime
xdiv     ck  hold  ck2  ck2b  ck4  ck4b  bclk  vdd  0  cdiv

* qo carries the earlier bit of each pair, so the odd tree gives q0 q2 q4 q6
xodd     qo  ck2  ck2b  ck4  ck4b  q0  q2  q4  q6  vdd  0  dmx14
xeven    qe  ck2  ck2b  ck4  ck4b  q1  q3  q5  q7  vdd  0  dmx14

* routes
cd      d     0  {route}
cck     ck    0  {route}
cckb    ckb   0  {route}
cqe     qe    0  {route}
cqo     qo    0  {route}
cck2    ck2   0  {route}
cck2b   ck2b  0  {route}
cck4    ck4   0  {route}
cck4b   ck4b  0  {route}
cbclk   bclk  0  {route}
cq0     q0    0  {route}
cq1     q1    0  {route}
cq2     q2    0  {route}
cq3     q3    0  {route}
cq4     q4    0  {route}
cq5     q5    0  {route}
cq6     q6    0  {route}
cq7     q7    0  {route}

* word register inputs
.subckt sink in vdd vss
nup    out  in  vdd  vdd  pmos_lvt  l=20n  nfin=1  m=1
ndown  out  in  vss  vss  nmos_lvt  l=20n  nfin=1  m=1
.ends sink
xsink_q0    q0    vdd  0  sink
xsink_q1    q1    vdd  0  sink
xsink_q2    q2    vdd  0  sink
xsink_q3    q3    vdd  0  sink
xsink_q4    q4    vdd  0  sink
xsink_q5    q5    vdd  0  sink
xsink_q6    q6    vdd  0  sink
xsink_q7    q7    vdd  0  sink
xsink_bclk  bclk  vdd  0  sink

* ------------------------------------------------------------------------------
* Word check at bclk rising edges
* ------------------------------------------------------------------------------

* Capture k (k = 0 at the first bclk rise) holds bits 8k+3 to 8k+10 on q0 to q7,
* where bit 10 is the one at the first ck rise. Capture 0 is partial and is skipped.
.meas tran vsupply FIND v(vdd) AT=100p

.meas tran w1q0   FIND v(q0) WHEN v(bclk)='vdd/2' RISE=2
.meas tran w1q1   FIND v(q1) WHEN v(bclk)='vdd/2' RISE=2
.meas tran w1q2   FIND v(q2) WHEN v(bclk)='vdd/2' RISE=2
.meas tran w1q3   FIND v(q3) WHEN v(bclk)='vdd/2' RISE=2
.meas tran w1q4   FIND v(q4) WHEN v(bclk)='vdd/2' RISE=2
.meas tran w1q5   FIND v(q5) WHEN v(bclk)='vdd/2' RISE=2
.meas tran w1q6   FIND v(q6) WHEN v(bclk)='vdd/2' RISE=2
.meas tran w1q7   FIND v(q7) WHEN v(bclk)='vdd/2' RISE=2
.meas tran w1_errors param='(w1q0<vsupply/2)+(w1q1>vsupply/2)+(w1q2>vsupply/2)+(w1q3>vsupply/2)+(w1q4<vsupply/2)+(w1q5<vsupply/2)+(w1q6<vsupply/2)+(w1q7>vsupply/2)'

.meas tran w2q0   FIND v(q0) WHEN v(bclk)='vdd/2' RISE=3
.meas tran w2q1   FIND v(q1) WHEN v(bclk)='vdd/2' RISE=3
.meas tran w2q2   FIND v(q2) WHEN v(bclk)='vdd/2' RISE=3
.meas tran w2q3   FIND v(q3) WHEN v(bclk)='vdd/2' RISE=3
.meas tran w2q4   FIND v(q4) WHEN v(bclk)='vdd/2' RISE=3
.meas tran w2q5   FIND v(q5) WHEN v(bclk)='vdd/2' RISE=3
.meas tran w2q6   FIND v(q6) WHEN v(bclk)='vdd/2' RISE=3
.meas tran w2q7   FIND v(q7) WHEN v(bclk)='vdd/2' RISE=3
.meas tran w2_errors param='(w2q0<vsupply/2)+(w2q1>vsupply/2)+(w2q2<vsupply/2)+(w2q3<vsupply/2)+(w2q4>vsupply/2)+(w2q5<vsupply/2)+(w2q6>vsupply/2)+(w2q7<vsupply/2)'

.meas tran w3q0   FIND v(q0) WHEN v(bclk)='vdd/2' RISE=4
.meas tran w3q1   FIND v(q1) WHEN v(bclk)='vdd/2' RISE=4
.meas tran w3q2   FIND v(q2) WHEN v(bclk)='vdd/2' RISE=4
.meas tran w3q3   FIND v(q3) WHEN v(bclk)='vdd/2' RISE=4
.meas tran w3q4   FIND v(q4) WHEN v(bclk)='vdd/2' RISE=4
.meas tran w3q5   FIND v(q5) WHEN v(bclk)='vdd/2' RISE=4
.meas tran w3q6   FIND v(q6) WHEN v(bclk)='vdd/2' RISE=4
.meas tran w3q7   FIND v(q7) WHEN v(bclk)='vdd/2' RISE=4
.meas tran w3_errors param='(w3q0<vsupply/2)+(w3q1>vsupply/2)+(w3q2>vsupply/2)+(w3q3>vsupply/2)+(w3q4<vsupply/2)+(w3q5<vsupply/2)+(w3q6<vsupply/2)+(w3q7>vsupply/2)'

.meas tran w4q0   FIND v(q0) WHEN v(bclk)='vdd/2' RISE=5
.meas tran w4q1   FIND v(q1) WHEN v(bclk)='vdd/2' RISE=5
.meas tran w4q2   FIND v(q2) WHEN v(bclk)='vdd/2' RISE=5
.meas tran w4q3   FIND v(q3) WHEN v(bclk)='vdd/2' RISE=5
.meas tran w4q4   FIND v(q4) WHEN v(bclk)='vdd/2' RISE=5
.meas tran w4q5   FIND v(q5) WHEN v(bclk)='vdd/2' RISE=5
.meas tran w4q6   FIND v(q6) WHEN v(bclk)='vdd/2' RISE=5
.meas tran w4q7   FIND v(q7) WHEN v(bclk)='vdd/2' RISE=5
.meas tran w4_errors param='(w4q0<vsupply/2)+(w4q1>vsupply/2)+(w4q2<vsupply/2)+(w4q3<vsupply/2)+(w4q4>vsupply/2)+(w4q5<vsupply/2)+(w4q6>vsupply/2)+(w4q7<vsupply/2)'

.meas tran w5q0   FIND v(q0) WHEN v(bclk)='vdd/2' RISE=6
.meas tran w5q1   FIND v(q1) WHEN v(bclk)='vdd/2' RISE=6
.meas tran w5q2   FIND v(q2) WHEN v(bclk)='vdd/2' RISE=6
.meas tran w5q3   FIND v(q3) WHEN v(bclk)='vdd/2' RISE=6
.meas tran w5q4   FIND v(q4) WHEN v(bclk)='vdd/2' RISE=6
.meas tran w5q5   FIND v(q5) WHEN v(bclk)='vdd/2' RISE=6
.meas tran w5q6   FIND v(q6) WHEN v(bclk)='vdd/2' RISE=6
.meas tran w5q7   FIND v(q7) WHEN v(bclk)='vdd/2' RISE=6
.meas tran w5_errors param='(w5q0<vsupply/2)+(w5q1>vsupply/2)+(w5q2>vsupply/2)+(w5q3>vsupply/2)+(w5q4<vsupply/2)+(w5q5<vsupply/2)+(w5q6<vsupply/2)+(w5q7>vsupply/2)'

.meas tran w6q0   FIND v(q0) WHEN v(bclk)='vdd/2' RISE=7
.meas tran w6q1   FIND v(q1) WHEN v(bclk)='vdd/2' RISE=7
.meas tran w6q2   FIND v(q2) WHEN v(bclk)='vdd/2' RISE=7
.meas tran w6q3   FIND v(q3) WHEN v(bclk)='vdd/2' RISE=7
.meas tran w6q4   FIND v(q4) WHEN v(bclk)='vdd/2' RISE=7
.meas tran w6q5   FIND v(q5) WHEN v(bclk)='vdd/2' RISE=7
.meas tran w6q6   FIND v(q6) WHEN v(bclk)='vdd/2' RISE=7
.meas tran w6q7   FIND v(q7) WHEN v(bclk)='vdd/2' RISE=7
.meas tran w6_errors param='(w6q0<vsupply/2)+(w6q1>vsupply/2)+(w6q2<vsupply/2)+(w6q3<vsupply/2)+(w6q4>vsupply/2)+(w6q5<vsupply/2)+(w6q6>vsupply/2)+(w6q7<vsupply/2)'

.meas tran word_errors param='w1_errors+w2_errors+w3_errors+w4_errors+w5_errors+w6_errors'
.meas tran order_ok param='word_errors < 0.5 ? 1 : 0'
.meas tran bits_checked param='48'

* ------------------------------------------------------------------------------
* Start-up and power
* ------------------------------------------------------------------------------

.meas tran first_ck   WHEN v(ck)='vdd/2' RISE=1
.meas tran first_bclk WHEN v(bclk)='vdd/2' RISE=1
.meas tran first_bclk_rise_ps param='(first_bclk - first_ck)*1e12'
.meas tran isupply AVG i(vmain) FROM=4n TO=8n
.meas tran power_uw param='-isupply*vsupply*1e6'

* ------------------------------------------------------------------------------
* Hold entry at a falling edge of ck
* ------------------------------------------------------------------------------

* Each divider copy gets hold at a different fall of its clock, with ck2 ck4 at 00, 10
* and 01 just before, and its clock then stays low. The output that toggled away from
* its reset level at that fall must come back as a full pulse. The last copy gets
* hold 90 ps after the fall, as late as the hold control gives it at ss.
vhold_a  hold_a_src 0  PWL(0 {vdd} 990p {vdd} 1010p 0 3427.5p 0 3447.5p {vdd})
rhold_a  hold_a_src hold_a  100
vck_a  ck_a_src 0  PWL( 0 0 1302.5p 0 1322.5p {vdd} 1427.5p {vdd} 1447.5p 0 1552.5p 0
+ 1572.5p {vdd} 1677.5p {vdd} 1697.5p 0 1802.5p 0 1822.5p {vdd} 1927.5p {vdd} 1947.5p
+ 0 2052.5p 0 2072.5p {vdd} 2177.5p {vdd} 2197.5p 0 2302.5p 0 2322.5p {vdd} 2427.5p
+ {vdd} 2447.5p 0 2552.5p 0 2572.5p {vdd} 2677.5p {vdd} 2697.5p 0 2802.5p 0 2822.5p
+ {vdd} 2927.5p {vdd} 2947.5p 0 3052.5p 0 3072.5p {vdd} 3177.5p {vdd} 3197.5p 0
+ 3302.5p 0 3322.5p {vdd} 3427.5p {vdd} 3447.5p 0)
rck_a  ck_a_src ck_a  100
cck_a  ck_a  0  {route}
xdiv_a  ck_a  hold_a  a_ck2  a_ck2b  a_ck4  a_ck4b  a_bclk  vaux  0  cdiv
ca_ck2    a_ck2    0  {route}
ca_ck2b   a_ck2b   0  {route}
ca_ck4    a_ck4    0  {route}
ca_ck4b   a_ck4b   0  {route}
ca_bclk   a_bclk   0  {route}
.meas tran a_up    WHEN v(a_ck2)='vdd/2' RISE=1 TD=3417.5p
.meas tran a_down  WHEN v(a_ck2)='vdd/2' FALL=1 TD=3417.5p
.meas tran a_left  FIND par('v(a_ck2)+v(a_ck4)+3*vdd-v(a_ck2b)-v(a_ck4b)-v(a_bclk)') AT=8.5n
.meas tran a_pulse_ps param='(a_down-a_up)*1e12'

vhold_b  hold_b_src 0  PWL(0 {vdd} 990p {vdd} 1010p 0 3677.5p 0 3697.5p {vdd})
rhold_b  hold_b_src hold_b  100
vck_b  ck_b_src 0  PWL( 0 0 1302.5p 0 1322.5p {vdd} 1427.5p {vdd} 1447.5p 0 1552.5p 0
+ 1572.5p {vdd} 1677.5p {vdd} 1697.5p 0 1802.5p 0 1822.5p {vdd} 1927.5p {vdd} 1947.5p
+ 0 2052.5p 0 2072.5p {vdd} 2177.5p {vdd} 2197.5p 0 2302.5p 0 2322.5p {vdd} 2427.5p
+ {vdd} 2447.5p 0 2552.5p 0 2572.5p {vdd} 2677.5p {vdd} 2697.5p 0 2802.5p 0 2822.5p
+ {vdd} 2927.5p {vdd} 2947.5p 0 3052.5p 0 3072.5p {vdd} 3177.5p {vdd} 3197.5p 0
+ 3302.5p 0 3322.5p {vdd} 3427.5p {vdd} 3447.5p 0 3552.5p 0 3572.5p {vdd} 3677.5p
+ {vdd} 3697.5p 0)
rck_b  ck_b_src ck_b  100
cck_b  ck_b  0  {route}
xdiv_b  ck_b  hold_b  b_ck2  b_ck2b  b_ck4  b_ck4b  b_bclk  vaux  0  cdiv
cb_ck2    b_ck2    0  {route}
cb_ck2b   b_ck2b   0  {route}
cb_ck4    b_ck4    0  {route}
cb_ck4b   b_ck4b   0  {route}
cb_bclk   b_bclk   0  {route}
.meas tran b_up    WHEN v(b_ck4)='vdd/2' RISE=1 TD=3667.5p
.meas tran b_down  WHEN v(b_ck4)='vdd/2' FALL=1 TD=3667.5p
.meas tran b_left  FIND par('v(b_ck2)+v(b_ck4)+3*vdd-v(b_ck2b)-v(b_ck4b)-v(b_bclk)') AT=8.5n
.meas tran b_pulse_ps param='(b_down-b_up)*1e12'

vhold_c  hold_c_src 0  PWL(0 {vdd} 990p {vdd} 1010p 0 3927.5p 0 3947.5p {vdd})
rhold_c  hold_c_src hold_c  100
vck_c  ck_c_src 0  PWL( 0 0 1302.5p 0 1322.5p {vdd} 1427.5p {vdd} 1447.5p 0 1552.5p 0
+ 1572.5p {vdd} 1677.5p {vdd} 1697.5p 0 1802.5p 0 1822.5p {vdd} 1927.5p {vdd} 1947.5p
+ 0 2052.5p 0 2072.5p {vdd} 2177.5p {vdd} 2197.5p 0 2302.5p 0 2322.5p {vdd} 2427.5p
+ {vdd} 2447.5p 0 2552.5p 0 2572.5p {vdd} 2677.5p {vdd} 2697.5p 0 2802.5p 0 2822.5p
+ {vdd} 2927.5p {vdd} 2947.5p 0 3052.5p 0 3072.5p {vdd} 3177.5p {vdd} 3197.5p 0
+ 3302.5p 0 3322.5p {vdd} 3427.5p {vdd} 3447.5p 0 3552.5p 0 3572.5p {vdd} 3677.5p
+ {vdd} 3697.5p 0 3802.5p 0 3822.5p {vdd} 3927.5p {vdd} 3947.5p 0)
rck_c  ck_c_src ck_c  100
cck_c  ck_c  0  {route}
xdiv_c  ck_c  hold_c  c_ck2  c_ck2b  c_ck4  c_ck4b  c_bclk  vaux  0  cdiv
cc_ck2    c_ck2    0  {route}
cc_ck2b   c_ck2b   0  {route}
cc_ck4    c_ck4    0  {route}
cc_ck4b   c_ck4b   0  {route}
cc_bclk   c_bclk   0  {route}
.meas tran c_up    WHEN v(c_ck2)='vdd/2' RISE=1 TD=3917.5p
.meas tran c_down  WHEN v(c_ck2)='vdd/2' FALL=1 TD=3917.5p
.meas tran c_left  FIND par('v(c_ck2)+v(c_ck4)+3*vdd-v(c_ck2b)-v(c_ck4b)-v(c_bclk)') AT=8.5n
.meas tran c_pulse_ps param='(c_down-c_up)*1e12'

vhold_d  hold_d_src 0  PWL(0 {vdd} 990p {vdd} 1010p 0 3517.5p 0 3537.5p {vdd})
rhold_d  hold_d_src hold_d  100
vck_d  ck_d_src 0  PWL( 0 0 1302.5p 0 1322.5p {vdd} 1427.5p {vdd} 1447.5p 0 1552.5p 0
+ 1572.5p {vdd} 1677.5p {vdd} 1697.5p 0 1802.5p 0 1822.5p {vdd} 1927.5p {vdd} 1947.5p
+ 0 2052.5p 0 2072.5p {vdd} 2177.5p {vdd} 2197.5p 0 2302.5p 0 2322.5p {vdd} 2427.5p
+ {vdd} 2447.5p 0 2552.5p 0 2572.5p {vdd} 2677.5p {vdd} 2697.5p 0 2802.5p 0 2822.5p
+ {vdd} 2927.5p {vdd} 2947.5p 0 3052.5p 0 3072.5p {vdd} 3177.5p {vdd} 3197.5p 0
+ 3302.5p 0 3322.5p {vdd} 3427.5p {vdd} 3447.5p 0)
rck_d  ck_d_src ck_d  100
cck_d  ck_d  0  {route}
xdiv_d  ck_d  hold_d  d_ck2  d_ck2b  d_ck4  d_ck4b  d_bclk  vaux  0  cdiv
cd_ck2    d_ck2    0  {route}
cd_ck2b   d_ck2b   0  {route}
cd_ck4    d_ck4    0  {route}
cd_ck4b   d_ck4b   0  {route}
cd_bclk   d_bclk   0  {route}
.meas tran d_up    WHEN v(d_ck2)='vdd/2' RISE=1 TD=3417.5p
.meas tran d_down  WHEN v(d_ck2)='vdd/2' FALL=1 TD=3417.5p
.meas tran d_left  FIND par('v(d_ck2)+v(d_ck4)+3*vdd-v(d_ck2b)-v(d_ck4b)-v(d_bclk)') AT=8.5n
.meas tran d_pulse_ps param='(d_down-d_up)*1e12'

.meas tran entry_pulse_ps param='min(min(a_pulse_ps, b_pulse_ps), min(c_pulse_ps, d_pulse_ps))'
.meas tran entry_reset_ok param='(a_left > 0.1)+(b_left > 0.1)+(c_left > 0.1)+(d_left > 0.1) < 0.5 ? 1 : 0'

* ------------------------------------------------------------------------------
* Sampling margin
* ------------------------------------------------------------------------------

* Retime copies see the data moved towards the next clock edge (setup) or the last
* one (hold). A copy passes when its outputs track the main retime's, with less
* than 50 ps x vdd of difference in all. The hold copies start one word period
* late less the shift. Both margins are found on a 5 ps grid that ends at 60 ps.
vd_setup50  d_setup50_src 0  PWL( 0p {vdd} 240p {vdd} 260p 0 365p 0 385p {vdd} 490p
+ {vdd} 510p 0 615p 0 635p {vdd} 865p {vdd} 885p 0 990p 0 1010p {vdd} 1115p {vdd}
+ 1135p 0 1240p 0 1260p {vdd} 1490p {vdd} 1510p 0 1865p 0 1885p {vdd} 2000p {vdd}) r=0
+ td=50p
rd_setup50  d_setup50_src d_setup50  100
xr_setup50  d_setup50  ck  ckb  qe_setup50  qo_setup50  vaux  0  retime
cqe_setup50 qe_setup50  0  {route}
cqo_setup50 qo_setup50  0  {route}
.meas tran diff_setup50 INTEG par('abs(v(qe_setup50)-v(qe))+abs(v(qo_setup50)-v(qo))') FROM=3n TO=8.5n
.meas tran pass_setup50 param='diff_setup50 < 50p*vsupply ? 1 : 0'

vd_setup55  d_setup55_src 0  PWL( 0p {vdd} 240p {vdd} 260p 0 365p 0 385p {vdd} 490p
+ {vdd} 510p 0 615p 0 635p {vdd} 865p {vdd} 885p 0 990p 0 1010p {vdd} 1115p {vdd}
+ 1135p 0 1240p 0 1260p {vdd} 1490p {vdd} 1510p 0 1865p 0 1885p {vdd} 2000p {vdd}) r=0
+ td=55p
rd_setup55  d_setup55_src d_setup55  100
xr_setup55  d_setup55  ck  ckb  qe_setup55  qo_setup55  vaux  0  retime
cqe_setup55 qe_setup55  0  {route}
cqo_setup55 qo_setup55  0  {route}
.meas tran diff_setup55 INTEG par('abs(v(qe_setup55)-v(qe))+abs(v(qo_setup55)-v(qo))') FROM=3n TO=8.5n
.meas tran pass_setup55 param='diff_setup55 < 50p*vsupply ? 1 : 0'

vd_setup60  d_setup60_src 0  PWL( 0p {vdd} 240p {vdd} 260p 0 365p 0 385p {vdd} 490p
+ {vdd} 510p 0 615p 0 635p {vdd} 865p {vdd} 885p 0 990p 0 1010p {vdd} 1115p {vdd}
+ 1135p 0 1240p 0 1260p {vdd} 1490p {vdd} 1510p 0 1865p 0 1885p {vdd} 2000p {vdd}) r=0
+ td=60p
rd_setup60  d_setup60_src d_setup60  100
xr_setup60  d_setup60  ck  ckb  qe_setup60  qo_setup60  vaux  0  retime
cqe_setup60 qe_setup60  0  {route}
cqo_setup60 qo_setup60  0  {route}
.meas tran diff_setup60 INTEG par('abs(v(qe_setup60)-v(qe))+abs(v(qo_setup60)-v(qo))') FROM=3n TO=8.5n
.meas tran pass_setup60 param='diff_setup60 < 50p*vsupply ? 1 : 0'

.meas tran setup_margin_ps param='pass_setup50*(50+pass_setup55*(5+pass_setup60*5))'

vd_hold50   d_hold50_src 0  PWL( 0p {vdd} 240p {vdd} 260p 0 365p 0 385p {vdd} 490p
+ {vdd} 510p 0 615p 0 635p {vdd} 865p {vdd} 885p 0 990p 0 1010p {vdd} 1115p {vdd}
+ 1135p 0 1240p 0 1260p {vdd} 1490p {vdd} 1510p 0 1865p 0 1885p {vdd} 2000p {vdd}) r=0
+ td=1950p
rd_hold50   d_hold50_src d_hold50  100
xr_hold50   d_hold50  ck  ckb  qe_hold50  qo_hold50  vaux  0  retime
cqe_hold50  qe_hold50  0  {route}
cqo_hold50  qo_hold50  0  {route}
.meas tran diff_hold50 INTEG par('abs(v(qe_hold50)-v(qe))+abs(v(qo_hold50)-v(qo))') FROM=3n TO=8.5n
.meas tran pass_hold50 param='diff_hold50 < 50p*vsupply ? 1 : 0'

vd_hold55   d_hold55_src 0  PWL( 0p {vdd} 240p {vdd} 260p 0 365p 0 385p {vdd} 490p
+ {vdd} 510p 0 615p 0 635p {vdd} 865p {vdd} 885p 0 990p 0 1010p {vdd} 1115p {vdd}
+ 1135p 0 1240p 0 1260p {vdd} 1490p {vdd} 1510p 0 1865p 0 1885p {vdd} 2000p {vdd}) r=0
+ td=1945p
rd_hold55   d_hold55_src d_hold55  100
xr_hold55   d_hold55  ck  ckb  qe_hold55  qo_hold55  vaux  0  retime
cqe_hold55  qe_hold55  0  {route}
cqo_hold55  qo_hold55  0  {route}
.meas tran diff_hold55 INTEG par('abs(v(qe_hold55)-v(qe))+abs(v(qo_hold55)-v(qo))') FROM=3n TO=8.5n
.meas tran pass_hold55 param='diff_hold55 < 50p*vsupply ? 1 : 0'

vd_hold60   d_hold60_src 0  PWL( 0p {vdd} 240p {vdd} 260p 0 365p 0 385p {vdd} 490p
+ {vdd} 510p 0 615p 0 635p {vdd} 865p {vdd} 885p 0 990p 0 1010p {vdd} 1115p {vdd}
+ 1135p 0 1240p 0 1260p {vdd} 1490p {vdd} 1510p 0 1865p 0 1885p {vdd} 2000p {vdd}) r=0
+ td=1940p
rd_hold60   d_hold60_src d_hold60  100
xr_hold60   d_hold60  ck  ckb  qe_hold60  qo_hold60  vaux  0  retime
cqe_hold60  qe_hold60  0  {route}
cqo_hold60  qo_hold60  0  {route}
.meas tran diff_hold60 INTEG par('abs(v(qe_hold60)-v(qe))+abs(v(qo_hold60)-v(qo))') FROM=3n TO=8.5n
.meas tran pass_hold60 param='diff_hold60 < 50p*vsupply ? 1 : 0'

.meas tran hold_margin_ps param='pass_hold50*(50+pass_hold55*(5+pass_hold60*5))'

* ------------------------------------------------------------------------------
* Hold control
* ------------------------------------------------------------------------------
* Each case has its own clock path as in the lane: two ring clocks through their
* shapers into interp and c2c, with hctl, cdiv and retime on ck. Ring B lags
* ring A by skew, so 125 ps puts the rings in antiphase.

.subckt hcase nbias hold free ck bclk holdi gate vdd vss skew=0
vra    ra_src   vss  PULSE(0 {vdd} 100p 20p 20p 105p 250p)
vrab   rab_src  vss  PULSE({vdd} 0 100p 20p 20p 105p 250p)
vrb    rb_src   vss  PULSE(0 {vdd} {100p+skew} 20p 20p 105p 250p)
vrbb   rbb_src  vss  PULSE({vdd} 0 {100p+skew} 20p 20p 105p 250p)
rra    ra_src   cka   200
rrab   rab_src  ckab  200
rrb    rb_src   ckb   200
rrbb   rbb_src  ckbb  200
xsa    cka ckab sap san vdd vss shaper
xsb    ckb ckbb sbp sbn vdd vss shaper
xint   sap san sbp sbn nbias ip in vdd vss interp
xc2c   ip in gate ck ckn vdd vss c2c
xhctl  hold free ck bclk cka holdi gate vdd vss hctl
xdiv   ck gate ck2 ck2b ck4 ck4b bclk vdd vss cdiv
xret   dlow ck ckn qe qo vdd vss retime
rdlow  dlow vss 1k

* routes
ccka   cka   vss '2f*cscale*wscale'
cckab  ckab  vss '2f*cscale*wscale'
cckb   ckb   vss '2f*cscale*wscale'
cckbb  ckbb  vss '2f*cscale*wscale'
csap   sap   vss '2f*cscale*wscale'
csan   san   vss '2f*cscale*wscale'
csbp   sbp   vss '2f*cscale*wscale'
csbn   sbn   vss '2f*cscale*wscale'
cip    ip    vss '2f*cscale*wscale'
cin    in    vss '2f*cscale*wscale'
cck    ck    vss '2f*cscale*wscale'
cckn   ckn   vss '2f*cscale*wscale'
cgate  gate  vss '2f*cscale*wscale'
choldi holdi vss '6f*cscale*wscale'
cck2   ck2   vss '2f*cscale*wscale'
cck2b  ck2b  vss '2f*cscale*wscale'
cck4   ck4   vss '2f*cscale*wscale'
cck4b  ck4b  vss '2f*cscale*wscale'
cbclk  bclk  vss '4f*cscale*wscale'
cqe    qe    vss '2f*cscale*wscale'
cqo    qo    vss '2f*cscale*wscale'
.ends hcase

vden   den_src  0  {vdd}
rden   den_src  den  1k
xbias  den  nbias  vaux  0  bias
cnbias nbias  0  {route}

* S1: training with ck gated, a hold that acts at once, then free released
vs1hold  s1hold_src 0  PWL(0 0 1000p 0 1020p {vdd} 4000p {vdd} 4020p 0)
vs1free  s1free_src 0  PWL(0 {vdd} 2000p {vdd} 2020p 0)
rs1hold  s1hold_src s1hold 1k
rs1free  s1free_src s1free 1k
xs1  nbias s1hold s1free s1ck s1bclk s1holdi s1gate vaux 0 hcase

.meas tran s1_t_hold   WHEN v(s1hold)='vdd/2' RISE=1
.meas tran s1_t_holdi  WHEN v(s1holdi)='vdd/2' RISE=1
.meas tran s1_holdi_ps param='(s1_t_holdi - s1_t_hold)*1e12'
.meas tran s1_holdi_min MIN v(s1holdi) FROM=1200p TO=4000p
.meas tran s1_ck_max    MAX v(s1ck) FROM=0 TO=4000p
.meas tran s1_ck_after  MAX v(s1ck) FROM=4000p TO=5000p
.meas tran s1_ok param='(s1_holdi_ps < 100)*(s1_holdi_min > 0.9*vsupply)*(s1_ck_max < 0.1*vsupply)*(s1_ck_after > 0.9*vsupply)'

* S2: hold requested while bclk is high must wait for a falling ck with bclk low.
* After entry ck stays low, so the last falling edge of ck is the entry edge.
vs2hold  s2hold_src 0  PWL(0 0 3000p 0 3020p {vdd})
rs2hold  s2hold_src s2hold 1k
rs2free  s2free 0 1k
xs2  nbias s2hold s2free s2ck s2bclk s2holdi s2gate vaux 0 hcase

.meas tran s2_t_hold      WHEN v(s2hold)='vdd/2' RISE=1
.meas tran s2_request_bclk FIND v(s2bclk) WHEN v(s2hold)='vdd/2' RISE=1
.meas tran s2_t_holdi     WHEN v(s2holdi)='vdd/2' RISE=1
.meas tran s2_t_entry     WHEN v(s2ck)='vdd/2' FALL=LAST
.meas tran s2_entry_bclk  FIND v(s2bclk) WHEN v(s2ck)='vdd/2' FALL=LAST
.meas tran s2_t_bclk_fall WHEN v(s2bclk)='vdd/2' FALL=LAST
.meas tran s2_t_bclk_rise WHEN v(s2bclk)='vdd/2' RISE=LAST
.meas tran s2_ck_after    MAX v(s2ck) FROM=4000p TO=8.6n
.meas tran s2_wait_ps     param='(s2_t_holdi - s2_t_hold)*1e12'
.meas tran s2_entry_ps    param='(s2_t_holdi - s2_t_entry)*1e12'
.meas tran s2_bclk_low_ps param='(s2_t_bclk_rise - s2_t_bclk_fall)*1e12'
.meas tran s2_ok param='(s2_request_bclk > vsupply/2)*(s2_entry_bclk < vsupply/2)*(s2_wait_ps > 250)*(s2_entry_ps > 0)*(s2_entry_ps < 125)*(s2_bclk_low_ps > 250)*(s2_ck_after < 0.1*vsupply)'

* T6: rings in antiphase, so ck makes no edge, and the time-out enters the hold.
* The time-out must exceed 1 ns, the longest half period of bclk, and stay
* within four reference cycles.
vt6hold  t6hold_src 0  PWL(0 0 1000p 0 1020p {vdd})
rt6hold  t6hold_src t6hold 1k
rt6free  t6free 0 1k
xt6  nbias t6hold t6free t6ck t6bclk t6holdi t6gate vaux 0 hcase skew=125p

.meas tran t6_t_hold   WHEN v(t6hold)='vdd/2' RISE=1
.meas tran t6_t_holdi  WHEN v(t6holdi)='vdd/2' RISE=1
.meas tran t6_ck_max   MAX v(t6ck) FROM=500p TO=8.6n
.meas tran t6_entry_ns param='(t6_t_holdi - t6_t_hold)*1e9'
.meas tran t6_ok param='(t6_ck_max < 0.1*vsupply)*(t6_entry_ns > 1)*(t6_entry_ns < 8)'

* c2c settles low in antiphase, so the timer of a ck that stops high gets its
* own copy: ck from a bench source that stops high at 370 ps.
vt6hck   t6hck_src 0  PWL(0 0 100p 0 120p {vdd} 225p {vdd} 245p 0 350p 0 370p {vdd})
vt6hcka  t6hcka_src 0  PULSE(0 {vdd} 100p 20p 20p 105p 250p)
rt6hck   t6hck_src t6hck 200
rt6hcka  t6hcka_src t6hcka 200
rt6hfree t6hfree 0 1k
xt6h_hctl  t6hold t6hfree t6hck t6hbclk t6hcka t6hholdi t6hgate vaux 0 hctl
xt6h_div   t6hck t6hgate t6hck2 t6hck2b t6hck4 t6hck4b t6hbclk vaux 0 cdiv
ct6hck    t6hck    0  {route}
ct6hcka   t6hcka   0  {route}
ct6hholdi t6hholdi 0  '6f*cscale*wscale'
ct6hgate  t6hgate  0  {route}
ct6hck2   t6hck2   0  {route}
ct6hck2b  t6hck2b  0  {route}
ct6hck4   t6hck4   0  {route}
ct6hck4b  t6hck4b  0  {route}
ct6hbclk  t6hbclk  0  '4f*cscale*wscale'

.meas tran t6h_t_holdi  WHEN v(t6hholdi)='vdd/2' RISE=1
.meas tran t6h_ck_min   MIN v(t6hck) FROM=500p TO=8.6n
.meas tran t6h_entry_ns param='(t6h_t_holdi - t6_t_hold)*1e9'
.meas tran t6h_ok param='(t6h_ck_min > 0.9*vsupply)*(t6h_entry_ns > 1)*(t6h_entry_ns < 8)'

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=gear
.tran 1p 8.6n
.end
