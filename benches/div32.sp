* div32 bench: ring divider at code 0, 8 GHz and 1 GHz
* ==============================================================================
* div32.sp    ring clock divider on a ring and on bench clocks
* ==============================================================================

.include spice/gro.sp

.option method=trap

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* Each divider has its own supply, and the ring's gives the power figures.

vmain  vdd    0  {vdd}
vring  vdr    0  {vdd}
vfast  vdf    0  {vdd}
vslow  vds    0  {vdd}
vhigh  vhigh  0  {vdd}
vlow   vlow   0  0

* en rises after the ring has started and falls at 21 ns
ven    en_src  0  PWL(0 0 200p 0 220p {vdd} 21n {vdd} 21.02n 0)
ren    en_src  en 1k
vrst   rst_src 0  PWL(0 {vdd} 100p {vdd} 120p 0)
rrst   rst_src rst 1k

* ------------------------------------------------------------------------------
* Ring A at code 0, loaded as in the lane
* ------------------------------------------------------------------------------
* The ring's ck drives its shaper, the release input of hctl and div32, as ring A
* does in rx_lane. hctl is held in free with ck low, as during training.

xring  rst vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow
+      cka ckab vdd 0 gro
xshape cka ckab sap san vdd 0 shaper
xhctl  vlow vhigh vlow vlow cka holdi gate vdd 0 hctl
xring_div  cka en fa vdr 0 div32
csap   sap   0  '2f*cscale*wscale'
csan   san   0  '2f*cscale*wscale'
choldi holdi 0  '2f*cscale*wscale'
cgate  gate  0  '2f*cscale*wscale'
cfa    fa    0  '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Bench clocks
* ------------------------------------------------------------------------------
* The ring above covers the fastest code (8.56 GHz at code 0, ff). 1 GHz is
* below the slowest ring in the half band at ss.

vckf   ckf_src 0  PULSE(0 {vdd} 220p 15p 15p 47.5p 125p)
rckf   ckf_src ckf 100
cckf   ckf   0  '2f*cscale*wscale'
xfast_div  ckf en ff vdf 0 div32
cff    ff    0  '2f*cscale*wscale'

vcks   cks_src 0  PULSE(0 {vdd} 220p 20p 20p 480p 1000p)
rcks   cks_src cks 100
ccks   cks   0  '2f*cscale*wscale'
xslow_div  cks en fs vds 0 div32
cfs    fs    0  '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
tran 0.5p 24n 0 2p
let vh = maximum(v(vdd)) / 2
let vlo = maximum(v(vdd)) * 0.1

* ring
meas tran ring_ck1  when v(cka)=vh rise=10
meas tran ring_ck2  when v(cka)=vh rise=74
meas tran ring_q2   when v(fa)=vh rise=2
meas tran ring_q3   when v(fa)=vh rise=3
meas tran ring_qf2  when v(fa)=vh fall=2
let ring_period = (ring_ck2 - ring_ck1) / 64
let ring_ghz = 1e-9 / ring_period
let ring_ratio = (ring_q3 - ring_q2) / ring_period
let ring_half = (ring_qf2 - ring_q2) / ring_period

* 8 GHz
meas tran fast_q2   when v(ff)=vh rise=2
meas tran fast_q3   when v(ff)=vh rise=3
meas tran fast_qf2  when v(ff)=vh fall=2
let fast_ratio = (fast_q3 - fast_q2) / 125e-12
let fast_half = (fast_qf2 - fast_q2) / 125e-12

* 1 GHz
meas tran slow_q1   when v(fs)=vh rise=1
meas tran slow_qf1  when v(fs)=vh fall=1
let slow_half = (slow_qf1 - slow_q1) / 1e-9

* en low
* Every copy must clear within 0.5 ns of en falling, hold q low and draw only leakage.
meas tran ring_q_stopped max v(fa) from=21.5n to=24n
meas tran fast_q_stopped max v(ff) from=21.5n to=24n
meas tran slow_q_stopped max v(fs) from=21.5n to=24n
meas tran ck_running     min v(cka) from=21.5n to=24n
meas tran ck_running_max max v(cka) from=21.5n to=24n
let stop_ok = (ring_q_stopped lt vlo) and (fast_q_stopped lt vlo) and (slow_q_stopped lt vlo)
let stop_ok = stop_ok and (ck_running lt vlo) and (ck_running_max gt vh)

* power at the ring's rate and while stopped
meas tran i_run  avg i(vring) from=5n to=20n
meas tran i_stop avg i(vring) from=22n to=24n
let running_uw = -i_run * maximum(v(vdd)) * 1e6
let stopped_nw = -i_stop * maximum(v(vdd)) * 1e9

let divide_ok = (abs(ring_ratio - 32) lt 0.1) and (abs(ring_half - 16) lt 0.5)
let divide_ok = divide_ok and (abs(fast_ratio - 32) lt 0.1) and (abs(fast_half - 16) lt 0.5)
let divide_ok = divide_ok and (abs(slow_half - 16) lt 0.1)

echo "ring_ghz = $&ring_ghz"
echo "ring_ratio = $&ring_ratio"
echo "ring_half = $&ring_half"
echo "fast_ratio = $&fast_ratio"
echo "fast_half = $&fast_half"
echo "slow_half = $&slow_half"
echo "divide_ok = $&divide_ok"
echo "stop_ok = $&stop_ok"
echo "running_uw = $&running_uw"
echo "stopped_nw = $&stopped_nw"
.endc

.end
