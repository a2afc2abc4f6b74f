..
   ==============================================================================
   model.rst    bit-level lane model and model bench notes
   ==============================================================================

=======================================
Bit-level lane model
=======================================

1 Design
========

The model (``microburst.model``) follows the lane edge by edge. It computes the
pad voltage from the channel's pulse responses, turns each threshold crossing
into a comparator edge, delays it into a data edge at dd, restarts ring A on
every rising and ring B on every falling comparator edge, pairs the two rings'
edges in the interpolator and samples dd on every edge of ck. It returns the
decisions, the clock edges and the data edges with t = 0 at the start of bit 0
at the transmitter, the same time scale as the transistor lane's stimulus, so
that one measurement (``measure.sampling_margins``) serves both. The model
runs a lane stimulus of 416 bits in well under a second.

Every block figure comes from a transistor deck made in the same bench run at
the same corner (``microburst.characterise``), never from a file of an earlier
run.

1.1 Channel
-----------

The pulse responses of the victim and of both neighbours come from
channel/rlgc.toml through scikit-rf, the same RLGC values as the SPICE ladder,
with the 150 fF pads (times cscale) at both ends and 20 ps transmitter edges.
The victim's receive port is terminated in 50 Ω times rscale, as ``term``
holds the pad with 100 Ω to each rail, and every other port in 50 Ω, as the
bench's sources and the neighbours' loads are. Every port sits at vdd/2 when
every source does, so the pad voltage is the superposition::

   v_pad(t) = vdd/2 + vdd Σ_k (b_k − ½) p(t − kT) + vdd Σ_n Σ_k (c_nk − ½) x_n(t − kT)

where T is the UI, b_k the victim's bits, c_nk neighbour n's bits, p the
victim's pulse response and x_n the crosstalk from neighbour n. The sum is
taken by FFT convolution on a 0.5 ps grid, with the stream extended by its
first and last bit over the 4 ns span of the responses.

1.2 Comparator and data delay
-----------------------------

A comparator edge follows each crossing t_x of the threshold V_th = vref +
V_os, where V_os is the input offset of the run::

   t_c = t_x + τ_c(V_od, direction),   V_od = abs(v_pad(t_x + T/2) − V_th)

τ_c is interpolated in log V_od from the comparator table. The data edge at dd
is::

   t_dd,i = t_c,i + τ_dd(direction, q_i) + Δ(t_c,i − t_c,i−1, level)

where Δ is the change of a pulse's width through ddel against the width of
the pulse that edge i closes, zero for a pulse of 250 ps. A pulse that the
delays turn inside out is removed with both its edges, as a swallowed bit.
Δ is interpolated between the widths of the narrow-pulse deck, 10 to 250 ps.
A pulse narrower than 10 ps is removed when ddel swallowed the 10 ps pulse of
its level in the deck, and the model stops with an error otherwise, as the
table holds nothing for it. The model stops too on a pulse that lies between
the widths either side of one whose pulse ddel passed with one edge alone
(section 4.2), as dd then no longer follows the line.

esplit sends the rising data edges down chain A and the falling ones down
chain B as toggles, which hold clears low. The chain's stages therefore carry
edge i as a rising edge when it is the first, third, fifth ... edge of its
direction since the last release (q_i up), and as a falling edge otherwise
(q_i down), and their rising and falling delays differ. The split
τ_dd(direction, up) − τ_dd(direction, down) is −3.4 ps for falling data
edges at ss and −2.1 ps at tt, and under 0.5 ps for rising ones (section 4.1).
Which bits of a stimulus take the short delay follows from the count of
edges since the release, so the hold-release offset and the victim's PRBS
phase move it from one bit to another.

1.3 Rings
---------

Ring A restarts on each rising comparator edge t_r and ring B on each falling
one. A restart freezes the ring at t_r + τ_F and releases it at t_r + τ_R,
and the ring's edges then fall at::

   t_n = t_r + τ_R(q_r) + τ_L + n / (2 f_ring),   n = 0, 1, 2 ...

until the next freeze. An edge due within the latch window after a freeze
still lands, because the polarity latch reads s2p, which leads ck by two of
the ring's four stages. The window is 1/(4 f_ring) less the latch's follow
time from the latch deck (ring notes, section 1.3), in place of the single
stage (1/(8 f_ring)) taken before. The results of section 4 are on the
single stage. In the whole sign-off run on commit c9d46ae (``.ci/run`` on a
clean clone, model on schematic characterisation) the window was 42.0, 33.3
and 44.7 ps at tt, ss and ff, the sampling point over 64 identical bits
0.145, 0.121 and 0.164 UI, and longest_run_bits 584, 1021 and 692. With the
rings 0.15 % off in opposite directions longest_drift_run_bits was 62 at every
corner. A replay of the bench's sampling case on that run's parameters at tt
shows the clock lost (a bit scored 1 UI) from 63 bits with ring B fast and
+10 mV of offset, and held to 128 bits with ring A fast, where the long-run bench on transistors (ring A
fast, no offset) restarted every ring in phase (clocking notes, section
5.4).
Each edge toggles the ring's level, and a restart keeps the level, so the
first edge after a release leaves the level that the ring was frozen at.
f_ring is the transistor ring's frequency at its trained code. rstgen's
replicas run on toggles as ddel's chains do, so τ_F and τ_R take the value of
the restart's toggle direction q_r, counted as for the data edges. At ss
both are 3.1 to 4.0 ps shorter with the toggle up.

1.4 Interpolator and hold
-------------------------

An edge of ring A is paired with the nearest edge of ring B that moves to the
same level, and ck follows at::

   t_ck = (t_A + t_B)/2 + τ_i ± s_ck/2 + e(t_B − t_A)

where e is the interpolator's phase error against spacing, zero at zero
spacing, and s_ck is c2c's rising delay less its falling one, added to a
rising ck edge and taken from a falling one. A pair more than 100 ps apart, the end of the characterised range,
gives no edge, as the summed currents of two rings near antiphase cancel.
Hold presets ring A low and ring B high and gates ck low. It enters on the
first falling edge of ck after hold rises, or at once when ck makes none
within 6 ns. After release each ring waits for its own first restarting edge,
so ck has no edge until both rings run. Each ck edge samples the level of dd.

1.5 Jitter
----------

The model adds 0 ps rms of random jitter (``RANDOM_JITTER_PS``). ngspice's
devices are silent in transient and the bench transmitter's edges are exact,
so the transistor lane has none either. The edges spread only by the
channel's ISI and crosstalk, the comparator's delay against overdrive and the
rings' frequency errors. Any rate taken from the model is an estimate under
this assumption.

2 Parameters
============

The parameters below are measured by characterise.lane_parameters at the
bench's corner, on the trained codes. The values come from the model bench
runs C (tt) and D (ff) of section 4. Their τ_dd of rising edges still
includes the path deck's first data edge and reads 10 to 12 ps low (section 6).

.. list-table::
   :header-rows: 1
   :widths: 24 10 40 13 13

   * - Parameter
     - Symbol
     - Source
     - tt
     - ff
   * - threshold
     - vref
     - model, 38 % received duty cycle on a 1010 pattern with the
       neighbours' PRBS running
     - 403 mV
     - 424 mV
   * - comparator delay at 20 mV and 160 mV
     - τ_c
     - comparator deck
     - 46.0, 34.5 ps
     - 38.0, 28.0 ps
   * - freeze, release
     - τ_F, τ_R
     - path deck, comparator output to the rising and the falling edge of
       ring A's stage reset net rsti
     - 92.9, 153.2 ps
     - 71.1, 133.4 ps
   * - replica, τ_R − τ_F, rings A and B
     -
     - path deck
     - 60.3, 61.4 ps
     - 62.3, 63.2 ps
   * - restart latency
     - τ_L
     - path deck, rsti falling to the ring's first ck crossing
     - 30.9 ps
     - 28.7 ps
   * - interp and c2c delay, fitted (read directly)
     - τ_i
     - path deck
     - 78.3 (86.4) ps
     - 59.7 (65.7) ps
   * - interp phase error at 64 ps, swing at 100 ps
     - e
     - interp deck
     - 12.4 ps, 221 mV
     - 15.9 ps, 316 mV
   * - data delay, rise and fall
     - τ_dd
     - path deck, comparator output to dd
     - 211.0, 221.6 ps
     - 171.1, 180.5 ps
   * - width change of a 65 ps pulse, high and low
     - Δ
     - narrow-pulse deck
     - −13.8, −12.4 ps
     - −7.6, −7.3 ps
   * - clock-to-data skew
     -
     - path deck, mean ck edge from the dd bit centres
     - −15.1 ps
     - −15.8 ps
   * - ring code, frequency
     - f_ring
     - training, and rings.measure on transistors at the code
     - 178, 3.9989 GHz
     - 568, 3.9993 GHz

The decks are short transistor runs of the schematic, each with the route and
local loads of the lane:

- comparator deck: four comparators, each with its own bias, termination,
  trimdac at the trained trim code and a pad driven through 50 Ω with 40 ps
  edges at 10, 25, 60 and 160 mV either side of vref. cmp is loaded by four
  s2d, as in the lane.
- interp deck: seven copies of the clock output path (two shapers, interp and
  c2c) from bench clocks through 1 kΩ, with B lagging A by 0 to 100 ps. The two
  pairs of interp are one circuit, so a lead mirrors a lag.
- narrow-pulse deck: ddel alone at the trained code, driven through 200 Ω with
  high and then low pulses of 250, 125, 90, 75 and 65 ps and then every 5 ps
  down to 10 ps, each after 300 ps of the other level. A pulse of 20 ps or
  less keeps the 20 ps edges' slope and turns back before the rail, at 75 %
  of the swing for 10 ps. Hold clears ddel's toggles again in a gap of 600 ps
  between the high and the low pulses, so that a pulse that loses one edge
  leaves the other level's pulses readable. The widest pulse of each level
  sets the delay at which the others' edges are looked for. A lead
  pulse of 250 ps comes first and is not read, because ddel's first edge from
  its DC solution passes early. Each edge's toggle delay from the path deck is
  taken out of the width change, so that Δ holds the width's part alone.
- path deck: the lane from the comparator output on (rstgen, both rings at
  their codes, shapers, interp, c2c with its gate low, ddel and a retime flop
  as the load of ck and dd), hold released 0.37 UI off the bit grid before a
  1-0 preamble and 16 bits with runs of one to three. τ_dd is read on every
  data edge after the first, for the same reason, and split by the toggle's
  direction. τ_F and τ_R are split the same way, and s_ck is the mean
  rising less the mean falling delay of the directly read clock edges. rr
  and rf carry only the rings' own routes, as in the lane.

The interp and c2c delay is read directly only on the path deck's few clock
edges where both rings' edges lie within 10 ps. It is therefore set so that
the model, run on the path deck's own comparator edges, gives the path's
clock-to-data skew. Where the path deck has no aligned edges or loses clock
edges (rings far from the bit rate), the interp deck's delay at zero spacing
stands in and nothing is fitted.

3 Model bench
=============

The model bench (``python3 -m microburst.modelbench``) runs at each corner in
this order: the comparator's trim table, the ring table of ring A on
transistors (both rings are one circuit with no mismatch, so it serves both),
the logic's training on that plant in Icarus, both rings on transistors at the
logic's codes, the characterisation of section 2, and then the model. When the
logic ends without ready (trim_fail where no code reaches 4 GHz), the bench
takes the codes of the last trace entry and still prints its figures. It
writes the training trace (training.csv), a plot of it and the parameters
(parameters.pkl) into its run folder.

The figures are defined below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - sampling_error_ui
     - largest distance of each bit's own sampling edge from its bit centre
       at dd over 64 identical bits after 64 opposite bits, both ways round,
       at an input offset of −10, 0 and +10 mV (the specification's limit for
       the trimmed offset). Bit centres come from dd's transitions
       (measure.data_latency). Every clock edge samples one bit: the first bit
       of a run owns the clock edge nearest its centre and bit j the edge j
       places later (measure.own_edge_offsets), so the offset is signed and
       read whole however far the clock drifts, and a lost or extra edge slips
       the later bits. A bit whose own edge is missing or more than one UI
       from its centre counts 1 UI, and so does every bit when dd no longer
       matches the stream. The runs of section 4 were read at the nearest
       clock edge, which gives the same figure while every offset stays within
       half a UI and no clock edge is lost or extra; run F's 0.550 has not
       been read again.
   * - training_us
     - the logic's time from reset to ready at 8 Gb/s
   * - longest_run_bits
     - longest n for which n identical bits after n opposite bits keep
       sampling_error_ui within 1/3 UI, searched up to 2048
   * - longest_drift_run_bits
     - the same with one ring 0.15 % fast of its target and the other 0.15 %
       slow, the worse of the two ways round
   * - latch_window_ps
     - time after a freeze within which a ring edge still lands
   * - lane_margin_ui
     - worst signed sampling margin of the model on the lane stimulus at 0 mV
       offset, over every PRBS bit of the first burst and the second burst's
       from its third bit, with the worst opening and closing margins in ps
       beside it

At the last bit of a run of n after n bits, the ring that is not restarted has
run 2n − 1 half periods and the restarted one n − 1, so the sampling point
moves by (3n − 2)/2 times the rings' common frequency error, in UI. At 64 bits
that is 95 ε, the 96 UI of the drift budget.

4 Results
=========

Each run below is ``signoff sim signoff/microburst.toml model --corner X`` on a
copy of the tree, and every figure in it comes from the model, with its
parameters from the schematic decks of the same run.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Tree
   * - A
     - tt, before the narrow-pulse deck and ddel's delay trim (section 6 only)
   * - C
     - tt, with the narrow-pulse deck and ddel's delay trim
   * - D
     - ff, as run C
   * - E
     - ss, as run C, with div32 loading the ring decks' ck and the widest
       pulse first in the narrow-pulse deck
   * - F
     - tt, as run C, with tests/faults/ddel_stages.patch applied
   * - G
     - tt, as run E
   * - H
     - tt, as run E, with the lead pulse in the narrow-pulse deck and τ_dd
       read without the path deck's first data edge
   * - I
     - ff, as run H

The figures of the runs are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (C)
     - tt (G)
     - ff (D)
     - ss (E)
     - tt, fault (F)
   * - sampling_error_ui
     - 0.136
     - 0.163
     - 0.128
     - 1 (clock lost)
     - 0.550
   * - training_us
     - 51.2
     - 51.2
     - 52.1
     - none, trim_fail after 9.7
     - 51.2
   * - longest_run_bits
     - 840
     - 326
     - 1283
     - 0
     - 0
   * - lane_margin_ui
     - 0.267
     - 0.275
     - 0.290
     - none, clock lost
     - −0.165
   * - lane opening, closing margin
     - 33.9, 33.4 ps
     - 34.3, 34.4 ps
     - 36.2, 38.1 ps
     - none
     - 86.8, −20.6 ps
   * - ring error from 4 GHz at the code
     - −0.026 %
     - −0.066 %
     - −0.017 %
     - −56.1 % (code 1088)
     - −0.026 %
   * - ring table error at the code
     - −0.023 %
     - −0.026 %
     - +0.002 %
     - +0.35 %
     - −0.023 %
   * - bench time
     - 9.1 min
     - 4.9 min
     - 10.9 min
     - 5.1 min
     - 8.0 min

At tt, at 0 mV, the sampling point sits 8 to 10 ps late over the ones that
follow 64 zeros and 7 to 9 ps early over the zeros that follow 64 ones. The
rings' error moves it by about 2 ps over the run. The spread between the two
orders comes from the received duty cycle: with vref at mid swing the two
orders agree within 3 ps (model on run C's parameters), and with an ideal
interpolator the first order moves 10 ps earlier, because the edges that open
long runs shift the two rings further apart than the PRBS edges do. The
+10 mV offset case sets the figure (0.083, 0.082 and 0.136 UI at −10, 0 and
+10 mV). The training time is over the specification's stretch goal of 30 µs
at tt and ff.

The narrow-pulse deck shows that ddel passes no pulse of 45 ps at tt, high or
low, and shortens a 65 ps pulse by about 13 ps (8 ps at ff), so the model,
which interpolates Δ between the widths, drops a single bit that leaves the
comparator narrower than about 52 ps at tt.

At ss no code reaches 4 GHz, so the logic ends in trim_fail and leaves both
rings at code 1088, where they run at 1.75 GHz. The rings' edges then drift
through antiphase within a few bits, the model's clock loses edges, and
sampling_error_ui is 1. Run E printed the 9.7 µs to trim_fail as training_us.
The bench now prints no training time without ready, so the training_time row
is not measured at ss.

With both ring stage copies left out of ddel (run F) ddel is 46 ps (rise) and
50 ps (fall) shorter, the clock-to-data skew moves from −15.1 to +39.2 ps,
and sampling_error_ui rises to 0.550, so the sampling_point row fails on its
figure.

Run G differs from run C in the ring decks, where div32 now loads ck. The
rings then run 0.066 % slow at the trained code, against 0.026 % in run C, so
the drift over the run grows and longest_run_bits falls from 840 to 326.

Runs H and I follow the fix of the last failure in section 6. Their figures
are given in the table below, with τ_i fitted and read directly.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (H)
     - ff (I)
   * - sampling_error_ui
     - 0.169
     - 0.202
   * - training_us
     - 51.2
     - 49.9
   * - longest_run_bits
     - 324
     - 151
   * - lane_margin_ui
     - 0.218
     - 0.246
   * - lane opening, closing margin
     - 27.7, 27.2 ps
     - 30.7, 33.1 ps
   * - ring error from 4 GHz at the code
     - −0.066 %
     - +0.095 %
   * - τ_i, fitted (read directly)
     - 84.5 (86.4) ps
     - 64.9 (65.7) ps
   * - τ_dd, rise and fall
     - 223.5, 221.6 ps
     - 181.6, 180.5 ps
   * - Δ of a 65 ps pulse, high and low
     - −13.7, −12.4 ps
     - −7.6, −7.3 ps
   * - bench time
     - 6.3 min
     - 7.3 min

At ff the model with both rings' errors set to zero keeps the sampling point
within 0.115 UI of the bit centre over runs of 64 bits (0.114 UI at tt), so
the rest of run I's figure is the rings' drift at +0.095 %.

The plot below shows the codes of the training run of run C.

.. image:: ../plots/training_tt.png

4.1 Terms read from the lane's waveforms
----------------------------------------

The lane at ss on stimulus variant 10 (lane notes, section 4.3) gave 0.218 UI
on transistors and 0.177 UI in the model, where the model's worst bit was a
single 1 after four 0s. Its edges were compared with the lane's bit by bit
at the pad, at cmp, at dd and at ck, and each stage of the model was run on
the transistor edges of the stage before it, so that each stage's own error
could be read. The pad crossings agreed within 1 ps. Four terms were missing,
and each is now in the model (section 1).

- Toggle of ddel's chains. The lane's falling data edges came through ddel
  in two groups 3.4 ps apart (425.7 and 429.1 ps), whatever the width of the
  pulse they closed, in the order of their count since the release.
  esplit's toggles make chain B's stages carry every other falling edge as a
  rising one. The model's single τ_dd for each direction put the closing
  edge of a single 1 up to 5.4 ps early.
- Toggle of rstgen's replicas. In the path deck the freeze and the release of
  each ring alternate by 3.1 to 4.0 ps at ss from one restart to the next,
  for the same reason, and the lane's ring A showed the same alternation.
- c2c's rising and falling delays. On the path deck's directly read clock
  edges a rising ck edge comes 2.7 ps (ss) and 1.4 ps (tt) later than a
  falling one, and the model's ck error in the lane split the same way.
- Comparator drive. The lane's rising comparator delays follow the pad's
  overdrive 40 ps after the crossing (correlation −1.00 over 120 edges) and
  not the overdrive half a UI later (−0.86). A single 1 after four 0s turns
  back across vref before half a UI, so the model read no drive, took the
  table's end at 10 mV and made the bit 5.7 ps narrower than the lane did.

Two changes of the decks came from the same comparison. The path deck loaded
rr and rf with a second route that the lane does not have (wire load notes,
section 4.4), which put the model's ring releases 4.5 ps later than the
lane's. The narrow-pulse deck read widths of 45 and 65 ps only, and its
straight line between them made a 55 ps pulse 8.7 ps narrower where the lane
narrowed it by 2 to 5 ps. The toggle had also crept into that table, since
its 125 and 65 ps pulses closed on the fast toggle and the others on the slow
one, which is why Δ at 125 ps read −3.7 ps against −0.7 ps at 90 ps.

The figures below come from runs of the lane bench on commit b34c2b4
(``LANE_VARIANTS=... signoff sim signoff/microburst.toml lane --corner X``,
lane notes, section 4.3), from the characterisation of each run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - τ_dd, falling, toggle up and down
     - 325.0, 327.1 ps
     - 425.1, 428.5 ps
     - 267.1, 268.6 ps
   * - τ_dd, rising, toggle up and down
     - 326.0, 325.8 ps
     - 427.8, 427.4 ps
     - 267.4, 267.3 ps
   * - τ_R of ring A, toggle up and down
     - 254.5, 256.7 ps
     - 322.4, 325.5 ps
     - 214.7, 216.4 ps
   * - s_ck
     - 1.43 ps
     - 2.69 ps
     - 0.84 ps

The margin agreement before and after the terms is given in the table below.
"Before" is the model as it stood before these terms, on the characterisation
of the runs of commit a7b4f85 (ss, tt); "after" is the model of commit
b34c2b4 on the characterisation of the runs of that commit. Both are replays
on the same transistor runs, and the committed stimulus takes its transistor
margin from the whole CI run on a601503.

.. list-table::
   :header-rows: 1

   * - Stimulus
     - Corner
     - Lane margin
     - Before
     - After
   * - committed (variant 0)
     - tt
     - 0.2311 UI
     - 3.9 %
     - 0.1 %
   * - committed (variant 0)
     - ss
     - 0.2162 UI
     - 19.5 %
     - 1.3 %
   * - committed (variant 0)
     - ff
     - 0.2225 UI
     - 8.8 %
     - 0.2 %
   * - variant 10
     - tt
     - 0.2448 UI
     - 7.5 %
     - 3.5 %
   * - variant 17
     - tt
     - 0.2278 UI
     - 6.9 %
     - 1.5 %
   * - variant 10
     - ss
     - 0.2181 UI
     - 19.0 %
     - 2.7 %
   * - variant 9
     - ss
     - 0.1729 UI
     - 62.9 %
     - 9.4 %
   * - variant 7
     - ss
     - 0.1852 UI
     - 9.7 %
     - 0.5 %
   * - variant 7
     - ff
     - 0.2048 UI
     - 8.3 % (on the decks of b34c2b4)
     - 4.1 %
   * - variant 7
     - tt
     - 0.2149 UI
     - 16.9 %
     - 0.2 %

After the terms the model agrees within 10 % on every stimulus run without
an offset at every corner, and within 5 % on all but variant 9 at ss. What is left is mostly
the comparator: the lane's rising comparator delays are still 3 to 4 ps
longer than the table gives at the same overdrive, because the comparator
deck's ramps steepen with overdrive and the pad's edges do not. The model's
clock now sits 2 to 4 ps earlier in the bit than the lane's.

4.2 Width table below 45 ps
---------------------------

The narrow-pulse deck reads pulses every 5 ps from 65 down to 10 ps, and hold
clears ddel's toggles again between the high and the low pulses (section 2).
The table below gives what ddel did with the pulses under 45 ps in the model
bench runs at ss, tt and ff on the working tree after commit 939b669
(``signoff sim signoff/microburst.toml model --corner X``, schematic). Every
corner swallows the 10 and 15 ps pulses of both levels, so the table spans 10
to 250 ps at every corner and a narrower comparator pulse is dropped.

.. list-table::
   :header-rows: 1

   * - Pulses
     - ss
     - tt
     - ff
   * - high, swallowed
     - 10 to 25 ps
     - 10, 15 and 25 ps
     - 10 and 15 ps
   * - high, one edge lost
     - 30 and 35 ps
     - 20 ps
     - none
   * - high, narrowest passed whole, its Δ
     - 40 ps, −26.2 ps
     - 30 ps, −10.1 ps
     - 20 ps, −11.0 ps
   * - low, swallowed
     - 10 to 25, 35 and 40 ps
     - 10 to 25 ps
     - 10 to 20 ps
   * - low, one edge lost
     - 30 ps
     - none
     - none
   * - low, narrowest passed whole, its Δ
     - 45 ps, −9.9 ps
     - 30 ps, −16.0 ps
     - 25 ps, −3.3 ps
   * - widths at which the model stops, open ranges
     - high 25 to 40 ps, low 25 to 35 ps
     - high 15 to 25 ps
     - none

A pulse of which ddel passes one edge and loses the other leaves dd turned
over against d until another edge is lost or hold clears the toggles. In a
run of the ss deck alone with esplit's nodes saved (before the second hold),
tr did not toggle on the opening edges of the 35 and 30 ps high pulses while
tf toggled on their closing edges, so dd rose after the 35 ps pulse and fell
321 ps later with the 30 ps pulse's closing edge. At tt the 20 ps high pulse
lost its closing edge, and before the second hold the low pulses that
followed were read turned over and the bench stopped (section 6). Near these
widths the outcome also depends on the direction of the chains' toggles,
and the table holds one direction for each width: in the first ss run on the
same tree, whose low pulses counted their toggles on from the high ones, the
40 ps low pulse passed with Δ = −15.7 ps and the 35 ps one lost one edge.

From 45 to 250 ps the table is the previous deck's: that deck (45 to 250 ps,
one hold), run alone on the netlists of the ss run, gives every Δ within
0.1 ps of the new one. No comparator pulse of the lane stimulus, nor of the
32 stimulus variants at 38 % duty, is narrower than 57 ps at any of the three
corners (model on the runs' parameters), and the runs' sampling_error_ui
(0.122, 0.145 and 0.163 at ss, tt and ff) and lane_margin_ui (0.222, 0.240
and 0.228) are the same on a table cut at 45 ps and held below it.

5 Apart bench
=============

5.1 Case
--------

Ring B's replica in rstgen and ddel's falling chain take ring B's code, and
ring A's take ring A's. The decks carry no mismatch, so the logic finds equal
codes for the two rings on the model bench's plant, and no other bench runs
the paths on codes that differ. The apart bench (bench apart,
``python3 -m microburst.apart``) covers that case (design review, U4).

The bench builds the plant as the model bench does, with the trim table and
one ring table for band 0, but ring B's table is that table with every code
1 % faster. The logic, run in Icarus on that plant, trims ring B onto a
slower code than ring A. The bench fails when the logic does not reach ready,
when the two codes are equal or when ring B's code is not the slower one. The
path deck of section 2 is then run twice: with each ring on its own code
(apart) and with both rings on ring A's code (matched). One ngspice runs at a
time.

The rings in the path deck are one circuit, so ring B on its own code runs
about 1 % slower than ring A there, where a ring with mismatch would run at
ring A's frequency. The apart run's skew therefore holds ring B's drift over
each run of bits as well as the change of its replica and of the falling
chain, and the bench does not separate the two.

5.2 Ring table
--------------

The table is built from the runs of ``rings.characterise`` without its run
of each fine bit alone: code 0, each coarse bit alone and coarse 15 at fine
code 0, and fine codes 0 and 127 of the slowest coarse value that still runs
faster than the target at fine code 0 and of the home value (ring notes,
section 5.2). The fine field is taken as linear between its two ends. That is
10 runs at tt and 7 at ss, against 17 and 14. On the full tables of runs J and
K, the logic found the same codes on a table built this way at tt, and at ss
ring A one code lower (168 against 169), where the two tables differ by up to
0.12 % over the home coarse value. The codes here need only be apart, and
both path runs share ring A's code.

5.3 Figures
-----------

The bench prints the figures below. The row rings_apart holds apart_shift_ps
within 3 ps either way at every corner, the same bound that the lane's
sampling point is held to when half the difference of its worst opening and
closing margins is taken.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - code_a, code_b
     - the logic's codes of ring A and ring B in band 0
   * - apart_skew_ps, matched_skew_ps
     - path deck's clock-to-data skew (mean ck edge from the dd bit
       centres, positive for a late clock) in the apart and matched runs
   * - apart_shift_ps
     - apart_skew_ps − matched_skew_ps
   * - apart_freeze_R_ps, apart_release_R_ps, matched_freeze_R_ps,
       matched_release_R_ps
     - mean delay from the comparator edge that restarts ring R to the
       rising (freeze) and falling (release) edge of its rsti, in each run
   * - table_runs, table_minutes, training_minutes, path_minutes,
       bench_minutes
     - lone-ring runs of the table and the wall time of each step

5.4 Results
-----------

Each run below is ``signoff sim signoff/microburst.toml apart --corner X``,
on the schematic. Runs J and K built the ring table with
``rings.characterise`` (every fine bit run alone), and runs L and M with the
table of section 5.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (J)
     - ss (K)
     - tt (L)
     - ss (M)
   * - code_a, code_b
     - 845, 858
     - 169, 177
     - 845, 858
     - 168, 177
   * - apart_skew_ps
     - −6.73
     - −19.17
     - −6.73
     - −19.35
   * - matched_skew_ps
     - −7.99
     - −20.44
     - −7.99
     - −20.80
   * - apart_shift_ps
     - +1.25
     - +1.27
     - +1.25
     - +1.45
   * - ring A freeze, release (both runs)
     - 156.8, 228.5 ps
     - 221.4, 295.8 ps
     - 156.8, 228.5 ps
     - 221.4, 295.7 ps
   * - ring B freeze, release, apart
     - 155.5, 228.1 ps
     - 219.8, 295.0 ps
     - 155.5, 228.1 ps
     - 219.8, 295.0 ps
   * - ring B freeze, release, matched
     - 155.6, 227.3 ps
     - 219.9, 294.2 ps
     - 155.6, 227.3 ps
     - 219.9, 294.1 ps
   * - table runs
     - 17
     - 14
     - 10
     - 7
   * - table, path decks, bench time
     - 3.2, 5.7, 9.2 min
     - 3.5, 6.1, 10.1 min
     - 2.6, 5.3, 8.3 min
     - 2.5, 5.1, 8.0 min

With ring B on its own code the clock sits 1.3 to 1.5 ps later in its bit
than with both rings on ring A's code. Ring B's replica (release − freeze) is
0.77 ps longer at tt and 0.80 to 0.90 ps at ss, about 1 % of the 62.5 ps
quarter period, so it follows ring B's code. Ring A's timing is the same in
both runs. Runs L and M each took about 8 minutes with the load at 2 to 8 on
8 cores, of which the two path decks took 5.1 to 5.3 minutes and the logic
under half a minute.

6 Design failures
=================

The failures below were met while the model and its decks were brought up.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The path deck took 403 s at tt for 3.9 ns.
     - The default sparse solver, on a deck of two rings, hdel and ddel.
     - KLU and 21 bits in place of 31 (113 s).
   * - With τ_i read directly, the model's clock sat 7.2 ps later than the
       transistor path's on the same comparator edges (run A, 8.0 ps in run
       C).
     - Not isolated. The direct reading rests on the few clock edges whose
       ring edges lie within 10 ps.
     - τ_i is fitted to the path's clock-to-data skew.
   * - Without a width table for ddel the model's worst closing margin on the
       lane stimulus was 39.6 ps at tt (run A), against 20.6 ps on
       transistors in the design review (T8).
     - ddel was characterised only on pulses of a UI and wider, and its edge
       copy shortens narrower pulses.
     - The narrow-pulse deck gives Δ against width from 45 to 250 ps. The
       closing margin was 28.4 ps in the next run at tt, on the same ddel.
   * - At ss the path deck's timing crashed on a data edge that came before
       the clear of the previous pulse.
     - At the code that the logic leaves after trim_fail (1088) the replica
       is longer than the spacing of a ring's restarting edges, and no clock
       edges align.
     - The clear is taken after the pulse's own set, an edge inside a held
       pulse is skipped, and the interp deck's delay stands in for τ_i.
   * - The bench stopped at ss when the logic ended in trim_fail.
     - training.train raises when the logic does not reach ready.
     - The bench reads the logic's own result file through
       training.read_result and takes the codes of the last trace entry.
   * - The first version of the fault, with only the second stage copy left
       out of ddel, stopped the bench at tt.
     - dd's edges no longer followed d's edges of the same direction in the
       path deck (ddel lost rising edges).
     - The fault leaves out both stage copies, so dd keeps its polarity and
       the row fails on its figure.
   * - At ss the narrow-pulse table came out with pulses widened by up to
       480 ps, the model's dd then lost the stream and the bench stopped.
     - At code 1088 ddel's delay exceeded the 300 ps gap between pulses, so
       output edges were matched to the wrong inputs.
     - The widest pulse of each level comes first and sets the delay, and
       each edge is matched in its own direction. A model run whose data
       edges no longer match the stream scores 1 UI.
   * - At ff the narrow-pulse table read high pulses of 65 to 125 ps
       shortened by 54 to 61 ps, against 1 to 7 ps for low ones, τ_i was
       fitted to 43.6 ps (65.7 ps read directly) and sampling_error_ui was
       0.439.
     - ddel's DC solution at ff holds both latch outputs of its edge copy
       high, and the first edge from that state passed 130 ps after d,
       against 183 ps for later ones. Since run E that edge opens the
       reference pulse, so every high pulse read 53 ps short, and the fit
       of τ_i took up the model's error on the path deck. The path deck's
       first data edge was early for the same reason (129 against 182 ps at
       ff, 161 against 223 ps at tt), so τ_dd of rising edges read 10 to
       12 ps low at both corners.
     - A lead pulse, which is not read, precedes the narrow pulses, and τ_dd
       leaves out the path deck's first data edge.
   * - With ddel split by edge direction, the model bench at tt stopped with
       "ddel never closed the 45 ps pulse", and later the path deck's
       operating point failed.
     - ddel's delay grew to about 320 ps at tt, so the narrow-pulse deck
       ended 300 ps after its last edge, before dd closed the last pulse.
       The path deck ran gmin and source stepping before the transient
       operating point, and the transient could not start after them.
     - Both decks run for DDEL_REACH (6 UI) past their last edge and look
       for ddel's edges that far, and every deck that carries ddel or rstgen
       takes its operating point from the transient alone (edge notes,
       section 6.10).
   * - After the split, the model's margin on the lane stimulus was 0.295 UI
       at tt against 0.211 UI on transistors (40 %), and a replay of the model
       on that run's characterisation put every high pulse at dd about 20 ps
       wider than the lane's and every low pulse 20 ps narrower.
     - ddel's delay grew to about 289 ps at tt, past the two UI between data
       edges of one direction, so the first dd edge after a data edge was at
       times the previous edge's. τ_dd read 227 ps for rising edges and 239 ps
       for falling ones, where the lane shows 289 ps for both, and the model
       widened every high pulse by the 12 ps between them. The rest came from
       the model's own vref, 4.7 mV below the lane's.
     - The path deck pairs data and dd edges of each direction in order from
       the release, and the lane bench runs the model on the lane's vref. The
       replay then gave 0.2005 UI against 0.2115 UI (5.2 %).
   * - At ff the same replay gave 0.196 UI against 0.155 UI (27 %), and the
       model's pad held every single 1 about 4 ps longer above vref than the
       lane's pad.
     - The model terminated the pad in 50 Ω at every corner, while term
       gives 42.5 Ω at ff and 57.5 Ω at ss (rscale).
     - The receive port is terminated in 50 Ω times rscale. The replay at ff
       then gave 0.146 UI against 0.155 UI (5.5 %), with the pads' single 1s
       within 0.5 ps of each other.
   * - After ddel's chains gained their join (cjoin), the apart bench's path
       decks stopped on an unknown subcircuit.
     - cjoin was missing from the apart bench's cell list in the sign-off
       configuration, so the corner's netlist did not hold it.
     - cjoin is listed for the apart bench, as for the lane and model
       benches.
   * - With hdel's pull-downs the model and apart benches stopped at ss with
       "only 0 restarts in the path deck".
     - Each data edge took the first reset pulse set after it, and an edge
       was dropped when that pulse came over 2 UI later. At ss the freeze
       comes 253 ps after its edge (249 ps before the pull-downs, so only
       two of the four edges were read then).
     - Every data edge of a kind after the first sets one pulse, so pulses
       and edges are paired in order, and a count that differs stops the
       bench.
   * - On stimulus variant 9 at ss the model gave 0.064 UI against the lane's
       0.173 UI (margin_agreement 62.9 %), its worst bit a single 1 after four
       0s closing 8.0 ps after the clock.
     - The model read the comparator's overdrive half a UI after the crossing,
       where that bit had already turned back, and took the table's delay at
       10 mV. ddel's width table then narrowed the too narrow pulse along a
       straight line from 65 to 45 ps, and τ_dd ignored the toggle of chain B.
     - The terms of section 4.1. The same run replayed on the model of
       b34c2b4 gives 0.189 UI (9.4 %).
   * - The model held ddel's width change at its 45 ps figure for every
       narrower comparator pulse, so such a pulse was neither narrowed
       further nor swallowed.
     - The narrow-pulse deck's table ran from 45 ps, and the interpolation
       holds the end of a table beyond it.
     - The table runs every 5 ps down to 10 ps, which ddel swallows at every
       corner (section 4.2). A narrower pulse is dropped only where ddel
       swallowed the 10 ps pulse of its level, and the model stops on any
       other width outside the table.
   * - With the table extended to 10 ps, the model bench at tt stopped with
       "ddel never closed the 25 ps pulse".
     - ddel passed the opening edge of the 20 ps high pulse and lost its
       closing one, so dd stayed turned over against d and the low pulses
       that followed were read wrongly.
     - Hold clears ddel's toggles between the high and the low pulses. A
       pulse with one edge lost is marked as such, and the model stops on
       the widths either side of it.
   * - The path deck's ring releases came 4.5 ps later than the lane's, so
       the model's clock sat 4 ps late in the lane at tt and at ss.
     - The path deck gave rr and rf a route of their own, beside the one
       that gro already holds (wire load notes, section 4.4).
     - rr and rf carry gro's route alone in the path deck.

