..
   ==============================================================================
   wires.rst    lane and block margins with doubled wire loads
   ==============================================================================

=============================
Doubled wire loads
=============================

1 Wire loads
============

Nothing analog is drawn on ASAP7, so every schematic carries estimated wire
loads in place of extraction. Each net between blocks, in the composites of
spice/ and in the benches, carries a 2 fF route to vss (up to 6 fF on holdi
and gate in the edge and clocking benches), and each inner net of an xschem
leaf cell carries 0.15 fF. Every one of these capacitors is its value times
cscale times wscale, so it also follows the corner's passive spread (cscale
1.00, 1.15 and 0.85 at tt, ss and ff). wscale is 1.0 at the locked corners.
The layout step of the lane is to run with every wire load doubled
(wscale = 2) and to record how the interpolator, ring, replica and lane
margins move.

Device and junction capacitances do not scale with wscale. Doubling the wire
loads therefore adds a fixed capacitance to every node, which weighs most on
the nodes whose own load is smallest: small gates driving a route, and a ring
node at code 0.

2 Runs
======

The figures at wscale = 1 come from the whole CI run on commit f103f12
(``.ci/run`` on a clean clone, ``signoff run`` of every bench at tt, ss and
ff, 2026-12-21). That run ran the interp bench at ss alone, so the
interpolator at tt and ff and the gring figures at wscale = 1 come from
``signoff sim`` runs made beside the runs at wscale = 2. The whole CI run also
ran the ring bench at every corner and the interp bench at ss with
wscale = 2, for the stretch rows interp_wire2, ring_error_wire2 and
ring_range_wire2.

The runs at wscale = 2 were made on 2026-12-22 with ``signoff sim`` and
``--at wscale=2``, on commits de6ddd0 and fe0baa8, whose netlists, composites
and benches are those of f103f12. The lane bench at tt with every wire load
doubled is the make target ``lane-wire2``::

   make lane-wire2

It runs ``signoff sim signoff/microburst.toml lane --corner tt --at
wscale=2`` into build/signoff/lane-wire2, and exits non-zero when a row of the
lane fails, as it does here. The header of every run holds its wscale
(``.param wscale=2.0``). A command bench reads wscale from SIGNOFF_WSCALE, and
its decks take it from that header. The block benches ran after the lane,
first one at a time and then two at a time, beside other work on the eight
cores.

The table lists the runs and their wall times.

========================================= ======= ====== ======== ==========
Run                                       Corner  wscale Commit   Minutes
========================================= ======= ====== ======== ==========
lane bench (``make lane-wire2``)          tt      2      de6ddd0  53.9
interp bench                              ss      2      fe0baa8  0.9
interp bench                              tt, ff  2      fe0baa8  1.0, 0.8
interp bench                              tt, ff  1      fe0baa8  1.0, 0.9
edge bench                                tt      2      fe0baa8  9.7
edge bench                                ss      2      fe0baa8  9.1
edge bench                                ff      2      fe0baa8  9.7
gring bench                               tt      1, 2   fe0baa8  3.0, 2.4
gring bench                               ss      1, 2   fe0baa8  3.5, 2.6
gring bench                               ff      1, 2   fe0baa8  3.7, 3.1
ring bench                                tt      2      fe0baa8  9.5
ring bench                                ss      2      fe0baa8  6.2
ring bench                                ff      2      fe0baa8  7.7
ring bench                                ss      1.5    fe0baa8  7.7
path deck of the lane bench, by hand      tt      1, 2   fe0baa8  2.6, 2.1
edge deck with probes, by hand            ss      2      fe0baa8  8.9
lane bench                                ss      2      bd73068  28.8
lane bench (``make lane-wire2``)          tt      2      089a0d4  20.4
lane bench                                ff      2      bd73068  29.7
========================================= ======= ====== ======== ==========

The lane deck took 44.1 of the lane bench's 53.9 minutes. The lane benches
at ss and ff ran on 2026-12-23 with ``signoff sim signoff/microburst.toml
lane --corner <corner> --at wscale=2``, two at a time beside six other
ngspice runs. Commit bd73068 has the lane circuits of f103f12. The interp runs at
wscale = 1 also ran their stretch row at wscale = 2, which is included in
their time. The runs by hand are copies of a bench's deck with more nodes
written out, run with ngspice in batch on one thread with the run folder's
.spiceinit.

3 Results
=========

The table gives each figure at wscale 1 and 2 at every corner, all from the
schematic. The columns at wscale = 1 come from the whole CI run on f103f12
(lane, ring, edge and interp benches), except where marked (a), and those at
wscale = 2 from the runs of section 2.

=============================== ========= ========= ========= ========= ========= =========
Figure                          tt        tt        ss        ss        ff        ff
wscale                          1         2         1         2         1         2
=============================== ========= ========= ========= ========= ========= =========
interp error_ps                 2.33(a)   1.03      1.42      0.48      3.44(a)   1.97
ring range_margin_pct           24.7      26.9      8.52      -1.22     8.68      10.7
ring error_full_pct             0.024     0.039     0.0058    1.22(b)   0.017     0.055
ring error_half_pct             0.0090    0.0071    0.037     (b)       0.120     0.025
replica_a_error_pct             0.60      -1.27     -2.02     -4.40     2.35      1.00
replica_b_error_pct             0.87      -1.67     -2.24     -4.61     1.62      0.62
lane errors (of 127 and 34)     0, 0      0, 0(e)   0, 0      3, 3(b)   0, 0      0, 0
lane sampling_margin_ui         0.231     0.143(e)  0.216     -0.068    0.223     0.169
lane opening_ps                 29.8      17.8(e)   27.2      -8.5      27.8      21.1
lane closing_ps                 28.9      37.1(e)   27.0      17.3      32.6      38.6
lane centre_offset_ps           0.44      -9.64(e)  0.10      -12.90    -2.37     -8.76
lane margin_agreement_pct       0.1(d)    1.5(e)    1.3(d)    (c)       0.2(d)    1.1
lane energy_pj_per_bit          0.759     0.775(e)  0.555     0.566     1.051     1.070
=============================== ========= ========= ========= ========= ========= =========

(a) ``signoff sim`` of bench interp on fe0baa8, 2026-12-22, because the
whole CI run holds the interpolator at ss alone.

(b) The logic stops on trim_fail at the fast end and holds both rings on code
0 (section 5.1). Band 1 is not trained, so error_half_pct is not printed. The
lane bench then runs on code 0, 1.22 % slow, and loses three bits in each
burst.

(c) Not printed, because the model, run on the codes of the failed training,
matched too few data edges to give a margin ("8 of 19 matched data edges
follow one of their own direction").

(d) Whole CI run on c9d46ae (2026-12-23), whose lane circuits are those of
f103f12 and whose model carries the lane's own routes on rr and rf. Every
other lane figure of that run at wscale = 1 equals the one above.

(e) ``make lane-wire2`` on 089a0d4 (2026-12-23), whose comparator has the
56-fin pair with 1.2 kΩ (front end design notes, section 7). On de6ddd0 the
same target gave 0 errors, 0.144 UI, 18.0 and 38.1 ps, -10.05 ps, 34.3 % and
0.774 pJ/bit, and section 4.4 analyses that run.

The interp bench at ss and the ring bench at every corner with wscale = 2
printed the same figures in the whole CI run on f103f12 and in the runs of
this study. The edge bench runs both replicas and its reference ring on the
lane's codes at wscale = 1 (845, 169 and 1388 at tt, ss and ff), whatever the
wire loads, so with wscale = 2 the replica is held against a slower ring than
the lane's trimmed one (section 4.3).

The plot below shows the lane's signed sampling margin against wscale, with
the opening and closing margins beside each point. Its points at wscale = 1
are lane benches on 2a3cd53 with the comparator of footnote (e), and those at
wscale = 2 the runs named in its data file. It is made by
``python3 doc/plots/wire_margin.py`` from doc/plots/wire_margin.csv, which
``python3 -m microburst.wires`` writes from the lane bench logs of the runs
named in it.

.. image:: ../plots/wire_margin.png

4 What moved each figure
========================

4.1 Ring
--------

Each ring node carries its own 2 fF route and the 0.15 fF inner nets of its
stage and DAC, and doubling them adds the same capacitance at every code. The
table gives the ring bench's frequencies at both ends of each band and the
growth of the period (ring bench, schematic).

======================= ===== ===== ====== ===== ===== ====== ===== ===== ======
Frequency (GHz)         tt    tt    period ss    ss    period ff    ff    period
wscale                  1     2     growth 1     2     growth 1     2     growth
======================= ===== ===== ====== ===== ===== ====== ===== ===== ======
band 0, code 0          6.409 5.737 11.7 % 4.493 3.951 13.7 % 8.563 7.821 9.5 %
band 0, code 2047       2.467 2.363 4.4 %  1.800 1.708 5.4 %  3.079 2.977 3.4 %
band 1, code 0          3.035 2.807 8.1 %  2.170 1.992 9.0 %  4.062 3.767 7.8 %
band 1, code 2047       1.505 1.461 3.0 %  1.119 1.079 3.7 %  1.826 1.785 2.3 %
======================= ===== ===== ====== ===== ===== ====== ===== ===== ======

In band 0 at tt the period grows by 11.7 % at code 0 and by 4.4 % at the top
code. The ratio of the two, 2.6, is the band's tuning ratio, as it must be
for a fixed capacitance added to a node whose own load grows with the code.
The wire loads follow cscale, so the growth at code 0 is 13.7 % at ss and
9.5 % at ff, close to 11.7 % times 1.15 and 0.85.

The logic trims both rings onto lower codes (845 to 696 at tt, 1389 to 1290
at ff), and the trimmed error stays within 0.06 %. At tt and ff the range
margin is set by band 1's top code, which the slower ring moves further below
2 GHz, so the margin grows from 24.7 % to 26.9 % at tt and from 8.7 % to
10.7 % at ff. At ss it is set by code 0, which no longer reaches 4 GHz in
band 0 or 2 GHz in band 1, so the range is gone and the trim fails
(section 5.1).

4.2 Interpolator path
---------------------

The doubled routes on the shaper outputs (ap, an, bp, bn) and the shaper's
inner nets slow its edges, from 36.3 to 47.9 ps (20-80 %) at tt, from 54.8 to
72.5 ps at ss and from 24.9 to 32.8 ps at ff. With slower edges both pairs of
the interpolator conduct together over more of the crossing, which is what
its linearity needs (interpolator path notes, section 4), so error_ps falls
at every corner. Swing and delay pay for it. swing64_mv falls from 368 to
303 mV at tt and from 324 to 246 mV at ss, below the 0.3 V aimed at, and
c2c_delay_ps grows from 33.0 to 42.0 ps at tt and from 47.7 to 61.9 ps at
ss. c2c still switches at every corner (ck_duty_pct 48.8 % to 49.4 %).

4.3 Replica
-----------

hdel's two replica stages are ring stages with the ring's DAC loads and a
2 fF route on each node, so the replica follows most of the ring's slowing.
On the codes of wscale = 1 the edge bench's ring period grows by 8.6 %,
13.8 % and 5.2 % at tt, ss and ff, and the worse replica leg by 6.5 %,
11.1 % and 3.8 %, so each replica error moves by 1.0 to 2.5 points towards a
short replica. It stays within 3 % at tt and ff, and misses at ss with
-4.40 % and -4.61 %, where the bench's ring runs at 3.43 GHz on code 169
and no code reaches 4 GHz (section 5). The same runs
time the single bits through ddel. The single 1 narrows by 4.9 ps at tt
(1.2 ps with wscale = 1), just inside 5 ps, and by 1.2 ps at ff, and at ss it
is lost (section 5).

The bench's reference ring carries a 2 fF route of the bench on ckr and ckrb
beside the ring's own route on ck and ckb, which the lane's ring A does not
have. At wscale = 1 it runs 1.44 %, 2.24 % and 0.85 % slower at tt, ss and
ff than the same ring in the ring bench's loading on the lane's codes (whole
CI run on f103f12, edge and ring benches), so the replica rows are read
against a quarter period longer than the lane's. The doubled wire loads
double that route as well, so part of the move towards a short replica comes
from the bench. This was not separated by a run.

4.4 Lane sampling point
-----------------------

With every wire load doubled the lane at tt carries both bursts without an
error (prbs_errors 0 of 127, resume_errors 0 of 34), but the recovered clock
sits 10.05 ps early in its bit (centre_offset_ps, against 0.44 ps), the
opening margin falls from 29.8 to 18.0 ps and the closing margin rises from
28.9 to 38.1 ps. The clock moved early on every counted bit, by 8.0 to
12.7 ps and 10.9 ps on average, so the shift is a delay of the data path
against the clock path and not a change on a few bits. Timed on the lane's
own waveforms (medians over both bursts), the delay from cmp to dd grew by
75.8 ps, and the clock path by 66.3 ps: 44.4 ps from cmp to ring A's release
(rsti), 0.2 ps from the release to ring A's first edge and 21.7 ps from ring
A's edge to ck.

ddel copies the clock path less the replica, so each part of the clock path
has its copy. The lane bench's path deck (the clock and data paths from the
comparator output, with the lane's codes at each wscale) was run again by hand
at tt at wscale 1 and 2, with every stage of ring A's path and of ddel's
rising chain probed. The table gives the growth of each part on rising data
edges (schematic).

===================================== ======= ========================= =======
Clock path                            Growth  Its copy in ddel          Growth
===================================== ======= ========================= =======
esplit, hdel's s2d and driver stage   29.4 ps the same cells            29.4 ps
replica (two ring stages, tap to thp) -0.1 ps (none)
pctl, thp to rr                       14.4 ps xdel, pcopy and dxor      15.9 ps
rdrv, rr to rsti                      3.3 ps  rdrv copy, gp to gpr      1.2 ps
ring release, rsti to cka             0.5 ps  stage copy and cjoin      2.7 ps
shaper, interp and c2c, cka to ck     23.3 ps shaper, dummy interp, c2c 26.3 ps
total                                 70.8 ps                           75.5 ps
===================================== ======= ========================= =======

The replica holds its quarter period, because the ring it copies is trimmed
back to 4 GHz, and every other part of the clock path slows. Each copy in
ddel carries its own routes (on tp, up, gp, gpr, fp, rp, hp, ip, rx and dd),
which match the devices of the clock path but not its wire loads node by
node. The copies of pctl, of the ring's release and of the interpolator path
grow by 1.5 to 3.0 ps more than what they copy, and only the rdrv copy grows
less, so the data path comes 4.7 ps later in the path deck. The lane's clock
path grows by 4.5 ps less than the path deck's, 2.5 ps of it up to rsti.
In the lane rr carries the ring's own 2 fF route alone, where the path deck
adds a second, which may account for that part, but it was not separated by
a run. That leaves dd 9.5 ps later against ck in the lane, which is the shift
of the sampling point.

At ss and ff the sampling point moves the same way. At ff the lane carries
both bursts with the clock 8.76 ps early (opening 21.1 ps, closing 38.6 ps),
and the model follows it within 1.1 %, as its path deck was since given the
lane's own routes on rr and rf. At ss the rings stay on code 0, 1.22 % slow,
because no code reaches 4 GHz (section 5.1). The clock then drifts against
the data through each burst, samples 12.9 ps early on the worst bit and
outside it on three bits of each burst.

The model of the tt run took its clock-to-data skew from the path deck, so it
followed only part of the shift. Its margin is 0.194 UI against the lane's 0.144 UI, and
margin_agreement_pct is 34.3 % against 20 % (section 5).

4.5 Energy
----------

The lane's energy per bit at tt rises from 0.759 to 0.774 pJ/bit (2.0 %), so
the estimated wire loads are a small share of what the lane draws. In gring at
tt a ring on code 960 draws 0.799 mW at 3.747 GHz with wscale = 1 and 0.796 mW
at 3.452 GHz with wscale = 2, so its energy per cycle grows by 8.2 %. Scaled
by frequency, a ring trimmed to 4 GHz would draw about 0.92 mW against 0.85
mW, still inside the budget of about 1 mW.

5 Design failures
=================

The failures below were met with every wire load doubled. None is mended
here, because each needs a change of design that this study does not make.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - What a fix would take
   * - Ring range at ss: code 0 at 3.95 GHz in band 0 and 1.99 GHz in band
       1, trim_fail, range_margin_pct -1.22 % (ring bench).
     - The doubled routes and inner-net loads lengthen the period at code 0
       by 13.7 % at ss (section 4.1).
     - About 6 % less load on each ring node at code 0 (section 5.1).
   * - Sampling point at tt: centre_offset_ps -10.05 ps against 3 ps (row
       sampling_centre), opening margin 18.0 ps (lane bench).
     - ddel's copies of pctl, of the ring's release and of the interpolator
       path gain more delay from their own routes than the parts they copy,
       and dd comes 9.5 ps later against ck (section 4.4).
     - Routes on the copies that follow the clock path's node by node in
       the layout, or a delay in ddel that follows the wire loads.
   * - Sampling point at ff: centre_offset_ps -8.76 ps (lane bench).
     - The same growth of ddel's copies as at tt.
     - As at tt.
   * - Lane errors at ss: 3 of 127 and 3 of 34 bits, signed margin
       -0.068 UI (lane bench).
     - The rings run on code 0, 1.22 % slow, because the trim fails (first
       row), and the sampling point starts 12.9 ps early.
     - Follows the ring's fix and the data path's.
   * - Margin agreement at tt: 34.3 % against 20 % (lane bench on
       de6ddd0).
     - The model takes its clock-to-data skew from the path deck, whose
       clock path grew 4.5 ps more than the lane's.
     - Mended. The path deck now carries the lane's own routes on rr and rf,
       and the agreement is 1.5 % at tt and 1.1 % at ff (footnote (e) and
       the ff run).
   * - Replica rows at ss: -4.40 % and -4.61 % against 3 % (edge bench).
     - No code reaches 4 GHz at ss, and the bench holds the replica against
       its ring on code 169 at 3.43 GHz, whose bench route on ckr and ckrb
       the lane's ring does not have (section 4.3).
     - Follows the ring's fix, and the bench's ring loaded as the lane's.
   * - Single 1 of 50 ps (0.4 UI) at ss: rr7 never pulses and dd passes a
       0.32 V runt, and ddel's toggles stay out of step after it (edge
       bench, and its deck run by hand with esplit's nets written out).
     - esplit's s2d output sp, under its doubled 2 fF route, rises to
       0.59 V of 0.665 V for 44.5 ps, and tog's master does not take so
       short a clock pulse: tr dips to 0.56 V and returns, in rstgen and in
       ddel alike. tf takes the falling edge, so the single 0 reaches rr7
       and rf7.
     - A stronger s2d or a lighter sp route, or a toggle that takes a
       narrower clock, checked on both single bits at every corner.
   * - Hold flop at ss: holdi rises 114.6 ps after ck falls and clears
       104.1 ps after hold, against the edge bench's own bound of 100 ps
       (83.9 and 78.4 ps with wscale = 1).
     - hctl's hold flop drives holdi, which carries 6 fF of bench route for
       both polarity latches, doubled. The share of each load was not
       separated by a run.
     - A stronger holdi driver in hctl. The bound is the bench's check and
       holds no row.

5.1 Ring range at ss
--------------------

At ss with every wire load doubled code 0 runs at 3.95 GHz in band 0 and
1.99 GHz in band 1, so the logic stops on trim_fail at the fast end and holds
both rings on code 0, 1.22 % slow. The range row needs code 0 at 4.2 GHz and
2.1 GHz at ss, 6.3 % and 5.4 % faster than with the doubled loads.

The period at code 0 grows linearly with the added capacitance, so it can be
interpolated between the runs at wscale 1 and 2. Band 1 keeps its 5 % at ss
up to wscale = 1.37 and band 0 up to 1.51, and the trim still finds 4 GHz and
2 GHz up to 1.90 and 1.95. The ring bench at ss with wscale = 1.5 bears
this out. Code 0 runs at 4.200 GHz in band 0 (4.205 GHz interpolated) and
2.075 GHz in band 1 (2.077 GHz), the trim succeeds with errors of 0.008 %
and 0.005 %, and range_margin_pct is 3.74 %, set by band 1.

The slow end has room to give. With every wire load doubled the top code is
25.6 % below 4 GHz in band 0 at ff and band 1's top code is 10.7 % below
2 GHz at ff. A ring that kept its range with doubled loads therefore needs
about 6 % less load on each node at code 0 at ss, or stages with that
much more drive for the same load. The ring notes (section 1) show that a
larger stage adds its own load and fan-out, so the fixed load must come from
the DAC's off state (the coarse and band switches and their parking devices)
or from band 1's load, whose top code at ff can give up about 5 % and stay
5 % inside 2 GHz. The study makes no such change. Until the ring is
redesigned, the layout must hold the wire loads of the ring and of its loads
to about 1.4 times their estimate.
