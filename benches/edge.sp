edge and hctl cell testbench
* ==============================================================================
* edge.sp    edge and hctl cell testbench
* ==============================================================================

.options method=gear

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vdut   vdd   0  {vdd}

* ------------------------------------------------------------------------------
* Data and delayed data
* ------------------------------------------------------------------------------
* dh is d shifted by 62.5 ps, as the half-UI replica makes it in the lane, and
* dn and dhn are their complements, as s2d and the replica's second stage give them.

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

vdn    dnsrc  0  pwl(
+ 0p {vdd} 2030p {vdd} 2050p 0 2280p 0 2300p {vdd} 2405p {vdd}
+ 2425p 0 2530p 0 2550p {vdd} 2905p {vdd} 2925p 0 3280p 0
+ 3300p {vdd} 3405p {vdd} 3425p 0 3530p 0 3550p {vdd} 3655p {vdd}
+ 3675p 0 3905p 0 3925p {vdd} 4155p {vdd} 4175p 0 4280p 0
+ 4300p {vdd} 4530p {vdd} 4550p 0 4905p 0 4925p {vdd} 5030p {vdd}
+ 5050p 0 5155p 0 5175p {vdd} 5280p {vdd} 5300p 0 5530p 0
+ 5550p {vdd} 5655p {vdd} 5675p 0 5780p 0 5800p {vdd} 5905p {vdd}
+ 5925p 0 6155p 0 6175p {vdd} 6405p {vdd} 6425p 0 6530p 0
+ 6550p {vdd} 6655p {vdd} 6675p 0 6905p 0 6925p {vdd} 7155p {vdd}
+ 7175p 0 7530p 0 7550p {vdd} )
rdn    dnsrc dn 200
cdn    dn    0  '2f*cscale*wscale'

vdh    dhsrc 0  pwl(
+ 0p 0 2092.5p 0 2112.5p {vdd} 2342.5p {vdd} 2362.5p 0 2467.5p 0 2487.5p {vdd}
+ 2592.5p {vdd} 2612.5p 0 2967.5p 0 2987.5p {vdd} 3342.5p {vdd} 3362.5p 0
+ 3467.5p 0 3487.5p {vdd} 3592.5p {vdd} 3612.5p 0 3717.5p 0 3737.5p {vdd}
+ 3967.5p {vdd} 3987.5p 0 4217.5p 0 4237.5p {vdd} 4342.5p {vdd} 4362.5p 0
+ 4592.5p 0 4612.5p {vdd} 4967.5p {vdd} 4987.5p 0 5092.5p 0 5112.5p {vdd}
+ 5217.5p {vdd} 5237.5p 0 5342.5p 0 5362.5p {vdd} 5592.5p {vdd} 5612.5p 0
+ 5717.5p 0 5737.5p {vdd} 5842.5p {vdd} 5862.5p 0 5967.5p 0 5987.5p {vdd}
+ 6217.5p {vdd} 6237.5p 0 6467.5p 0 6487.5p {vdd} 6592.5p {vdd} 6612.5p 0
+ 6717.5p 0 6737.5p {vdd} 6967.5p {vdd} 6987.5p 0 7217.5p 0 7237.5p {vdd}
+ 7592.5p {vdd} 7612.5p 0 )
rdh    dhsrc dh 200
cdh    dh    0  '2f*cscale*wscale'

vdhn   dhnsrc  0  pwl(
+ 0p {vdd} 2092.5p {vdd} 2112.5p 0 2342.5p 0 2362.5p {vdd} 2467.5p {vdd}
+ 2487.5p 0 2592.5p 0 2612.5p {vdd} 2967.5p {vdd} 2987.5p 0 3342.5p 0
+ 3362.5p {vdd} 3467.5p {vdd} 3487.5p 0 3592.5p 0 3612.5p {vdd} 3717.5p {vdd}
+ 3737.5p 0 3967.5p 0 3987.5p {vdd} 4217.5p {vdd} 4237.5p 0 4342.5p 0
+ 4362.5p {vdd} 4592.5p {vdd} 4612.5p 0 4967.5p 0 4987.5p {vdd} 5092.5p {vdd}
+ 5112.5p 0 5217.5p 0 5237.5p {vdd} 5342.5p {vdd} 5362.5p 0 5592.5p 0
+ 5612.5p {vdd} 5717.5p {vdd} 5737.5p 0 5842.5p 0 5862.5p {vdd} 5967.5p {vdd}
+ 5987.5p 0 6217.5p 0 6237.5p {vdd} 6467.5p {vdd} 6487.5p 0 6592.5p 0
+ 6612.5p {vdd} 6717.5p {vdd} 6737.5p 0 6967.5p 0 6987.5p {vdd} 7217.5p {vdd}
+ 7237.5p 0 7592.5p 0 7612.5p {vdd} )
rdhn   dhnsrc dhn 200
cdhn   dhn   0  '2f*cscale*wscale'

* ------------------------------------------------------------------------------
* Controls and clocks
* ------------------------------------------------------------------------------
* hold rises while ck is high and falls 540 ps before the first data edge.
* cka starts as ring A would, one stage after the first pulse ends.
* free is high over eight bits of data near the end.

vhold  hsrc  0  pwl(0 0 440p 0 460p {vdd} 1490p {vdd} 1510p 0)
rhold  hsrc  hold 200
vfree  fsrc  0  pwl(0 0 5290p 0 5310p {vdd} 6190p {vdd} 6210p 0)
rfree  fsrc  free 200

vck    cksrc 0  pulse(0 {vdd} 0 20p 20p 105p 250p)
rck    cksrc ck 200
vcka   casrc 0  pulse(0 {vdd} 2130p 20p 20p 105p 250p)
rcka   casrc cka 200

* ------------------------------------------------------------------------------
* Cells and loads
* ------------------------------------------------------------------------------
* holdi also feeds both polarity latches in the lane, so it carries two routes.

xhctl  hold ck cka holdi gate vdd 0 hctl
xedge  d dn dh dhn holdi free rr rf vdd 0 edge

choldi holdi 0 '6f*cscale*wscale'
cgate  gate  0 '5f*cscale*wscale'
crr    rr    0 '5f*cscale*wscale'
crf    rf    0 '5f*cscale*wscale'

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
tran 0.5p 7965p 0 0.5p
let vh = maximum(v(vdd)) / 2
let vhi = maximum(v(vdd)) * 0.9
let vlo = maximum(v(vdd)) * 0.1

* isolated edges
meas tran t_d_rise  when v(d)=vh  rise=1 td=3375p
meas tran t_rr_rise when v(rr)=vh rise=1 td=3375p
meas tran t_dh_rise when v(dh)=vh rise=1 td=3375p
meas tran t_rr_fall when v(rr)=vh fall=1 td=3375p
meas tran t_d_fall  when v(d)=vh  fall=1 td=3250p
meas tran t_rf_rise when v(rf)=vh rise=1 td=3250p
meas tran t_dh_fall when v(dh)=vh fall=1 td=3250p
meas tran t_rf_fall when v(rf)=vh fall=1 td=3250p
meas tran rr_peak   max v(rr) from=3375p to=3525p
meas tran rf_peak   max v(rf) from=3250p to=3400p
let rr_width_ps = (t_rr_fall - t_rr_rise) * 1e12
let rf_width_ps = (t_rf_fall - t_rf_rise) * 1e12
let d_to_rr_rise_ps  = (t_rr_rise - t_d_rise) * 1e12
let d_to_rf_rise_ps  = (t_rf_rise - t_d_fall) * 1e12
let dh_to_rr_fall_ps = (t_rr_fall - t_dh_rise) * 1e12
let dh_to_rf_fall_ps = (t_rf_fall - t_dh_fall) * 1e12

* release from hold
* Both pulses must stay high from hold until their own first edge, then run normally.
meas tran rr_held   min v(rr) from=1000p to=1480p
meas tran rf_held   min v(rf) from=1000p to=1480p
meas tran t_dh_first_rise when v(dh)=vh rise=1 td=1600p
meas tran t_dh_first_fall when v(dh)=vh fall=1 td=1600p
meas tran t_rr_first_fall when v(rr)=vh fall=1 td=1600p
meas tran t_rf_first_fall when v(rf)=vh fall=1 td=1600p
meas tran rr_armed  min v(rr) from=1500p to=2102.5p
meas tran rf_armed  min v(rf) from=1500p to=2352.5p
meas tran t_rr_second_rise when v(rr)=vh rise=1 td=1600p
meas tran t_rr_second_fall when v(rr)=vh fall=2 td=1600p
let rr_first_ps  = (t_rr_first_fall - t_dh_first_rise) * 1e12
let rf_first_ps  = (t_rf_first_fall - t_dh_first_fall) * 1e12
let rr_second_ps = (t_rr_second_fall - t_rr_second_rise) * 1e12
let arm_release_ok = (rr_held gt vhi) and (rf_held gt vhi) and (rr_armed gt vhi) and (rf_armed gt vhi)
let arm_release_ok = arm_release_ok and (rr_first_ps gt 0) and (rr_first_ps lt 60)
let arm_release_ok = arm_release_ok and (rf_first_ps gt 0) and (rf_first_ps lt 60)
let arm_release_ok = arm_release_ok and (rr_second_ps gt 40) and (rr_second_ps lt 85)

* free running
meas tran rr_free max v(rr) from=5400p to=6200p
meas tran rf_free max v(rf) from=5400p to=6200p
meas tran rr_after max v(rr) from=6300p to=6515p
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
meas tran gate_held    min v(gate) from=$&t_holdi_from to=2130p
meas tran t_cka_rise   when v(cka)=vh rise=1
meas tran t_gate_fall  when v(gate)=vh fall=1 td=1000p
let gate_release_ps = (t_gate_fall - t_cka_rise) * 1e12
let gate_ok = gate_held gt vhi

* power over the data
meas tran i_dut avg i(vdut) from=2440p to=5300p
let power_uw = -i_dut * maximum(v(vdd)) * 1e6

echo "rr_width_ps = $&rr_width_ps"
echo "rf_width_ps = $&rf_width_ps"
echo "d_to_rr_rise_ps = $&d_to_rr_rise_ps"
echo "d_to_rf_rise_ps = $&d_to_rf_rise_ps"
echo "dh_to_rr_fall_ps = $&dh_to_rr_fall_ps"
echo "dh_to_rf_fall_ps = $&dh_to_rf_fall_ps"
echo "rr_peak_v = $&rr_peak"
echo "rf_peak_v = $&rf_peak"
echo "arm_release_ok = $&arm_release_ok"
echo "free_ok = $&free_ok"
echo "holdi_ok = $&holdi_ok"
echo "holdi_clk_ps = $&holdi_clk_ps"
echo "holdi_clear_ps = $&holdi_clear_ps"
echo "gate_ok = $&gate_ok"
echo "gate_release_ps = $&gate_release_ps"
echo "power_uw = $&power_uw"
.endc

.end
