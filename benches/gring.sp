gring: gated ring and half-period replica at one corner
* ==============================================================================
* gring.sp    ring frequency, restart and replica bench
* ==============================================================================

.include spice/gro.sp
.include spice/hdel.sp

* Ring integration setting, as in every deck that carries a ring. This line
* overrides the gear method of the sign-off header.
.option method=trap

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Codes ramp in after t = 0 because the operating point with every load
* switched in does not converge; the ring is held in reset meanwhile.
.param code = 0 band = 0
.param b0 = {floor(code/1)%2}   b1 = {floor(code/2)%2}    b2  = {floor(code/4)%2}
.param b3 = {floor(code/8)%2}   b4 = {floor(code/16)%2}   b5  = {floor(code/32)%2}
.param b6 = {floor(code/64)%2}  b7 = {floor(code/128)%2}  b8  = {floor(code/256)%2}
.param b9 = {floor(code/512)%2} b10 = {floor(code/1024)%2}

vc0   sc0   0 pwl(0 0 10p 0 40p {b0*vdd})
vc1   sc1   0 pwl(0 0 10p 0 40p {b1*vdd})
vc2   sc2   0 pwl(0 0 10p 0 40p {b2*vdd})
vc3   sc3   0 pwl(0 0 10p 0 40p {b3*vdd})
vc4   sc4   0 pwl(0 0 10p 0 40p {b4*vdd})
vc5   sc5   0 pwl(0 0 10p 0 40p {b5*vdd})
vc6   sc6   0 pwl(0 0 10p 0 40p {b6*vdd})
vc7   sc7   0 pwl(0 0 10p 0 40p {b7*vdd})
vc8   sc8   0 pwl(0 0 10p 0 40p {b8*vdd})
vc9   sc9   0 pwl(0 0 10p 0 40p {b9*vdd})
vc10  sc10  0 pwl(0 0 10p 0 40p {b10*vdd})
vband sband 0 pwl(0 0 10p 0 40p {band*vdd})
rc0   sc0   c0   1k
rc1   sc1   c1   1k
rc2   sc2   c2   1k
rc3   sc3   c3   1k
rc4   sc4   c4   1k
rc5   sc5   c5   1k
rc6   sc6   c6   1k
rc7   sc7   c7   1k
rc8   sc8   c8   1k
rc9   sc9   c9   1k
rc10  sc10  c10  1k
rband sband band 1k

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The ring has its own supply so that power_uw holds the ring alone.
vdd   vdd   0 {vdd}
vring vddr  0 {vdd}
vhold shold 0 0
rhold shold hold 1k

* Held in reset until the codes settle, then one 62.5 ps restart pulse.
* The control section places the pulse a quarter period after a ck edge.
.param t_restart = 1.5n
vrst srst 0 pwl(0 {vdd} 60p {vdd} 70p 0 {t_restart} 0 {t_restart+10p} {vdd}
+                {t_restart+62.5p} {vdd} {t_restart+72.5p} 0)
rrst srst rst 1k

* Data step for the replica
vd sd 0 pwl(0 0 300p 0 320p {vdd} 900p {vdd} 920p 0)
rd sd d 1k

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xring rst hold 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band ck ckb vddr 0 gro
xrep  d c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band dsp dsn dh dhn vdd 0 hdel

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* ck and ckb each see two inverter inputs and a route, as in the lane.
NLP1 lk1 ck  vdd vdd pmos_lvt l=20n nfin=2
NLN1 lk1 ck  0   0   nmos_lvt l=20n nfin=2
NLP2 lk2 ck  vdd vdd pmos_lvt l=20n nfin=2
NLN2 lk2 ck  0   0   nmos_lvt l=20n nfin=2
NLP3 lk3 ckb vdd vdd pmos_lvt l=20n nfin=2
NLN3 lk3 ckb 0   0   nmos_lvt l=20n nfin=2
NLP4 lk4 ckb vdd vdd pmos_lvt l=20n nfin=2
NLN4 lk4 ckb 0   0   nmos_lvt l=20n nfin=2
NLP5 lk5 dh  vdd vdd pmos_lvt l=20n nfin=2
NLN5 lk5 dh  0   0   nmos_lvt l=20n nfin=2
NLP6 lk6 dhn vdd vdd pmos_lvt l=20n nfin=2
NLN6 lk6 dhn 0   0   nmos_lvt l=20n nfin=2
cl_ck  ck  0 '2f*cscale*wscale'
cl_ckb ckb 0 '2f*cscale*wscale'
cl_dh  dh  0 '2f*cscale*wscale'
cl_dhn dhn 0 '2f*cscale*wscale'
cl_dsp dsp 0 '2f*cscale*wscale'
cl_dsn dsn 0 '2f*cscale*wscale'
cl_d   d   0 '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control

* The restart pulse is parked beyond every frequency run, because at 1.5 ns
* it fell inside the timed period of a slow ring (band 1, code 2047, ss at 0 C).
alterparam t_restart = 10n

* fastest and slowest codes, band 0
alterparam code = 0
alterparam band = 0
reset
tran 0.5p 1.0037n 0 2p
let half = v(vdd)[0]/2
meas tran ta when v(ck)=$&half rise=2
meas tran tb when v(ck)=$&half rise=3
let freq = 1/(tb-ta)/1e9
set freq_max = "$&freq"

alterparam code = 2047
reset
tran 0.5p 2.6037n 0 2p
let half = v(vdd)[0]/2
meas tran ta when v(ck)=$&half rise=2
meas tran tb when v(ck)=$&half rise=3
let freq = 1/(tb-ta)/1e9
set freq_min = "$&freq"

* half band
alterparam band = 1
alterparam code = 0
reset
tran 0.5p 1.6037n 0 2p
let half = v(vdd)[0]/2
meas tran ta when v(ck)=$&half rise=2
meas tran tb when v(ck)=$&half rise=3
let freq = 1/(tb-ta)/1e9
set freq_half_max = "$&freq"

alterparam code = 2047
reset
tran 0.5p 3.4037n 0 2p
let half = v(vdd)[0]/2
meas tran ta when v(ck)=$&half rise=2
meas tran tb when v(ck)=$&half rise=3
let freq = 1/(tb-ta)/1e9
set freq_half_min = "$&freq"

alterparam code = 1152
reset
tran 0.5p 2.2037n 0 2p
let half = v(vdd)[0]/2
meas tran ta when v(ck)=$&half rise=2
meas tran tb when v(ck)=$&half rise=3
let freq = 1/(tb-ta)/1e9
set freq_half_mid = "$&freq"

* trimmed code: frequency, power, replica
alterparam band = 0
alterparam code = 960
reset
tran 0.5p 2.2037n 0 2p
let half = v(vdd)[0]/2
meas tran ta when v(ck)=$&half rise=2
meas tran tb when v(ck)=$&half rise=5
let freq_mid = 3/(tb-ta)/1e9
let quarter = (tb-ta)/12*1e12
meas tran iring avg i(vring) from=$&ta to=$&tb
let power = -iring*v(vdd)[0]*1e6

* replica delay beyond its own s2d, averaged over both edges
meas tran ts_r when v(dsp)=$&half rise=1
meas tran th_r when v(dh)=$&half rise=1
meas tran ts_f when v(dsp)=$&half fall=1
meas tran th_f when v(dh)=$&half fall=1
let hdel = ((th_r-ts_r)+(th_f-ts_f))/2*1e12

* keep these as strings, because the restart run below starts a new plot
set freq_mid = "$&freq_mid"
set quarter = "$&quarter"
set power = "$&power"
set hdel = "$&hdel"

* restart a quarter period after a ck edge, where the lane restarts it
meas tran tk when v(ck)=$&half fall=4
let t_pulse = tk+quarter*1e-12
alterparam t_restart = $&t_pulse
reset
let t_stop = t_pulse+1.2037e-9
tran 0.5p $&t_stop 0 2p
let half = v(vdd)[0]/2

* restart: ck holds its level through the pulse, then flips once
meas tran tr_rise when v(rst)=$&half rise=1
meas tran tr_fall when v(rst)=$&half fall=2
meas tran v_before find v(ck) at=$&tr_rise
meas tran v_held find v(ck) at=$&tr_fall
meas tran t_edge when v(ck)=$&half cross=1 from=$&tr_fall
let first_edge = (t_edge-tr_fall)*1e12
let t_look = t_edge+20e-12
meas tran v_after find v(ck) at=$&t_look
let held = (v_before gt half) eq (v_held gt half)
let flipped = (v_after gt half) ne (v_before gt half)
let polarity_ok = held and flipped
meas tran tc when v(ck)=$&half rise=1 from=$&tr_fall
meas tran td when v(ck)=$&half rise=3 from=$&tr_fall
let freq_after = 2/(td-tc)/1e9

* figures
let ratio_full = $freq_max/$freq_min
let ratio_half = $freq_half_max/$freq_half_min
echo "freq_mid_ghz = $freq_mid"
echo "freq_min_ghz = $freq_min"
echo "freq_max_ghz = $freq_max"
echo "freq_half_mid_ghz = $freq_half_mid"
echo "freq_half_min_ghz = $freq_half_min"
echo "freq_half_max_ghz = $freq_half_max"
echo "ratio_full = $&ratio_full"
echo "ratio_half = $&ratio_half"
echo "freq_after_ghz = $&freq_after"
echo "first_edge_ps = $&first_edge"
echo "polarity_ok = $&polarity_ok"
echo "hdel_ps = $hdel"
echo "quarter_ps = $quarter"
echo "power_uw = $power"
.endc

.end
