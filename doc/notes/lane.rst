.. ==============================================================================
.. lane.rst    design notes of the lane integration
.. ==============================================================================

Lane integration notes
======================

1. Lane bench
-------------

The lane bench (``python3 -m microburst.lane``, bench ``lane``) carries the
two-burst PRBS stimulus through the transmitter, the channel and the whole
transistor lane at one corner, and compares the bits at q0..q7 with those sent.
It finds every setting at its own corner, in this order:

#. one ring code table in band 0 (``rings.characterise``, ring A with preset
   0), which serves both rings, then the comparator output against trim code
   with cal set (``plant.trim_table``) and vref for the received duty cycle
   (section 2),
#. the logic's training in Icarus against that plant (``training.train``),
   which gives the trim code and both ring codes,
#. both rings on transistors at the logic's codes, each with its own preset,
   whose errors from 4 GHz are printed,
#. the lane deck on those codes, whose figures are printed as soon as it
   ends,
#. the model's block characterisation at the same codes and three model runs
   on the same stimulus (section 3).

Every step runs one ngspice at a time on one thread (section 5.1).

When the logic stops on trim_fail or cal_fail, which is expected at ss where
no code reaches 4 GHz, the lane runs on the codes that the logic left on its
code lines, and the rows fail on their figures. The bench exits non-zero only
when a simulation, the logic run or a measurement of the rows fails.

The lane deck uses KLU, trapezoidal integration and a 2 ps maximum step, the
setting that every deck with a ring shares. In the lane free is tied low and
fa and fb are loaded with 2 fF each.

The bench prints the figures below.

==================================== =============================================================
Figure                               Meaning
==================================== =============================================================
prbs_errors, prbs_bits               errors and bits compared in the first burst
resume_errors, resume_bits           the same in the burst after 20 ns of hold
energy_pj_per_bit                    vdd power over the first burst, per bit
duty_cycle_pct                       time the pad spends above vref in the first postamble
comparator_duty_pct                  time cmp spends above vdd/2 in the same window
vref_mv                              vref of the lane
trim_code, ring_a_code, ring_b_code  codes from the logic
ring_a_error_pct, ring_b_error_pct   each ring at its code on transistors, from 4 GHz
trim_fail, cal_fail                  failure flags of the logic (0 or 1)
byte_lane                            word position of the second preamble's first bit
latch_margin_ps                      worst time from rsti's rise to the nearest s2p crossing, in the bursts
latch_before_ps, latch_after_ps      worst time to the s2p crossing before and after rsti's rise, less the
                                     latch's follow and hold time
latch_follow_ps, latch_hold_ps       the latch's follow and hold time from the latch deck (ring notes, 1.3)
sampling_margin_ui                   signed worst sampling margin over the counted bits
opening_ps, closing_ps               worst margin to the opening and to the closing transition
worst_bit                            stimulus index of the bit with the worst margin
model_vref_mv                        vref that the model sets for itself
model_margin_ui                      margin of the model on the same stimulus
model_margin_offset_worst_ui         worse model margin with +10 mV or -10 mV of comparator offset
margin_agreement_pct                 abs(model - transistors) / transistors x 100
swallowed_pulses                     pulses of both bursts, preambles and postambles included, lost before dd
model_swallowed_pulses               the same on the model, at the lane's comparator offset
swallowed_gap                        abs(model_swallowed_pulses - swallowed_pulses), held at 0 (row swallowed_equal)
stimulus_variant                     variant the bench ran, with the stimulus set to the worst
==================================== =============================================================

2. Received duty cycle
----------------------

vref is found in a deck of the transmitter, the channel and the front end
(term, bias, comp, trimdac) driven with the lane's own stimulus up to the end
of the first postamble, neighbours included. It is the level at which the pad
spends 37.9 % of the first postamble above vref, which is the window in which
the lane measures duty_cycle_pct. The 0.1 % below 38 % covers the small
difference in pad loading between this deck and the lane. The environment
variable LANE_DUTY_AIM sets another aim as a fraction (0.319 for the 32 %
stretch), and the lane bench notes it in its log.

At tt this gave 407.9 mV, against 404 mV from the earlier deck with a steady
1010 pattern and quiet neighbours (development run of the vref deck, schematic).

3. Sampling margin
------------------

The margin is taken over the bits that the rows count: every PRBS bit of the
first burst (bits 18 to 144 of the stimulus) and the second burst's PRBS from
its third bit (bits 346 to 383). ``measure.data_latency`` places bit 0 at dd
from the transitions of dd, and ``measure.sampling_margins`` takes, for each
counted bit, the ck crossing nearest the bit's centre and its signed distance
to the transitions of dd that open and close the bit's run. A clock edge
outside its bit gives a negative margin.

The rising and the falling edges of dd are aligned each on a lag of its own,
and bit 0 is placed at the mean of the two. At a received duty cycle of 32 %
the rising edges of dd came 16 to 58 ps late and the falling ones 24 to 39 ps
early (medians 0.50 UI apart), so one lag shared by both could hold only one
kind within its window of ±0.4 UI.

The per-direction windows also keep late edges that the shared window
dropped, such as a rising edge 55 ps late in the model bench's +10 mV case. On the
parameters of the model bench at tt (commit 87c3804, ``signoff sim
signoff/microburst.toml model --corner tt``) bit 0 moved by 0.35 ps at 0 mV
and 1.44 ps at +10 mV. On the parameters of the model bench at each corner
(tt on 87c3804, ss and ff on 552a53b) sampling_error_ui read 0.123, 0.127 and
0.128 UI at tt, ss and ff, against 0.135, 0.126 and 0.128 UI with the shared
lag. At 38 % the lane's own figures at tt, ss and ff (commit
5468106) matched those of the whole run on a601503 to their printed digits.

With vref set for 32 % (``LANE_DUTY_AIM=0.319 signoff sim
signoff/microburst.toml lane --corner tt``, commit 5468106, schematic) the lane
printed a received duty cycle of 31.9 % (comparator 28.2 %) and carried every
bit of both bursts. The following figures were printed.

=============================== ==========
Figure                          tt, 32 %
=============================== ==========
vref_mv                         426.6
sampling_margin_ui              0.0360
opening_ps                      24.80
closing_ps                      4.51
centre_offset_ps                10.15
worst_bit                       24
latch_margin_ps                 24.75
energy_pj_per_bit               0.760
model_margin_ui                 0.0766
margin_agreement_pct            112.5
=============================== ==========

The worst bit is a single 1 after five 0s. The narrowest level was 33.0 ps at
cmp and 28.1 ps at dd. The model's margin at +10 mV of comparator offset was
not printed, because its clock had no edge within one UI of bit 31. A replay
of the bench's model steps on the stored logs of this run (a script not kept
in the project) showed the model deciding every counted bit right at 0 mV
(worst bit 52, closing 9.6 ps) and at -10 mV (0.083 UI), and its clock more
than half a UI off at bits 30 and 31 at +10 mV, the pair of 1s after five 0s.
The model's narrowest level at dd was 38.1 ps at 0 mV, against 28.1 ps on
transistors.

The lane32 bench (``python3 -m microburst.lane32``) is the lane bench with
that aim, and the sign-off run holds it at tt alone (stretch row prbs_dcd32).
Its run on the working tree after commit 939b669 (``signoff sim``, tt,
schematic) again carried every bit, at 31.9 % received duty (comparator
27.8 %), with a signed margin of 0.018 UI (opening 24.6 ps, closing 2.3 ps at
bit 24) and the clock 11.1 ps late. The model, replayed on that run's
parameters, gave 0.053 UI (margin_agreement_pct 186.6) and lost no pulse,
and its run at +10 mV stopped on a 17.2 ps comparator pulse, next to the
20 ps width whose closing edge ddel loses at tt (model notes, section 4.2).
That run is left out of the figures, and the lane prints the other two.

The model runs on the same bits, neighbours and hold times
(``model.simulate`` with ``model.plan_hold``), with the parameters that
``characterise.lane_parameters`` measures at the lane's codes and ring errors,
and the same two functions give model_margin_ui. It is run again with the
comparator threshold 10 mV above and 10 mV below vref, the bound on the
trimmed offset, and the worse of the two is printed.

4. Results
----------

A ``signoff sim`` run of the lane bench at tt, with the logic, the ring
tables and the model in place but before the data path was split by edge
direction (edge notes, section 1), gave the figures below (schematic, except the
model figures). It ran the whole stimulus of 416 UI on the codes that the
logic found.

============================== =====================
Figure                         tt
============================== =====================
prbs_errors                    0
prbs_bits                      127
resume_errors                  0
resume_bits                    40
energy_pj_per_bit              0.663
duty_cycle_pct (pad)           37.90
comparator_duty_pct            35.34
vref_mv                        407.9
codes (trim, ring A, ring B)   32, 178, 178
ring errors (A, B)             -0.026 %, -0.026 %
trim_fail, cal_fail            0, 0
byte_lane                      7
latch_margin_ps                33.3
sampling_margin_ui             0.100
opening_ps, closing_ps         27.5, 12.5
worst_bit                      24
model_vref_mv (model)          403.2
model_margin_ui (model)        0.317
offset worst margin (model)    0.164
margin_agreement_pct           216
============================== =====================

The lane carries both bursts without an error. The worst margin falls on bit
24, a single 1 after seven 0s. It leaves the comparator 60.5 ps wide but
reaches dd only 41 ps wide, so ck lands 12.5 ps before its closing edge. The
model gives the same bit 61 to 63 ps at its comparator and passes that width
on to dd unchanged (73 ps), so its margin is 0.317 UI and margin_agreement
fails its limit of 20 %. The narrowing in ddel was the fault of the design
review's item T7, which the split has since repaired. The model also sets
its own vref (403.2 mV against the lane's 407.9 mV). With the lane's vref the
model margin is 0.275 UI (replay of the same model on the run's
characterisation), so the vref accounts for a small part of the difference.

The sign-off run on a clean clone (``signoff run`` whole, on the data path
split by edge direction of the edge notes) gave the figures below at each
corner. Lane figures are schematic, model figures come from the model run on
the same stimulus.

============================== ============ ============ ============
Figure                         tt           ss           ff
============================== ============ ============ ============
prbs_errors                    0            75           0
prbs_bits                      127          88           127
resume_errors                  0            11           0
resume_bits                    40           40           40
energy_pj_per_bit              0.669        0.508        0.914
duty_cycle_pct (pad)           37.90        37.90        37.90
comparator_duty_pct            35.36        34.91        36.08
vref_mv                        407.9        389.7        425.0
codes (trim, ring A, ring B)   32, 178, 178 31, 1088     32, 566, 566
ring errors (A, B)             -0.066 %     -56.1 %      +0.095 %
trim_fail                      0            1            0
latch_margin_ps                27.4         1.8          27.8
sampling_margin_ui             0.211        none         0.155
opening_ps, closing_ps         32.3, 26.4   none         41.6, 19.3
worst_bit                      24           none         24
model_margin_ui (model)        0.295        none         0.203
margin_agreement_pct           39.6         none         31.1
lane deck (minutes)            41.1         37.3         41.9
============================== ============ ============ ============

At ss the logic ends in trim_fail because no code reaches 4 GHz, so the lane
runs at the start code and loses its clock. At tt and ff the single 1 of bit
24 now keeps its width through ddel, and the model's margin is the larger at
both corners. At ff the clock lands late in the bit, because ddel's delay
trim balances the margins at tt only.

The model was replayed on the characterisation files of the same run at tt
(comparator, interp, narrow-pulse and path decks, and the logic's plant) and
gave its margin of 0.295 UI again. Bit by bit, the model's clock sat within
2.4 ps rms of the transistors' relative to the bit's centre, but every high
pulse at dd was about 20 ps wider than the lane's and every low pulse 20 ps
narrower. The path deck had read ddel's delay as 227 ps for rising edges and
239 ps for falling ones, where the lane shows 289 ps for both, because the
delay had grown past the two UI between data edges of one direction (model
notes, section 5). The rest of the difference came from the model's own vref,
4.7 mV below the lane's.

With the path deck's edges paired in order and the model run on the lane's
vref, a ``signoff sim`` run of the lane bench at tt gave the figures below
(schematic, except the model figures). At ff a replay still gave 27 %,
because the model terminated the pad in 50 Ω where term gives 42.5 Ω (model
notes, section 5). The ff column comes from a ``signoff sim`` run of the lane
bench after that was mended too. Every transistor figure equals the sign-off
run's above.

============================== ============ ============
Figure                         tt           ff
============================== ============ ============
sampling_margin_ui             0.211        0.155
opening_ps, closing_ps         32.3, 26.4   41.6, 19.3
model_vref_mv (model)          403.2        420.2
model_margin_ui (model)        0.201        0.147
model_margin_offset_worst_ui   0.059        -0.002
margin_agreement_pct           5.2          5.1
lane deck (minutes)            53.7         54.7
============================== ============ ============

A whole CI run on the same code (``signoff run``, clean clone) printed the
same figures at tt and ff. Its lane decks took 60, 55 and 62 minutes at tt, ss
and ff, side by side with the other benches.

model_margin_offset_worst_ui is the model's margin with the comparator offset
at 10 mV either way. At ff it is slightly negative, because the clock already
lands 11 ps late in the bit there (sampling-skew on the pending list).

An earlier ``signoff run`` of the lane bench (schematic, gear at a 3 ps
maximum step, codes from the bench's own search, the unsigned margin over
every clock edge in the bursts) gave the figures below.

============================== ============ ============ ============
Figure                         tt           ff           ss
============================== ============ ============ ============
prbs_errors                    0            0            51
prbs_bits                      127          127          125
resume_errors                  0            0            10
resume_bits                    40           40           40
energy_pj_per_bit              0.66         0.90         0.48
duty_cycle_pct (pad)           39.7         39.8         39.6
comparator_duty_pct            37.2         37.9         36.6
latch_margin_ps                34.9         29.3         0.02
sampling_margin_ui             0.009        0.063        0.032
codes (trim, rings)            32, 98       32, 490      31, 0
ring error                     +0.36 %      +0.09 %      -15.2 %
vref_mv                        404          421          386
============================== ============ ============ ============

In that run the sampling margin was unsigned and taken over every clock edge
in the bursts, so its 0.009 UI at tt came from the first clock edge after the
release, on a preamble bit that no row counts. The ring codes belong to the
frequency DAC of that time. Its rings could not reach 4 GHz at ss (3.32 GHz at
code 0), so the lane was not trimmed at ss and made errors there.

4.1 Results at every corner
---------------------------

The lane bench was run with ``signoff sim`` at tt, ss and ff on commit
0c5617d, three corners side by side with other block benches, each on the
codes that the logic found at its corner. The design is the redesigned ring
(ring notes, section 1), hdel driven by a ring stage and ddel's chains with
stage copies released through their reset (edge notes, section 1.3). The
table gives the figures (schematic, except the model margin). The run before
the chains' redesign, on commit 78ba5c9, is given beside for the margins.

=============================== ========= ========= ========= ============================
Figure                          tt        ss        ff        Before, tt / ss / ff
=============================== ========= ========= ========= ============================
prbs_errors                     0         0         0         0 / 0 / 0
prbs_bits                       127       127       127       127 / 127 / 127
resume_errors                   0         0         0         0 / 0 / 0
resume_bits                     40        40        40        40 / 40 / 40
energy_pj_per_bit               0.758     0.554     1.051     0.708 / 0.522 / 0.973
duty_cycle_pct                  37.9      37.9      37.9      37.9 / 37.9 / 37.9
comparator_duty_pct             35.37     34.91     36.07     35.36 / 34.9 / 36.08
vref_mv                         407.9     389.7     425.0     407.9 / 389.7 / 425
trim_code                       32        31        32        32 / 31 / 32
ring_a_code, ring_b_code        845       169       1389      845 / 169 / 1389
ring_a_error_pct                0.02403   -0.005806 0.01655   the same
latch_margin_ps                 25.67     34.52     18.41     26.48 / 34.53 / 21.68
sampling_margin_ui              0.2297    0.2154    0.2220    0.2123 / 0.1113 / 0.1598
opening_ps                      29.62     26.92     27.75     31.67 / 13.91 / 40.45
closing_ps                      28.72     27.12     32.30     26.53 / 39.45 / 19.98
centre_offset_ps                0.45      -0.10     -2.28     2.57 / -12.77 / 10.24
worst_bit                       24        30        30        24 / 30 / 24
model_margin_ui                 0.2204    0.1764    0.2455    0.2008 / 0.1418 / 0.1483
margin_agreement_pct            4.04      18.10     10.57     5.40 / 27.47 / 7.22
=============================== ========= ========= ========= ============================

The lane carries both bursts without an error at every corner. The first run
at ss, with the polarity latch still on s3n, made 41 errors in the first burst
and none after the hold. Ring A was frozen 24 ps after s3n moved on a rising
edge that intersymbol interference had brought early, the latch missed the
move, and ring A restarted in antiphase with ring B, so the interpolated clock
lost its edges for about 3 UI (ring notes, section 1.3). With the latch on
s2p the latch margin is 25.7 ps, 34.5 ps and 18.4 ps at tt, ss and ff.

On the earlier chains the margins moved by corner, because ddel's stage copy
switched through its inputs and a trim that followed cscale stood in for the
ring's release, and the clock sat about 13 ps early in its bit at ss. With
the stage copies released through their reset the sampling point lies within
2.3 ps of the centre of the worst margins at every corner (centre_offset_ps,
row sampling_centre), and the signed margin at ss and ff is 6.3 % and 3.4 %
below its value at tt. The margin agreement is met at every corner, with
18.1 % at ss the closest to its limit of 20 %, where the model places the
worst bit's margin 0.039 UI below the lane's.

The lane deck took 50.2, 47.8 and 51.6 minutes and the whole bench 60.4,
57.2 and 62.6 minutes at tt, ss and ff in these runs (load 3 to 7 on the
eight cores). The whole CI run on commit fda04e3, on the same netlists,
printed the same lane figures at every corner, and its lane benches took
60.3, 57.0 and 63.9 minutes. The new chains and hdel's driver stage add about 470
transistors to the lane deck.

With both dividers cut to their clock gates and the second burst shortened
(section 5.6), ``signoff sim`` runs of the lane bench at tt, ss and ff on
commit 9babe2c, side by side (load 1 to 9 on the eight cores), printed every
figure of the table to its last digit, except resume_bits, which is 34 on
the shorter burst. The lane deck took 32.5, 30.3 and 34.2 minutes and the
whole bench 40.7, 37.8 and 42.6 minutes at tt, ss and ff.

4.2 Replica on both toggle directions
-------------------------------------

hdel's s2d outputs gained cross-coupled pull-downs, in both replicas and in
ddel's chains, so that the replica leg that ends each pulse is a quarter
period long (edge notes, section 4.2). The release then comes 4 to 8 ps later
after each data edge, and ddel's chains carry the same change. The table gives
the lane bench of the whole CI run on commit f103f12 (``.ci/run`` on a clean
clone, schematic except the model margin), against the runs of section 4.1.
``signoff sim`` runs of the lane bench at ss and ff on commit 70a06a6 printed
the same figures to the last digit. The run at tt on commit 7267fa7, with the
operating point still at a 10 ps step (section 6), differed by at most
0.001 ps in the margins and by 0.0002 UI in the model's margin
(margin_agreement 3.84 % against 3.93 %).

=============================== ========= ========= ========= ============================
Figure                          tt        ss        ff        Section 4.1, tt / ss / ff
=============================== ========= ========= ========= ============================
prbs_errors                     0         0         0         0 / 0 / 0
resume_errors, resume_bits      0, 34     0, 34     0, 34     0, 34 at every corner
energy_pj_per_bit               0.759     0.555     1.051     0.758 / 0.554 / 1.051
latch_margin_ps                 26.12     34.53     19.28     25.67 / 34.52 / 18.41
sampling_margin_ui              0.2311    0.2162    0.2225    0.2297 / 0.2154 / 0.2220
opening_ps                      29.77     27.22     27.82     29.62 / 26.92 / 27.75
closing_ps                      28.89     27.03     32.56     28.72 / 27.12 / 32.30
centre_offset_ps                0.44      0.10      -2.37     0.45 / -0.10 / -2.28
model_margin_ui                 0.2221    0.1740    0.2421    0.2204 / 0.1764 / 0.2455
margin_agreement_pct            3.93      19.52     8.82      4.04 / 18.10 / 10.57
lane deck (minutes)             46.2      42.5      47.0      32.5 / 30.3 / 34.2
lane bench (minutes)            55.7      51.9      57.4      40.7 / 37.8 / 42.6
=============================== ========= ========= ========= ============================

The sampling margins moved by at most 0.3 ps (0.002 UI) and the latch
margins by at most 0.9 ps, so the pull-downs keep the sampling point where it
was. At ss the model's margin fell by 0.0024 UI, because the path deck now
reads all four restarts of each ring, where it read two before (model notes,
section 6), and margin_agreement rose to 19.5 % against its limit of 20 %.

The times of section 4.1 come from ``signoff sim`` runs at a load of 1 to 9,
and those of this table from the whole CI run, with eight benches side by
side. The ``signoff sim`` runs on 7267fa7 and 70a06a6 took 39.0, 41.8 and
45.7 minutes for the lane deck at a similar load to section 4.1. The first
4 ns of the lane deck at tt took 2,159 steps and 6,216 iterations both with
and without the pull-downs (215 s and 221 s of analysis, ngspice's
``rusage``, run side by side), so the longer decks come from the cost of a
step on the shared machine and not from the circuit.

4.3 Stimulus variants
---------------------

The committed stimulus is one of many with the same lengths, duty and idle.
A variant moves the victim's PRBS phase, the neighbours' phases and the
hold-release offset (``stimulus.variants``). Variant 0 is the committed
stimulus, and variants 1 to 31 are drawn from a fixed seed, with each
neighbour at least 8 bits from the victim's pattern and from the other
neighbour, and the release offset between 0.05 and 0.95 UI. The model
searches all 32 at the corner (``modelbench.worst_variant``), each at the
lane's vref for the committed stimulus moved by the change of the model's own
postamble vref, since the neighbours move the received duty cycle by up to
7 mV. The search takes about 3 s.

``make lane-variants`` runs the lane bench with ``LANE_VARIANTS`` set, at ss
on the model's worst variant, on the same variant with the comparator offset
at the trimmed figure of the mismatch run in its harmful direction (6.80 mV
at ss, the sign that leaves the model the smaller margin), on the committed
stimulus, on the committed stimulus with vref 10 mV above the level found for
it (``vref10``, as a residual comparator offset of 10 mV would leave the lane)
and on variant 10, and at tt and ff on the worst variant, the committed
stimulus and variant 10. The codes, the ring errors and the model's
characterisation are made once a corner, and each stimulus prints its figures
under its own prefix (``v7_``, ``v9_offset_``) and keeps its waveforms in a
folder of its own. The offset moves the lane's vref by that much.

The runs below are ``LANE_VARIANTS=<list> signoff sim signoff/microburst.toml
lane --corner <corner>`` on the commits named, schematic. Their transistor
figures do not depend on the commit, because no commit of the list changes a
circuit. The model figures are replays of the model of commit b34c2b4 on the
characterisation of that commit's runs at the same corner (model notes,
section 4.1), beside the figure that the run itself printed. The variants that
were run are given in the table below.

======== ============ ================ ==============
Variant  Victim seed  Neighbour seeds  Release offset
======== ============ ================ ==============
0        0x7F         0x0F, 0x71       0.370 UI
7        0x61         0x39, 0x22       0.065 UI
9        0x29         0x46, 0x36       0.457 UI
10       0x04         0x1B, 0x29       0.171 UI
17       0x0E         0x68, 0x3D       0.268 UI
======== ============ ================ ==============

The runs gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stimulus
     - Offset (mV)
     - Commit
     - Errors
     - vref (mV)
     - Margin (UI)
     - Opening (ps)
     - Closing (ps)
     - Centre (ps)
     - Latch (ps)
     - Model (UI)
     - Printed agreement
     - Agreement, b34c2b4
   * - ss
     - 7
     - 0
     - b34c2b4
     - 0, 0
     - 395.5
     - 0.1852
     - 23.1
     - 26.4
     - −1.63
     - 33.4
     - 0.1842
     - 0.5 %
     - 0.5 %
   * - ss
     - 7
     - +6.80
     - b34c2b4
     - 0, 0
     - 395.5
     - none, 0.146 read
     - 18.3 read
     - 19.6 read
     - −0.66 read
     - 32.6
     - 0.1667
     - none
     - 14 % of the reading
   * - ss
     - 9
     - 0
     - 4e1f790
     - 0, 0
     - 396.5
     - 0.1729
     - 26.1
     - 21.6
     - +2.24
     - 34.5
     - 0.1891
     - 63.0 %
     - 9.4 %
   * - ss
     - 10
     - 0
     - a7b4f85
     - 0, 0
     - 384.3
     - 0.2181
     - 27.3
     - 28.0
     - −0.38
     - 32.7
     - 0.2122
     - 19.1 %
     - 2.7 %
   * - tt
     - 7
     - 0
     - b34c2b4
     - 0, 0
     - 413.3
     - 0.2149
     - 26.9
     - 32.8
     - −2.96
     - 19.4
     - 0.2154
     - 0.2 %
     - 0.2 %
   * - tt
     - 0
     - 0
     - b34c2b4
     - 0, 0
     - 407.9
     - 0.2311
     - 29.8
     - 28.9
     - +0.44
     - 26.1
     - 0.2308
     - 0.1 %
     - 0.1 %
   * - tt
     - 10
     - 0
     - a7b4f85
     - 0, 0
     - 402.3
     - 0.2448
     - 30.6
     - 32.0
     - −0.72
     - 17.0
     - 0.2362
     - 7.5 %
     - 3.5 %
   * - tt
     - 17
     - 0
     - a7b4f85
     - 0, 0
     - 402.9
     - 0.2278
     - 28.5
     - 32.5
     - −2.03
     - 23.1
     - 0.2245
     - 6.8 %
     - 1.5 %
   * - ff
     - 7
     - 0
     - b34c2b4
     - 0, 0
     - 429.9
     - 0.2048
     - 25.6
     - 37.5
     - −5.93
     - 3.7
     - 0.2132
     - 4.1 %
     - 4.1 %
   * - ff
     - 10
     - 0
     - b34c2b4
     - 0, 0
     - 419.3
     - 0.2285
     - 28.6
     - 36.4
     - −3.92
     - 1.5
     - 0.2281
     - 0.2 %
     - 0.2 %

Every run carried both bursts without an error. After the model terms of the
model notes (section 4.1) margin_agreement is within 10 % on every variant
run without an offset, against 63 % for variant 9 at ss before them. The model of b34c2b4 takes
variant 7 as the worst at tt, ss and ff. At ss and tt its sampling point
holds, but at ff the lane's clock sits 5.93 ps early in its bit on variant 7
and 3.92 ps early on variant 10 (sampling_centre, limit 3 ps), and the latch
margin falls to 3.7 and 1.5 ps, against 19.3 ps on the committed stimulus. The lane bench therefore keeps the
committed stimulus (``lane.STIMULUS``), and its rows judge the committed
stimulus alone until the sampling point at ff holds on the worst variant.

With the comparator offset at +6.80 mV on variant 7 at ss (the harmful sign,
model 0.167 UI against 0.201 UI at −6.80 mV) the lane carried both bursts
without an error, but the bench printed no sampling margin: the preamble's
single 1 after the idle left the comparator 36 ps wide (47 ps without the
offset), ddel swallowed it, and the run of bit 18 then had no opening edge at
dd. Read from the same waveforms without bit 18, the margin is 0.146 UI
(opening 18.3 ps, closing 19.6 ps) and the sampling point sits 0.66 ps early.
Against that reading the model's 0.167 UI is 14 % off. The model keeps the
pulse, because its width table ends at 45 ps. The preamble is not counted,
so no row fails, but the first PRBS bit then opens on no edge at dd.

``make -j3 lane-variants`` was then run as a whole on commit 089a0d4
(2026-12-23, schematic), whose comparator has the 56-fin pair with 1.2 kΩ
(front end design notes, section 7) and whose margin reader leaves unread the
side of a run that a swallowed preamble pulse bounds. Its offset run took
4.56 mV from the offset bench at ss run first in the same target. hdel's
band-1 change (edge notes, section 6.22) landed while it ran, so the decks
started after it included that hdel, which leaves band 0 as it was. The
target prints the table below (``python3 -m microburst.variants``), and each
corner took 53 to 64 minutes beside other runs. Its first run, on bd73068,
ended in an error at every corner although every bench ran to its end,
because ``signoff sim`` judged the lane rows, which read unprefixed figures
that a variant run does not print. The target now leaves that verdict aside
and fails on a bit error or a figure that a variant run did not print.

======== ======== ====== ======== ======= ======= ======= ====== ======= =======
Corner   Stimulus Errors Offset   Margin  Opening Closing Centre Latch   Agree
                         (mV)     (UI)    (ps)    (ps)    (ps)   (ps)    (%)
======== ======== ====== ======== ======= ======= ======= ====== ======= =======
ss       7        0, 0   0        0.1821  22.8    25.4    -1.30  33.4    0.2
ss       7        0, 0   +4.56    0.1573  19.7    20.9    -0.62  32.9    8.7
ss       0        0, 0   0        0.2077  26.9    26.0    +0.48  34.5    2.1
ss       10       0, 0   0        0.2159  27.0    27.2    -0.12  32.7    2.4
tt       7        0, 0   0        0.2132  26.7    32.0    -2.68  19.3    0.5
tt       0        0, 0   0        0.2246  29.6    28.1    +0.76  26.1    2.3
tt       10       0, 0   0        0.2430  30.4    31.4    -0.51  16.9    3.2
ff       7        0, 0   0        0.2034  25.4    36.7    -5.64  3.7     4.5
ff       0        0, 0   0        0.2215  27.7    31.9    -2.11  19.3    0.0
ff       10       0, 0   0        0.2271  28.4    35.9    -3.76  1.4     0.1
======== ======== ====== ======== ======= ======= ======= ====== ======= =======

Every run carried both bursts, and margin_agreement is within 10 % on every
run, the offset run included (8.7 %). The model still takes variant 7 as the
worst at every corner. At ss and tt the sampling point holds within 3 ps on
every variant, but at ff the clock sits 5.64 ps early on variant 7 and
3.76 ps early on variant 10, and the latch margin falls to 3.7 and 1.4 ps.
With the smaller trimmed offset the preamble's lone 1 now passes ddel, so the
offset run reads every side. The spread between variants at ff is likely to
come from the settling of the interpolator path after runs of different
lengths (interp notes, section 5), which the ring-timed shaper there removes
in its bench copy, but no run has confirmed it. The lane bench keeps the
committed stimulus until that shaper is in the lane.

The run with vref 10 mV high (``LANE_VARIANTS=vref10 signoff sim
signoff/microburst.toml lane --corner ss`` on commit bfc4c46, schematic) set
vref to 399.7 mV and left the comparator at 30.7 % duty. It carried 127 and 34
bits without an error, but the signed margin fell to 0.068 UI (opening
23.2 ps, closing 8.5 ps at bit 24), with the clock 7.34 ps late against 3 ps.
The model gave 0.142 UI, so margin_agreement is 107.6 % against 10 %. Both
the late clock and the gap to the model follow the duty cycle, which the
interpolator's bend (interp notes, section 5) and ddel's chains pass on to
the sampling point. The run is listed unmet in ``signoff/pending``
(vref-high).

A run of the model's worst variant at ff on the circuits of commit bfc4c46
(``LANE_VARIANTS=worst``, schematic), after the latch, hdel and dchain changes
since the table's runs, gave the same picture: variant 7 again, no error,
0.2035 UI, the clock 5.62 ps early, a latch margin of 3.7 ps and
margin_agreement 4.6 %.

4.4 Polarity latch margins on each side
---------------------------------------

The lane now prints the latch's margin on each side of rsti's rise, less the
latch's follow time before it and its hold time after it, beside the nearest
distance of latch_margin_ps. Both times come from the latch deck (ring notes,
section 1.3), which the bench runs ahead of the lane deck. The sides are split
at the centre of the latch's window, (follow - hold)/2 ahead of rsti's rise.

The only lane runs with these figures are on a latch with two 1-fin inverters
ahead of its input, which moved its window later for the long runs of the
clocking notes (section 5.4) and were taken out again (ring notes, section 7).
The table gives those ``signoff sim`` runs against the whole CI run on commit
a601503, on the latch as it stands. The ff run is on commit f087e49, with its
latch sides read again from its traces with the split of commit 948cb32 (the
same figures), and the ss run on commit c829e3a. The lane was not run at tt
with the per-side figures on that latch.

=============================== ========= ========= ============================
Figure                          ss        ff        a601503, tt / ss / ff
=============================== ========= ========= ============================
prbs_errors, resume_errors      0, 0      0, 0      0, 0 at every corner
ring_a_code, ring_b_code        170, 170  1391,     845 / 169 / 1389
                                          1390
latch_margin_ps                 38.06     19.36     26.1 / 34.5 / 19.3
latch_before_ps                 10.69     44.72     not printed
latch_after_ps                  59.83     30.36     not printed
latch_follow_ps                 47.35     26.94     not printed
latch_hold_ps                   -21.77    -11.01    not printed
sampling_margin_ui              0.1703    0.2229    0.231 / 0.216 / 0.223
centre_offset_ps                -2.75     -2.33     0.44 / 0.10 / -2.37
energy_pj_per_bit               0.556     1.052     0.76 at tt
margin_agreement_pct            0.73      8.77      3.9 / 19.5 / 8.8
=============================== ========= ========= ============================

At ff the inverters left the sampling point within 0.04 ps of its place. At ss
they raised the latch's follow time to 47.3 ps, so the latch followed s2p only
10.7 ps ahead of the freeze with both rings on target, and the signed margin
fell from 0.216 to 0.170 UI (opening 21.3 ps, closing 26.8 ps, worst bit 38
against 30). The model followed it (0.172 UI, agreement 0.73 %). A ring
0.15 % slow would use the 10.7 ps up within a long run. The lane bench took
25.1 minutes at ff and 23.4 at ss, the latch deck 3.4 and 3.7 of them.

The latch was then given a resized enable path, so that both input halves
close within 5 ps of each other (ring notes, section 7). The lane ran on it
at tt, ss and ff (``signoff sim signoff/microburst.toml lane --corner
<corner>`` on commit 55341ad, schematic, with the comparator and hdel of the
whole CI run on c9d46ae) and met every row. Its figures are given below.

=============================== ========= ========= =========
Figure                          tt        ss        ff
=============================== ========= ========= =========
prbs_errors, resume_errors      0, 0      0, 0      0, 0
ring_a_code, ring_b_code        845, 845  169, 169  1389, 1389
latch_margin_ps                 26.15     31.17     19.28
latch_before_ps                 42.99     26.12     51.02
latch_after_ps                  34.60     43.83     27.22
latch_follow_ps                 23.56     32.23     20.86
latch_hold_ps                   -8.45     -12.66    -7.94
sampling_margin_ui              0.2309    0.2160    0.2227
centre_offset_ps                0.47      0.12      -2.35
energy_pj_per_bit               0.759     0.552     1.052
margin_agreement_pct            0.17      1.10      0.23
=============================== ========= ========= =========

Against the latch before, the window sits earlier against rsti, so the margin
before the freeze shrinks by 3.1 ps at tt and 2.9 ps at ss and the margin
after it grows by 6.0 ps and 8.6 ps. The sampling point and the signed margin
moved by less than 0.04 ps and 0.0005 UI.

5. Run time
-----------

The lane deck holds 2,587 transistors, the divide-by-32 pair and the hold
control included (about 2,230 before the data path was split by edge
direction). At the shared integration setting the step stays at
the 2 ps cap (1.85 ps on average, 67 steps a UI) through every part of the
stimulus, bursts and hold alike, so a held bit takes as many steps as an
active one. Since section 5.7 the deck lifts the cap in four quiet stretches. The table below gives the CPU cost of each part of a short lane
segment at tt, from two development runs of the lane deck with breakpoints
(48 PRBS bits and the first 64 UI of hold, schematic). The first ran on the
netlist before the divide-by-32 pair and the new hold control were added,
the second on the netlist of the run in section 4. Each ran beside six to
eight other simulations on the eight cores.

========================================= ======= ========== ==========
Segment                                   UI      First run  Second run
========================================= ======= ========== ==========
preamble and first 8 PRBS bits            10      3.9 s/UI   8.6 s/UI
active, 40 PRBS bits                      40      4.4 s/UI   6.9 s/UI
last 8 PRBS bits, postamble, hold entry   36      7.0 s/UI   6.2 s/UI
held, 64 UI                               64      4.4 s/UI   3.0 s/UI
CPU time a step                                   57-104 ms  44-127 ms
========================================= ======= ========== ==========

Both runs took exactly the same steps, so the spread between them comes from
the load on the machine and not from the circuit. A lane run of 416 UI takes
27,970 steps at tt, so the lane deck's time is its step count times the cost
of a step, and that cost depends on what else runs on the machine:

.. list-table::
   :header-rows: 1
   :widths: 50 12 38

   * - Run
     - Time a step
     - Beside it
   * - whole CI run on 78ba5c9, lane deck at tt, ss and ff (58, 54 and 59
       minutes)
     - 116 to 127 ms
     - eight benches side by side, the lane, ring and model benches with two
       or three ngspice runs of their own, load 13 to 14 on the eight cores
       (design review U10)
   * - ``signoff sim`` of the lane at tt on the side-by-side schedule, on an
       earlier netlist (codes 32, 178 and 178)
     - 65 ms
     - other simulations on the eight cores, load not recorded
   * - ``signoff sim`` of the lane at tt on the side-by-side schedule, netlist
       of section 4
     - 109 ms
     - the lane at ss and ff and the model benches side by side, each with
       ngspice runs of its own
   * - ``signoff sim`` of the lane at tt, one ngspice at a time (section 5.1)
     - 98 ms
     - the model, ring and offset benches and other block simulations,
       load 1.9 to 9.2 (median 4.6)
   * - shortened lane deck, 7 ns at a 2.5 ps cap (section 5.5)
     - 97 ms
     - four to six other simulations, load 5 to 8
   * - shortened lane deck, 7 ns at a 1.25 ps cap
     - 86 ms
     - the same

The machine is shared with other work, so no run of the lane deck alone on a
quiet machine was possible; 65 ms, on an earlier netlist, is the
lowest cost measured, and the present lane deck took 98 to 109 ms a step in
``signoff sim`` runs. At 120 ms a step the lane deck alone takes 56 minutes,
at 98 ms 46 minutes and at 65 ms 30 minutes.

5.1 Schedule
~~~~~~~~~~~~

``signoff run`` counts each bench as one core and runs eight side by side, so
every command bench runs one ngspice at a time, on one thread
(``OMP_NUM_THREADS=1`` in the environment of every ngspice run, and
``num_threads=1`` in every deck), and the lane bench runs its steps one after
another in the order of section 1 (design review U10). The lane's figures are
printed when the lane deck ends, ahead of the model's characterisation, so a
model failure leaves them in the log. A step that fails stops the bench with a
non-zero exit and a message that names the step. Each step writes its wall
time to the bench's log as it ends (``lane: ring table took 4.3 min``).

The table gives the steps of a ``signoff sim`` run of the lane bench at tt on
this schedule (schematic, 21 December 2026, started 16:25 with the model and
ring benches beside it, then the offset bench; load 1.9 to 9.2 on the eight
cores, median 4.6), against the ``signoff sim`` run of section 4 on the side-by-side
schedule it replaces (three ring runs at once, the trim table and vref deck
beside the ring table, and the rings and the model's characterisation beside
the lane deck).

================================== =============== ===============
Step                               Side by side    One at a time
================================== =============== ===============
ring table (17 runs)               1.8             4.3
trim table                         0.5, beside     0.7
vref deck                          0.9, beside     0.9
logic training in Icarus           0.3             0.5
rings at the logic's codes         0.4, beside     0.5
ahead of the lane deck             2.5             6.8
lane deck (416 UI, 27,970 steps)   50.8            45.5
model characterisation             5.7, beside     4.0
model runs (three)                 under 0.1       under 0.1
total (minutes)                    52.9            56.2
================================== =============== ===============

The run on one ngspice at a time printed every lane figure of the run of
section 4 on the same codes (32, 845 and 845) and the same 27,970 steps:
prbs_errors 0 of 127, resume_errors 0 of 40, energy_pj_per_bit 0.708233 to
the last digit, sampling_margin_ui 0.21227 against 0.21225 and closing_ps
26.534 against 26.532, from the operating point at a 10 ps step. The model's
margin moved from 0.2008 to 0.2016 UI with the path deck's delays (section
5.2), so margin_agreement_pct went from 5.40 to 5.03. The lane deck took 45.5
minutes against 50.8, 98 ms a step; the bench took 56.2 minutes against 52.9,
because the model's characterisation no longer hides beside the lane deck.

The steps ahead of the lane deck now take 6.8 minutes against the minute
that the design review asked for. A ring run costs 9 to 35 s at this load
(ngspice's own operating point with gmin stepping is about 3 s of it), and the
ring table's 17 runs are what it needs to place the home coarse value and the
fine profile on transistors (ring notes, section 5.2); section 5.6 gives the
cuts that were tried.

5.2 Measured times
~~~~~~~~~~~~~~~~~~

Each bench's wall time in minutes, before on the side-by-side schedule and
after on one ngspice at a time (schematic). The before column is the whole CI
run on 78ba5c9 at tt, ss and ff, eight benches side by side (the design
review gives a load of 13 to 14 on the eight cores in such a run). The after
column is one ``signoff sim`` run of each bench at tt on 21 December 2026
from 16:25, the lane, model and ring benches side by side and the offset
bench after the model, beside other block simulations. The load is the
range of the one-minute load average, read every minute of the run.

=============== ============ ============= ================ ===========
Bench           Budget       Before        After            Load
=============== ============ ============= ================ ===========
lane            30           57 to 62      56.3             1.9 to 9.2
model           10           12 to 13      11.9             5.3 to 9.3
ring            10           12 to 15      14.5             5.8 to 9.5
offset          10           6 to 9        3.4              3.8 to 6.4
=============== ============ ============= ================ ===========

The model bench printed every figure of a ``signoff sim`` run at tt on the
same netlist within 0.1 ps: the path deck's ddel_fall_ps moved from 291.945 to 292.044 ps and
skew_ps from -7.988 to -8.040 ps with the operating point at a 10 ps step
(section 5.6), and sampling_error_ui from 0.1477 to 0.1473 UI. The ring bench
printed the same codes (845 in band 0, 988 in band 1) and errors (0.0240 %
and 0.0089 %) as the CI run on 78ba5c9. Its table runs took 4.3 minutes in
band 0 and 6.7 in band 1, whose rings run at 2 GHz and take twice the
simulated time.

Over budget: the lane bench, because its deck alone takes 28,000 steps of
the whole lane (sections 5.4 to 5.6), and the model and ring benches by 2 to 5
minutes, because their ring tables alone take 4 to 11 minutes one run at a
time. The ``minutes`` time-outs of signoff/microburst.toml (lane 120, model
30, ring 30, offset 25) keep at least twice the times measured here and are
unchanged.

5.3 Integration without a maximum step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Study runs at tt (schematic, outside any bench) tested whether trapezoidal
integration with the step left to the truncation-error control could replace
the 2 ps cap. Note that ngspice caps the step at the print step of ``.tran``
(0.5 ps in these decks) when no maximum step is given, so the runs below set
a maximum step of 100 ps, which the control never reached. The first table
gives a lone ring (ring A with its shaper and div32 load, band 0, code 127,
preset 0) over 2.5 ns, timed on both edges of ck as ``rings.measure`` does,
against trapezoidal integration at 0.5 ps (3.809700 GHz). Options not named
are at their defaults (trtol 7, reltol 1e-3, chgtol 1e-14).

=========================================== ============ ======== ======== =======
Setting                                     Against      Steps    Rejected CPU s
                                            0.5 ps
=========================================== ============ ======== ======== =======
0.25 ps cap                                 +0.004 %     10,013   0        134
1 ps cap                                    -0.007 %     2,515    0        30
2 ps cap (shared setting)                   -0.036 %     1,266    0        21
5 ps cap                                    -0.236 %     517      0        9
10 ps cap                                   -0.981 %     268      0        5
no cap                                      timestep too small
no cap, trtol 1                             timestep too small
no cap, reltol 1e-4                         -1.793 %     222      87       9
no cap, trtol 0.3                           -0.569 %     387      166      12
no cap, trtol 1, reltol 1e-4                -0.083 %     708      306      17
no cap, trtol 0.1, reltol 1e-4              -0.010 %     1,745    780      33
no cap, chgtol 1e-17                        -0.060 %     1,056    398      22
no cap, chgtol 5e-18                        -0.033 %     1,233    471      34
no cap, chgtol 3e-18                        -0.019 %     1,381    540      34
no cap, chgtol 1e-18                        -0.004 %     1,669    649      33
no cap, chgtol 1e-17, trtol 1               0.000 %      2,744    1,291    43
=========================================== ============ ======== ======== =======

At the default chgtol of 1e-14 C, far above the charge of a node of a few fF,
the charge term sets the error tolerance and the control takes steps that the
ring's frequency cannot bear. With chgtol at 3e-18 or below, or trtol 0.1 and
reltol 1e-4, the lone ring stays within 0.03 % of 0.5 ps. Every such setting
costs more than the 2 ps cap, about 1.6 times its CPU time, and the 2 ps cap
itself sits 0.036 % from 0.5 ps on this netlist.

The second table gives the steps that the lane deck takes on two stretches.
The held stretch is the lane deck with hold asserted and the line low
throughout and the neighbours running, as in the hold between the bursts, over
4 ns (32 UI). The active stretch is the lane deck itself from 0 to 4.5 ns
(release of hold at 0.92 ns, the lead, the preamble and the first 18 PRBS
bits).

======= ====================== ======== ======== ============ ======
Stretch Setting                Steps    Rejected Steps a UI   CPU s
======= ====================== ======== ======== ============ ======
held    2 ps cap               2,142    0        67           120
held    no cap, chgtol 3e-18   696      95       22           41
held    no cap, chgtol 1e-18   723      110      23           43
active  2 ps cap               2,431    0        68           170
active  no cap, chgtol 3e-18   2,665    837      20 to 115    248
active  no cap, chgtol 1e-18   3,344    1,100    21 to 147    279
======= ====================== ======== ======== ============ ======

In the active stretch without a cap, the steps a UI were 20 to 27 before the
preamble and 115 (chgtol 3e-18) or 147 (chgtol 1e-18) once the data ran.

With trtol 0.1 and reltol 1e-4 neither lane stretch started (timestep too
small at the first time point, at the transmitter's node a1). Without a cap
the held stretch takes a third of the steps and of the CPU time, but a UI
with data takes 1.7 to 2.2 times as many steps as at the cap, and ck's edges
moved by at most 0.7 ps against the 2 ps cap (chgtol 3e-18). Taking the CPU
time a UI of each stretch over the 416-UI stimulus (189 UI quiet, 227 UI with
data), the lane deck would take about 47 minutes at chgtol 3e-18 against
about 33 at the 2 ps cap. A single setting without a cap therefore does not
shorten the lane deck, and the shared setting stays.

5.4 Where a step goes
~~~~~~~~~~~~~~~~~~~~~

Study runs of the lane deck at tt (schematic, netlist of the sign-off run of
section 4, stopped at 3 ns after the operating point, each beside five to
seven other simulations) show where the CPU time of a step goes. ngspice's
own accounting (``rusage all``) gave the figures below. The runs differ from
the shared setting only in the line named.

=========================== ======== =========== ================ ===========
Setting                     Steps    Iterations  Transient CPU s  Load CPU s
=========================== ======== =========== ================ ===========
2 ps cap (shared setting)   1,620    4,286       150.6 and 168.0  136.5
abstol 1e-10                1,620    4,201       156.1
reltol 2e-3                 1,620    4,147       149.5
2.5 ps cap                  1,326    3,608       133.4
=========================== ======== =========== ================ ===========

Device evaluation takes 91 % of the transient's CPU time, at about 32 ms an
iteration for the lane's 2,587 transistors, and a step takes 2.6 iterations,
close to the two that a converged step needs at the least. Looser current or
relative tolerances therefore save no iterations. The transient operating
point took about 80 s at a 2 ps step in every deck that carries rstgen or
ddel; at a 10 ps step over the same 2 ns it takes about 24 s in the lane deck
(section 5.6). The 2.5 ps cap saved 18 % of the steps and 21 % of the CPU
time, and moved ck's first five edges by 0.36 to 0.47 ps against the 2 ps cap,
but it fails both halving tests (section 5.5), so the cap stays at 2 ps. The
lane deck's CPU time is then set by its 28,000 steps and its 2,587
transistors, and no setting of the solver brings the bench under 30 minutes a
corner.

5.5 Halving test at 2.5 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every deck that carries a ring takes one integration setting (design review
T2), so a 2.5 ps cap had to pass two tests: the lane's own clock and data
edges, and a lone ring near 4 GHz.

The lane test ran the lane deck of the ``signoff sim`` run of section 4 at tt
(schematic, codes 32, 845 and 845, same netlist and stimulus), stopped at 7 ns:
release of hold, the lead, the preamble and the first 38 PRBS bits. Its
crossings of xlane.ck and xlane.dd at vdd/2 at a 2.5 ps cap were paired with
those at 1.25 ps by ``measure.edge_shifts``, which fails on an edge that one
run lost or gained.

=========== ============== ======= ================ ================
Node        Caps compared  Edges   Largest shift    Mean shift
=========== ============== ======= ================ ================
xlane.ck    2.5 to 1.25 ps 36      1.13 ps          +0.86 ps
xlane.dd    2.5 to 1.25 ps 15      0.95 ps          +0.79 ps
cmp         2.5 to 1.25 ps 17      0.32 ps          +0.15 ps
xlane.ck    2 to 1 ps      36      0.75 ps          +0.56 ps
xlane.dd    2 to 1 ps      15      0.63 ps          +0.52 ps
cmp         2 to 1 ps      17      0.22 ps          +0.10 ps
=========== ============== ======= ================ ================

The edges at 2.5 ps come late by up to 1.13 ps, over the 0.5 ps that the test
allows, so 2.5 ps fails. The shared 2 ps cap fails the same test too: halving
it moves ck's edges by up to 0.75 ps and dd's by up to 0.63 ps, late by
0.56 and 0.52 ps on average (0.005 UI), while the lone ring passes at 2 ps.
Which limit the lane's edges should meet, and whether 2 ps stands, is left
to the design review; nothing was changed on it here. The runs took 3,106, 3,786, 5,906 and
7,306 steps at 2.5, 2, 1.25 and 1 ps, at 97, 106, 86 and 90 ms a step beside
three to six other simulations on the eight cores (load 4 to 8).

The ring test (ring notes, section 4) moved ring A at code 845 by -0.052 %
when the step was halved from 2.5 ps, over the 0.05 % allowed, and by -0.032 %
from 2 ps. Both tests fail at 2.5 ps, so every deck keeps the 2 ps cap and
decks.STEP and the benches' .tran lines are unchanged.

5.6 Cuts tried
~~~~~~~~~~~~~~

Operating point. The lane, path and narrow-pulse decks take their operating
point from a transient of 2 ns with the supplies as given (``optran``,
``decks.OPERATING_POINT``). A shorter transient leaves a toggle in another
state: the narrow-pulse deck at ss (schematic, codes of the model bench on
78ba5c9) started with xddel.fxb 0.66 V away after 1 ns at 10 ps and after
0.5 ns at 5 ps, and then printed high-pulse widths 1.0 to 7.7 ps away from
the 2 ns run. The same 2 ns at a 10 ps step instead of 2 ps gave the same
widths to 0.001 ps at ss, tt and ff, and started the lane deck with every
node within 13 mV of the 2 ps operating point at ss, tt and ff, the
differences all on internal nodes of transistor stacks (largest 130 mV on the
internal node of an off stack in a toggle of esplit at tt). The operating
point of the lane deck then takes 24 to 26 s instead of 74 to 78 s (load 4 to
5); at a 20 ps step it fails. ``decks.OPERATING_POINT`` was therefore
``optran 0 0 0 10p 2n 0``, and has taken 5 ps since hdel's pull-downs made
the 10 ps step fail at ff (section 6). benches/edge.sp keeps its own 2 ps
line.

Ring runs. The same kind of transient operating point ahead of a lone ring
run (0.2 ns at 10 ps) saved 2.2 s of a 13.7 s run but moved the ring by
-0.012 % (ring notes, section 4), so the ring runs keep ngspice's own
operating point. The ring table was not cut: its fine bits step the ring by
0.10, 0.19, 0.36 and 0.69 % for bits 0 to 3 at tt (code 768), not in a
binary ratio, and with a fine step of 0.1 % an error of a few hundredths of a
percent in the table can move the logic's code by one step; no shorter table
was run against the rows in the time of this change.

Shorter stimulus. The rows need 127 PRBS bits in the first burst, 20 ns of
hold and 32 bits counted from the third PRBS bit of the second burst, so the
second burst holds 34 PRBS bits instead of 40, and its postamble 12 UI
instead of 24, ahead of the 8-UI tail. The last counted bit comes about 3 UI
from the pad to dd and then has 17 UI to reach q0..q7 on the next word. The
first postamble carries the duty-cycle window and hold entry (design review
R5) and stays. The stimulus holds 398 UI instead of 416.

Static devices. In mission mode free is low, so each div32 holds its clock
gate's output high and only two of its 122 transistors see ck, while the
others are static through the whole run and still evaluated at every
iteration. A ring run (code 845, tt, 2 ps, 3 ns, timed over 16 periods on
both edges) with div32 cleared ran at 4.0010026 GHz, and with div32 cut to its
clock gate, the first inverter after it and a tied output stage at
4.0010139 GHz, +0.0003 %. The shortened lane deck of section 5.5 with both
dividers cut this way took the same 3,786 steps as with the whole dividers,
its 36 ck edges moved by at most 0.012 ps and its dd and cmp edges not at
all, and its transient took 331 s against 400 s (one pair of runs at load 5
to 7, partly side by side). The lane deck and every ring run now carry div32
cut to the devices on ck, on the clock gate's nets and on the inverter the
gate drives (6 of its 122 devices), taken by ``decks.divider_gate`` from the
corner's own netlist, so that an extracted div32 keeps its wiring on ck. The
lane deck then holds 2,659 device instances against 2,891 (2,667 since hdel
and ddel gained their pull-downs, section 4.2).

The parked elements of the frequency DACs hang on the ring's own nodes and set
its frequency, and trimdac sets the comparator's offset, so neither can go.

With both cuts the lane deck took 30 to 34 minutes a corner in ``signoff
sim`` runs at a load of 1 to 9 (section 4.1), against 48 to 52 minutes before,
and the lane bench 38 to 43 minutes. The bench still misses 30 minutes a
corner, because the deck alone takes about 25,000 steps of 2,659 devices and
the steps ahead of it and the model's characterisation after it take about
8 minutes. Meeting the budget needs fewer steps than the halving test allows
or a deck that does not carry the hold at the 2 ps cap.

5.7 Quiet stretches
~~~~~~~~~~~~~~~~~~~

ngspice reads its step cap again each time a paused transient is resumed. With
no maximum step on the ``.tran`` line the cap is the print step (2 ps), and
with the front-end variable ``nostepsizelimit`` set it is a fiftieth of the
run. The lane deck therefore stops at each end of four stretches in which
nothing but hold's own nets and the neighbours move, sets or clears the
variable and resumes (``decks.quiet_stretches``, ``lane.quiet_windows``):

=============================== ==================================================
Stretch                         From, to
=============================== ==================================================
lead, before the first release  0 to 2 UI before hold falls
lead, after the first release   2 UI after hold falls to 2 UI before the preamble
hold                            16 UI after hold rises to 4 UI before it falls
second release                  2 UI after hold falls to 2 UI before the preamble
=============================== ==================================================

Inside a stretch the neighbours' PWL corners still set breakpoints, so the
steps follow them at about 16 a UI. The first step after a stretch is a
tenth of the last one inside it. After each lane run the bench checks that no
probe but the pad crosses vdd/2 inside a stretch and fails with the probe's
name and time if one does. At tt the last edge of hold entry (bclk) came
0.88 ns after hold rose, 1.1 ns ahead of the hold stretch, and holdi fell
0.05 ns after hold at release.

The runs below are ``signoff sim`` runs of the lane bench at tt on the
schematic, 22 December 2026, on the same codes (32, 845 and 845), each beside
five to eight other simulations (load 6 to 9). The first is the 2 ps cap
throughout, on the deck of 4b0cecb. Edges are the vdd/2 crossings of the 14
probes other than the pad, paired with the first run's in order, 1,650 in all.

===================================== ====== ========= ============ ==================
Deck                                  Corner Points    Lane deck    Largest edge shift
===================================== ====== ========= ============ ==================
2 ps cap throughout                   tt     26,741    49.7 min     (reference)
hold stretch only (fdc0321)           tt     19,833    39.3 min     under 0.0001 ps
four stretches (bf54744)              tt     18,892    33.2 min     under 0.0001 ps
four stretches, sources from files    tt     20,974    35.6 min     0.10 ps
2 ps cap throughout                   ss     26,741    46.7 min     (reference)
four stretches (bf54744)              ss     18,877    35.2 min     under 0.0001 ps
2 ps cap throughout                   ff     26,741    51.6 min     (reference)
four stretches (bf54744)              ff     18,917    39.3 min     under 0.0001 ps
===================================== ====== ========= ============ ==================

The hold stretch took 2,189 points over 136 UI (16.1 a UI) where the 2 ps
cap takes 67.5, and every other part kept its 67 points a UI. The state at the
end of the stretch, and with it every edge of the second burst, matched the
2 ps run to 0.0001 ps at each corner. Every lane figure that the bench prints
came out the same to the last digit printed, but centre_offset_ps, which moved
by at most 0.00001 ps (0.440062 against 0.44006 at tt). The ss and ff runs
ran beside each other and three other simulations. In the last row, each transmitter source was
read from a file by XSPICE's filesource outside the stretches, so that its
corners set no breakpoints (a PWL in series carried the corners inside them).
On a stretch of 4.5 ns it saved 7 % of the steps, but over the whole deck the
truncation-error control rejected enough steps at the unmarked corners to
take 11 % more points, so the transmitter stays on PWL sources.

With four stretches the lane bench took 36.8 minutes to the end of the lane
deck at tt, against 55.8 minutes for the 2 ps cap throughout beside it.

6. Failures met
---------------

Each failure met while closing the lane is kept here with its cause and fix.
The timings quoted come from development runs of the lane deck at tt on the
schematic, with a shortened stimulus.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The trim search saw the comparator output stuck low at all 64 codes.
     - The bench tied the cells' supply to a node named after the source
       (vrx) instead of the source's node (vddrx), so the comparator was
       unpowered.
     - Every bench deck takes its supply from the node vddrx.
   * - One ring simulation of 3.2 ns took 830 s at a mid code, ten times as
       long as at code 0.
     - The fine field was a row of varactors whose channels sat on the code
       lines. With the code lines driven through 1 kohm, every ring edge
       pushed charge into them, and the time step collapsed. The same
       coupling joined ring A, hdel and ddel through their shared code lines.
     - The fine field was redrawn as gate-switched elements (a 1-fin switch
       into a 1-fin gate load), so the code lines carry only gate charge.
   * - The first lane deck held 2,550 transistors, about 54 % of them in the
       22 frequency DACs, which put a lane run at over an hour a corner.
     - The coarse field was drawn as 15 separate elements, each with its own
       discharge device, and every instance inverted its own code bits.
     - The coarse field uses four elements multiplied by m = 1, 2, 4 and 8,
       and each idle load is parked by a PMOS gated by its own code bit, so
       no inverter is needed. A frequency DAC went from 65 to 36 devices.
   * - With the switched fine field on all eight ring nodes, one fine step
       moved the ring by about 0.3 %, and the fine range covered four coarse
       steps.
     - The smallest switch and load are one fin each.
     - The fine field is wired on S1 and S3 only (and on hdel's first stage),
       which halves the step to about 0.12 % and leaves a fine range of
       about 1.7 coarse steps.
   * - Ring A and ring B reset pulses came out as runts of 0.45 to 0.65 V, and
       the rings restarted at the wrong times.
     - A single 1 after a run of 0s reached the comparator output only about
       0.5 UI wide, so d AND NOT dh ended ring A's pulse when d fell.
     - edge was redrawn with edge detectors and set-clear latches, as noted
       under the pulse gates.
   * - With edge-set latches the pulses were still only 25 ps wide.
     - The set detectors took the replica's own s2d outputs, whose edges are
       slow under a 26-fin stage, so each pulse started about 100 ps after the
       data edge.
     - rstgen gives edge a second, lightly loaded s2d. The pulses then grew
       to about 41 ps.
   * - A ring stopped oscillating at code 255 after four periods.
     - The 1-fin keepers could not hold the two chains of a stage
       complementary under the heavy DAC load, and their edges met.
     - 4-fin keepers.
   * - After a pulse a ring made its first edge either one stage or three
       stages after release, alternating pulse by pulse, and the clock lost
       edges wherever a pulse came close to a ring edge.
     - edge's 14-fin output inverter drove the enables, presets and reset
       inverters of four stages (about 400 fins), so rr rose slowly, and the
       polarity latch (a 1-fin gate on rr) closed before the stages froze.
       The latch also lagged ck by about 42 ps, and each stage turned P into
       pvb through a 1-fin inverter into 24 fins, drawn for a static level.
     - A reset driver (rdrv) in each ring, with the latch closing on its
       output; the latch follows s3n, one stage ahead of ck; a stronger latch
       output and a 4-fin pvb inverter (later 8 fins). The first edge then
       came about 43 ps after release at every pulse.
   * - ddel's data output stayed high for the whole burst.
     - Two new nets were named gnd, which ngspice takes as ground.
     - The nets are named gpr and gnr.
   * - With the rings fixed, the clock sampled 31 ps after the middle of the
       eye, 10 ps before the next transition.
     - The data delay was short of the clock path by about one stage, and
       ddel had no copy of the reset driver's load.
     - ddel copies the reset driver with a gate load (rload) equal to a
       ring's reset net, and runs the data through two ring stages.
   * - The lane bench at tt (``signoff sim``, whole stimulus) made 31 errors
       in the first burst. A pulse that came 4 ps after a ring edge left S2
       and S3 unflipped, the ring's first edge came 99 ps after release
       instead of 43 ps, and the rings ran in antiphase until the hold.
     - 12-fin presets took most of the 60 ps pulse to flip a stage against
       its 4-fin keeper and the fdac load.
     - 24-fin presets, an 8-fin pvb inverter and a 16-fin latch output. The
       first edge now comes one stage (about 30 ps) after release.
   * - At ss, with the rings at code 0, the lane's operating point did not
       converge after the reset drivers were added. The matrix was singular
       at internal nodes of the coarse and band loads, and gmin and source
       stepping both failed.
     - Not found. The ring alone converges at the same code and corner.
     - The lane deck sets rshunt to 1 Tohm, which leaks under 1 pA a node.
   * - With vref set for 38 % on a steady 1010 pattern and quiet
       neighbours, the lane printed a received duty cycle of 39.7 % at tt
       (sign-off run, first postamble).
     - The postamble follows the PRBS, so it carries the channel's tail of
       the burst, and the neighbours' crosstalk moves every edge. Neither
       was in the reference deck.
     - vref is set on the lane's own stimulus, with the neighbours running,
       over the same window that the lane measures (section 2).
   * - The sampling margin printed 0.009 UI at tt on the first clock edge
       after a release of hold, which samples a preamble bit that no row
       counts, and a clock 1 ps outside a bit scored as one 1 ps inside it.
     - Every ck crossing between transmitter times of the bursts was taken,
       while ck and dd lag the transmitter by about 2.8 UI, and the distance
       was unsigned.
     - The signed margin of measure.sampling_margins over the counted bits,
       aligned by measure.data_latency (section 3).
   * - At ss the logic was expected to end in trim_fail, and the training
       run then raises without handing back codes.
     - The logic's result only lists codes when it reaches ready.
     - The bench reads the logic's result file and takes the trim and ring
       codes that the logic last drove onto the lane from its code trace.
   * - The model's sampling margin at tt came out 0.317 UI against 0.100 UI
       on transistors, so margin_agreement printed 216 % against its limit
       of 20 % (lane bench at tt, section 4).
     - ddel narrows a single 1 after a long run of 0s from 60.5 ps at cmp to
       41 ps at dd, and the model carries that width through unchanged.
     - The data path was split by edge direction (edge notes, section 1),
       and ddel now keeps a single bit's width within 1.2 ps at tt. The
       margins then disagreed by 40 % at tt, because the path deck misread
       ddel's delay past two UI (section 4). With that mended the agreement
       is 5.2 % at tt.
   * - The lane bench took 67.9 minutes at tt against a budget of 25
       minutes a corner, and 57 to 62 minutes a corner in the whole CI run on
       78ba5c9 against 30.
     - The 2 ps cap gives every UI about 67 steps, held or active, and each
       step evaluates every device of the lane. In the CI run eight benches
       ran side by side and the lane, ring and model benches started two or
       three ngspice runs each, so a lane step cost 116 to 127 ms.
     - Every bench runs one ngspice at a time (section 5.1) and the lane's
       operating point takes a 10 ps step (section 5.6). A 2.5 ps cap fails
       both halving tests (section 5.5). The lane deck alone still takes 30
       to 56 minutes, so the budget is not met.
   * - With cross-coupled pull-downs on hdel's s2d outputs (edge notes,
       section 6.18), the lane deck at ff stopped in its operating point
       ("timestep too small" in the 2 ns transient at a 10 ps step).
     - The same deck without the pull-downs passed at ff at 10 ps. The
       pull-downs make a latch of s2d's outputs, and at ff the transient
       that settles it did not converge at a 10 ps step, over 2 ns or 3 ns.
     - The operating point takes a 5 ps step (``decks.OPERATING_POINT``),
       which succeeded at ff, as 2 ps did, in runs of the operating point
       alone on the lane deck of that corner.
   * - With every wire load doubled (wscale = 2) the lane at tt carried both
       bursts without an error, but the clock sat 10.05 ps early in its bit
       (row sampling_centre, limit 3 ps) and margin_agreement was 34.3 %
       (``make lane-wire2``, schematic).
     - ddel's copies carry their own routes, which match the clock path's
       devices but not its wire loads node by node, so the doubled loads
       delay dd by 9.5 ps more than ck (doubled wire load notes, section 4.4).
     - Not mended. The copies' routes must follow the clock path's, or ddel
       needs a delay that follows the wire loads (doubled wire load notes,
       section 5).
   * - At a received duty cycle of 32 % (tt) the lane carried every bit but
       printed no sampling margin ("the matched data edges are all of one
       direction").
     - ``measure.data_latency`` refined its lag on the median of all matched
       edges. With the rising and falling edges of dd 0.5 UI apart, the
       median fell in one kind's cluster, and the ±0.4 UI window about it
       dropped the other kind.
     - Each direction is aligned on its own lag, an edge claimed by both goes
       to the nearer, and the matched edges must alternate in direction. The
       lane then printed 0.036 UI (section 3).
   * - The first variant run at ss (commit a7b4f85) stopped after its first
       stimulus, when the offset run asked for the harmful sign.
     - The sign was taken from the model run on an object that held no
       parameters, and the error was not one that the bench catches.
     - ``lane.harmful_offset`` takes the parameters themselves, with a test
       of both signs.
   * - The model's search at the committed stimulus's vref took variant 10
       as the worst (0.066 UI at ss), but the lane's own vref on that
       variant was 5.4 mV lower, where the model gave 0.177 UI.
     - The neighbours' phases move the received duty cycle, and so the
       lane's vref, by up to 7 mV.
     - Each variant is searched at the committed vref moved by the model's
       own change of postamble vref, which gave −5.8 mV for variant 10.

   * - The lane and lane32 benches at tt stopped in their model steps with
       "ddel never closed the 25 ps pulse" (working tree after 939b669).
     - The narrow-pulse deck had just been extended below 45 ps, and ddel
       lost one edge of a 20 ps pulse, which turned the later pulses over.
     - Hold clears ddel's toggles between the deck's high and low pulses,
       and such a width is marked (model notes, section 4.2).
   * - Once the deck ran, lane32's model stopped on a 17.2 ps comparator
       pulse in its +10 mV run, next to the 20 ps width whose closing edge
       ddel loses at tt, and the bench failed.
     - The model refuses a width that its table does not hold, and one
       refused offset run stopped the whole model step.
     - A refused offset run is noted in the log and left out, and the lane
       prints the figures of the other runs (``lane.model_margins``).
