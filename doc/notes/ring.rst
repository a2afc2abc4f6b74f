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
The polarity latch (``pol``) follows s2p while rsti is low and supplies the
preset level P to S1, S3 and S4 and its complement to S2.

1.1 Stage
---------

Each output is driven by a clocked inverter of 30 fins whose enables are rst
(p side) and rstb (n side). A 4-fin cross-coupled pair between op and on keeps
the outputs complementary. While rst is high both main inverters are off and
two 24-fin clocked inverters drive op to pv and on to the complement of pv.
With 12-fin presets a stage took most of a 60 ps pulse to flip against its
keeper, and a pulse that came just after a ring edge left S2 and S3 unflipped.
The rst edge reaches the p-side enables through a pass gate and the n-side
enables through an inverter, so that both sides turn on together when rst
falls.

The main inverters grew from 26 to 30 fins with the DAC of section 1.2, so
that code 0 runs 5 % above 4 GHz at ss (section 3). Operating-point runs of
the 26-fin ring gave each S1 and S3 node 30.1 fF at code 0, of which the DAC's
off-state switches were 14.0 fF, and each S2 and S4 node 23.6 fF. A stage's
own load and fan-out grow with its size, so the stage alone cannot reach the
target. The DAC's off-state had to fall as well.

1.2 Frequency DAC
-----------------

A code bit at 1 adds load, so the frequency falls as the code rises. The table
gives the fields of fdac.

.. list-table::
   :header-rows: 1

   * - Field
     - Bits
     - Element
   * - fine
     - c0..c2
     - 0.147, 0.234 and 0.385 fF from the node into an own net, which a 1-fin
       n-channel switch grounds while the bit is set
   * - fine
     - c3..c6
     - 0.667 fF elements of the same kind, m = 1, 2, 4 and 8, each on its own
       net
   * - coarse
     - c7..c10
     - 4-fin n-channel switch into a 56-fin p-channel gate load, m = 1, 2, 4
       and 8 (15 identical elements)
   * - band
     - band
     - 24-fin switch into a 1152-fin gate load

Each coarse and band load net is parked at vdd by a 1-fin p-channel device
gated by its own code bit, so no cell inverts its code. A fine element that is
off leaves its capacitor in series with the 0.15 fF of its net and the switch's
drain, so the node sees less than half of the capacitor. Set, the net is
grounded and the node sees the whole capacitor. The step is the difference,
about 0.05 fF a node for c0, far below the 0.26 fF of a 1-fin switched gate
load with its own net. The capacitors were chosen so that the bits are binary
within 2 % at tt. The element of c3 counts as eight steps, and c4 to c6 repeat
it, so a carry into c3 or above moves the ring by less than one step. The fine
field is wired on S1 and S3 of the ring (and on hdel's first stage). S2 and S4
carry fdacc, the coarse and band fields alone, so hdel's two stages stay half
of the ring.

The off-state of fdac is 22 fine switch fins, 60 coarse and 24 band fins,
against 272 fins before. A fine step near 4 GHz is 0.082 % at tt, 0.129 % at
ss, where the trimmed code lies at coarse value 1 and the node carries little
load, and 0.050 % at ff. The fine field spans 10.2 %, 15.4 % and 6.6 % there,
against coarse steps of 7.0 %, 6.7 % and 5.5 % (lone ring with the shaper and
div32 loads, schematic, runs outside the benches).

The code lines carry only gate charge. The first fine field, a row of
varactors on the code lines, passed ring current into them, which coupled ring
A, hdel and ddel through their shared code and made one ring simulation ten
times slower behind a 1 kohm code driver.

1.3 Polarity latch
------------------

pol is a clocked-inverter latch on an internal node x, with p and pb buffered
from it. The input inverter is enabled by NOR(rsti, hold) and the feedback
inverter by NOR of that enable and hold. While hold is high a third clocked
inverter drives x from the static tie set, so p equals set (vss for ring A,
vdd for ring B).

The input's n-channel half is shut by en and its p-channel half by enb, one
inverter later. rsti rises slowly under its 400 fins of load, so with 1-fin
enable gates the p-channel half closed about 14 ps after the n-channel half at
ss, and each direction of s2p had its own window. The NOR's rsti pull-down has
2 fins and the enb inverter a 4-fin pull-up, so both halves close within 5 ps
of each other and en falls earlier on rsti's rise.

The latch input is s2p, not ck. Each stage inverts, so s2p is the level that
ck takes two stages later. A freeze lands about one stage after a ring edge
when the ring sits on its data edge's timing. A freeze that comes just after a
ring edge stores the new level of ck, and a freeze just before one stores a
level that ck was about to take, so neither case pulls ck back. The latch took
s3n, one stage ahead of ck, until the lane ran at ss on trimmed rings. There a
ring 28 ps late on its data edge was frozen 24 ps after s3n moved, the latch
missed the move, and the ring restarted in antiphase with the other (41 errors
in the first burst). Two stages of lead cover a ring about half a UI early or
late at every corner. Each stage inverts pv into pvb with an
8-fin inverter, because P moves with every ring edge and must settle at the
presets before the next pulse.

The latch's window is lopsided. The freeze itself makes s2p cross, because
S2's preset drives it to the level after P, and that crossing comes 22 to
43 ps after rsti rises, while the crossing before the freeze lies 80 to 105 ps
back. A ring that runs fast brings the crossing after the freeze closer. With
1-fin enable gates a ring 0.15 % fast left under 2 ps there at ff after
129 UI (section 7), and the enables of the latch as it stands leave 7.6 ps.

The latch's follow and hold times come from the latch deck of the
characterisation (characterise.latch_deck), a sweep of s2p's crossing
against the close in 3 ps steps, each slot a pol wired as in gro, with rsti
from its own rdrv loaded by four stages and src driven by a stage into a
stage. The follow time is the least lead of an s2p crossing over rsti's rise
at which p still takes the new level within 10 % of its delay with the latch
open. The hold time is the least lag after rsti's rise at which p stays within
10 % of the supply of its old level. Each is the worse of the two directions of
s2p, read at the passing slot, so it is high by up to one step. A negative
hold time means that a crossing that much before rsti's rise no longer
reaches p. The table gives the deck's figures from the long-run runs of the
clocking notes (section 5.4), L4 to L6 with 1-fin enable gates and L7 to L9
on the latch as it stands.

=========================== =============== ===============
Figure                      1-fin enables   as it stands
=========================== =============== ===============
follow, hold at ss          29.2, -0.6 ps   32.2, -12.7 ps
follow, hold at tt          20.5, -2.4 ps   23.6, -8.4 ps
follow, hold at ff          17.8, -1.9 ps   20.9, -7.9 ps
=========================== =============== ===============

Each direction of s2p has a window of about 15 ps at ss. With 1-fin enable
gates the falling direction's window lay 14 ps nearer rsti's rise than the
rising one's, so the two together spanned 28.6 ps. They now overlap to within
5 ps and span 19.5 ps, and the whole window moved earlier against rsti.

The sweep runs as 28 decks of three slots, one after another, with gmin
stepping left out of the operating point. In one deck of all 82 slots every
slot's edges set the time step of the whole deck, and gmin stepping failed
before source stepping found the operating point. At tt the sweep took 86 s
against about 7 minutes in one deck, and gave a follow time of 20.59 ps and a
hold time of -2.35 ps against 20.54 and -2.43 ps (the same slot of the sweep
passes, the crossings move by the solver's steps). These runs were made by
hand with ``characterise.latch_characterise`` on the netlist of the long-run
run L5 (commit 8f40746, schematic).

1.5 Reset driver
----------------

rst from edge reaches the ring through rdrv, two inverters of 22 and 66 fins,
because rst loads four stages' enables, presets and reset inverters, about
400 fins in all. The polarity latch closes on the same net rsti, so it holds
only once the stages are frozen.

1.4 Replica
-----------

hdel is an ``s2d``, a driver gstage and two replica gstages, all with rst and
pv tied to vss. The driver carries fdacc and the first replica stage fdac, as
S4 and S1 of the ring do, and the second replica stage carries fdacc. A fourth
gstage loads the second as a ring stage is loaded. The driver is sized as a
ring stage, so the first replica stage is driven by an edge of the ring's own
shape and not by the s2d's 4-fin inverters. hdel exports the driver outputs
(dp, dn) and the second stage's outputs (hp, hn). s2d makes its op through two
inverters and its on through a pass gate and one inverter, with a 1-fin
cross-coupled pair to pull the crossings together. hdel adds a cross-coupled
pair of 4-fin pull-downs on the s2d outputs, which holds each rise until the
other output has fallen, so the driver's outputs lie as far apart as ck and
ckb (edge notes, section 6.18).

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

The figures below come from ``benches/gring.sp`` (bench gring, schematic, run
with ``signoff sim`` at each corner on the ring of section 1, with the latch
on s2p). The ring is loaded on ck and ckb by two 2-fin inverter inputs and
2 fF each. The mid codes are 960 in band 0 and 1152 in band 1, and the lane
bench trims ring A to codes 845, 169 and 1388 at tt, ss and ff. hdel_ps is the
delay from the driver output to the replica output, averaged over both edges, and
quarter_ps is a quarter of the ring period at code 960. first_edge_ps runs
from the fall of a 62.5 ps rst pulse to the next crossing of ck. power_uw is
drawn by the ring alone at code 960.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - freq_max_ghz (code 0)
     - 6.264
     - 4.378
     - 8.401
   * - freq_mid_ghz (code 960)
     - 3.747
     - 2.678
     - 4.847
   * - freq_min_ghz (code 2047)
     - 2.442
     - 1.715
     - 3.054
   * - ratio_full
     - 2.565
     - 2.553
     - 2.75
   * - freq_half_max_ghz
     - 2.99
     - 2.134
     - 4.016
   * - freq_half_mid_ghz (code 1152)
     - 1.922
     - 1.502
     - 2.349
   * - freq_half_min_ghz
     - 1.541
     - 1.145
     - 1.817
   * - ratio_half
     - 1.94
     - 1.863
     - 2.21
   * - first_edge_ps
     - 57.53
     - 78.48
     - 46.43
   * - polarity_ok
     - 1
     - 1
     - 1
   * - freq_after_ghz (after restart)
     - 3.751
     - 2.684
     - 4.846
   * - hdel_ps (before hdel's driver stage)
     - 66.84
     - 93.64
     - 51.34
   * - quarter_ps
     - 66.73
     - 93.37
     - 51.58
   * - power_uw
     - 798.6
     - 507.9
     - 1244

Code 0 reaches 4.38 GHz at ss here, and 4.49 GHz in the ring bench, whose
ring drives the shaper and div32 as in the lane (section 6). The top code runs
at 3.05 GHz at ff, so 4 GHz lies inside band 0 at every corner with more than
5 % to spare, and band 1 spans 2 GHz with 6.7 % to spare at ss code 0 here
(8.5 % in the ring bench). The hdel_ps row was taken before hdel gained its
driver stage and its cross-coupled pull-downs. On commit 35b789b, with both,
gring reads hdel_ps 70.44 ps against a quarter period of 66.73 ps at tt
(``signoff sim``, schematic). gring's ring carries two small inverters on ck
instead of the shaper and div32, so its period is shorter than the lane
ring's, and the replica is held to a quarter period by the edge bench, against
ring A on the same code in the lane's loading (edge notes, section 4.2). A
ring draws 0.80 mW at 3.75 GHz, tt, against the plan's budget of about 1 mW.

4 Integration setting
=====================

Every deck that carries a ring, characterisation included, uses trapezoidal
integration with a maximum step of 2 ps (``decks.integration()`` and
``decks.STEP``). The deck's ``.option method=trap`` comes after the sign-off
header, whose options line sets gear, and the later line wins. A ring run with
the header changed to trapezoidal and no option in the deck gave 3.8094053 GHz,
equal to every printed digit to the run with the gear header and the deck's
option.

The halving test ran a lone ring (ring A with its shaper load, band 0, code
127, tt, schematic), timed over three periods on both edges of ck. The table
gives each setting against trapezoidal integration at 0.5 ps.

.. list-table::
   :header-rows: 1

   * - Method
     - Maximum step
     - Frequency
     - Against 0.5 ps
   * - gear
     - 3 ps
     - 3.80016 GHz
     - -0.28 %
   * - trapezoidal
     - 2 ps
     - 3.80941 GHz
     - -0.035 %
   * - trapezoidal
     - 1 ps
     - 3.81046 GHz
     - -0.007 %
   * - trapezoidal
     - 0.5 ps
     - 3.81073 GHz
     - 0

Halving the step from 2 ps to 1 ps moves the ring by 0.028 %, inside the
0.05 % that the setting must meet. A run at 2 ps cost about 1.5 times one of
gear at 3 ps, and one at 1 ps about 2.5 times.

A second halving test asked whether the cap could rise to 2.5 ps, which would
save about a fifth of the lane deck's steps (lane notes, section 5.4). It ran
``rings.measure`` on ring A as in the characterisation (shaper and counting
div32 load, band 0, preset 0, code 845, the logic's code at tt, schematic,
December 2026), one period timed from each of two crossings.

============ ============== ================
Maximum step Frequency      Against 0.625 ps
============ ============== ================
2.5 ps       3.999936 GHz   -0.065 %
2 ps         4.000961 GHz   -0.039 %
1.25 ps      4.002019 GHz   -0.013 %
1 ps         4.002252 GHz   -0.007 %
0.625 ps     4.002535 GHz   0
============ ============== ================

Halving 2.5 ps to 1.25 ps moves the ring by -0.052 %, which fails the 0.05 %
test, while halving 2 ps to 1 ps moves it by -0.032 %. The lane's own halving
test failed too (lane notes, section 5.5), so the cap stays at 2 ps.

A transient operating point (``optran``, 0.2 ns at 10 ps) ahead of a ring run
instead of ngspice's own operating point with gmin stepping saved 2.2 s of a
13.7 s run but moved the ring by -0.012 % (4.0009614 against 4.0004665 GHz at
code 845, tt, 2 ps), so the ring runs keep their own operating point.

gring was brought to the same setting and rerun at tt (``signoff sim``, bench
gring). No printed figure moved by more than a unit in its last digit:
freq_min_ghz went from 1.6431 to 1.6430, first_edge_ps from 50.969 to 50.971,
hdel_ps from 68.024 to 68.026 and power_uw from 672.97 to 672.95. The earlier
gear runs used a 1 ps step, which sits as far from convergence as
trapezoidal at 2 ps. The ss and ff columns of section 3 come from those
earlier runs.

5 Frequency table
=================

5.1 Frequency run
-----------------

``rings.measure`` runs one ring with its code and band tied through 1 kohm. ck
and ckb drive the shaper, with 2 fF on its outputs, and ck drives a counting
div32, as in the lane while the logic trims. The divider slows the ring by
0.040 % while it counts and by 0.028 % when stopped (code 178, tt). Only the
divider's clock gate sees ck, so the deck carries div32 cut to the gate, its
enable and the inverter that the gate drives (6 of 122 devices), taken from
the corner's own netlist by ``decks.divider_gate``. Ring A at code 845, tt,
ran 0.0001 % faster on the cut than on the whole divider, timed over 17
periods, and took 24 s against 37 s (runs outside the benches, side by side,
schematic). Ring A's ck also drives hctl in the lane, which the deck leaves
out. rst holds the ring
until 50 ps. The first three crossings of ck are dropped, because the first
period after the presets release runs up to 1 % off and the second up to
0.05 %, and one period is then timed from each of the next two crossings, so both
edges count. The run stops 10 % after the expected end of the timed period. A
run that ends too early is repeated with a window sized from the crossings it
did make. A ring at 4 GHz costs about 1 ns of simulated time.

5.2 Characterisation
--------------------

``rings.characterise`` builds the frequency of every code of one band from
14 to 16 runs. The period is taken as base + L + k L^2, where L sums the loads
of the bits that are on. Each bit keeps its own load, so a carry steps by the
difference between the bit's load and those of the bits below it, and k is set
by a run with every bit of the field on.

1. The coarse field is run at fine code 0: code 0, each coarse bit alone, and
   coarse 15.
2. The slowest coarse value that still runs faster than the target at fine
   code 0 is found, and its fine codes 0 and 127 are run. That fine span,
   scaled to each coarse value's period as T^0.25, places the middle fine code
   of every coarse value. The coarse value whose middle lies nearest the
   target is the home value, where the trim settles.
3. The home value is run at fine code 0, with each fine bit alone and with
   every fine bit on.

Codes outside the home value take the fine profile of home, scaled to their
own span. Every code that was run keeps its transistor frequency. Rings A and
B are the same circuit, and no deck carries mismatch, so one table serves
both.

The coarse field fits the load model only loosely. Two coarse bits together
add about 3 % more period than the sum of each alone, and coarse values that
were not run are off by up to 1.2 % at tt. Only the trim's coarse steps use
them.

5.3 Accuracy
------------

The table was checked at tt against direct runs of ``rings.measure`` on the
schematic, made outside the benches before div32 was added to the deck. The table below gives the table's error
against each direct run. Codes 177 to 179 and 562 to 564 are those nearest 4 GHz and 2 GHz in the
home coarse value, and codes 159, 191, 543 and 575 sit beside the fine
field's two largest carries.

.. list-table::
   :header-rows: 1

   * - Band
     - Code
     - Direct
     - Table error
   * - 0
     - 177
     - 4.00610 GHz
     - +0.024 %
   * - 0
     - 178
     - 3.99895 GHz
     - +0.023 %
   * - 0
     - 179
     - 3.98448 GHz
     - +0.032 %
   * - 0
     - 159
     - 4.11273 GHz
     - +0.031 %
   * - 0
     - 191
     - 3.88972 GHz
     - +0.051 %
   * - 1
     - 562
     - 2.00567 GHz
     - -0.004 %
   * - 1
     - 563
     - 2.00146 GHz
     - +0.002 %
   * - 1
     - 564
     - 2.00195 GHz
     - +0.003 %
   * - 1
     - 543
     - 2.03567 GHz
     - +0.011 %
   * - 1
     - 575
     - 1.97532 GHz
     - +0.005 %

Near the trimmed code the table is within 0.032 % of the transistors in band 0
and 0.004 % in band 1, inside the 0.05 % of the trim budget. The fine field
steps by 0.18 % to 0.36 % a code near 4 GHz and about 0.2 % near 2 GHz, and
the carry from 51 to 52 in band 1 steps backwards by 0.02 %. The fine step is
above the 0.15 % that the fdac must meet near the trimmed code.

6 Ring bench
============

The ring bench (bench ring, ``python3 -m microburst.ringbench``) characterises
both bands at its corner as in section 5, tabulates the comparator output
against trim code, and runs the logic from reset to ready in Icarus against
that plant, with a mode change into band 1. Both rings are then run on
transistors at the codes that the logic found. Code 0 comes from the
characterisation, and the top code is run in each band for the tuning range.
The codes either side of ring A's trimmed code are run for the fine step. A
trim that fails is printed as trim_fail = 1, and the errors then come from the
codes left on the logic's outputs. The bench exits with an error only when a
simulation or the logic run itself fails.

The bench prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - error_full_pct, error_half_pct
     - worst error of ring A or B from 4 GHz (band 0) or 2 GHz (band 1) at
       the logic's codes, in %
   * - range_margin_pct
     - least of f(code 0) / target - 1 and 1 - f(code 2047) / target over
       both bands, in %
   * - fine_step_pct
     - largest step between neighbouring codes within one code of ring A's
       trimmed code, in either band, in %
   * - code_R_B, freq_R_B_ghz, error_R_B_pct
     - code, frequency and error of ring R in band B
   * - table_error_R_B_pct
     - error of the table against the transistor run at that code
   * - freq_code0_B_ghz, freq_top_B_ghz
     - frequency at code 0 and 2047 in band B
   * - ready, trim_fail, cal_fail, trim_code, training_us
     - the logic's result
   * - home_coarse_B, characterisation_runs_B
     - the coarse value characterised in band B, and the transistor runs the
       table took

The results below come from ``signoff sim`` of bench ring at tt, ss and ff on
the schematic of section 1. The wscale = 2 columns are the same bench with
every wire load doubled, which signoff runs for the stretch rows of the doubled
wire loads. The tt run started with the polarity latch on s3n, and the decks it
started after the latch moved to s2p carried the new wiring, which moves one
3-fin gate load from s3n to s2p.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, wscale = 2
     - ss
     - ss, wscale = 2
     - ff
   * - error_full_pct
     - 0.03578
     - 0.007797
     - 0.009628
     - 39.75
     - 0.0779
   * - error_half_pct
     - 0.01291
     - 0.03596
     - 0.002102
     - (none)
     - 0.1192
   * - range_margin_pct
     - 24.74
     - 26.95
     - 8.536
     - -1.223
     - 8.682
   * - fine_step_pct
     - 0.09545
     - 0.06402
     - 0.1293
     - 0.1069
     - 0.05408
   * - code_a_0, code_b_0
     - 845, 845
     - 697, 697
     - 169, 169
     - 1088, 1088
     - 1388, 1388
   * - code_a_1, code_b_1
     - 988, 988
     - 857, 857
     - 156, 156
     - (none)
     - 1710, 1710
   * - freq_a_0_ghz
     - 4.001
     - 4
     - 4
     - 2.41
     - 4.003
   * - freq_a_1_ghz
     - 2
     - 2.001
     - 2
     - (none)
     - 1.998
   * - table_error_a_0_pct
     - -0.009486
     - -0.002697
     - 0.006662
     - 0.339
     - -0.001175
   * - table_error_a_1_pct
     - -0.003262
     - -0.001972
     - -0.01144
     - (none)
     - -0.002339
   * - freq_code0_0_ghz
     - 6.408
     - 5.737
     - 4.493
     - 3.951
     - 8.562
   * - freq_top_0_ghz
     - 2.467
     - 2.363
     - 1.8
     - 1.708
     - 3.079
   * - freq_code0_1_ghz
     - 3.036
     - 2.807
     - 2.171
     - 1.992
     - 4.062
   * - freq_top_1_ghz
     - 1.505
     - 1.461
     - 1.119
     - 1.079
     - 1.826
   * - trim_fail
     - 0
     - 0
     - 0
     - 1
     - 0
   * - trim_code
     - 32
     - 32
     - 31
     - 31
     - 32
   * - training_us
     - 47.74
     - 52.07
     - 51.24
     - 9.702
     - 52.74
   * - home_coarse_0, home_coarse_1
     - 6, 7
     - 5, 6
     - 1, 0
     - 0, 0
     - 10, 13

Every row of the trim error and the range is met at every corner. The range is
least in band 1 at ss and ff, 8.5 % and 8.7 %, where code 0 runs at 2.17 GHz
and the top code at 1.83 GHz. The fine step near the trimmed code is 0.095 %,
0.129 % and 0.054 % at tt, ss and ff, inside the 0.15 % that the fdac must
meet. With every wire load doubled the rows hold at tt and ff, but at ss code
0 reaches only 3.95 GHz and the trim fails at the fast end. In these runs the
logic then left the rings on the start code (39.8 % from 4 GHz). The logic now
keeps the nearest reachable code, and the whole CI run on commit 78ba5c9 gives
code 0 there, 1.22 % from 4 GHz. Those are stretch rows, and the doubled loads
cost about 12 % of ring speed.

A run of the bench took 10.1 minutes at tt, 8.4 minutes at ss and 9.0 minutes
at ff, each beside its wscale = 2 run and two or three lane benches, with two
ngspice runs at a time for each.

6.1 Temperature step
--------------------

The logic trims each ring once and keeps its codes through idle and mode
changes, so a ring trimmed at one temperature runs off target when the die's
temperature moves. Nothing tracks the supply either, so a supply that moves
after training moves the rings in the same way. After the runs at the logic's
codes, the bench runs both rings again at the same codes, 5 °C from the
corner's temperature and inside the specification's 0 to 105 °C. The step is
taken downwards at tt (25 to 20 °C) and ss (105 to 100 °C), and upwards at ff
(0 to 5 °C), because ff already sits at the bottom of the range. Supply,
process and passives stay at the corner's.

The deck carries a second .temp card after the corner header, because the
header sets the corner's temperature with its own .temp card and the later
card overrides it. Each stepped run reads back the temperature that ngspice
reports for its analysis and fails when it differs from the step. The table
below gives the check, ring A at code 845 at tt (schematic, runs outside the
benches on commit 159beee with the ring deck of ``rings.ring_deck`` edited by
hand).

.. list-table::
   :header-rows: 1

   * - Deck
     - Frequency
   * - corner header alone (25 °C)
     - 4.00096 GHz
   * - ``.options temp=20`` after the header
     - 4.00096 GHz
   * - ``.temp 20`` after the header
     - 4.02383 GHz
   * - ``.temp 30`` after the header
     - 3.97874 GHz

The bench prints the figures below beside those of section 6. No row judges
them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - step_temp_c
     - temperature of the stepped runs, in °C
   * - freq_step_R_B_ghz, error_step_R_B_pct
     - frequency of ring R in band B at its trained code after the step, and
       its error from 4 GHz or 2 GHz, in %
   * - error_step_full_pct, error_step_half_pct
     - worst error of ring A or B after the step, in band 0 and band 1, in %
   * - drift_R_B_pct_per_c
     - frequency change of ring R in band B from the corner's temperature to
       the step, in % per °C, negative where the ring slows as it warms

The results below come from bench ring on the schematic of section 1, run as
``signoff sim -j 1 signoff/microburst.toml ring --corner CORNER --out
build/signoff/ring-CORNER``, on commit 17444b8 at tt and 7d86b16 at ss and ff
(the ring bench is the same in both). Rings A and B carry the same codes and
no mismatch, so their figures agree to within 1e-6 %, and ring A's are given.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - step_temp_c
     - 20
     - 100
     - 5
   * - code_a_0, code_a_1
     - 845, 988
     - 169, 92
     - 1389, 1706
   * - error_a_0_pct (corner's temperature)
     - 0.024
     - −0.006
     - 0.017
   * - error_step_full_pct
     - 0.596
     - 0.297
     - 0.625
   * - drift_a_0_pct_per_c
     - −0.1143
     - −0.0606
     - −0.1283
   * - error_a_1_pct (corner's temperature)
     - 0.009
     - 0.037
     - −0.004
   * - error_step_half_pct
     - 0.679
     - 0.430
     - 0.740
   * - drift_a_1_pct_per_c
     - −0.1339
     - −0.0785
     - −0.1473

The ring runs faster as it cools at every corner and in both bands. After
the step both rings sit past the 0.4 % of the trim row at tt and ff in both
bands, and at ss in band 1. At ss in band 0 the trimmed code lies at coarse
value 1, where the node carries little switched load, and the ring changes
by about half as much per degree as at tt. The corner notes' 0.1 % per °C comes from
code 960 between 105 and 0 °C. Worked by hand from the table, the trim row's
0.4 % is reached 3.3 °C from the trim temperature at tt, 6.7 °C at ss and
3.3 °C at ff in band 0, and 2.9 °C, 4.6 °C and 2.7 °C in band 1, each in the
direction of the step.

6.2 Held codes on the model
---------------------------

``python3 -m microburst.ringbench held PARAMETERS --drift D`` reads the lane
parameters of a model bench run and moves both rings together by a common
error from their trained frequencies, as a temperature change does. The error
is scanned outwards from the trained rings in steps of 0.05 %, in each
direction, and the first step at which sampling_error_ui (model notes,
section 3) exceeds 1/3 UI is bisected. The command prints that error, fast
(held_fast_pct) and slow (held_slow_pct), and each divided by D, the ring's
change in % per °C, as a temperature change in °C (held_fast_c,
held_slow_c, negative for cooling). Only the rings move. The comparator, ddel
and the interpolator keep their figures at the corner's temperature.

The table below gives the model's figures at each corner. The parameters come
from ``signoff sim -j 1 signoff/microburst.toml model --corner CORNER --out
build/signoff/model-CORNER`` on commit 5944e17 (schematic), and D is ring A's
drift in band 0 from section 6.1, taken for both directions. The model runs
band 0 only, so band 1 is not run on it. Its rings change by 1.15 to 1.3
times as much per degree as band 0's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - sampling_error_ui (trained rings)
     - 0.135
     - 0.126
     - 0.128
   * - held_fast_pct
     - +0.244
     - +0.297
     - +0.202
   * - held_slow_pct
     - −0.234
     - −0.059
     - −0.293
   * - D, % per °C
     - −0.1143
     - −0.0606
     - −0.1283
   * - held_fast_c (cooling)
     - −2.14
     - −4.90
     - −1.58
   * - held_slow_c (warming)
     - +2.05
     - +0.97
     - +2.29

In the direction of each corner's step the held codes keep the sampling row
on the model for 2.14 °C of cooling at tt, 4.90 °C of cooling at ss and
2.29 °C of warming at ff. Across both directions the least is 0.97 °C of
warming at ss, then 2.05 °C of warming at tt. A lane trained on ss devices
below 105 °C can warm by that much inside the range, so held codes are valid
for about 2 °C at tt and ff, and at ss for 4.9 °C of cooling but only about
1 °C of warming.

On the fast side the sampling point drifts smoothly, by about 0.98 UI per %
of common error at tt, close to the 95 ε of the model notes (section 3). On the slow side each corner fails by a step at +10 mV of offset. With
both rings 0.059 % slow at ss (0.234 % at tt, 0.293 % at ff) ring A enters
the second counted run in antiphase with ring B, and the clock sits about
0.4 UI early through the whole run. At 0.058 % slow at ss the same run reads
0.171 UI. The model decides a restart's polarity by its latch window of one
stage after the freeze (model notes, section 1.3), so the slow limits follow
that window and not the drift, and they will move when the window is taken
from the characterised latch (design review, V3).

Nothing in the lane re-trims the rings once the logic is ready. The repair is
a tracking trim during long holds, which runs ring_trim's final phase from the
stored code and is aborted by hold release. It is the first mode beyond the
specification.

7 Design failures
=================

The failures below were met while the ring was brought up at tt.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Operating point did not converge with the code at 0.
     - Coarse and band load gates floated while their switches were off.
     - A 1-fin device parks each load net. It parked the net at vss from the
       code complement at first, and now parks it at vdd from the bit itself.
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
   * - A ring run seemed to cost twice its simulated time.
     - The run's log holds ngspice's standard output followed by its standard
       error, so the operating-point messages of the one transient appear
       after its summary and read like a second analysis. The same ring deck
       (code 178, tt) took 16.7 s with quit and 15.3 s without, with one
       transient in each.
     - No deck runs twice. The ring run ends its control section with quit,
       which changes nothing.
   * - A run that stopped before its last timed edge could not be told from a
       failed simulation.
     - A .meas that finds no crossing prints an error line, which the log
       check takes for a failed run.
     - The ring run writes ck with wrdata and times the crossings itself, so
       a short run is repeated with a longer window.
   * - A ring run with ``.options temp=20`` after the corner header ran at
       4.00096 GHz, the same as at 25 °C (code 845, tt).
     - The header sets the corner's temperature with a .temp card, which
       ``.options temp`` does not override.
     - The stepped deck carries a second .temp card after the header, and
       the run fails unless ngspice reports the stepped temperature for its
       analysis (section 6.1).
   * - Frequencies timed from the second rising edge read up to 0.05 % off.
     - The first period after the presets release runs 0.5 % to 1 % off and
       the second up to 0.05 %.
     - Three crossings are dropped before the timed period.
   * - A table built from each bit's load alone and one curvature missed the
       coarse values that were not run by up to 1.2 % at tt.
     - Two coarse bits together slow the ring by about 3 % more than the sum
       of each alone, more than one curvature can carry.
     - The coarse value where the trim settles is run at fine code 0, and its
       fine field is characterised there.
   * - The ring bench stopped at ff because the coarse field fitted no load
       model.
     - Every coarse bit on adds 10 % more period at ff than the bits alone,
       which put the curvature outside its fixed search range.
     - The search range grows until it brackets the fit.

The failures below were met while the ring's range was brought to ss, each in
lone-ring runs with the shaper and div32 loads (schematic, outside the
benches).

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - 34-fin stages on the old DAC reached only 4.02 GHz at code 0, ss.
     - The DAC's off-state switches (272 fins on an fdac node) stayed on
       every node, and the stage's own load grows with its size.
     - 4-fin coarse switches, a 24-fin band switch and a fine field of 22
       switch fins, with 30-fin stages (4.49 GHz).
   * - A fine field of 1-fin switches into 1-fin gate loads on their own nets
       stepped by 0.36 % at tt, and a 1-fin switch into a 12-fin load counted
       as 2.3 steps, not 8.
     - The net's 0.15 fF and the switch's own capacitance set the least
       load that a switched element can add, and a large load behind a 1-fin
       switch is hidden by its resistance.
     - Series capacitors into nets that a switch grounds (section 1.2).
   * - A fine field of n-channel capacitors with source and drain on the
       node and the gate on a buffered code line spanned only 3 % and took
       code 0 at ss down to 3.74 GHz.
     - A FinFET's gate capacitance with the channel off is most of its
       capacitance with the channel on, so the off-state is large against
       the step.
     - As above.
   * - With 4-fin coarse switches band 1 reached 1.92 GHz at the top code at
       ff.
     - The smaller coarse elements narrowed band 1's range, where the band
       load dominates.
     - Band load from 544 to 1152 fins behind a 24-fin switch, which puts
       2 GHz about 8 % inside both ends of band 1.
   * - The first lane run at ss on trimmed rings made 41 errors in the first
       burst.
     - Ring A, 28 ps late on an early rising edge, was frozen 24 ps after s3n
       moved. The polarity latch at ss missed the move, and ring A restarted
       in antiphase with ring B.
     - The latch follows s2p, two stages ahead of ck (section 1.3).
   * - In the long-run case at ff (bench longrun), ring A set 0.15 % fast
       restarted after 129 UI with s2p crossing at the instant rsti rose
       (1.9 ps of margin after the hold time). It restarted in phase, by
       chance of the latch's decision.
     - The latch's window sat about one stage after a ring edge, with 22 to
       43 ps to the crossing after the freeze and 80 to 105 ps to the one
       before it. A fast ring gains 24 ps over 128 UI and moves the crossing
       after the freeze onto the freeze.
     - Not mended. Two 1-fin inverters ahead of the input inverter moved the
       window 9.1 ps later at ff, where the same restart kept 9.2 ps, but
       the follow time at ss rose to 47.3 ps. The lane at ss then kept only
       10.7 ps before rsti's rise with rings on target, and its signed margin
       fell from 0.216 to 0.170 UI, so the delay was taken out again (lane
       notes, section 4.3). The window had to move later at ff without
       slowing the latch at ss (next row).
   * - In the long-run case at ss the margin after the freeze was -3.9 ps
       and at ff 1.6 ps (long-run runs L4 and L6), though every ring
       restarted in phase.
     - The input's n-channel half is shut by en and its p-channel half by
       enb, an inverter later. On rsti's slow rise with 1-fin enable gates
       the p-channel half closed about 14 ps later at ss, so the two
       directions of s2p had windows 14 ps apart and the latch's window
       spanned 28.6 ps at ss of the 34 ps between the crossings.
     - A 2-fin rsti pull-down in the enable NOR and a 4-fin pull-up in the
       enb inverter (section 1.3). The window spans 19.5 ps at ss and lies
       12.7 to 32.2 ps ahead of rsti's rise, and the long runs L7 to L9 give
       6.7 and 42.9 ps at ss, 28.7 and 15.2 ps at tt and 40.7 and 7.6 ps at
       ff before and after the freeze, every ring in phase. Kept, because
       the lane bench on it meets every row at ss, tt and ff with no error
       (signed margin 0.216, 0.231 and 0.223 UI). The model's window, a
       quarter period less the follow time, shrank by 3 ps, and at ss its
       longest_drift_run_bits fell from 62 to 39 (clocking notes, section
       5.4).

The failure below was met with every wire load doubled (wscale = 2, ring
bench, schematic).

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - At ss code 0 ran at 3.95 GHz in band 0 and 1.99 GHz in band 1, so the
       trim failed and the range margin was -1.22 %.
     - The doubled routes and inner-net loads add a fixed capacitance to
       every node, which lengthens the period at code 0 by 13.7 % at ss.
     - Not mended. Code 0 must run about 6 % faster at ss, from less fixed
       load on each node (doubled wire load notes, section 5.1).

8 Open points
=============

The ring meets its range, trim and fine-step figures at every corner (section
6). A ring draws 0.80 mW at tt, inside the plan's revised budget of about
1 mW but four times its first 0.2 mW, because each node carries its own
stage, the next stage's input and a 2 fF route.

The first edge of the gring bench comes 57.5 ps after rst falls at tt, about
1.7 stage delays, because the enables reach the 30-fin drivers through one
gate. In the lane the first edge comes 31.7 ps after the stages' reset net
falls at tt (model path deck, latency_a_ps). In the lane runs of this section
ddel's stage copy switched through its inputs instead of its reset, and the
opening and closing margins parted by corner. ddel's stage copies are now
released through their reset (edge notes, section 1.3), and the lane bench
has not been run on them yet.

With every wire load doubled, code 0 runs at 3.95 GHz at ss, so the doubled
loads of the layout step leave no range at ss. Interpolated between the runs
at wscale 1 and 2, band 1 keeps its 5 % at ss up to 1.37 times the estimated
wire loads and band 0 up to 1.51 times (doubled wire load notes, section 5.1).

The held codes keep the sampling row on the model for about 2 °C of change
from the trim temperature at tt and ff and about 1 °C of warming at ss
(section 6.2), and after a 5 °C step both rings sit past the trim row's
0.4 % at tt and ff. A tracking trim during long holds is not built.

The ring bench takes 8 to 10 minutes a corner with two ngspice runs at a time
beside the lane benches, against 10 minutes allowed. Band 1 costs about twice
band 0, because its rings run at half the frequency over the same count of
periods.
