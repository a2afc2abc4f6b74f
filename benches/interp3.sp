* ==============================================================================
* interp3.sp   ring-timed shaper variant of the interp bench
* ==============================================================================

* ------------------------------------------------------------------------------
* One interpolator path, ring-timed shapers
* ------------------------------------------------------------------------------
* Each side has three bench clocks, ck and copies one and two ring stages later.
* They are ideal sources that stand in for the ring's nodes (ck, s1p and s2n, and
* their complements).  A trimmed ring has eight stages a period, so a stage is
* 31.25 ps in band 0 (4 GHz) and 62.5 ps in band 1 (2 GHz) at every corner.
* B lags A by delay_b - delay_a.

.subckt slot nbias vshape vint vconv vss delay_a=0 delay_b=0 gate_level=0 band_level=0 period=250p stage=31.25p
va    clka   vss  PULSE(0 {vdd} {100p+delay_a} 20p 20p {period/2-20p} {period})
vab   clkab  vss  PULSE({vdd} 0 {100p+delay_a} 20p 20p {period/2-20p} {period})
va1   clka1  vss  PULSE(0 {vdd} {100p+delay_a+stage} 20p 20p {period/2-20p} {period})
vab1  clkab1 vss  PULSE({vdd} 0 {100p+delay_a+stage} 20p 20p {period/2-20p} {period})
va2   clka2  vss  PULSE(0 {vdd} {100p+delay_a+2*stage} 20p 20p {period/2-20p} {period})
vab2  clkab2 vss  PULSE({vdd} 0 {100p+delay_a+2*stage} 20p 20p {period/2-20p} {period})
vb    clkb   vss  PULSE(0 {vdd} {100p+delay_b} 20p 20p {period/2-20p} {period})
vbb   clkbb  vss  PULSE({vdd} 0 {100p+delay_b} 20p 20p {period/2-20p} {period})
vb1   clkb1  vss  PULSE(0 {vdd} {100p+delay_b+stage} 20p 20p {period/2-20p} {period})
vbb1  clkbb1 vss  PULSE({vdd} 0 {100p+delay_b+stage} 20p 20p {period/2-20p} {period})
vb2   clkb2  vss  PULSE(0 {vdd} {100p+delay_b+2*stage} 20p 20p {period/2-20p} {period})
vbb2  clkbb2 vss  PULSE({vdd} 0 {100p+delay_b+2*stage} 20p 20p {period/2-20p} {period})
ra    clka   ia    1k
rab   clkab  iab   1k
ra1   clka1  ia1   1k
rab1  clkab1 iab1  1k
ra2   clka2  ia2   1k
rab2  clkab2 iab2  1k
rb    clkb   ib    1k
rbb   clkbb  ibb   1k
rb1   clkb1  ib1   1k
rbb1  clkbb1 ibb1  1k
rb2   clkb2  ib2   1k
rbb2  clkbb2 ibb2  1k
vgate gsrc   vss  {gate_level}
rgate gsrc   gate 1k
vband bsrc   vss  {band_level}
rband bsrc   band 1k

xsa   ia ia1 ia2 iab iab1 iab2 band ap an vshape vss shaper3
xsb   ib ib1 ib2 ibb ibb1 ibb2 band bp bn vshape vss shaper3
xi    ap an bp bn nbias op on vint vss interp3
xc    op on gate out outb vconv vss c2c

* routes
cia   ia    vss '2f*cscale*wscale'
ciab  iab   vss '2f*cscale*wscale'
cia1  ia1   vss '2f*cscale*wscale'
ciab1 iab1  vss '2f*cscale*wscale'
cia2  ia2   vss '2f*cscale*wscale'
ciab2 iab2  vss '2f*cscale*wscale'
cib   ib    vss '2f*cscale*wscale'
cibb  ibb   vss '2f*cscale*wscale'
cib1  ib1   vss '2f*cscale*wscale'
cibb1 ibb1  vss '2f*cscale*wscale'
cib2  ib2   vss '2f*cscale*wscale'
cibb2 ibb2  vss '2f*cscale*wscale'
cap   ap    vss '2f*cscale*wscale'
can   an    vss '2f*cscale*wscale'
cbp   bp    vss '2f*cscale*wscale'
cbn   bn    vss '2f*cscale*wscale'
cop   op    vss '2f*cscale*wscale'
con   on    vss '2f*cscale*wscale'

* ck and ckb loads: flop, divider and hold-control gates plus route
cout  out  vss '2f*cscale+2f*cscale*wscale'
coutb outb vss '2f*cscale+2f*cscale*wscale'
.ends

* ------------------------------------------------------------------------------
* Supplies and tail reference
* ------------------------------------------------------------------------------
* Each block of the zero-spacing path has its own supply for the power figures.

vsupply vdd    0 {vdd}
vshape  vshape 0 {vdd}
vinterp vint   0 {vdd}
vconv   vconv  0 {vdd}

ibias   vdd nbias 20u
Nbias   nbias nbias 0 0 nmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'

* Band 1 copies on their own reference, so that their tail kicks stay off the
* band 0 copies' nbias.
ibias1  vdd nbias1 20u
Nbias1  nbias1 nbias1 0 0 nmos_lvt l=20n nfin=2 asej='2*1.188e-15' adej='2*1.188e-15' psej='2*88e-9' pdej='2*88e-9'

* ------------------------------------------------------------------------------
* Spacings
* ------------------------------------------------------------------------------
* p lags B behind A, n lags A behind B.

xz0    nbias vshape vint vconv 0 slot
xp10   nbias vdd vdd vdd 0 slot delay_b=10p
xp20   nbias vdd vdd vdd 0 slot delay_b=20p
xp30   nbias vdd vdd vdd 0 slot delay_b=30p
xn10   nbias vdd vdd vdd 0 slot delay_a=10p
xn20   nbias vdd vdd vdd 0 slot delay_a=20p
xn30   nbias vdd vdd vdd 0 slot delay_a=30p
xp40   nbias vdd vdd vdd 0 slot delay_b=40p
xp50   nbias vdd vdd vdd 0 slot delay_b=50p
xn40   nbias vdd vdd vdd 0 slot delay_a=40p
xn50   nbias vdd vdd vdd 0 slot delay_a=50p
xp64   nbias vdd vdd vdd 0 slot delay_b=64p
xn64   nbias vdd vdd vdd 0 slot delay_a=64p
xp100  nbias vdd vdd vdd 0 slot delay_b=100p
xn100  nbias vdd vdd vdd 0 slot delay_a=100p
xgated nbias vdd vdd vdd 0 slot gate_level={vdd}

* Half and quarter rate, as ddel's copy of the path sees the data toggles
xr500  nbias vdd vdd vdd 0 slot period=500p
xr1000 nbias vdd vdd vdd 0 slot period=1000p

* Band 1, rings at 2 GHz
xz0_b1    nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd}
xp10_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_b=10p
xp20_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_b=20p
xp30_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_b=30p
xp40_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_b=40p
xp50_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_b=50p
xp64_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_b=64p
xn10_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_a=10p
xn20_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_a=20p
xn30_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_a=30p
xn40_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_a=40p
xn50_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_a=50p
xn64_b1   nbias1 vdd vdd vdd 0 slot period=500p stage=62.5p band_level={vdd} delay_a=64p

* Half and quarter rate in band 1
xr1000_b1 nbias1 vdd vdd vdd 0 slot period=1000p stage=62.5p band_level={vdd}
xr2000_b1 nbias1 vdd vdd vdd 0 slot period=2000p stage=62.5p band_level={vdd}

.tran 0.5p 2400p 0 0.5p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.include interp_measure.inc

* ------------------------------------------------------------------------------
* Band 1 measurement window
* ------------------------------------------------------------------------------
* The fourth period at 2 GHz is measured (rising source edges at 1610 ps,
* falling at 1860 ps, plus the lag), as in band 0.

* ------------------------------------------------------------------------------
* Band 1 crossings
* ------------------------------------------------------------------------------
.meas tran ar_z0_b1     WHEN v(xz0_b1.ap)=v(xz0_b1.an) RISE=1 TD=1580p
.meas tran br_z0_b1     WHEN v(xz0_b1.bp)=v(xz0_b1.bn) RISE=1 TD=1580p
.meas tran or_z0_b1     WHEN v(xz0_b1.op)=v(xz0_b1.on) RISE=1 TD=1580p
.meas tran af_z0_b1     WHEN v(xz0_b1.ap)=v(xz0_b1.an) FALL=1 TD=1830p
.meas tran bf_z0_b1     WHEN v(xz0_b1.bp)=v(xz0_b1.bn) FALL=1 TD=1830p
.meas tran of_z0_b1     WHEN v(xz0_b1.op)=v(xz0_b1.on) FALL=1 TD=1830p

.meas tran ar_p10_b1    WHEN v(xp10_b1.ap)=v(xp10_b1.an) RISE=1 TD=1580p
.meas tran br_p10_b1    WHEN v(xp10_b1.bp)=v(xp10_b1.bn) RISE=1 TD=1580p
.meas tran or_p10_b1    WHEN v(xp10_b1.op)=v(xp10_b1.on) RISE=1 TD=1580p
.meas tran af_p10_b1    WHEN v(xp10_b1.ap)=v(xp10_b1.an) FALL=1 TD=1830p
.meas tran bf_p10_b1    WHEN v(xp10_b1.bp)=v(xp10_b1.bn) FALL=1 TD=1830p
.meas tran of_p10_b1    WHEN v(xp10_b1.op)=v(xp10_b1.on) FALL=1 TD=1830p

.meas tran ar_p20_b1    WHEN v(xp20_b1.ap)=v(xp20_b1.an) RISE=1 TD=1580p
.meas tran br_p20_b1    WHEN v(xp20_b1.bp)=v(xp20_b1.bn) RISE=1 TD=1580p
.meas tran or_p20_b1    WHEN v(xp20_b1.op)=v(xp20_b1.on) RISE=1 TD=1580p
.meas tran af_p20_b1    WHEN v(xp20_b1.ap)=v(xp20_b1.an) FALL=1 TD=1830p
.meas tran bf_p20_b1    WHEN v(xp20_b1.bp)=v(xp20_b1.bn) FALL=1 TD=1830p
.meas tran of_p20_b1    WHEN v(xp20_b1.op)=v(xp20_b1.on) FALL=1 TD=1830p

.meas tran ar_p30_b1    WHEN v(xp30_b1.ap)=v(xp30_b1.an) RISE=1 TD=1580p
.meas tran br_p30_b1    WHEN v(xp30_b1.bp)=v(xp30_b1.bn) RISE=1 TD=1580p
.meas tran or_p30_b1    WHEN v(xp30_b1.op)=v(xp30_b1.on) RISE=1 TD=1580p
.meas tran af_p30_b1    WHEN v(xp30_b1.ap)=v(xp30_b1.an) FALL=1 TD=1830p
.meas tran bf_p30_b1    WHEN v(xp30_b1.bp)=v(xp30_b1.bn) FALL=1 TD=1830p
.meas tran of_p30_b1    WHEN v(xp30_b1.op)=v(xp30_b1.on) FALL=1 TD=1830p

.meas tran ar_p40_b1    WHEN v(xp40_b1.ap)=v(xp40_b1.an) RISE=1 TD=1580p
.meas tran br_p40_b1    WHEN v(xp40_b1.bp)=v(xp40_b1.bn) RISE=1 TD=1580p
.meas tran or_p40_b1    WHEN v(xp40_b1.op)=v(xp40_b1.on) RISE=1 TD=1580p
.meas tran af_p40_b1    WHEN v(xp40_b1.ap)=v(xp40_b1.an) FALL=1 TD=1830p
.meas tran bf_p40_b1    WHEN v(xp40_b1.bp)=v(xp40_b1.bn) FALL=1 TD=1830p
.meas tran of_p40_b1    WHEN v(xp40_b1.op)=v(xp40_b1.on) FALL=1 TD=1830p

.meas tran ar_p50_b1    WHEN v(xp50_b1.ap)=v(xp50_b1.an) RISE=1 TD=1580p
.meas tran br_p50_b1    WHEN v(xp50_b1.bp)=v(xp50_b1.bn) RISE=1 TD=1580p
.meas tran or_p50_b1    WHEN v(xp50_b1.op)=v(xp50_b1.on) RISE=1 TD=1580p
.meas tran af_p50_b1    WHEN v(xp50_b1.ap)=v(xp50_b1.an) FALL=1 TD=1830p
.meas tran bf_p50_b1    WHEN v(xp50_b1.bp)=v(xp50_b1.bn) FALL=1 TD=1830p
.meas tran of_p50_b1    WHEN v(xp50_b1.op)=v(xp50_b1.on) FALL=1 TD=1830p

.meas tran ar_p64_b1    WHEN v(xp64_b1.ap)=v(xp64_b1.an) RISE=1 TD=1580p
.meas tran br_p64_b1    WHEN v(xp64_b1.bp)=v(xp64_b1.bn) RISE=1 TD=1580p
.meas tran or_p64_b1    WHEN v(xp64_b1.op)=v(xp64_b1.on) RISE=1 TD=1580p
.meas tran af_p64_b1    WHEN v(xp64_b1.ap)=v(xp64_b1.an) FALL=1 TD=1830p
.meas tran bf_p64_b1    WHEN v(xp64_b1.bp)=v(xp64_b1.bn) FALL=1 TD=1830p
.meas tran of_p64_b1    WHEN v(xp64_b1.op)=v(xp64_b1.on) FALL=1 TD=1830p

.meas tran ar_n10_b1    WHEN v(xn10_b1.ap)=v(xn10_b1.an) RISE=1 TD=1580p
.meas tran br_n10_b1    WHEN v(xn10_b1.bp)=v(xn10_b1.bn) RISE=1 TD=1580p
.meas tran or_n10_b1    WHEN v(xn10_b1.op)=v(xn10_b1.on) RISE=1 TD=1580p
.meas tran af_n10_b1    WHEN v(xn10_b1.ap)=v(xn10_b1.an) FALL=1 TD=1830p
.meas tran bf_n10_b1    WHEN v(xn10_b1.bp)=v(xn10_b1.bn) FALL=1 TD=1830p
.meas tran of_n10_b1    WHEN v(xn10_b1.op)=v(xn10_b1.on) FALL=1 TD=1830p

.meas tran ar_n20_b1    WHEN v(xn20_b1.ap)=v(xn20_b1.an) RISE=1 TD=1580p
.meas tran br_n20_b1    WHEN v(xn20_b1.bp)=v(xn20_b1.bn) RISE=1 TD=1580p
.meas tran or_n20_b1    WHEN v(xn20_b1.op)=v(xn20_b1.on) RISE=1 TD=1580p
.meas tran af_n20_b1    WHEN v(xn20_b1.ap)=v(xn20_b1.an) FALL=1 TD=1830p
.meas tran bf_n20_b1    WHEN v(xn20_b1.bp)=v(xn20_b1.bn) FALL=1 TD=1830p
.meas tran of_n20_b1    WHEN v(xn20_b1.op)=v(xn20_b1.on) FALL=1 TD=1830p

.meas tran ar_n30_b1    WHEN v(xn30_b1.ap)=v(xn30_b1.an) RISE=1 TD=1580p
.meas tran br_n30_b1    WHEN v(xn30_b1.bp)=v(xn30_b1.bn) RISE=1 TD=1580p
.meas tran or_n30_b1    WHEN v(xn30_b1.op)=v(xn30_b1.on) RISE=1 TD=1580p
.meas tran af_n30_b1    WHEN v(xn30_b1.ap)=v(xn30_b1.an) FALL=1 TD=1830p
.meas tran bf_n30_b1    WHEN v(xn30_b1.bp)=v(xn30_b1.bn) FALL=1 TD=1830p
.meas tran of_n30_b1    WHEN v(xn30_b1.op)=v(xn30_b1.on) FALL=1 TD=1830p

.meas tran ar_n40_b1    WHEN v(xn40_b1.ap)=v(xn40_b1.an) RISE=1 TD=1580p
.meas tran br_n40_b1    WHEN v(xn40_b1.bp)=v(xn40_b1.bn) RISE=1 TD=1580p
.meas tran or_n40_b1    WHEN v(xn40_b1.op)=v(xn40_b1.on) RISE=1 TD=1580p
.meas tran af_n40_b1    WHEN v(xn40_b1.ap)=v(xn40_b1.an) FALL=1 TD=1830p
.meas tran bf_n40_b1    WHEN v(xn40_b1.bp)=v(xn40_b1.bn) FALL=1 TD=1830p
.meas tran of_n40_b1    WHEN v(xn40_b1.op)=v(xn40_b1.on) FALL=1 TD=1830p

.meas tran ar_n50_b1    WHEN v(xn50_b1.ap)=v(xn50_b1.an) RISE=1 TD=1580p
.meas tran br_n50_b1    WHEN v(xn50_b1.bp)=v(xn50_b1.bn) RISE=1 TD=1580p
.meas tran or_n50_b1    WHEN v(xn50_b1.op)=v(xn50_b1.on) RISE=1 TD=1580p
.meas tran af_n50_b1    WHEN v(xn50_b1.ap)=v(xn50_b1.an) FALL=1 TD=1830p
.meas tran bf_n50_b1    WHEN v(xn50_b1.bp)=v(xn50_b1.bn) FALL=1 TD=1830p
.meas tran of_n50_b1    WHEN v(xn50_b1.op)=v(xn50_b1.on) FALL=1 TD=1830p

.meas tran ar_n64_b1    WHEN v(xn64_b1.ap)=v(xn64_b1.an) RISE=1 TD=1580p
.meas tran br_n64_b1    WHEN v(xn64_b1.bp)=v(xn64_b1.bn) RISE=1 TD=1580p
.meas tran or_n64_b1    WHEN v(xn64_b1.op)=v(xn64_b1.on) RISE=1 TD=1580p
.meas tran af_n64_b1    WHEN v(xn64_b1.ap)=v(xn64_b1.an) FALL=1 TD=1830p
.meas tran bf_n64_b1    WHEN v(xn64_b1.bp)=v(xn64_b1.bn) FALL=1 TD=1830p
.meas tran of_n64_b1    WHEN v(xn64_b1.op)=v(xn64_b1.on) FALL=1 TD=1830p

* ------------------------------------------------------------------------------
* Band 1 output crossing from the midpoint
* ------------------------------------------------------------------------------
.meas tran dr_z0_b1     param='or_z0_b1-(ar_z0_b1+br_z0_b1)/2'
.meas tran df_z0_b1     param='of_z0_b1-(af_z0_b1+bf_z0_b1)/2'
.meas tran dr_p10_b1    param='or_p10_b1-(ar_p10_b1+br_p10_b1)/2'
.meas tran df_p10_b1    param='of_p10_b1-(af_p10_b1+bf_p10_b1)/2'
.meas tran dr_p20_b1    param='or_p20_b1-(ar_p20_b1+br_p20_b1)/2'
.meas tran df_p20_b1    param='of_p20_b1-(af_p20_b1+bf_p20_b1)/2'
.meas tran dr_p30_b1    param='or_p30_b1-(ar_p30_b1+br_p30_b1)/2'
.meas tran df_p30_b1    param='of_p30_b1-(af_p30_b1+bf_p30_b1)/2'
.meas tran dr_p40_b1    param='or_p40_b1-(ar_p40_b1+br_p40_b1)/2'
.meas tran df_p40_b1    param='of_p40_b1-(af_p40_b1+bf_p40_b1)/2'
.meas tran dr_p50_b1    param='or_p50_b1-(ar_p50_b1+br_p50_b1)/2'
.meas tran df_p50_b1    param='of_p50_b1-(af_p50_b1+bf_p50_b1)/2'
.meas tran dr_p64_b1    param='or_p64_b1-(ar_p64_b1+br_p64_b1)/2'
.meas tran df_p64_b1    param='of_p64_b1-(af_p64_b1+bf_p64_b1)/2'
.meas tran dr_n10_b1    param='or_n10_b1-(ar_n10_b1+br_n10_b1)/2'
.meas tran df_n10_b1    param='of_n10_b1-(af_n10_b1+bf_n10_b1)/2'
.meas tran dr_n20_b1    param='or_n20_b1-(ar_n20_b1+br_n20_b1)/2'
.meas tran df_n20_b1    param='of_n20_b1-(af_n20_b1+bf_n20_b1)/2'
.meas tran dr_n30_b1    param='or_n30_b1-(ar_n30_b1+br_n30_b1)/2'
.meas tran df_n30_b1    param='of_n30_b1-(af_n30_b1+bf_n30_b1)/2'
.meas tran dr_n40_b1    param='or_n40_b1-(ar_n40_b1+br_n40_b1)/2'
.meas tran df_n40_b1    param='of_n40_b1-(af_n40_b1+bf_n40_b1)/2'
.meas tran dr_n50_b1    param='or_n50_b1-(ar_n50_b1+br_n50_b1)/2'
.meas tran df_n50_b1    param='of_n50_b1-(af_n50_b1+bf_n50_b1)/2'
.meas tran dr_n64_b1    param='or_n64_b1-(ar_n64_b1+br_n64_b1)/2'
.meas tran df_n64_b1    param='of_n64_b1-(af_n64_b1+bf_n64_b1)/2'

.meas tran er_p10_b1    param='abs(dr_p10_b1-dr_z0_b1)'
.meas tran ef_p10_b1    param='abs(df_p10_b1-df_z0_b1)'
.meas tran er_p20_b1    param='abs(dr_p20_b1-dr_z0_b1)'
.meas tran ef_p20_b1    param='abs(df_p20_b1-df_z0_b1)'
.meas tran er_p30_b1    param='abs(dr_p30_b1-dr_z0_b1)'
.meas tran ef_p30_b1    param='abs(df_p30_b1-df_z0_b1)'
.meas tran er_p40_b1    param='abs(dr_p40_b1-dr_z0_b1)'
.meas tran ef_p40_b1    param='abs(df_p40_b1-df_z0_b1)'
.meas tran er_p50_b1    param='abs(dr_p50_b1-dr_z0_b1)'
.meas tran ef_p50_b1    param='abs(df_p50_b1-df_z0_b1)'
.meas tran er_p64_b1    param='abs(dr_p64_b1-dr_z0_b1)'
.meas tran ef_p64_b1    param='abs(df_p64_b1-df_z0_b1)'
.meas tran er_n10_b1    param='abs(dr_n10_b1-dr_z0_b1)'
.meas tran ef_n10_b1    param='abs(df_n10_b1-df_z0_b1)'
.meas tran er_n20_b1    param='abs(dr_n20_b1-dr_z0_b1)'
.meas tran ef_n20_b1    param='abs(df_n20_b1-df_z0_b1)'
.meas tran er_n30_b1    param='abs(dr_n30_b1-dr_z0_b1)'
.meas tran ef_n30_b1    param='abs(df_n30_b1-df_z0_b1)'
.meas tran er_n40_b1    param='abs(dr_n40_b1-dr_z0_b1)'
.meas tran ef_n40_b1    param='abs(df_n40_b1-df_z0_b1)'
.meas tran er_n50_b1    param='abs(dr_n50_b1-dr_z0_b1)'
.meas tran ef_n50_b1    param='abs(df_n50_b1-df_z0_b1)'
.meas tran er_n64_b1    param='abs(dr_n64_b1-dr_z0_b1)'
.meas tran ef_n64_b1    param='abs(df_n64_b1-df_z0_b1)'

.meas tran worst10_b1   param='max(max(er_p10_b1,ef_p10_b1),max(er_n10_b1,ef_n10_b1))'
.meas tran worst20_b1   param='max(max(er_p20_b1,ef_p20_b1),max(er_n20_b1,ef_n20_b1))'
.meas tran worst30_b1   param='max(max(er_p30_b1,ef_p30_b1),max(er_n30_b1,ef_n30_b1))'
.meas tran worst40_b1   param='max(max(er_p40_b1,ef_p40_b1),max(er_n40_b1,ef_n40_b1))'
.meas tran worst50_b1   param='max(max(er_p50_b1,ef_p50_b1),max(er_n50_b1,ef_n50_b1))'
.meas tran worst64_b1   param='max(max(er_p64_b1,ef_p64_b1),max(er_n64_b1,ef_n64_b1))'

* ------------------------------------------------------------------------------
* Band 1 figures
* ------------------------------------------------------------------------------
.meas tran error_b1_ps   param='1e12*max(max(worst10_b1,worst20_b1),worst30_b1)'
.meas tran error64_b1_ps param='1e12*max(max(max(worst10_b1,worst20_b1),max(worst30_b1,worst40_b1)),max(worst50_b1,worst64_b1))'

* ------------------------------------------------------------------------------
* Band 1 settling
* ------------------------------------------------------------------------------
* Levels of 2 and 4 UI at 1 GHz and 500 MHz against the 2 GHz clock.

.meas tran ir_z0_b1         WHEN v(xz0_b1.ia)=v(xz0_b1.iab) RISE=1 TD=1580p
.meas tran if_z0_b1         WHEN v(xz0_b1.ia)=v(xz0_b1.iab) FALL=1 TD=1830p
.meas tran cr_z0_b1         WHEN v(xz0_b1.out)={vdd/2} RISE=1 TD=1580p
.meas tran cf_z0_b1         WHEN v(xz0_b1.out)={vdd/2} FALL=1 TD=1830p
.meas tran ir_r1000_b1      WHEN v(xr1000_b1.ia)=v(xr1000_b1.iab) RISE=1 TD=1090p
.meas tran cr_r1000_b1      WHEN v(xr1000_b1.out)={vdd/2} RISE=1 TD=1090p
.meas tran if_r1000_b1      WHEN v(xr1000_b1.ia)=v(xr1000_b1.iab) FALL=1 TD=1590p
.meas tran cf_r1000_b1      WHEN v(xr1000_b1.out)={vdd/2} FALL=1 TD=1590p
.meas tran ir_r2000_b1      WHEN v(xr2000_b1.ia)=v(xr2000_b1.iab) RISE=1 TD=2090p
.meas tran cr_r2000_b1      WHEN v(xr2000_b1.out)={vdd/2} RISE=1 TD=2090p
.meas tran if_r2000_b1      WHEN v(xr2000_b1.ia)=v(xr2000_b1.iab) FALL=1 TD=1090p
.meas tran cf_r2000_b1      WHEN v(xr2000_b1.out)={vdd/2} FALL=1 TD=1090p
.meas tran sr_r1000_b1      param='cr_r1000_b1-ir_r1000_b1-cr_z0_b1+ir_z0_b1'
.meas tran sf_r1000_b1      param='cf_r1000_b1-if_r1000_b1-cf_z0_b1+if_z0_b1'
.meas tran sr_r2000_b1      param='cr_r2000_b1-ir_r2000_b1-cr_z0_b1+ir_z0_b1'
.meas tran sf_r2000_b1      param='cf_r2000_b1-if_r2000_b1-cf_z0_b1+if_z0_b1'
.meas tran settle_b1_ps     param='1e12*max(max(abs(sr_r1000_b1),abs(sf_r1000_b1)),max(abs(sr_r2000_b1),abs(sf_r2000_b1)))'

* ------------------------------------------------------------------------------
* Band 1 swing, duty cycle and shaper edge
* ------------------------------------------------------------------------------
.meas tran swing_hi0_b1        MAX par('v(xz0_b1.op)-v(xz0_b1.on)') FROM=1580p TO=2080p
.meas tran swing_lo0_b1        MIN par('v(xz0_b1.op)-v(xz0_b1.on)') FROM=1580p TO=2080p
.meas tran swing_hi64_b1       MAX par('v(xp64_b1.op)-v(xp64_b1.on)') FROM=1580p TO=2080p
.meas tran swing_lo64_b1       MIN par('v(xp64_b1.op)-v(xp64_b1.on)') FROM=1580p TO=2080p
.meas tran swing0_b1_mv        param='1e3*min(swing_hi0_b1,-swing_lo0_b1)'
.meas tran swing64_b1_mv       param='1e3*min(swing_hi64_b1,-swing_lo64_b1)'
.meas tran ck_duty_b1_pct      param='100*(cf_z0_b1-cr_z0_b1)/500p'
.meas tran edge_lo_b1          MIN v(xz0_b1.ap) FROM=1580p TO=2080p
.meas tran edge_hi_b1          MAX v(xz0_b1.ap) FROM=1580p TO=2080p
.meas tran edge_t20r_b1        WHEN v(xz0_b1.ap)={0.2*vdd} RISE=1 TD=1580p
.meas tran edge_t80r_b1        WHEN v(xz0_b1.ap)={0.8*vdd} RISE=1 TD=1580p
.meas tran edge_t80f_b1        WHEN v(xz0_b1.ap)={0.8*vdd} FALL=1 TD=1830p
.meas tran edge_t20f_b1        WHEN v(xz0_b1.ap)={0.2*vdd} FALL=1 TD=1830p
.meas tran shaper_rise_b1_ps   param='1e12*(edge_t80r_b1-edge_t20r_b1)'
.meas tran shaper_fall_b1_ps   param='1e12*(edge_t20f_b1-edge_t80f_b1)'
.meas tran shaper_swing_b1_pct param='100*(edge_hi_b1-edge_lo_b1)/vdd'

.end
