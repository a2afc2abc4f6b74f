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

The interp bench instantiates eleven copies of the path (bench clock, two
shapers, interp, c2c) with B lagging A by 0, ±10, ±20, ±30, ±64 and ±100 ps,
and a twelfth with gate asserted. Each clock is a 4 GHz pulse with 20 ps edges
behind 1 kΩ. Every route between blocks carries 2 fF, and out and outb each
carry 2 fF of gate load plus a 2 fF route. nbias is a bench 20 µA source into
a diode nmos_lvt (nfin=2, m=1).

The error is taken at op and on. For each copy and each edge direction the
delay from the midpoint of the pair input crossings (ap against an, bp against
bn) to the output crossing is measured in the fourth clock period, and the
zero-spacing delay of the same edge direction is subtracted. error_ps is the
worst absolute value over 10, 20 and 30 ps of spacing, both signs and both
edges. Swings are the smaller of the positive and negative differential peaks
at op and on. c2c_delay_ps is the mean of the rising and falling delays from the
op/on crossing to out at vdd/2, and c2c_skew_ps is rising minus falling.
power_uw is the interp supply alone.

3 Measured figures
==================

The figures below come from ``signoff sim signoff/microburst.toml interp`` at
each corner, on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ss, wscale=2
     - tt
     - ff
   * - error_ps
     - 1.42
     - 0.48
     - 2.33
     - 3.44
   * - error64_ps
     - 7.41
     - 4.08
     - 11.2
     - 13.3
   * - error100_ps
     - 13.4
     - 8.03
     - 18.7
     - 24.4
   * - swing0_mv
     - 429
     - 357
     - 460
     - 442
   * - swing64_mv
     - 324
     - 246
     - 368
     - 377
   * - swing100_mv
     - 161
     - 110
     - 209
     - 241
   * - c2c_delay_ps
     - 47.7
     - 61.9
     - 33.0
     - 24.3
   * - c2c_skew_ps
     - 2.2
     - 2.9
     - 1.4
     - 1.2
   * - ck_duty_pct
     - 49.1
     - 48.8
     - 49.4
     - 49.5
   * - shaper_rise_ps (20-80 %)
     - 54.8
     - 72.5
     - 36.4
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

5 Limits of this characterisation
=================================

The bench is symmetric, so A-early and B-early give the same figures. No
mismatch run was made. The shaper is driven from 1 kΩ bench sources, not from a
ring stage. swing64_mv falls to 246 mV at ss with wscale=2, below the 0.3 V
aimed at, although c2c still switches there. error_ps at ff is 3.44 ps, which
the specification does not judge. The self-biased c2c tails make its power
vary by a factor of two over the corners.
