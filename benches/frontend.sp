frontend testbench: comparator, trim DAC, bias and termination
* ==============================================================================
* frontend.sp    comparator, trim and termination testbench
* ==============================================================================

.param vref_v = {vdd/2 + 0.04}
.param swing  = 0.2
.param line_0 = {2*(vref_v - swing/2) - vdd/2}
.param line_1 = {2*(vref_v + swing/2) - vdd/2}
.param ui     = 125p
.param edge   = 60p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vdd feeds comp, trimdac and bias alone, so power_mw is theirs. The
* termination and the bench's drivers and loads have supplies of their own.
vdd    vdd   0 {vdd}
vterm  vterm 0 {vdd}
vbench vdd_b 0 {vdd}

* ------------------------------------------------------------------------------
* Line and pad
* ------------------------------------------------------------------------------
* The line is a 1010 pattern at 8 Gb/s behind 50 ohm. Its levels put 0.2 V
* peak to peak on the pad, centred on vref, against the 50 ohm termination.
vline line 0 dc {line_0} pulse({line_0} {line_1} {ui} {edge} {edge} {ui - edge} {2*ui})
rline line pad   50
cpad  pad  0     {150f*cscale}
xterm pad  vterm 0 term

* ------------------------------------------------------------------------------
* Reference and static inputs
* ------------------------------------------------------------------------------
vvref vref_s 0 {vref_v}
rvref vref_s vref 500

ven  en_s  0 dc {vdd}
vcal cal_s 0 dc 0
vt0  t0_s  0 dc 0
vt1  t1_s  0 dc 0
vt2  t2_s  0 dc 0
vt3  t3_s  0 dc 0
vt4  t4_s  0 dc 0
vt5  t5_s  0 dc {vdd}

ren  en_s  en  1k
rcal cal_s cal 1k
rt0  t0_s  t0  1k
rt1  t1_s  t1  1k
rt2  t2_s  t2  1k
rt3  t3_s  t3  1k
rt4  t4_s  t4  1k
rt5  t5_s  t5  1k

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xbias en nbias vdd 0 bias
xcomp pad vref cal tp tn nbias out vdd 0 comp
xtrim t0 t1 t2 t3 t4 t5 nbias tp tn vdd 0 trimdac

croute_nbias nbias 0 {2f*cscale*wscale}
croute_tp    tp    0 {2f*cscale*wscale}
croute_tn    tn    0 {2f*cscale*wscale}
croute_out   out   0 {2f*cscale*wscale}

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
* Four kit-sized inverters stand in for the gates that d drives in the lane.
Nload1p q1 out vdd_b vdd_b pmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'
Nload1n q1 out 0     0     nmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'
Nload2p q2 out vdd_b vdd_b pmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'
Nload2n q2 out 0     0     nmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'
Nload3p q3 out vdd_b vdd_b pmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'
Nload3n q3 out 0     0     nmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'
Nload4p q4 out vdd_b vdd_b pmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'
Nload4n q4 out 0     0     nmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'
cq1 q1 0 {0.15f*cscale*wscale}
cq2 q2 0 {0.15f*cscale*wscale}
cq3 q3 0 {0.15f*cscale*wscale}
cq4 q4 0 {0.15f*cscale*wscale}

.options method=gear
.csparam vdd_v  = {vdd}
.csparam vref_c = {vref_v}

* ==============================================================================
* Analyses
* ==============================================================================
.control
let half = vdd_v/2

* ------------------------------------------------------------------------------
* Delay and power at code 32
* ------------------------------------------------------------------------------
tran 0.5p 2n 0 0.5p
meas tran delay_rise trig v(pad) val=$&vref_c rise=6 targ v(out) val=$&half rise=6
meas tran delay_fall trig v(pad) val=$&vref_c fall=6 targ v(out) val=$&half fall=6
meas tran supply avg i(vdd) from=1n to=2n
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let power_mw      = -supply*vdd_v*1e3
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "power_mw = $&power_mw"
destroy all

* ------------------------------------------------------------------------------
* Trip point at every trim code
* ------------------------------------------------------------------------------
* Each code is swept over a narrow window placed by extrapolating the last two
* trips, because one wide sweep for all 64 codes takes minutes. Codes run up
* from 32 and then down from 31. The pad sits at (line + vdd/2)/2.
let offsets = vector(64)
let order   = vector(64)
let k = 0
while k < 32
  let order[k]      = 32 + k
  let order[32 + k] = 31 - k
  let k = k + 1
end

let k = 0
while k < 64
  let code = order[k]

  * code bits onto t0..t5
  let rest = code
  let bit = 0
  while bit < 6
    let level = (rest - 2*floor(rest/2))*vdd_v
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  * sweep window
  let points = 60
  let centre = 0
  let width  = 0.1
  if code = 32
    let points = 400
  end
  if code = 33
    let centre = offsets[32]
    let width  = 0.03
  end
  if code > 33
    let previous = offsets[code - 1]
    let step     = previous - offsets[code - 2]
    let centre   = previous + step
    let width    = 0.01 + 3*abs(step)
  end
  if code < 32
    let previous = offsets[code + 1]
    let step     = previous - offsets[code + 2]
    let centre   = previous + step
    let width    = 0.01 + 3*abs(step)
  end
  let line_lo   = 2*(vref_c + centre - width) - half
  let line_hi   = 2*(vref_c + centre + width) - half
  let line_step = (line_hi - line_lo)/points

  dc vline $&line_lo $&line_hi $&line_step
  meas dc trip_pad find v(pad) when v(out)=$&half
  meas dc trip_ref find v(vref) when v(out)=$&half
  let offsets[code] = trip_pad - trip_ref
  destroy all
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Trim figures
* ------------------------------------------------------------------------------
* trim_lsb_mv is the mean step over the middle half of the codes, and
* trim_step_max_mv the largest step whose ends both lie within 100 mV of code 32.
let steps  = offsets[1,63] - offsets[0,62]
let inside = (abs(offsets[1,63] - offsets[32]) le 0.1)*(abs(offsets[0,62] - offsets[32]) le 0.1)
let offset_mv        = 1e3*offsets[32]
let trim_lsb_mv      = 1e3*(offsets[48] - offsets[16])/32
let trim_step_max_mv = 1e3*vecmax(steps*inside)
let trim_range_mv    = 1e3*min(offsets[63] - offsets[32], offsets[32] - offsets[0])
echo "offset_mv = $&offset_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_range_mv = $&trim_range_mv"
let offsets_mv = offsets*1e3
print offsets_mv

* ------------------------------------------------------------------------------
* Calibration with the line idle low
* ------------------------------------------------------------------------------
* With cal asserted the pad is cut off and both gates sit at vref, so out must
* follow the trim code alone: high at code 0, low at code 63.
let cal_out = vector(2)
alter vline dc = 0
alter vcal dc = $&vdd_v
let k = 0
while k < 2
  let bit = 0
  while bit < 6
    let level = k*vdd_v
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let cal_out[k] = v(out)
  destroy all
  let k = k + 1
end
let cal_swing_v = cal_out[0] - cal_out[1]
echo "cal_swing_v = $&cal_swing_v"
.endc
.end
