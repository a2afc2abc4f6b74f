* ==============================================================================
* interp.sp    interpolator error and swing against input spacing
* ==============================================================================

* ------------------------------------------------------------------------------
* One interpolator path
* ------------------------------------------------------------------------------
* Two bench clocks, each through its own shaper, into one interp and its c2c.
* B lags A by delay_b - delay_a.  Every route between blocks carries 2 fF.

.subckt slot nbias vshape vint vconv vss delay_a=0 delay_b=0 gate_level=0 period=250p
va    clka   vss  PULSE(0 {vdd} {100p+delay_a} 20p 20p {period/2-20p} {period})
vab   clkab  vss  PULSE({vdd} 0 {100p+delay_a} 20p 20p {period/2-20p} {period})
vb    clkb   vss  PULSE(0 {vdd} {100p+delay_b} 20p 20p {period/2-20p} {period})
vbb   clkbb  vss  PULSE({vdd} 0 {100p+delay_b} 20p 20p {period/2-20p} {period})
ra    clka   ia   1k
rab   clkab  iab  1k
rb    clkb   ib   1k
rbb   clkbb  ibb  1k
vgate gsrc   vss  {gate_level}
rgate gsrc   gate 1k

xsa   ia iab ap an vshape vss shaper
xsb   ib ibb bp bn vshape vss shaper
xi    ap an bp bn nbias op on vint vss interp
xc    op on gate out outb vconv vss c2c

* routes
cia   ia   vss '2f*cscale*wscale'
ciab  iab  vss '2f*cscale*wscale'
cib   ib   vss '2f*cscale*wscale'
cibb  ibb  vss '2f*cscale*wscale'
cap   ap   vss '2f*cscale*wscale'
can   an   vss '2f*cscale*wscale'
cbp   bp   vss '2f*cscale*wscale'
cbn   bn   vss '2f*cscale*wscale'
cop   op   vss '2f*cscale*wscale'
con   on   vss '2f*cscale*wscale'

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

.tran 0.5p 1300p 0 0.5p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.include interp_measure.inc

.end
