==================================
Interpolator path design notes
==================================

1 Design
========

The recovered clock is the mid phase of the two gated rings. Each ring's full
swing outputs (ck, ckb) pass through a shaper, the two shaped pairs drive the
half-phase interpolator, and c2c turns the interpolator's CML output into the
CMOS clock ck and its complement.

1.1 shaper
----------

Each side is two inverters followed by a resistor into a capacitor. The first
inverter (2 fins) keeps the load on the ring small. The second (4 fins n, 5 fins
p) drives a 2.5 kΩ series resistor into 4 fF, so that R and C share the setting
of the edge with the driver. The 2 fF route and the pair's gates add to C. op follows ip and
on follows in. The 20-80 % edge at ap is 36 ps at tt and 55 ps at ss, and the
output reaches 92 % of vdd within the 125 ps half period at ss.

1.2 interp
----------

Pair A (ap, an) and pair B (bp, bn) each have their own tail (nfin=2, m=2,
40 µA from nbias) and share two 7 kΩ loads, each with 2 fF to vss. op is high
when ap and bp are high. The pair devices have 6 fins so that, with the gates
at vdd, the tail node stays high enough for the tail to hold its current at ss.
The shaped edges and the output pole together make the summed current cross at
the midpoint of the two input crossings. The inputs are CMOS levels, so each
pair is fully switched outside its edge and the swing holds up to large
spacings.

1.3 c2c
-------

Two NMOS pairs with PMOS mirror loads, one per polarity, turn the differential
input into two single-ended signals (x follows ip, y follows in). Their tails
are nmos_lvt with the gate at vdd, because the cell has no nbias port. x drives
a NAND with the inverted gate and y a NOR with gate, and each is followed by an
inverter (4 fins n, 5 fins p) that drives the ck load. gate = 1 holds out low
and outb high.

The ports of the three cells are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - shaper
     - ip in op on vdd vss
   * - interp
     - ap an bp bn nbias op on vdd vss
   * - c2c
     - ip in gate out outb vdd vss

2 Testbench
===========

The interp bench instantiates fifteen copies of the path (bench clock, two
shapers, interp, c2c) with B lagging A by 0, ±10, ±20, ±30, ±40, ±50, ±64 and
±100 ps, one more with gate asserted, and two at zero spacing clocked at
2 GHz and 1 GHz. Each clock is a pulse with 20 ps edges behind 1 kΩ, at 4 GHz
unless stated. Every route between blocks carries 2 fF, and out and outb each
carry 2 fF of gate load plus a 2 fF route. nbias is a bench 20 µA source into
a diode nmos_lvt (nfin=2, m=1).

The error is taken at op and on. For each copy and each edge direction the
delay from the midpoint of the pair input crossings (ap against an, bp against
bn) to the output crossing is measured in the fourth clock period, and the
zero-spacing delay of the same edge direction is subtracted. error_ps is the
worst absolute value over 10, 20 and 30 ps of spacing, both signs and both
edges, and error64_ps the same over 10 to 64 ps.

settle_ps is the largest change, over both edges, of the delay from the
shaper inputs to out when the clock runs at 2 GHz or 1 GHz instead of 4 GHz.
It is the delay error that ddel's copy of the path takes on, because the copy's
shaper is driven by the data toggles, whose levels last 2 UI or more, where the
rings hold each level for 1 UI. Swings are the smaller of the positive and negative differential peaks
at op and on. c2c_delay_ps is the mean of the rising and falling delays from the
op/on crossing to out at vdd/2, and c2c_skew_ps is rising minus falling.
power_uw is the interp supply alone.

3 Measured figures
==================

The figures below come from ``signoff sim signoff/microburst.toml interp
--corner CORNER`` at ss, tt and ff on commit a9070a6, on the schematic netlists
(the ss run gives the column at wscale=2 as well).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ss, wscale=2
     - tt
     - ff
   * - error_ps
     - 1.56
     - 0.67
     - 2.40
     - 3.44
   * - error64_ps
     - 7.45
     - 4.13
     - 11.1
     - 13.3
   * - error100_ps
     - 13.2
     - 7.76
     - 18.6
     - 24.3
   * - settle_ps
     - 3.40
     - 11.0
     - 1.08
     - 0.41
   * - swing0_mv
     - 430
     - 356
     - 462
     - 443
   * - swing64_mv
     - 326
     - 247
     - 371
     - 379
   * - swing100_mv
     - 162
     - 111
     - 210
     - 241
   * - c2c_delay_ps
     - 47.8
     - 62.1
     - 33.1
     - 24.3
   * - c2c_skew_ps
     - 2.2
     - 2.9
     - 1.4
     - 1.2
   * - ck_duty_pct
     - 49.1
     - 48.9
     - 49.4
     - 49.5
   * - shaper_rise_ps (20-80 %)
     - 54.8
     - 72.5
     - 36.3
     - 24.9
   * - shaper_swing_pct
     - 92.4
     - 83.1
     - 98.9
     - 100.7
   * - power_uw (interp)
     - 40
     - 40
     - 49
     - 56
   * - c2c_power_uw
     - 61
     - 72
     - 80
     - 119
   * - shaper_power_uw
     - 29
     - 34
     - 31
     - 31

The error at each spacing, the worst over both signs and both edges in ps, is
given in the next table from the same runs. The output crossing is late at
every spacing.

.. list-table::
   :header-rows: 1

   * - Spacing (ps)
     - ss
     - tt
     - ff
   * - 10
     - 0.04
     - 0.08
     - 0.15
   * - 20
     - 0.57
     - 0.80
     - 1.17
   * - 30
     - 1.56
     - 2.40
     - 3.44
   * - 40
     - 2.97
     - 4.59
     - 6.32
   * - 50
     - 4.69
     - 7.18
     - 9.47
   * - 64
     - 7.45
     - 11.1
     - 13.3

The error stays within 4 ps up to 40 ps at ss and up to 30 ps at tt and ff,
so the interpolator is not linear to 64 ps (section 5). error_ps at ss
reads 1.56 ps in this deck against 1.42 ps in the deck of twelve copies, for
the same cells. The extra copies change the time steps that all copies share,
which moves the interpolated crossings by about 0.1 ps. At tt and ff with
wscale=2, settle_ps is 4.05 ps and 1.47 ps.

With gate asserted out stays below 0.2 mV and outb at vdd at every corner. The
specification's limit is 4 ps on error_ps at ss. The error grows with spacing
and has the same sign at every spacing (the output crossing is late), so the
model must take the interpolator's phase from the table above, not a fixed
offset.

4 Design failures
=================

Each failure met during the design is listed below with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - error_ps 3.9 ps at tt with 36 ps (10-90 %) shaper edges
     - Each pair had switched completely before the other began, so the summed
       current sat at zero between the crossings and the output crossing
       followed the later input.
     - Slower shaper edges and a 2 fF output pole. Source degeneration (split
       tails with 4 to 10 kΩ between the sources) was simulated and gained
       0.1 to 0.4 ps for 13 to 39 mV of swing, so it was left out.
   * - swing0 only 283 mV at ss with 2-fin pair devices
     - The gates peak below vdd at ss, and the Vgs of a 2-fin device at 40 µA
       left too little voltage across the tail, which lost current.
     - 6-fin pair devices (nfin=2, m=3) and a 7 kΩ load.
   * - Shaper edge spread of 33 to 88 ps (10-90 %) from ff to ss
     - A weak inverter into a capacitor made the edge follow the device
       current as well as cscale.
     - A stronger inverter behind a 2.5 kΩ resistor. The spread narrowed only
       to 39 to 85 ps, so ff keeps the fastest edges and the largest error.
   * - Rising pair crossing one half period late in the first bench run
     - The second shaper stage took its gate from the wrong first stage, so op
       followed in.
     - op is driven from the ip side. It showed as a rising crossing at the
       pair inputs 164 ps after the rising source edge.
   * - Shaper too slow at ss once the 2 fF routes and junction areas were
       added (113 ps 10-90 %, 84 % of vdd), and the 10-90 % measure failed at
       ss with wscale=2
     - 6 fF per side was sized before the route capacitance was in the bench.
     - 4 fF per side, and the edge is measured from 20 to 80 % of vdd, which
       the shaper reaches at every corner.
   * - error64_ps of 7.4 to 13.6 ps (spacings to 64 ps), the output late
       at every corner, where the lane's rings sit 35 to 47 ps apart
     - A pair follows its input only while the shaper's edge is still
       moving. The edges settle within the 125 ps half period, so at 64 ps
       of spacing one pair has switched before the other starts, and the
       output pole leaves the crossing near the later input. The error
       grows with the square of the spacing and is largest at ff, where the
       edges are fastest.
     - Not mended in the lane. The ring-timed variant of section 5.1 meets
       4 ps at every corner in its bench copy.
   * - error64_ps of 4.32, 5.45 and 5.54 ps at ss, tt and ff with the
       ring-timed shaper of section 5.1 on interp as built
     - The undegenerated pairs switch fully within a small part of the
       ramp, so at 64 ps the two pairs' currents overlap only briefly, and
       the 2 fF output pole turns that into a late crossing, as with the
       as-built shaper.
     - interp3, with 12 kΩ between split tails and no output capacitor
       (section 5.1).
   * - error64_ps 5.46 ps at ff (early) with the ring-timed shaper on interp
       without its output capacitors, 3.28 ps with 6 kΩ of degeneration
     - At ff the shaper's R·C is smallest, so the three steps of the ramp
       stay visible at the pairs, and at 64 ps, about two stage delays, the
       steps of the two sides coincide and pull the crossing early.
     - 12 kΩ of degeneration widens the input range that each pair follows
       to cover the steps.

5 Linearity to 64 ps
====================

The interpolator is linear only while the input edges of both pairs are still
moving, which at 64 ps of spacing asks for edges that keep moving for about
40 ps either side of their crossing at ff. Every R·C follows rscale·cscale,
from 0.72 at ff to 1.32 at ss, so the same edges are still moving half a
period later at ss. ddel's copy of the path is driven by the data toggles,
whose levels last 2 UI or more and settle fully, so the copy then runs slower
than the clock path by settle_ps, and by more after long runs than after short
ones.

The first row below is the as-built design from section 3. The next two
variants were run in copies of the interp bench with the cells changed (positive
lags only, cells of commit 159beee, not kept in the project), and neither gave
both figures. The ring-timed rows are described in section 5.1. Those marked
scratch were run in a scratch deck of the same sources and loads with the
variant subcircuits written into it (positive lags only, cells of commit
8f40746, not kept in the project).

.. list-table::
   :header-rows: 1

   * - Variant
     - error64_ps ss
     - error64_ps tt
     - error64_ps ff
     - settle_ps ss
   * - As built (2.5 kΩ, 4 fF, pairs on tails)
     - 7.45
     - 11.1
     - 13.3
     - 3.40
   * - Pairs on 2 kΩ source resistors without tails, 8 kΩ loads, 3 fF
     - 4.1
     - not run
     - 12.6
     - 3.8
   * - Two sections of 7 kΩ with 4 fF and 3 fF, pairs on source resistors
     - 0.5
     - 0.7
     - 1.9
     - 48
   * - Ring-timed shaper on interp as built
     - 4.32
     - 5.45
     - 5.54
     - 3.24
   * - Ring-timed shaper, interp with 6 kΩ degeneration and its 2 fF output
       capacitors (scratch)
     - not run
     - 4.18
     - not run
     - not run
   * - Ring-timed shaper, interp with 12 kΩ degeneration and its 2 fF output
       capacitors (scratch)
     - not run
     - 4.22
     - not run
     - not run
   * - Ring-timed shaper, interp without output capacitors (scratch)
     - 2.01
     - 0.88
     - 5.46
     - 1.75
   * - Ring-timed shaper, interp with 6 kΩ degeneration and no output
       capacitors (scratch)
     - 2.07
     - 1.37
     - 3.28
     - 1.82
   * - Ring-timed shaper on interp3 (12 kΩ degeneration, no output
       capacitors)
     - 2.26
     - 1.95
     - 0.94
     - 1.90

The slowest of the R·C variants is linear at every corner, but at ss it would
place dd 28 ps later than the clock path after a level of 2 UI and 48 ps later
after one of 4 UI. The lane is therefore left as built. The ring-timed variant
meets 4 ps at every corner with settle_ps below the as-built figure, but it has
been run only in its bench copy, from ideal sources (section 5.1).

5.1 Ring-timed variant
----------------------

A trimmed ring runs at 4 GHz with eight stage delays a period, so a stage is
31.25 ps at every corner. shaper3 takes ck and the copies one and two stages
later (s1p and s2n in gro) on the op side, and ckb with s1n and s2p on the on
side. Each input drives a 2-fin inverter and a 2-fin driver, and the three
drivers sum through 7.5 kΩ each into 4 fF. The output is a ramp of three steps
of a third of the supply, spaced by the ring's stage delay and smoothed by
2.5 kΩ against 4 fF plus the route and the pair gates. Its length is set by
the ring, so the 20-80 % edge is 67, 57 and 56 ps at ss, tt and ff against 55,
36 and 25 ps for the as-built shaper. The pair inputs cross on the middle step,
one stage after ck.

On interp as built the ramp alone gave 4.3 to 5.5 ps (section 4). interp3 keeps
interp's 6-fin pairs and 7 kΩ loads. Each pair's tail is split into two 20 µA
devices with 12 kΩ between the sources, so that a pair follows most of the
ramp, and the 2 fF output capacitors are left out. The output pole helped the
fast as-built edges, but on a ramp of this length it is what bends the
crossing. band follows the rings' band select and switches shaper3's band 1
capacitors (section 5.2). The ports of both cells are given in the table below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - shaper3
     - ip ip1 ip2 in in1 in2 band op on vdd vss
   * - interp3
     - ap an bp bn nbias op on vdd vss

The bench copy (benches/interp3.sp) is the interp bench with each shaper fed
by three bench sources a side. The sources are ideal pulses behind 1 kΩ,
delayed by exactly one and two stage delays, and stand in for the ring's
nodes. The copy takes its band 0 measurements and figure names from the
measurement part that it shares with the interp bench (benches/interp_measure.inc),
and settle_ps is taken with the delayed sources at the same 31.25 ps at 2 GHz and
1 GHz, as ddel's stage copies would run on the ring's code. The figures below
come from ``signoff sim benches/interp3.toml interp3 --corner CORNER`` on
commit 5b2ab2c (schematic, with ``--at wscale=2`` for the second column),
before shaper3 had its band pin. The row of interp as built was run in the same
way on commit 75534c8. Section 5.2 gives the figures with the band pin.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ss, wscale=2
     - tt
     - ff
   * - error_ps
     - 1.15
     - 0.80
     - 0.25
     - 0.48
   * - error64_ps
     - 2.26
     - 3.30
     - 1.95
     - 0.94
   * - error100_ps
     - 3.07
     - 5.37
     - 0.49
     - 1.98
   * - settle_ps
     - 1.90
     - 7.41
     - 0.42
     - 0.11
   * - swing0_mv
     - 390
     - 312
     - 423
     - 427
   * - swing64_mv
     - 309
     - 231
     - 351
     - 361
   * - swing100_mv
     - 158
     - 107
     - 184
     - 195
   * - c2c_delay_ps
     - 46.4
     - 61.1
     - 32.2
     - 24.5
   * - c2c_skew_ps
     - 4.0
     - 5.3
     - 2.9
     - 3.1
   * - ck_duty_pct
     - 48.4
     - 47.9
     - 48.8
     - 48.7
   * - shaper_rise_ps (20-80 %)
     - 67.0
     - 83.4
     - 57.0
     - 56.1
   * - shaper_swing_pct
     - 83.7
     - 71.7
     - 94.0
     - 98.5
   * - power_uw (interp3)
     - 31
     - 30
     - 39
     - 48
   * - shaper_power_uw
     - 41
     - 47
     - 49
     - 59

The signed error at each spacing, B lagging A, is given in the next table from
the same runs, for the edge of the larger error. A positive error is a late
crossing. At ff the error changes sign, because the steps of
the ramp show most where R·C is smallest.

.. list-table::
   :header-rows: 1

   * - Spacing (ps)
     - ss
     - tt
     - ff
   * - 10
     - 0.11
     - 0.08
     - −0.33
   * - 20
     - 0.54
     - 0.18
     - −0.48
   * - 30
     - 1.15
     - 0.25
     - −0.19
   * - 40
     - 1.72
     - 0.65
     - 0.48
   * - 50
     - 2.00
     - 1.24
     - 0.90
   * - 64
     - 2.26
     - 1.95
     - −0.94
   * - 100
     - 3.07
     - −0.49
     - −1.98

The delay from the ck input to out is 143 ps (rising) and 139 ps (falling) at
ss against 121 and 119 ps for the path as built, because the pair inputs cross
one stage after ck. At ss the ramp reaches 84 % of the supply within the half
period (shaper_swing_pct), against 92 % for the as-built shaper, so an edge
after a longer level starts nearer the rail, which settle_ps measures.

The variant is not in the lane. Integrating it takes the following changes.

- gro exports s1p, s1n, s2p and s2n beside ck and ckb. Each tap adds a 2-fin
  inverter to S1 and S2, so S3 needs the same dummy load to keep the four
  stages equal, and the ring's trimmed codes move.
- shaper gains the two delayed inputs a side (the ports of shaper3), rx_lane
  wires both rings' shapers to the new taps, and interp3 takes the place of
  interp.
- dchain's copy of the path needs the same shaper3, fed by two more stage
  copies after its ring stage, released through their reset and loaded as S1
  and S2 are, on the chain's ring code. Its dummy interp becomes interp3.
- ddel's fixed delay is set again for the longer path, and the lane bench at
  tt, ss and ff must show sampling_centre, margin_agreement and rings_apart
  again, in both bands. band is wired to the rings' band select.

5.2 Band 1
----------

In band 1 the rings run at 2 GHz, so a stage is 62.5 ps and each step of
shaper3's ramp lasts twice as long as in band 0. Each output of shaper3
therefore carries a further 8 fF (C15 on op, C16 on on), whose bottom plate is
grounded by an 8-fin n-channel switch (N25, N26) while band is high. The switch
is about 0.66 kΩ on at tt, small beside the 2.5 kΩ of the taps. With band low
the switch is off and the bottom plate follows the output, so band 0 sees the
switch's drain (about 0.4 fF at tt) in series with the capacitor. Both figures
come from an operating-point and AC run of the switch alone on the kit's tt
models, which is not kept. band is a static level, set with the rings' band
select.

The interp3 bench carries a second set of slots for band 1, with 62.5 ps stage
delays and a 500 ps period. B lags A by 0, ±10, ±20, ±30, ±40, ±50 and ±64 ps,
and two more slots at zero spacing are clocked at 1 GHz and 500 MHz, which hold
each level for 2 and 4 UI at 4 Gb/s. band is driven high through 1 kΩ in these
slots and low in the band 0 slots. The band 1 slots take their tail reference
from a 20 µA source and diode of their own (nbias1), so that their tail
currents stay off the band 0 slots' nbias. The fourth period is measured as in
band 0, and each band 1 figure carries the suffix _b1. error_b1_ps and
error64_b1_ps are the worst errors to 30 ps and to 64 ps, and settle_b1_ps
compares the delay at 1 GHz and 500 MHz with the delay at 2 GHz.

The figures of both bands are given in the table below. They come from
``signoff sim benches/interp3.toml interp3 --corner CORNER`` on the working
tree after commit 7955e5c at ss, tt and ff (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - tt
     - ff
   * - error_ps
     - 1.15
     - 0.40
     - 0.67
   * - error64_ps
     - 2.27
     - 1.96
     - 0.71
   * - error100_ps
     - 3.47
     - 0.56
     - 2.60
   * - settle_ps
     - 2.44
     - 0.58
     - 0.13
   * - swing0_mv
     - 388
     - 422
     - 427
   * - swing64_mv
     - 305
     - 349
     - 360
   * - shaper_rise_ps (20-80 %)
     - 69.4
     - 57.8
     - 56.2
   * - shaper_swing_pct
     - 81.8
     - 92.8
     - 97.9
   * - error_b1_ps
     - 0.50
     - 1.76
     - 0.88
   * - error64_b1_ps
     - 0.75
     - 2.98
     - 1.01
   * - settle_b1_ps
     - 5.08
     - 1.24
     - 0.31
   * - swing0_b1_mv
     - 412
     - 434
     - 428
   * - swing64_b1_mv
     - 398
     - 421
     - 419
   * - ck_duty_b1_pct
     - 48.5
     - 48.9
     - 48.6
   * - shaper_rise_b1_ps (20-80 %)
     - 149
     - 122
     - 115
   * - shaper_swing_b1_pct
     - 78.4
     - 90.8
     - 97.2

The error is within 4 ps to 64 ps in both bands at every corner. The signed
error in band 1 at each spacing, B lagging A, is given in the next table from
the same runs, for the edge of the larger error. A positive error is a late
crossing. At tt the crossing is early at every spacing, and the error grows
with spacing.

.. list-table::
   :header-rows: 1

   * - Spacing (ps)
     - ss
     - tt
     - ff
   * - 10
     - 0.05
     - −0.15
     - 0.17
   * - 20
     - 0.23
     - −0.89
     - 0.74
   * - 30
     - 0.50
     - −1.76
     - 0.88
   * - 40
     - 0.75
     - −2.38
     - 0.74
   * - 50
     - 0.68
     - −2.76
     - 0.76
   * - 64
     - −0.04
     - −2.98
     - 1.01

Band 0's figures moved from those of section 5.1 (commit 5b2ab2c) by up to
0.23 ps in error64_ps (0.94 to 0.71 ps at ff) and 0.54 ps in settle_ps (1.90 to
2.44 ps at ss), and the shaper's swing fell by 0.6 to 1.9 points. The band pin
adds the switch's drain and the floating capacitor to each output. These moves
are likely to come from the cell rather than from the larger deck, because
band 0's figures did not change when the band 1 slots ran with band low, and
did change (settle_ps 2.41 ps at ss) when only the capacitor was made smaller.

In band 1 the capacitor slows the ramp, so the edge ends further from the rail
within the half period at ss (78 %), and ddel's copy of the path would lag the
clock path by settle_b1_ps after a level of 2 or 4 UI, 5.08 ps at ss against
0.22 ps without the capacitor.

The runs made in sizing the capacitor are given in the table below, each with
``signoff sim benches/interp3.toml interp3`` at ss, tt and ff on the working
tree after commit 7955e5c (schematic), with the change named in the first
column. The two changed runs were not kept.

.. list-table::
   :header-rows: 1

   * - Run
     - error64_b1_ps ss
     - error64_b1_ps tt
     - error64_b1_ps ff
     - Cause and fix
   * - 8 fF, as kept
     - 0.75
     - 2.98
     - 1.01
     - Within 4 ps at every corner. The largest error is early, at tt.
   * - band held low in the band 1 slots (band 0's load)
     - 1.38
     - 5.38
     - 9.54
     - Fails at tt and ff, where the crossing is late at every spacing.
       Without more smoothing the 62.5 ps steps stay visible at the pair
       inputs, most at ff, where R·C is smallest. The switched capacitor
       smooths them.
   * - C15 and C16 at 7 fF
     - 0.57
     - 3.03
     - 2.21
     - Within 4 ps, but no better at tt and worse at ff. tt's early error
       hardly depends on the capacitor between 7 and 8 fF, while ff still
       needs the larger one, so 8 fF was kept.

6 Limits of this characterisation
=================================

The bench is symmetric, so A-early and B-early give the same figures. No
mismatch run was made. The shaper is driven from 1 kΩ bench sources, not from a
ring stage, and the ring-timed variant's delayed inputs are ideal sources.
Band 1 was run only at exactly 62.5 ps a stage and without wscale=2.
swing64_mv falls to 246 mV at ss with wscale=2, below the 0.3 V
aimed at, although c2c still switches there. error_ps at ff is 3.44 ps, which
the specification does not judge. The self-biased c2c tails make its power
vary by a factor of two over the corners.
