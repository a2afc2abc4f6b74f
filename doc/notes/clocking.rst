..
   ==============================================================================
   clocking.rst    retiming, dividers, demultiplexer and hold control notes
   ==============================================================================

=================================================================
Retiming, clock division, demultiplexing and hold control
=================================================================

1 Design
========

The recovered clock ck samples the delayed data dd in retime, which splits the
8 Gb/s stream into an even and an odd stream at 4 Gb/s. Each stream passes a
dmx14, a tree of three dmx12 cells, and leaves it as four bits at 1 GHz. cdiv
divides ck by two and by four for the trees and makes the word clock bclk. All
cells are static CMOS. Every latch is a transmission gate into an inverter with
a 1-fin clocked-inverter keeper, so the state survives a hold of any length.

1.1 retime
----------

The even flop is a master-slave flop on the rising edge of ck and drives qe.
The odd flop samples on the falling edge of ck, and a third latch, open while ck
is high, passes its bit on at the next rising edge to qo. Both outputs therefore
change just after ck rises, and qo then holds the odd bit that came just before
the even bit in qe.

Each clock phase reaches the latches through three inverters, and d through
one. The two extra inverters make up for the setup time of the latch, which
puts the sampling aperture within 5 ps of the ck edge. ckb drives the chain that
makes the in-phase clock and ck the chain that makes its complement, so both
phases see the same delay. qe and qo follow a rising edge of ck by about 45 ps
at tt.

1.2 dmx12
---------

dmx12 is the same circuit as retime. q0 is the bit sampled at a falling edge
of ck and q1 the bit sampled at the next rising edge, so q0 is the earlier bit.
Both change just after the rising edge of ck.

1.3 dmx14
---------

The first dmx12 runs on ck2 and splits its input into two streams at 2 Gb/s.
Each of these goes to a dmx12 on ck4. The outputs are taken in time order
(q0 and q1 are the q0 outputs of the two second-level cells, q2 and q3 their q1
outputs), and all four change just after ck4 rises. The two routes between
the levels carry 2 fF each.

1.4 cdiv
--------

cdiv holds two toggle flops. The first toggles on every falling edge of ck and
gives ck2, and the second toggles on every falling edge of ck2 and gives ck4.
Each output and its complement have their own driver, taken from the two sides
of the slave latch. bclk equals NOT ck4 and has its own 4-fin driver. The
words change just after ck4 rises, which is when bclk falls, and bclk rises half
a word period later, in the middle of the window.

The ck2 edges fall between the edges of qe and qo, and the ck4 edges between
those of the first dmx12 level, so every stage samples near the middle of its
input bit.

1.5 div32
---------

Each ring has a div32 on its own ck, which the ring trim counts against the
reference. Five toggle flops are chained as a ripple counter, the first on
the gated ring clock and each of the others on the output of the one before
it. Every flop is a master-slave pair of transmission-gate latches with
clocked-inverter keepers, as in cdiv, and toggles on the rising edge of its
clock. The output q therefore toggles every 16 periods of ck and its period
is 32 periods of ck.

The ring clock enters through a 1-fin NAND with en, which is the only load that
div32 puts on the ring. While en is low the NAND holds the first flop's clock
low, and an inverter of en clears every flop through the NOR gates in its
master and slave, so q and every stage output are low and nothing toggles.
In the lane en is free, so both dividers run during training only and draw
leakage alone in mission mode. Every flop clock is low while the counter is
cleared, so the end of the clear gives no flop a clock edge of its own.
Because each flop is clocked by the rising edge of the output before it, the
chain counts down, and q rises at the first rising edge of the gated clock
after en rises (at once when en rises while ck is high). The trim logic
counts edges over its own windows, so this start-up edge does not matter.

The first flop must toggle at the fastest ring rate. Code 0 runs at about
6.4 GHz at ff today and may reach 8 GHz once the ring's range is moved up,
so the first flop's two clock phases have 2-fin drivers, and the div32
bench runs a copy at 8 GHz. The flops are static, so the slowest ring (about
1 GHz in the half band at ss) is no constraint. q has a 2-fin driver for its
route to the trim logic's synchroniser.

1.6 hctl
--------

hctl makes the internal hold (holdi), which presets the rings, arms the ring
pulses in pctl and clears the edge toggles, and the clock gate (gate) of c2c and cdiv. A hold request
enters in one of three ways, and all of them set one latch, so holdi stays
high until hold falls whatever ck does afterwards:

- at a falling edge of ck at which bclk is already low,
- at once while free is set,
- at once when ck has made no edge for the time-out.

The first path is a master-slave flop on the falling edge of ck whose input
is hold and not bclk. cdiv changes bclk only after a falling edge of ck, so
the flop samples the level that bclk had before the edge. An entry where bclk
was high would let the clear of cdiv end a low phase of bclk that had just
begun, and this path avoids it. The flop output feeds an AND-OR latch that
also takes free and the time-out::

   holdq = hold and (flop set or free or time-out or holdq)

holdq clears as soon as hold falls. After the latch come the holdi driver
and a NOR of holdq and free, which stops the gate release. gate is therefore
high while free is set (S1), so ck stays low during training, and a hold
asserted then enters at once. Free can be released while hold is set without
letting ck run.

The release works on ring A's clock. A flop on cka, cleared while hold is
entered or free is set, lets gate fall at the first rising edge of cka
after both have fallen. ck and cdiv then start on ring A's first edge.

The time-out covers case T6 of the design review. After a burst the
rings drift apart without data edges, and near antiphase the interpolator's
sum vanishes and ck stops. There is no reference clock in hctl, so two RC
timers watch ck instead. Each is a 20 fF capacitor charged through 300 kohm
(both with their corner spread) while hold is set. One is discharged while
ck is high and the other while ck is low, and either one that crosses its
inverter's threshold sets the latch. While ck toggles, each timer is cleared
every period and stays near ground. While hold is low both are held at
ground, so the timers cost nothing in mission mode. During a hold the timer
that the resting level of ck keeps cleared draws about 1.6 uW through its
resistor.

The time-out is about 0.7 RC, 4.4 ns at tt and 6.1 ns at ss (section 5.2),
two to three reference cycles. It must exceed 1 ns, the longest half period
of bclk (500 MHz in half-speed mode), at every corner. When the timer fires, ck has made no edge
for longer than that, so neither ck, which the gate then holds low, nor any
output of cdiv, which is cleared about 200 ps later, is in a phase shorter
than its normal one, and no runt is cut. The upper bound is taken as four
reference cycles (8 ns).

2 Ports
=======

The ports of the cells and the composite are listed below in netlist order.

====== ======= ========= ==================================================
Cell   Port    Direction Function
====== ======= ========= ==================================================
retime d       in        delayed data dd at 8 Gb/s
retime ck      in        recovered clock, 4 GHz
retime ckb     in        complement of ck
retime qe      out       bit sampled at the rising edge of ck
retime qo      out       bit sampled at the falling edge, retimed to the rising edge
cdiv   ck      in        recovered clock
cdiv   hold    in        gate from hctl, high to stop and clear the dividers
cdiv   ck2     out       ck divided by two, toggles on falling edges of ck
cdiv   ck2b    out       complement of ck2
cdiv   ck4     out       ck divided by four, toggles on falling edges of ck2
cdiv   ck4b    out       complement of ck4
cdiv   bclk    out       word clock, NOT ck4
dmx12  d       in        data at twice the clock rate
dmx12  ck      in        clock
dmx12  ckb     in        complement of ck
dmx12  q0      out       earlier bit, sampled at the falling edge of ck
dmx12  q1      out       later bit, sampled at the rising edge of ck
dmx14  d       in        qe or qo at 4 Gb/s
dmx14  ck2     in        first-level clock
dmx14  ck2b    in        complement of ck2
dmx14  ck4     in        second-level clock
dmx14  ck4b    in        complement of ck4
dmx14  q0-q3   out       four bits in time order, q0 first
div32  ck      in        ring clock (cka or ckb)
div32  en      in        free; low stops and clears the counter
div32  q       out       ck divided by 32 (fa or fb)
hctl   hold    in        hold request from the logic
hctl   free    in        training; gates ck and lets hold enter at once
hctl   ck      in        recovered clock
hctl   bclk    in        word clock from cdiv
hctl   cka     in        ring A clock, releases gate
hctl   holdi   out       internal hold to the rings and edge
hctl   gate    out       clock gate of c2c and cdiv
====== ======= ========= ==================================================

Each cell also has vdd and vss as its last two ports.

3 Bit order
===========

qo carries the earlier bit of each pair, so the tree that takes qo gives the
even-numbered lane outputs. The lane outputs are taken from the two trees as
shown below, with q0 first in time.

=========== ============== ==========
Lane output Tree           Tree port
=========== ============== ==========
q0          odd (from qo)  q0
q1          even (from qe) q0
q2          odd            q1
q3          even           q1
q4          odd            q2
q5          even           q2
q6          odd            q3
q7          even           q3
=========== ============== ==========

The word boundary is fixed by the release of hold. Counting from the bit that
is sampled at the first rising edge of ck after release, that bit lands in q7
of the first word, and the bit at the first falling edge of ck is q0 of the
next word. The first word is captured at the first rising edge of bclk and
holds seven bits from before the restart, so it must be dropped.

4 Hold and restart
==================

While hold is high, both toggle flops are cleared: ck2 and ck4 are low, ck2b,
ck4b and bclk are high. ck must be held low during hold, which c2c does. The
first edge of ck after release is then a rising one, which the dividers ignore,
and the first falling edge sets ck2.

hold reaches the flops through an RC delay of 50 kohm and 5 fF (both with
their corner spread) and a NAND with hold itself. The clear therefore comes
about 200 ps after hold rises at tt, while the release is immediate. The delay
exists because hold enters at a falling edge of ck, which is also when the
dividers toggle. hctl raises gate 60 to 90 ps after that edge, and an
immediate clear would then cut the output that had just toggled into a pulse
of a few picoseconds. With the delay, that output makes a pulse of at least
118 ps (ff) before it returns to its reset level, and the words in flight are
captured normally.

Note that a hold shorter than the delay leaves the dividers stopped but not
cleared, and they resume from where they stopped.

5 Measured figures
==================

5.1 Retiming and division
-------------------------

The figures below were measured on the schematics with the clocking bench
(benches/clocking.sp, run by
``signoff sim signoff/microburst.toml clocking --corner <corner>``). The
bench drives ck and ckb from 4 GHz sources with 20 ps edges through 100 ohm,
releases hold 312.5 ps before the first rising edge of ck, and feeds retime the
word 0xD6B1 (first bit first) at 8 Gb/s with its edges half a UI from the ck
edges. retime, cdiv and two dmx14 run as in the lane, with 2 fF on every route
and an inverter on each output. The eight outputs are checked at six rising
edges of bclk after the first. Power is the average drawn by retime, cdiv and
both trees over 4 ns. The margins come from copies of retime whose data is
moved towards the following clock edge (setup) or the preceding one (hold) in
5 ps steps up to 60 ps. Four further copies of cdiv take hold at a falling edge
of their clock in the states 00, 10 and 01 of ck2 and ck4, and 90 ps after a
falling edge in state 00.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
order_ok                  1       1       1       48 bits in time order
first_bclk_rise_ps        936.9   961.5   921.8   first ck rise to first bclk rise
power_uw                  82.0    76.3    91.8    retime, cdiv and two dmx14
setup_margin_ps           60      55      60      data moved towards the next edge
hold_margin_ps            55      55      55      data moved towards the last edge
entry_pulse_ps            167.7   224.7   118.0   shortest pulse after hold entry
entry_reset_ok            1       1       1       all outputs at reset level
========================= ======= ======= ======= ==================================

Note that 60 ps is the top of the margin grid, and the data edge is then
2.5 ps from the clock edge.

The tt and ss columns were measured again in the runs that carry the hold
control cases of section 5.2 and gave the same figures to the digits shown.
The ff column comes from the earlier run of the same cells.

5.2 Hold control
----------------

The same bench runs three copies of the clock path as it is in the lane, one
for each repair. Two ring clocks with 20 ps edges through 200 ohm drive the
two shapers, interp and c2c, and ck feeds hctl, cdiv (whose bclk goes back to
hctl) and retime, with 2 fF on every route. The S1 copy starts in free, takes
hold 1 ns later, leaves free at 2 ns and releases hold at 4 ns. The S2 copy
takes hold while bclk is high, about 120 ps after it rose at tt. The T6 copy
runs ring B 125 ps behind ring A, so the interpolator's sum cancels and ck
stays low, and takes hold at 1 ns. c2c settles low in antiphase, so a fourth copy of hctl and cdiv
takes ck from a bench source that stops high, to time the other timer. The
figures below are from the schematic.

==================== ======= ======= ==============================================
Figure               tt      ss      Condition
==================== ======= ======= ==============================================
s1_holdi_ps          54.8    77.7    hold to holdi in free, no ck edge
s1_ok                1       1       holdi at once and held after free falls, ck
                                     low until release, ck running after it
s2_wait_ps           617.7   673.4   hold to holdi, two falling edges with bclk high
s2_entry_ps          59.5    85.5    entry edge of ck to holdi
s2_bclk_low_ps       535.4   638.9   last low phase of bclk (500 ps when running)
s2_ok                1       1       entry at the first falling ck with bclk low,
                                     ck low after it
t6_entry_ns          4.43    6.10    hold to holdi with no ck edge
t6_ok                1       1       ck below 10 % of vdd, time-out from 1 to 8 ns
t6h_entry_ns         4.45    6.13    the same with ck stopped high
t6h_ok               1       1       ck above 90 % of vdd, time-out from 1 to 8 ns
==================== ======= ======= ==============================================

The time-out scales with R and C, so it is shortest at ff, where both are
15 % low. The hold control cases were not run at ff. Scaling the tt figure by
R and C alone gives about 3.2 ns there, three times the 1 ns that it must
exceed.

5.3 div32
---------

The div32 bench (benches/div32.sp, run by
``signoff sim signoff/microburst.toml div32 --corner <corner>``) runs ring A at
code 0 with the loads it has in the lane (its shaper with 2 fF routes, hctl's
cka input and div32), with the ring integration setting (trapezoidal, 2 ps
step). Two further copies of div32 take bench clocks at 8 GHz (15 ps edges)
and 1 GHz (20 ps edges) through 100 ohm. en rises at 0.2 ns and falls at 21 ns.
The ratio is the period of q over the mean period of ck over 64 periods, and
the half period is the time from a rising to a falling edge of q in periods of
ck. Power is that of the ring's div32 alone. The figures are from the
schematic.

==================== ======= ======= ======= ========================================
Figure               tt      ss      ff      Condition
==================== ======= ======= ======= ========================================
ring_ghz             6.403   4.488   8.556   ring A at code 0
ring_ratio           32.000  32.000  31.999  q period over ck period
ring_half            16.033  16.033  16.034  q high time over ck period
fast_ratio           32.000  32.000  32.000  at 8 GHz
fast_half            16.041  16.058  16.031  at 8 GHz
slow_half            16.006  16.008  16.004  at 1 GHz
divide_ok            1       1       1       ratios within 0.1, half periods within 0.5
stop_ok              1       1       1       q low with en low, ring still running
running_uw           18.1    11.9    27.2    at the ring's rate
stopped_nw           20.1    77.9    26.7    en low, leakage
==================== ======= ======= ======= ========================================

The table comes from ``signoff sim`` runs of the div32 bench on the
redesigned ring (ring notes, section 1), one at each corner. Code 0 now runs
the ring at 8.56 GHz at ff, above the 8 GHz bench clock, and the divider
still divides by 32 there. The bench clock stays at 8 GHz because the ring
itself covers the fastest code.

The half period is slightly more than 16 because the last flop and its
driver delay a falling edge of q by 4 ps (ff) to 7 ps (ss) more than a
rising one.

5.4 Long runs
-------------

The long-run bench (``signoff sim signoff/microburst.toml longrun --corner
<corner>``) runs the clock path alone: the path deck of the model's
characterisation (rstgen, both rings at their codes, shapers, interp, c2c and
retime as ck's load) without ddel, with ideal 8 Gb/s edges at d. After a 1-0
preamble it sends 64 ones, 64 zeros, 65 ones, 64 zeros and 64 ones, then a
short 0-1 tail. Each ring therefore restarts twice after a long run, 128 and
129 UI after its previous restart, once on each bit parity. Ring A runs on the
nearest code at least 0.15 % fast of 4 GHz and ring B on the nearest code at
least 0.15 % slow. Each code is taken from a ring table with the fine field
linear and is checked on a lone ring run. While the error is short the code
moves on by the shortfall over the table's slope about it, at least one code,
because at ss the table lies tens of codes off the lone ring and single steps
ran out of tries. Ring A's fast drift closes in on the s2p crossing after
each freeze and ring B's slow drift on the crossing before it.

The bench runs in every whole sign-off run, where the project's rows
longrun_in_phase, longrun_edges_lost and longrun_edges_extra hold
out_of_phase, ck_edges_lost and ck_edges_extra at zero at tt, ss and ff. In
the whole CI run on e60655e every one of the 20 restarts at each corner was in
phase with no ck edge lost or gained, within 0.1 ps of runs L7 to L9 below
(latch margin before and after the freeze 28.7 and
15.3 ps at tt, 6.7 and 42.9 ps at ss, 40.7 and 7.5 ps at ff), and the bench
took 11.4, 10.6 and 11.8 minutes.

The bench prints the figures below. A figure that cannot be measured fails the
bench.

===================================== ===========================================================
Figure                                Meaning
===================================== ===========================================================
ring_a_code, ring_b_code              codes of the fast ring A and the slow ring B
ring_a_error_pct, ring_b_error_pct    each ring's error from 4 GHz on a lone ring run
restarts                              restarts of both rings from the third preamble bit on
out_of_phase                          restarts whose first ring edge lies nearer an edge of the
                                      other direction on the other ring
ck_edges_lost, ck_edges_extra         ck gaps of n UI count n - 1 lost edges, gaps under 0.5 UI
                                      count extra ones
latch_before_ps, latch_after_ps       worst time from rsti's rise to the s2p crossing before and
                                      after it, less the latch's follow and hold time
latch_follow_ps, latch_hold_ps        the latch deck's figures (ring notes, section 1.3)
longest_a_ui, longest_b_ui            longest time between two restarts of each ring
===================================== ===========================================================

The runs are listed in the table below (schematic). Run L1 used a first
stimulus with one long restart a ring, on one parity only, with ddel in the
deck, and ran twice, ring A fast and ring B slow and then the other way round.
Runs L2 and L3 are on the stimulus above, L2 on the latch as it stands and L3
with two 1-fin inverters ahead of its input, which were tried and taken out
again (ring notes, section 7).

.. list-table::
   :header-rows: 1

   * - Figure
     - L1, tt
     - L2, ff
     - L3, ff
   * - fast code, slow code
     - 843, 848
     - 1386, 1393
     - 1387, 1394
   * - fast error, slow error
     - +0.184 %, -0.209 %
     - +0.165 %, -0.188 %
     - +0.177 %, -0.174 %
   * - out_of_phase (of restarts)
     - 0 (18)
     - 0 (20)
     - 0 (20)
   * - ck_edges_lost, ck_edges_extra
     - 0, 0
     - 0, 0
     - 0, 0
   * - latch_before_ps
     - 44.4 (45.5 with ring B fast)
     - 43.3
     - 35.6
   * - latch_after_ps
     - 17.2 (20.6 with ring B fast)
     - 1.9
     - 9.2
   * - latch_follow_ps, latch_hold_ps
     - 20.5, 0.6
     - 17.8, -1.9
     - 26.9, -11.0

Runs L4 to L6 are the bench as it stands, on the latch with 1-fin enable
gates, at ss, tt and ff (``signoff sim signoff/microburst.toml longrun --corner <corner>``
on the code of commit c9d46ae, schematic). Each took 14 to 15 minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - L4, ss
     - L5, tt
     - L6, ff
   * - fast code, slow code
     - 166, 100
     - 843, 848
     - 1386, 1393
   * - fast error, slow error
     - +0.304 %, -0.247 %
     - +0.184 %, -0.209 %
     - +0.165 %, -0.188 %
   * - out_of_phase (of restarts)
     - 0 (20)
     - 0 (20)
     - 0 (20)
   * - ck_edges_lost, ck_edges_extra
     - 0, 0
     - 0, 0
     - 0, 0
   * - latch_before_ps
     - 9.7
     - 31.7
     - 43.7
   * - latch_after_ps
     - -3.9
     - 9.2
     - 1.6
   * - latch_follow_ps, latch_hold_ps
     - 29.2, -0.6
     - 20.5, -2.4
     - 17.8, -1.9

Every ring restarted in phase and ck lost no edge at every corner, but the
margin after the freeze is 1.6 ps at ff and below zero at ss, where the rings
lie 0.30 % and 0.25 % off because the code step there is coarse. The latch
took the right level in those runs without margin, so the case was not held
by that design.

L1 ran on the bench of commit 7a7d432 with a first latch sweep (-36 to 60 ps
in 3 ps steps), and took 27.0 minutes. L2 ran on commit 50cd237 with the sweep
of commit b68be70. Its bench failed on rows that ngspice repeats at a
breakpoint, and its figures were read from its traces with the read of commit
b68be70. L3 ran on commit b68be70 and took 15.5 minutes. In L2 ring A's
restart after 129 UI found s2p crossing at the instant rsti rose. The latch
kept the old level and both rings stayed in phase, but with under 2 ps of
margin after the hold time.

The inverters moved ring A onto code 1387, 0.177 % fast, where the same
restart found s2p crossing 1.8 ps before rsti rose, 9.2 ps inside the side
that the latch no longer takes (hold time -11.0 ps). The bench of commit
b68be70 split the crossings at rsti's rise and printed -25.1 and 22.8 ps for
that run. Since commit 948cb32 the sides are split at the centre of the
latch's window, (follow - hold)/2 ahead of rsti's rise, and the figures of the
table are those of its read of the same traces. L1's and L2's figures are the
same under both reads. L4 to L6 give the latch with 1-fin enable gates at
every corner.

Runs L7 to L9 are the bench on a latch whose input halves close together
(ring notes, section 1.3), at ss, ff and tt (``signoff sim
signoff/microburst.toml longrun --corner <corner> --out
build/signoff/longrun-<corner>`` on commit 55341ad, schematic). Each took 15.6
to 17.5 minutes beside other simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - L7, ss
     - L8, ff
     - L9, tt
   * - fast code, slow code
     - 167, 100
     - 1386, 1393
     - 843, 848
   * - fast error, slow error
     - +0.178 %, -0.243 %
     - +0.165 %, -0.188 %
     - +0.183 %, -0.211 %
   * - out_of_phase (of restarts)
     - 0 (20)
     - 0 (20)
     - 0 (20)
   * - ck_edges_lost, ck_edges_extra
     - 0, 0
     - 0, 0
     - 0, 0
   * - latch_before_ps
     - 6.7
     - 40.7
     - 28.7
   * - latch_after_ps
     - 42.9
     - 7.6
     - 15.2
   * - latch_follow_ps, latch_hold_ps
     - 32.2, -12.7
     - 20.9, -7.9
     - 23.6, -8.4

The latch's window now lies 12.7 to 32.2 ps ahead of rsti's rise at ss,
8.4 to 23.6 ps at tt and 7.9 to 20.9 ps at ff, against 0.6 to 29.2, 2.4 to
20.5 and 1.9 to 17.8 ps before. On the same codes the margin after the freeze
rose from 1.6 to 7.6 ps at ff and from 9.2 to 15.2 ps at tt. At ss ring A's
table code 167 ran 0.178 % fast on its lone ring run, where L4 ran 166 at
0.304 %, so the crossing after the freeze came no nearer than 30 ps. On L4's
crossings the new window would leave about 8.2 ps after the freeze and 6.7 ps
before it.

The lane bench was run on the same latch at every corner (``signoff sim
signoff/microburst.toml lane --corner <corner> --out build/signoff/lane-<corner>``
on commit 55341ad, schematic), against the whole CI run on commit c9d46ae on
the latch with 1-fin enable gates. Every row of the bench is met at each
corner.

=============================== ========= ========= ========= ========================
Figure                          ss        tt        ff        c9d46ae, tt / ss / ff
=============================== ========= ========= ========= ========================
prbs_errors, resume_errors      0, 0      0, 0      0, 0      0, 0 at every corner
sampling_margin_ui              0.2160    0.2309    0.2227    0.231 / 0.216 / 0.223
centre_offset_ps                0.12      0.47      -2.35     0.44 / 0.10 / -2.37
margin_agreement_pct            1.10      0.17      0.23      0.14 / 1.29 / 0.20
energy_pj_per_bit               0.552     0.759     1.052     0.76 at tt
latch_before_ps                 26.1      43.0      51.0
latch_after_ps                  43.8      34.6      27.2
=============================== ========= ========= ========= ========================

The model bench on the same commit (``signoff sim signoff/microburst.toml
model --corner <corner>``, model on schematic characterisation) gives a
sampling point of 0.145, 0.123 and 0.164 UI at tt, ss and ff (0.145, 0.121
and 0.164 on c9d46ae). Its latch window is a quarter period less the latch's
follow time, so it shrank by 3.1 ps to 38.9, 30.3 and 41.6 ps.
longest_drift_run_bits stays at 62 at tt and ff and fell from 62 to 39 at ss,
and longest_run_bits is 584, 2048 and 692. The model takes no hold time, so
it does not see the side after the freeze that the new enables widened.

6 Design failures met
=====================

The failures below were met while the cells were designed. Each was found at
tt.

6.1 Sampling aperture before the clock edge
-------------------------------------------

The first retime had one inverter on each clock phase and one on d. The
aperture sat 8 to 15 ps before the ck edge, because the new level has to pass
the forward inverter and the keeper before the transmission gate closes. Three
inverters on d moved it the wrong way, to about 29 ps before the edge, since
the data then arrived later than the clock. The delay was put into the clocks
instead (three inverters on each phase, one on d), which brings the aperture
to within about 5 ps of the edge at every corner.

6.2 Runt on ck2 after a late hold
---------------------------------

With hold acting directly on the flops, ck2 gave a runt of 0.37 V when hold
came 50 ps after the falling edge of ck, because the slave had already opened
and begun to toggle. Three inverters in the clock path pushed the limit to
about 45 ps, which is still short of the 60 to 90 ps after which hctl raises
gate. The clear is now delayed by the RC (section 4), so the toggled output
completes a pulse of at least 118 ps first, and the clock path is back to one
inverter.

6.3 Charge sharing when ck runs during hold
-------------------------------------------

When ck ran during hold, ck2 showed bumps of 66 mV after every rising edge of
ck. The master node is held at the level opposite to ck2 while cleared, and its
charge is shared into ck2 when the master opens. This does not arise in the
lane, where ck is held low during hold, so it was left as it is and the bench
stops the clock of each copy of cdiv at its hold.

7 Open points
=============

The cells have been run only with bench sources for ck and dd. The aperture
must be checked again with ddel and c2c in the lane, because the offset between
the clock and data paths there adds to it directly. The word boundary of
section 3 must be matched to the first preamble bit in the lane bench.

div32 puts one NAND input on each ring clock, and hctl's cka buffer (1 fin)
loads ring A alone, so the two rings differ slightly at the same code. Both
loads must be part of a ring's load wherever its code is found.
