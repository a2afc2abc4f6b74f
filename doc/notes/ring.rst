..
   ==============================================================================
   ring.rst    gated ring, frequency DAC and half-period replica notes
   ==============================================================================

=======================================
Gated ring and half-period replica
=======================================

1 Design
========

The gated ring (``gro``) is four pseudo-differential stages (``gstage``) with
S1 fed from S4 crossed, so the ring runs at 1/(8 t_s), with t_s the stage
delay. ck and ckb are S4's outputs. Each of the eight stage outputs carries
one frequency DAC (``fdac``) on the common code c0..c10 and band, and a 2 fF
route. A reset driver (``rdrv``) buffers rst onto the stages' enables as rsti.
The polarity latch (``pol``) follows s3n while rsti is low and supplies the
preset level P to S1, S3 and S4 and its complement to S2.

1.1 Stage
---------

Each output is driven by a clocked inverter of 26 fins whose enables are rst
(p side) and rstb (n side). A 4-fin cross-coupled pair between op and on keeps
the outputs complementary. While rst is high both main inverters are off and
two 24-fin clocked inverters drive op to pv and on to the complement of pv.
With 12-fin presets a stage took most of a 60 ps pulse to flip against its
keeper, and a pulse that came just after a ring edge left S2 and S3 unflipped.
The rst edge reaches the p-side enables through a pass gate and the n-side
enables through an inverter, so that both sides turn on together when rst
falls.

1.2 Frequency DAC
-----------------

A code bit at 1 adds load, so the frequency falls as the code rises. The
fields are:

- fine, c0..c6: a 1-fin n-channel switch into a 1-fin p-channel gate load,
  m = 1, 2, 4 .. 64 for bit 0 to 6,
- coarse, c7..c10: a 7-fin n-channel switch into a 68-fin p-channel gate load,
  m = 1, 2, 4 and 8 (15 identical elements in all),
- band: one 40-fin switch and a 544-fin gate load.

Every switched load net is parked at vdd by a 1-fin p-channel device gated by
its own code bit, so no cell inverts its code. The fine field is wired on S1
and S3 of the ring (and on hdel's first stage). S2 and S4 carry fdacc, the
coarse and band fields alone, so hdel's two stages stay half of the ring. A
fine step is then about 0.12 % at tt, and the fine field spans about 1.7 coarse
steps. Note that each fine bit's load net carries its own 0.15 fF wire load,
which does not grow with m, so the low bits weigh more than their binary share.
The ring bench must measure the fine field's differential nonlinearity.

The first fine field was a row of varactors on the code lines. The code lines
then carried ring current, which coupled ring A, hdel and ddel through their
shared code and made one ring simulation ten times slower behind a 1 kohm code
driver. The gate-switched field carries only gate charge on the code lines.

1.3 Polarity latch
------------------

pol is a clocked-inverter latch on an internal node x, with p and pb buffered
from it. The input inverter is enabled by NOR(rsti, hold) and the feedback
inverter by NOR of that enable and hold. While hold is high a third clocked
inverter drives x from the static tie set, so p equals set (vss for ring A,
vdd for ring B).

The latch input is s3n, not ck. S4 inverts s3p, so s3n is the level that ck
takes one stage later, and the latch's own lag of about one stage is
cancelled. A freeze that comes just after a ring edge then stores the new
level of ck, and a freeze just before one stores a level that ck was about to
take, so neither case pulls ck back. Each stage inverts pv into pvb with a
4-fin inverter, because P moves with every ring edge and must settle at the
presets before the next pulse.

1.5 Reset driver
----------------

rst from edge reaches the ring through rdrv, two inverters of 22 and 66 fins,
because rst loads four stages' enables, presets and reset inverters, about
400 fins in all. The polarity latch closes on the same net rsti, so it holds
only once the stages are frozen.

1.4 Replica
-----------

hdel is an ``s2d`` followed by two gstages with rst and pv tied to vss. The
first stage carries fdac and the second fdacc, as S1 and S2 of the ring do. A
third gstage loads the second as a ring stage is loaded. hdel exports the s2d
outputs (dp, dn) and the second stage's outputs (hp, hn). s2d makes op through two
inverters and on through a pass gate and one inverter, with a 1-fin
cross-coupled pair to pull the crossings together.

2 Ports
=======

The cells use the following port order.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - gstage
     - ip in op on rst pv vdd vss
   * - fdac
     - n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band vdd vss
   * - pol
     - rst hold set src p pb vdd vss
   * - rdrv
     - in out vdd vss
   * - rload
     - in vdd vss
   * - s2d
     - in op on vdd vss
   * - gro
     - rst hold set c0 .. c10 band ck ckb vdd vss
   * - hdel
     - d c0 .. c10 band dp dn hp hn vdd vss

3 Results
=========

The figures below come from ``benches/gring.sp`` (bench gring, schematic,
run with ``signoff sim`` at each corner on the present stage, with 24-fin
presets and the reset driver). The ring is loaded on ck and ckb by two 2-fin
inverter inputs and 2 fF each. The mid codes are 199 in band 0 and 768 in
band 1; the lane bench trims ring A to code 98 at tt. hdel_ps is the delay
from the s2d output to the replica output, averaged over both edges, and
quarter_ps is a quarter of the ring period at code 199. first_edge_ps runs
from the fall of a 62.5 ps rst pulse to the next crossing of ck. power_uw is
drawn by the ring alone at code 199.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - freq_max_ghz (code 0)
     - 4.73
     - 3.32
     - 6.36
   * - freq_mid_ghz (code 199)
     - 3.79
     - 2.69
     - 4.98
   * - freq_min_ghz (code 2047)
     - 1.64
     - 1.24
     - 1.92
   * - ratio_full
     - 2.88
     - 2.67
     - 3.31
   * - freq_half_max_ghz
     - 2.65
     - 1.94
     - 3.34
   * - freq_half_mid_ghz (code 768)
     - 1.88
     - 1.31
     - 2.30
   * - freq_half_min_ghz
     - 1.25
     - 0.90
     - 1.66
   * - ratio_half
     - 2.12
     - 2.16
     - 2.01
   * - first_edge_ps
     - 51.0
     - 69.4
     - 40.4
   * - polarity_ok
     - 1
     - 1
     - 1
   * - freq_after_ghz (after restart)
     - 3.80
     - 2.70
     - 5.00
   * - hdel_ps
     - 68.0
     - 95.7
     - 51.5
   * - quarter_ps
     - 66.0
     - 92.9
     - 50.2
   * - power_uw
     - 673
     - 430
     - 1040

4 GHz lies inside the band 0 range at tt and ff but not at ss, where code 0
reaches only 3.32 GHz, and 2 GHz lies inside the band 1 range at tt and ff but
not at ss (1.94 GHz at code 0). hdel is 3.1 % (tt), 3.0 % (ss) and 2.6 % (ff)
longer than a quarter period, against a budget of 3 %. The presets grew from 12 to
24 fins, which slowed the ring by about 4 % and narrowed both tuning ratios.

4 Design failures
=================

The failures below were met while the ring was brought up at tt.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Operating point did not converge with the code at 0.
     - Coarse and band load gates floated while their switches were off.
     - A 1-fin device parks each load net at vss from the code complement.
   * - Fine field could not be binary with series switch and gate elements.
     - Every element net carries its own 0.15 fF wire load, which does not
       scale with m and is three times a 1-fin load.
     - The fine field is made of varactors on the code lines, which have no
       internal net.
   * - Operating point did not converge with every load switched in (code
       2047 from t = 0).
     - Many gate loads with source, drain and bulk on one net make the
       matrix nearly singular while gmin stepping.
     - The bench ramps the code in after t = 0 while rst holds the ring. A
       deck that starts at a high code must do the same.
   * - Code 0 ran at 4.5 GHz against 5.24 GHz needed.
     - Off switches of 8 fins per coarse element and 75 fins of band switch
       loaded every node.
     - Coarse switches of 7 fins and band switches of 40 fins with larger
       p-channel loads, which stay inverted over the whole range that an
       n-channel switch passes.
   * - The first ck edge came 102 ps after rst fell.
     - 4-fin preset drivers could not set the fdac-loaded nodes within the
       62.5 ps pulse.
     - 12-fin preset drivers and an 8-fin rstb inverter (47.7 ps).

5 Open points
=============

The figures of section 3 were measured on the version described in section 1
(4-fin keepers, 24-fin presets, the reset driver and the s3n polarity latch).

4 GHz is out of reach at ss, where the ring is 0.70 times as fast as at tt
(the kit inverter ring slows by 0.80). Code 0 must run at about 6 GHz at tt to
leave 5 % at ss. Power is 0.67 mW a ring at tt, more than three times the
0.2 mW allowed, because each node carries about 25 fF of driver, route and DAC
off-state load at the trimmed code. The replica is 3.1 % longer than T/4 at tt
against a 3 % budget, because the replica output and ck see different loads.
The first edge of the bench is 1.5 stage delays after rst falls, not one,
because the enables reach the 26-fin drivers through one gate. In the lane,
where the reset driver's edge is sharper, the first edge comes about 30 ps
(one stage) after the stages' reset net falls at tt.
