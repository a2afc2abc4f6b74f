* ==============================================================================
* interp_measure.inc    crossings and figures of the interp benches
* ==============================================================================
* The including deck must name its slots (xz0 to xn100, xgated, xr500, xr1000)
* and the supplies of xz0 (vshape, vinterp, vconv) as the interp bench does.

* ------------------------------------------------------------------------------
* Measurement window
* ------------------------------------------------------------------------------
* The fourth clock period is measured (rising source edges at 860 ps, falling at
* 985 ps, plus the lag).  The midpoint is taken from the crossings at the pair
* inputs, and the zero-spacing delay of each edge direction is subtracted.

* ------------------------------------------------------------------------------
* Crossings
* ------------------------------------------------------------------------------
.meas tran ar_z0   WHEN v(xz0.ap)=v(xz0.an) RISE=1 TD=840p
.meas tran br_z0   WHEN v(xz0.bp)=v(xz0.bn) RISE=1 TD=840p
.meas tran or_z0   WHEN v(xz0.op)=v(xz0.on) RISE=1 TD=840p
.meas tran af_z0   WHEN v(xz0.ap)=v(xz0.an) FALL=1 TD=965p
.meas tran bf_z0   WHEN v(xz0.bp)=v(xz0.bn) FALL=1 TD=965p
.meas tran of_z0   WHEN v(xz0.op)=v(xz0.on) FALL=1 TD=965p

.meas tran ar_p10  WHEN v(xp10.ap)=v(xp10.an) RISE=1 TD=840p
.meas tran br_p10  WHEN v(xp10.bp)=v(xp10.bn) RISE=1 TD=840p
.meas tran or_p10  WHEN v(xp10.op)=v(xp10.on) RISE=1 TD=840p
.meas tran af_p10  WHEN v(xp10.ap)=v(xp10.an) FALL=1 TD=965p
.meas tran bf_p10  WHEN v(xp10.bp)=v(xp10.bn) FALL=1 TD=965p
.meas tran of_p10  WHEN v(xp10.op)=v(xp10.on) FALL=1 TD=965p

.meas tran ar_p20  WHEN v(xp20.ap)=v(xp20.an) RISE=1 TD=840p
.meas tran br_p20  WHEN v(xp20.bp)=v(xp20.bn) RISE=1 TD=840p
.meas tran or_p20  WHEN v(xp20.op)=v(xp20.on) RISE=1 TD=840p
.meas tran af_p20  WHEN v(xp20.ap)=v(xp20.an) FALL=1 TD=965p
.meas tran bf_p20  WHEN v(xp20.bp)=v(xp20.bn) FALL=1 TD=965p
.meas tran of_p20  WHEN v(xp20.op)=v(xp20.on) FALL=1 TD=965p

.meas tran ar_p30  WHEN v(xp30.ap)=v(xp30.an) RISE=1 TD=840p
.meas tran br_p30  WHEN v(xp30.bp)=v(xp30.bn) RISE=1 TD=840p
.meas tran or_p30  WHEN v(xp30.op)=v(xp30.on) RISE=1 TD=840p
.meas tran af_p30  WHEN v(xp30.ap)=v(xp30.an) FALL=1 TD=965p
.meas tran bf_p30  WHEN v(xp30.bp)=v(xp30.bn) FALL=1 TD=965p
.meas tran of_p30  WHEN v(xp30.op)=v(xp30.on) FALL=1 TD=965p

.meas tran ar_n10  WHEN v(xn10.ap)=v(xn10.an) RISE=1 TD=840p
.meas tran br_n10  WHEN v(xn10.bp)=v(xn10.bn) RISE=1 TD=840p
.meas tran or_n10  WHEN v(xn10.op)=v(xn10.on) RISE=1 TD=840p
.meas tran af_n10  WHEN v(xn10.ap)=v(xn10.an) FALL=1 TD=965p
.meas tran bf_n10  WHEN v(xn10.bp)=v(xn10.bn) FALL=1 TD=965p
.meas tran of_n10  WHEN v(xn10.op)=v(xn10.on) FALL=1 TD=965p

.meas tran ar_n20  WHEN v(xn20.ap)=v(xn20.an) RISE=1 TD=840p
.meas tran br_n20  WHEN v(xn20.bp)=v(xn20.bn) RISE=1 TD=840p
.meas tran or_n20  WHEN v(xn20.op)=v(xn20.on) RISE=1 TD=840p
.meas tran af_n20  WHEN v(xn20.ap)=v(xn20.an) FALL=1 TD=965p
.meas tran bf_n20  WHEN v(xn20.bp)=v(xn20.bn) FALL=1 TD=965p
.meas tran of_n20  WHEN v(xn20.op)=v(xn20.on) FALL=1 TD=965p

.meas tran ar_n30  WHEN v(xn30.ap)=v(xn30.an) RISE=1 TD=840p
.meas tran br_n30  WHEN v(xn30.bp)=v(xn30.bn) RISE=1 TD=840p
.meas tran or_n30  WHEN v(xn30.op)=v(xn30.on) RISE=1 TD=840p
.meas tran af_n30  WHEN v(xn30.ap)=v(xn30.an) FALL=1 TD=965p
.meas tran bf_n30  WHEN v(xn30.bp)=v(xn30.bn) FALL=1 TD=965p
.meas tran of_n30  WHEN v(xn30.op)=v(xn30.on) FALL=1 TD=965p

.meas tran ar_p40  WHEN v(xp40.ap)=v(xp40.an) RISE=1 TD=840p
.meas tran br_p40  WHEN v(xp40.bp)=v(xp40.bn) RISE=1 TD=840p
.meas tran or_p40  WHEN v(xp40.op)=v(xp40.on) RISE=1 TD=840p
.meas tran af_p40  WHEN v(xp40.ap)=v(xp40.an) FALL=1 TD=965p
.meas tran bf_p40  WHEN v(xp40.bp)=v(xp40.bn) FALL=1 TD=965p
.meas tran of_p40  WHEN v(xp40.op)=v(xp40.on) FALL=1 TD=965p

.meas tran ar_n40  WHEN v(xn40.ap)=v(xn40.an) RISE=1 TD=840p
.meas tran br_n40  WHEN v(xn40.bp)=v(xn40.bn) RISE=1 TD=840p
.meas tran or_n40  WHEN v(xn40.op)=v(xn40.on) RISE=1 TD=840p
.meas tran af_n40  WHEN v(xn40.ap)=v(xn40.an) FALL=1 TD=965p
.meas tran bf_n40  WHEN v(xn40.bp)=v(xn40.bn) FALL=1 TD=965p
.meas tran of_n40  WHEN v(xn40.op)=v(xn40.on) FALL=1 TD=965p

.meas tran ar_p50  WHEN v(xp50.ap)=v(xp50.an) RISE=1 TD=840p
.meas tran br_p50  WHEN v(xp50.bp)=v(xp50.bn) RISE=1 TD=840p
.meas tran or_p50  WHEN v(xp50.op)=v(xp50.on) RISE=1 TD=840p
.meas tran af_p50  WHEN v(xp50.ap)=v(xp50.an) FALL=1 TD=965p
.meas tran bf_p50  WHEN v(xp50.bp)=v(xp50.bn) FALL=1 TD=965p
.meas tran of_p50  WHEN v(xp50.op)=v(xp50.on) FALL=1 TD=965p

.meas tran ar_n50  WHEN v(xn50.ap)=v(xn50.an) RISE=1 TD=840p
.meas tran br_n50  WHEN v(xn50.bp)=v(xn50.bn) RISE=1 TD=840p
.meas tran or_n50  WHEN v(xn50.op)=v(xn50.on) RISE=1 TD=840p
.meas tran af_n50  WHEN v(xn50.ap)=v(xn50.an) FALL=1 TD=965p
.meas tran bf_n50  WHEN v(xn50.bp)=v(xn50.bn) FALL=1 TD=965p
.meas tran of_n50  WHEN v(xn50.op)=v(xn50.on) FALL=1 TD=965p

.meas tran ar_p64  WHEN v(xp64.ap)=v(xp64.an) RISE=1 TD=840p
.meas tran br_p64  WHEN v(xp64.bp)=v(xp64.bn) RISE=1 TD=840p
.meas tran or_p64  WHEN v(xp64.op)=v(xp64.on) RISE=1 TD=840p
.meas tran af_p64  WHEN v(xp64.ap)=v(xp64.an) FALL=1 TD=965p
.meas tran bf_p64  WHEN v(xp64.bp)=v(xp64.bn) FALL=1 TD=965p
.meas tran of_p64  WHEN v(xp64.op)=v(xp64.on) FALL=1 TD=965p

.meas tran ar_n64  WHEN v(xn64.ap)=v(xn64.an) RISE=1 TD=840p
.meas tran br_n64  WHEN v(xn64.bp)=v(xn64.bn) RISE=1 TD=840p
.meas tran or_n64  WHEN v(xn64.op)=v(xn64.on) RISE=1 TD=840p
.meas tran af_n64  WHEN v(xn64.ap)=v(xn64.an) FALL=1 TD=965p
.meas tran bf_n64  WHEN v(xn64.bp)=v(xn64.bn) FALL=1 TD=965p
.meas tran of_n64  WHEN v(xn64.op)=v(xn64.on) FALL=1 TD=965p

.meas tran ar_p100 WHEN v(xp100.ap)=v(xp100.an) RISE=1 TD=840p
.meas tran br_p100 WHEN v(xp100.bp)=v(xp100.bn) RISE=1 TD=840p
.meas tran or_p100 WHEN v(xp100.op)=v(xp100.on) RISE=1 TD=840p
.meas tran af_p100 WHEN v(xp100.ap)=v(xp100.an) FALL=1 TD=965p
.meas tran bf_p100 WHEN v(xp100.bp)=v(xp100.bn) FALL=1 TD=965p
.meas tran of_p100 WHEN v(xp100.op)=v(xp100.on) FALL=1 TD=965p

.meas tran ar_n100 WHEN v(xn100.ap)=v(xn100.an) RISE=1 TD=840p
.meas tran br_n100 WHEN v(xn100.bp)=v(xn100.bn) RISE=1 TD=840p
.meas tran or_n100 WHEN v(xn100.op)=v(xn100.on) RISE=1 TD=840p
.meas tran af_n100 WHEN v(xn100.ap)=v(xn100.an) FALL=1 TD=965p
.meas tran bf_n100 WHEN v(xn100.bp)=v(xn100.bn) FALL=1 TD=965p
.meas tran of_n100 WHEN v(xn100.op)=v(xn100.on) FALL=1 TD=965p

* ------------------------------------------------------------------------------
* Output crossing from the midpoint
* ------------------------------------------------------------------------------
.meas tran dr_z0   param='or_z0-(ar_z0+br_z0)/2'
.meas tran df_z0   param='of_z0-(af_z0+bf_z0)/2'
.meas tran dr_p10  param='or_p10-(ar_p10+br_p10)/2'
.meas tran df_p10  param='of_p10-(af_p10+bf_p10)/2'
.meas tran dr_p20  param='or_p20-(ar_p20+br_p20)/2'
.meas tran df_p20  param='of_p20-(af_p20+bf_p20)/2'
.meas tran dr_p30  param='or_p30-(ar_p30+br_p30)/2'
.meas tran df_p30  param='of_p30-(af_p30+bf_p30)/2'
.meas tran dr_n10  param='or_n10-(ar_n10+br_n10)/2'
.meas tran df_n10  param='of_n10-(af_n10+bf_n10)/2'
.meas tran dr_n20  param='or_n20-(ar_n20+br_n20)/2'
.meas tran df_n20  param='of_n20-(af_n20+bf_n20)/2'
.meas tran dr_n30  param='or_n30-(ar_n30+br_n30)/2'
.meas tran df_n30  param='of_n30-(af_n30+bf_n30)/2'
.meas tran dr_p40  param='or_p40-(ar_p40+br_p40)/2'
.meas tran df_p40  param='of_p40-(af_p40+bf_p40)/2'
.meas tran dr_n40  param='or_n40-(ar_n40+br_n40)/2'
.meas tran df_n40  param='of_n40-(af_n40+bf_n40)/2'
.meas tran dr_p50  param='or_p50-(ar_p50+br_p50)/2'
.meas tran df_p50  param='of_p50-(af_p50+bf_p50)/2'
.meas tran dr_n50  param='or_n50-(ar_n50+br_n50)/2'
.meas tran df_n50  param='of_n50-(af_n50+bf_n50)/2'
.meas tran dr_p64  param='or_p64-(ar_p64+br_p64)/2'
.meas tran df_p64  param='of_p64-(af_p64+bf_p64)/2'
.meas tran dr_n64  param='or_n64-(ar_n64+br_n64)/2'
.meas tran df_n64  param='of_n64-(af_n64+bf_n64)/2'
.meas tran dr_p100 param='or_p100-(ar_p100+br_p100)/2'
.meas tran df_p100 param='of_p100-(af_p100+bf_p100)/2'
.meas tran dr_n100 param='or_n100-(ar_n100+br_n100)/2'
.meas tran df_n100 param='of_n100-(af_n100+bf_n100)/2'

.meas tran er_p10  param='abs(dr_p10-dr_z0)'
.meas tran ef_p10  param='abs(df_p10-df_z0)'
.meas tran er_p20  param='abs(dr_p20-dr_z0)'
.meas tran ef_p20  param='abs(df_p20-df_z0)'
.meas tran er_p30  param='abs(dr_p30-dr_z0)'
.meas tran ef_p30  param='abs(df_p30-df_z0)'
.meas tran er_n10  param='abs(dr_n10-dr_z0)'
.meas tran ef_n10  param='abs(df_n10-df_z0)'
.meas tran er_n20  param='abs(dr_n20-dr_z0)'
.meas tran ef_n20  param='abs(df_n20-df_z0)'
.meas tran er_n30  param='abs(dr_n30-dr_z0)'
.meas tran ef_n30  param='abs(df_n30-df_z0)'
.meas tran er_p40  param='abs(dr_p40-dr_z0)'
.meas tran ef_p40  param='abs(df_p40-df_z0)'
.meas tran er_n40  param='abs(dr_n40-dr_z0)'
.meas tran ef_n40  param='abs(df_n40-df_z0)'
.meas tran er_p50  param='abs(dr_p50-dr_z0)'
.meas tran ef_p50  param='abs(df_p50-df_z0)'
.meas tran er_n50  param='abs(dr_n50-dr_z0)'
.meas tran ef_n50  param='abs(df_n50-df_z0)'
.meas tran er_p64  param='abs(dr_p64-dr_z0)'
.meas tran ef_p64  param='abs(df_p64-df_z0)'
.meas tran er_n64  param='abs(dr_n64-dr_z0)'
.meas tran ef_n64  param='abs(df_n64-df_z0)'
.meas tran er_p100 param='abs(dr_p100-dr_z0)'
.meas tran ef_p100 param='abs(df_p100-df_z0)'
.meas tran er_n100 param='abs(dr_n100-dr_z0)'
.meas tran ef_n100 param='abs(df_n100-df_z0)'

.meas tran worst10  param='max(max(er_p10,ef_p10),max(er_n10,ef_n10))'
.meas tran worst20  param='max(max(er_p20,ef_p20),max(er_n20,ef_n20))'
.meas tran worst30  param='max(max(er_p30,ef_p30),max(er_n30,ef_n30))'
.meas tran worst40  param='max(max(er_p40,ef_p40),max(er_n40,ef_n40))'
.meas tran worst50  param='max(max(er_p50,ef_p50),max(er_n50,ef_n50))'
.meas tran worst64  param='max(max(er_p64,ef_p64),max(er_n64,ef_n64))'
.meas tran worst100 param='max(max(er_p100,ef_p100),max(er_n100,ef_n100))'

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran error_ps    param='1e12*max(max(worst10,worst20),worst30)'
.meas tran error64_ps  param='1e12*max(max(max(worst10,worst20),max(worst30,worst40)),max(worst50,worst64))'
.meas tran error100_ps param='1e12*worst100'

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* Delay from the shaper inputs to out at half and quarter rate, less the delay
* at 4 GHz.  Each edge follows a level held for 2 or 4 UI, as the toggles reach
* the copy of the path in ddel, where the rings give one held for 1 UI.

.meas tran ir_z0       WHEN v(xz0.ia)=v(xz0.iab) RISE=1 TD=840p
.meas tran if_z0       WHEN v(xz0.ia)=v(xz0.iab) FALL=1 TD=965p
.meas tran cr_z0       WHEN v(xz0.out)={vdd/2} RISE=1 TD=840p
.meas tran cf_z0       WHEN v(xz0.out)={vdd/2} FALL=1 TD=965p
.meas tran ir_r500     WHEN v(xr500.ia)=v(xr500.iab) RISE=1 TD=590p
.meas tran cr_r500     WHEN v(xr500.out)={vdd/2} RISE=1 TD=590p
.meas tran if_r500     WHEN v(xr500.ia)=v(xr500.iab) FALL=1 TD=840p
.meas tran cf_r500     WHEN v(xr500.out)={vdd/2} FALL=1 TD=840p
.meas tran ir_r1000    WHEN v(xr1000.ia)=v(xr1000.iab) RISE=1 TD=1090p
.meas tran cr_r1000    WHEN v(xr1000.out)={vdd/2} RISE=1 TD=1090p
.meas tran if_r1000    WHEN v(xr1000.ia)=v(xr1000.iab) FALL=1 TD=590p
.meas tran cf_r1000    WHEN v(xr1000.out)={vdd/2} FALL=1 TD=590p
.meas tran sr_r500     param='cr_r500-ir_r500-cr_z0+ir_z0'
.meas tran sf_r500     param='cf_r500-if_r500-cf_z0+if_z0'
.meas tran sr_r1000    param='cr_r1000-ir_r1000-cr_z0+ir_z0'
.meas tran sf_r1000    param='cf_r1000-if_r1000-cf_z0+if_z0'
.meas tran settle_ps   param='1e12*max(max(abs(sr_r500),abs(sf_r500)),max(abs(sr_r1000),abs(sf_r1000)))'

* ------------------------------------------------------------------------------
* Differential swing at op and on
* ------------------------------------------------------------------------------
.meas tran swing_hi0   MAX par('v(xz0.op)-v(xz0.on)')     FROM=840p TO=1090p
.meas tran swing_lo0   MIN par('v(xz0.op)-v(xz0.on)')     FROM=840p TO=1090p
.meas tran swing_hi64  MAX par('v(xp64.op)-v(xp64.on)')   FROM=840p TO=1090p
.meas tran swing_lo64  MIN par('v(xp64.op)-v(xp64.on)')   FROM=840p TO=1090p
.meas tran swing_hi100 MAX par('v(xp100.op)-v(xp100.on)') FROM=840p TO=1090p
.meas tran swing_lo100 MIN par('v(xp100.op)-v(xp100.on)') FROM=840p TO=1090p
.meas tran swing0_mv   param='1e3*min(swing_hi0,-swing_lo0)'
.meas tran swing64_mv  param='1e3*min(swing_hi64,-swing_lo64)'
.meas tran swing100_mv param='1e3*min(swing_hi100,-swing_lo100)'

* ------------------------------------------------------------------------------
* Converter delay and ck duty cycle
* ------------------------------------------------------------------------------
.meas tran c2c_delay_ps param='1e12*(cr_z0-or_z0+cf_z0-of_z0)/2'
.meas tran c2c_skew_ps  param='1e12*(cr_z0-or_z0-cf_z0+of_z0)'
.meas tran ck_duty_pct  param='100*(cf_z0-cr_z0)/250p'

* ------------------------------------------------------------------------------
* Shaper edge at ap, 20-80 % of vdd
* ------------------------------------------------------------------------------
.meas tran edge_lo          MIN v(xz0.ap) FROM=840p TO=1090p
.meas tran edge_hi          MAX v(xz0.ap) FROM=840p TO=1090p
.meas tran edge_t20r        WHEN v(xz0.ap)={0.2*vdd} RISE=1 TD=840p
.meas tran edge_t80r        WHEN v(xz0.ap)={0.8*vdd} RISE=1 TD=840p
.meas tran edge_t80f        WHEN v(xz0.ap)={0.8*vdd} FALL=1 TD=965p
.meas tran edge_t20f        WHEN v(xz0.ap)={0.2*vdd} FALL=1 TD=965p
.meas tran shaper_rise_ps   param='1e12*(edge_t80r-edge_t20r)'
.meas tran shaper_fall_ps   param='1e12*(edge_t20f-edge_t80f)'
.meas tran shaper_swing_pct param='100*(edge_hi-edge_lo)/vdd'

* ------------------------------------------------------------------------------
* Supply power of each block
* ------------------------------------------------------------------------------
.meas tran ishape          AVG i(vshape)  FROM=590p TO=1090p
.meas tran iint            AVG i(vinterp) FROM=590p TO=1090p
.meas tran iconv           AVG i(vconv)   FROM=590p TO=1090p
.meas tran power_uw        param='-1e6*vdd*iint'
.meas tran c2c_power_uw    param='-1e6*vdd*iconv'
.meas tran shaper_power_uw param='-1e6*vdd*ishape/2'

* ------------------------------------------------------------------------------
* Clock gate asserted
* ------------------------------------------------------------------------------
.meas tran gated_hi      MAX v(xgated.out)  FROM=590p TO=1250p
.meas tran gated_lo      MIN v(xgated.outb) FROM=590p TO=1250p
.meas tran gated_out_mv  param='1e3*gated_hi'
.meas tran gated_outb_mv param='1e3*gated_lo'
