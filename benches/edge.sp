rstgen, hctl and ddel testbench
* ==============================================================================
* edge.sp    reset pulses, hold control and data delay testbench
* ==============================================================================

.include spice/gro.sp
.include spice/hdel.sp
.include spice/esplit.sp
.include spice/dchain.sp
.include spice/rstgen.sp
.include spice/ddel.sp

* hdel and ddel carry ring stages, so the deck takes the rings' integration
* setting. rshunt keeps the operating point of the fdac loads' inner nodes from
* going singular, as in the lane. KLU runs these decks about 1.5 times as fast.
.options method=trap rshunt=1e12 klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vdut feeds the rstgen and hctl under test alone. Loads, bias and the single-bit
* part run from vdd7.

vdut   vdd   0  {vdd}
vt7    vdd7  0  {vdd}

* ------------------------------------------------------------------------------
* Ring code and band
* ------------------------------------------------------------------------------
* The logic's code of ring A in the band under test, from the edge bench's own
* training at the corner, shared by every rstgen and ddel. The bench writes
* both values in.
.param code = @code@
.param band = @band@

vband  sband 0 {band*vdd}
rband  sband band 1k
vc0   sc0   0 {floor(code/1)%2*vdd}
rc0   sc0   c0   1k
vc1   sc1   0 {floor(code/2)%2*vdd}
rc1   sc1   c1   1k
vc2   sc2   0 {floor(code/4)%2*vdd}
rc2   sc2   c2   1k
vc3   sc3   0 {floor(code/8)%2*vdd}
rc3   sc3   c3   1k
vc4   sc4   0 {floor(code/16)%2*vdd}
rc4   sc4   c4   1k
vc5   sc5   0 {floor(code/32)%2*vdd}
rc5   sc5   c5   1k
vc6   sc6   0 {floor(code/64)%2*vdd}
rc6   sc6   c6   1k
vc7   sc7   0 {floor(code/128)%2*vdd}
rc7   sc7   c7   1k
vc8   sc8   0 {floor(code/256)%2*vdd}
rc8   sc8   c8   1k
vc9   sc9   0 {floor(code/512)%2*vdd}
rc9   sc9   c9   1k
vc10  sc10  0 {floor(code/1024)%2*vdd}
rc10  sc10  c10  1k

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------

vd     dsrc  0  pwl(
+ 0p 0 2030p 0 2050p {vdd} 2280p {vdd} 2300p 0 2405p 0 2425p {vdd} 2530p {vdd}
+ 2550p 0 2905p 0 2925p {vdd} 3280p {vdd} 3300p 0 3405p 0 3425p {vdd}
+ 3530p {vdd} 3550p 0 3655p 0 3675p {vdd} 3905p {vdd} 3925p 0 4155p 0
+ 4175p {vdd} 4280p {vdd} 4300p 0 4530p 0 4550p {vdd} 4905p {vdd} 4925p 0
+ 5030p 0 5050p {vdd} 5155p {vdd} 5175p 0 5280p 0 5300p {vdd} 5530p {vdd}
+ 5550p 0 5655p 0 5675p {vdd} 5780p {vdd} 5800p 0 5905p 0 5925p {vdd}
+ 6155p {vdd} 6175p 0 6405p 0 6425p {vdd} 6530p {vdd} 6550p 0 6655p 0
+ 6675p {vdd} 6905p {vdd} 6925p 0 7155p 0 7175p {vdd} 7530p {vdd} 7550p 0 )
rd     dsrc  d  200
cd     d     0  '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Controls and clocks
* ------------------------------------------------------------------------------
* hold rises while ck is low and falls 540 ps before the first data edge, with
* the line low. cka starts as ring A would, one stage after its first pulse ends
* at tt. free is high over eight bits of data near the end.

vhold  hsrc  0  pwl(0 0 440p 0 460p {vdd} 1490p {vdd} 1510p 0)
rhold  hsrc  hold 200
vfree  fsrc  0  pwl(0 0 5290p 0 5310p {vdd} 6190p {vdd} 6210p 0)
rfree  fsrc  free 200

vck    cksrc 0  pulse(0 {vdd} 0 20p 20p 105p 250p)
rck    cksrc ck 200
vcka   casrc 0  pulse(0 {vdd} 2290p 20p 20p 105p 250p)
rcka   casrc cka 200

* ------------------------------------------------------------------------------
* Cells and loads
* ------------------------------------------------------------------------------
* holdi also feeds both polarity latches in the lane, so it carries two routes.

* hctl's free and bclk are held low, so hold enters on the first falling ck.
xhctl  hold hfree ck hbclk cka holdi gate vdd 0 hctl
rhfree hfree 0 1k
rhbclk hbclk 0 1k
xrst   d holdi free c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
+      c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band rr rf vdd 0 rstgen

* reset driver of each ring
xdrvr  rr rstr vdd7 0 rdrv
xloadr rstr vdd7 0 rload
xdrvf  rf rstf vdd7 0 rdrv
xloadf rstf vdd7 0 rload

choldi holdi 0 '6f*cscale*wscale'
cgate  gate  0 '5f*cscale*wscale'
crr    rr    0 '2f*cscale*wscale'
crf    rf    0 '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Single bits through rstgen and ddel
* ------------------------------------------------------------------------------
* cmp is driven as the comparator drives it, through 200 ohm with 20 ps edges. A
* 50 ps 1 follows 1 ns of 0s and a 50 ps 0 follows 1 ns of 1s. hold7 is asserted
* at the start with the line low, as the lane holds before a burst, and clears
* the edge toggles of both cells. Each output carries its next stage.

vcmp   csrc  0  pwl(
+ 0p 0 590p 0 610p {vdd} 1090p {vdd} 1110p 0 2090p 0 2110p {vdd} 2140p {vdd}
+ 2160p 0 3140p 0 3160p {vdd} 4140p {vdd} 4160p 0 4190p 0 4210p {vdd} )
rcmp   csrc  cmp  200
ccmp   cmp   0  '2f*cscale*wscale'

vhold7 h7src 0  pwl(0 {vdd} 290p {vdd} 310p 0)
rhold7 h7src hold7 200
rfree7 free7 0  1k
ren    en    vdd7 1k

xbias  en nbias vdd7 0 bias
xddel  cmp hold7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
+      c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band nbias dd vdd7 0 ddel
xrst7  cmp hold7 free7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
+      c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band rr7 rf7 vdd7 0 rstgen

* the retiming flop with ck held low, and a reset driver on each pulse
xret   dd cklow ckhigh qe qo vdd7 0 retime
rcklo  cklow  0    1k
rckhi  ckhigh vdd7 1k
xdrva  rr7 rsta vdd7 0 rdrv
xloada rsta vdd7 0 rload
xdrvb  rf7 rstb vdd7 0 rdrv
xloadb rstb vdd7 0 rload
chold7 hold7 0 '2f*cscale*wscale'
cnbias nbias 0 '2f*cscale*wscale'
cdd    dd    0 '2f*cscale*wscale'
crr7   rr7   0 '2f*cscale*wscale'
crf7   rf7   0 '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Ring for the replica's reference
* ------------------------------------------------------------------------------
* Ring A on the same code and band, with ck loaded by a shaper, div32 and routes as in the
* lane, gives the trimmed period that each replica must quarter. It runs from
* its own supply so that the power figure stays rstgen's and hctl's. hctl's
* 3-fin cka input is left out.

vring  vddr  0  {vdd}
vrrst  rrsrc 0  pwl(0 {vdd} 290p {vdd} 310p 0)
rrrst  rrsrc rring 200
rrhold rhold 0  1k
rrdiv  rdiven 0 1k
xring  rring rhold 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band ckr ckrb vddr 0 gro
xshr   ckr ckrb shrp shrn vddr 0 shaper
xdivr  ckr rdiven rdivq vddr 0 div32
cckr   ckr   0 '2f*cscale*wscale'
cckrb  ckrb  0 '2f*cscale*wscale'
cshrp  shrp  0 '2f*cscale*wscale'
cshrn  shrn  0 '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
* The edge toggles defeat gmin and source stepping, so the operating point comes
* from a 2 ns transient at 2 ps with the supplies up.
optran 0 0 0 2p 2n 0
tran 0.5p 7965p 0 2p
let vh = maximum(v(vdd)) / 2
let vhi = maximum(v(vdd)) * 0.9
let vlo = maximum(v(vdd)) * 0.1

* isolated edges
* The replica edge of each ring is taken at hdel's output inside rstgen (thp for
* ring A, tfhp for ring B). It follows the edge toggle, so it may go either way.
meas tran t_d_rise  when v(d)=vh  rise=1 td=3375p
meas tran t_rr_rise when v(rr)=vh rise=1 td=3375p
meas tran t_dh_rise when v(xrst.thp)=vh cross=1 td=3375p
meas tran t_rr_fall when v(rr)=vh fall=1 td=3375p
meas tran t_d_fall  when v(d)=vh  fall=1 td=3250p
meas tran t_rf_rise when v(rf)=vh rise=1 td=3250p
meas tran t_dh_fall when v(xrst.tfhp)=vh cross=1 td=3250p
meas tran t_rf_fall when v(rf)=vh fall=1 td=3250p
meas tran rr_peak   max v(rr) from=$&t_rr_rise to=$&t_rr_fall
meas tran rf_peak   max v(rf) from=$&t_rf_rise to=$&t_rf_fall
let rr_width_ps = (t_rr_fall - t_rr_rise) * 1e12
let rf_width_ps = (t_rf_fall - t_rf_rise) * 1e12
let d_to_rr_rise_ps  = (t_rr_rise - t_d_rise) * 1e12
let d_to_rf_rise_ps  = (t_rf_rise - t_d_fall) * 1e12
let d_to_rr_fall_ps  = (t_rr_fall - t_d_rise) * 1e12
let d_to_rf_fall_ps  = (t_rf_fall - t_d_fall) * 1e12
let dh_to_rr_fall_ps = (t_rr_fall - t_dh_rise) * 1e12
let dh_to_rf_fall_ps = (t_rf_fall - t_dh_fall) * 1e12

* replicas in the lane's loading
* Each replica runs from its driver stage's output to its second stage's output
* inside rstgen, and is set against a quarter of the ring's period over 16
* periods in band 0, or 8 in band 1. A replica carries its toggle both ways in the lane, so each is
* measured on a rising and a falling toggle, each on an edge whose toggle has
* been still for at least 375 ps, and the figure is the worse of the two. Hold
* leaves both toggles low, so tr rises on the third rising data edge (2915 ps)
* and falls on the fourth (3415 ps), and tf rises on the third falling edge
* (3290 ps) and falls on the sixth (4290 ps). The pulse width at rr and rf is
* longer by pctl's and rdrv's fall delay less their rise delay, which ddel
* copies on its release edge.
meas tran t_ring_from when v(ckr)=vh rise=4 td=1000p
meas tran t_ring_to   when v(ckr)=vh rise=@last@ td=1000p
let quarter_ps = (t_ring_to - t_ring_from) / @quarters@ * 1e12

meas tran t_ta_rise when v(xrst.tap)=vh  rise=1 td=2875p
meas tran t_ha_rise when v(xrst.thp)=vh  rise=1 td=2875p
meas tran t_ta_fall when v(xrst.tap)=vh  fall=1 td=3375p
meas tran t_ha_fall when v(xrst.thp)=vh  fall=1 td=3375p
meas tran t_tb_rise when v(xrst.tbp)=vh  rise=1 td=3250p
meas tran t_hb_rise when v(xrst.tfhp)=vh rise=1 td=3250p
meas tran t_tb_fall when v(xrst.tbp)=vh  fall=1 td=4250p
meas tran t_hb_fall when v(xrst.tfhp)=vh fall=1 td=4250p
let replica_a_rise_ps = (t_ha_rise - t_ta_rise) * 1e12
let replica_a_fall_ps = (t_ha_fall - t_ta_fall) * 1e12
let replica_b_rise_ps = (t_hb_rise - t_tb_rise) * 1e12
let replica_b_fall_ps = (t_hb_fall - t_tb_fall) * 1e12
let replica_a_rise_error_pct = (replica_a_rise_ps / quarter_ps - 1) * 100
let replica_a_fall_error_pct = (replica_a_fall_ps / quarter_ps - 1) * 100
let replica_b_rise_error_pct = (replica_b_rise_ps / quarter_ps - 1) * 100
let replica_b_fall_error_pct = (replica_b_fall_ps / quarter_ps - 1) * 100

* worse direction of each replica, with its sign
let a_rise_worse = abs(replica_a_rise_error_pct) gt abs(replica_a_fall_error_pct)
let b_rise_worse = abs(replica_b_rise_error_pct) gt abs(replica_b_fall_error_pct)
let replica_a_ps = a_rise_worse * replica_a_rise_ps + (1 - a_rise_worse) * replica_a_fall_ps
let replica_b_ps = b_rise_worse * replica_b_rise_ps + (1 - b_rise_worse) * replica_b_fall_ps
let replica_a_error_pct = (replica_a_ps / quarter_ps - 1) * 100
let replica_b_error_pct = (replica_b_ps / quarter_ps - 1) * 100

* release from hold
* Both pulses must stay high from hold until the replica edge of their own first
* data edge, then run normally.
meas tran rr_held   min v(rr) from=1000p to=1480p
meas tran rf_held   min v(rf) from=1000p to=1480p
meas tran t_dh_first_rise when v(xrst.thp)=vh cross=1 td=1600p
meas tran t_dh_first_fall when v(xrst.tfhp)=vh cross=1 td=1600p
meas tran t_rr_first_fall when v(rr)=vh fall=1 td=1600p
meas tran t_rf_first_fall when v(rf)=vh fall=1 td=1600p
meas tran rr_armed  min v(rr) from=1500p to=$&t_dh_first_rise
meas tran rf_armed  min v(rf) from=1500p to=$&t_dh_first_fall
meas tran t_rr_second_rise when v(rr)=vh rise=1 td=1600p
meas tran t_rr_second_fall when v(rr)=vh fall=2 td=1600p
let rr_first_ps  = (t_rr_first_fall - t_dh_first_rise) * 1e12
let rf_first_ps  = (t_rf_first_fall - t_dh_first_fall) * 1e12
let rr_second_ps = (t_rr_second_fall - t_rr_second_rise) * 1e12
let arm_release_ok = (rr_held gt vhi) and (rf_held gt vhi) and (rr_armed gt vhi) and (rf_armed gt vhi)
* The first pulse after hold must end within 10 ps of where an isolated pulse
* ends, and the second must be as wide as an isolated one within 10 ps. Both
* bounds follow the corner, because the pulse width is the replica's delay.
let arm_release_ok = arm_release_ok and (rr_first_ps gt 0) and (rr_first_ps lt dh_to_rr_fall_ps + 10)
let arm_release_ok = arm_release_ok and (rf_first_ps gt 0) and (rf_first_ps lt dh_to_rf_fall_ps + 10)
let arm_release_ok = arm_release_ok and (rr_second_ps gt rr_width_ps - 10) and (rr_second_ps lt rr_width_ps + 10)

* free running
* The window after free holds the pulse of the rising edge at 6415 ps at every
* corner and ends before that of the next one can peak.
meas tran rr_free max v(rr) from=5400p to=6200p
meas tran rf_free max v(rf) from=5400p to=6200p
meas tran rr_after max v(rr) from=6300p to=6765p
let free_ok = (rr_free lt vlo) and (rf_free lt vlo) and (rr_after gt vhi)

* hold flop
meas tran t_hold_rise  when v(hold)=vh rise=1
meas tran t_ck_fall    when v(ck)=vh fall=1 td=$&t_hold_rise
meas tran t_holdi_rise when v(holdi)=vh rise=1
meas tran t_hold_fall  when v(hold)=vh fall=1
meas tran t_holdi_fall when v(holdi)=vh fall=1
let t_holdi_from = t_holdi_rise + 100e-12
meas tran holdi_min    min v(holdi) from=$&t_holdi_from to=1480p
let holdi_clk_ps   = (t_holdi_rise - t_ck_fall) * 1e12
let holdi_clear_ps = (t_holdi_fall - t_hold_fall) * 1e12
let holdi_ok = (holdi_clk_ps gt 0) and (holdi_clk_ps lt 100) and (holdi_clear_ps lt 100) and (holdi_min gt vhi)

* clock gate
meas tran gate_held    min v(gate) from=$&t_holdi_from to=2290p
meas tran t_cka_rise   when v(cka)=vh rise=1
meas tran t_gate_fall  when v(gate)=vh fall=1 td=1000p
let gate_release_ps = (t_gate_fall - t_cka_rise) * 1e12
let gate_ok = gate_held gt vhi

* single bits
* Widths come from the area of each pulse over a window that holds it alone, so
* a lost or runt pulse still gives a figure. A pulse passes when its output
* reaches 90 % and has returned by the end of the window.
meas tran a_cmp_one  integ v(cmp) from=2000p to=2700p
meas tran a_cmp_zero integ v(cmp) from=4050p to=4750p
meas tran a_dd_one   integ v(dd)  from=2000p to=2700p
meas tran a_dd_zero  integ v(dd)  from=4050p to=4750p
meas tran dd_one_peak  max v(dd) from=2000p to=2700p
meas tran dd_zero_dip  min v(dd) from=4050p to=4750p
meas tran dd_one_end   find v(dd) at=2700p
meas tran dd_zero_end  find v(dd) at=4750p
let vtop = maximum(v(vdd))
let cmp_one_ps  = a_cmp_one / vtop * 1e12
let cmp_zero_ps = (700e-12 - a_cmp_zero / vtop) * 1e12
let ddel_one_error_ps  = a_dd_one / vtop * 1e12 - cmp_one_ps
let ddel_zero_error_ps = (700e-12 - a_dd_zero / vtop) * 1e12 - cmp_zero_ps
let ddel_one_passed  = (dd_one_peak gt vhi) and (dd_one_end lt vlo)
let ddel_zero_passed = (dd_zero_dip lt vlo) and (dd_zero_end gt vhi)

* Each ring's pulse must start on its own edge and end within 400 ps of it. The
* release runs through the edge toggle and the replica, about 310 ps at ss, and
* the next edge of the same direction is 1 ns away.
meas tran rr_one_peak  max v(rr7) from=2050p to=2500p
meas tran rf_one_peak  max v(rf7) from=2100p to=2550p
meas tran rr_one_end   find v(rr7) at=2500p
meas tran rf_one_end   find v(rf7) at=2550p
meas tran rf_zero_peak max v(rf7) from=4100p to=4550p
meas tran rr_zero_peak max v(rr7) from=4150p to=4600p
meas tran rf_zero_end  find v(rf7) at=4550p
meas tran rr_zero_end  find v(rr7) at=4600p
let edge_one_passed  = (rr_one_peak gt vhi) and (rr_one_end lt vlo) and (rf_one_peak gt vhi) and (rf_one_end lt vlo)
let edge_zero_passed = (rf_zero_peak gt vhi) and (rf_zero_end lt vlo) and (rr_zero_peak gt vhi) and (rr_zero_end lt vlo)

* power over the data
meas tran i_dut avg i(vdut) from=2440p to=5300p
let power_uw = -i_dut * maximum(v(vdd)) * 1e6

echo "rr_width_ps = $&rr_width_ps"
echo "rf_width_ps = $&rf_width_ps"
echo "d_to_rr_rise_ps = $&d_to_rr_rise_ps"
echo "d_to_rf_rise_ps = $&d_to_rf_rise_ps"
echo "d_to_rr_fall_ps = $&d_to_rr_fall_ps"
echo "d_to_rf_fall_ps = $&d_to_rf_fall_ps"
echo "dh_to_rr_fall_ps = $&dh_to_rr_fall_ps"
echo "dh_to_rf_fall_ps = $&dh_to_rf_fall_ps"
echo "rr_peak_v = $&rr_peak"
echo "rf_peak_v = $&rf_peak"
echo "rr_first_ps = $&rr_first_ps"
echo "rf_first_ps = $&rf_first_ps"
echo "rr_second_ps = $&rr_second_ps"
echo "arm_release_ok = $&arm_release_ok"
echo "free_ok = $&free_ok"
echo "holdi_ok = $&holdi_ok"
echo "holdi_clk_ps = $&holdi_clk_ps"
echo "holdi_clear_ps = $&holdi_clear_ps"
echo "gate_ok = $&gate_ok"
echo "gate_release_ps = $&gate_release_ps"
echo "power_uw = $&power_uw"
echo "quarter_ps = $&quarter_ps"
echo "replica_a_ps = $&replica_a_ps"
echo "replica_b_ps = $&replica_b_ps"
echo "replica_a_error_pct = $&replica_a_error_pct"
echo "replica_b_error_pct = $&replica_b_error_pct"
echo "replica_a_rise_ps = $&replica_a_rise_ps"
echo "replica_a_fall_ps = $&replica_a_fall_ps"
echo "replica_b_rise_ps = $&replica_b_rise_ps"
echo "replica_b_fall_ps = $&replica_b_fall_ps"
echo "replica_a_rise_error_pct = $&replica_a_rise_error_pct"
echo "replica_a_fall_error_pct = $&replica_a_fall_error_pct"
echo "replica_b_rise_error_pct = $&replica_b_rise_error_pct"
echo "replica_b_fall_error_pct = $&replica_b_fall_error_pct"
echo "cmp_one_ps = $&cmp_one_ps"
echo "cmp_zero_ps = $&cmp_zero_ps"
echo "ddel_one_passed = $&ddel_one_passed"
echo "ddel_zero_passed = $&ddel_zero_passed"
echo "ddel_one_error_ps = $&ddel_one_error_ps"
echo "ddel_zero_error_ps = $&ddel_zero_error_ps"
echo "edge_one_passed = $&edge_one_passed"
echo "edge_zero_passed = $&edge_zero_passed"
.endc

.end
