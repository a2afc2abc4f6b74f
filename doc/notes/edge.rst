..
   ==============================================================================
   edge.rst    reset pulse gates and data delay notes
   ==============================================================================

=====================================
Reset pulse gates and data delay
=====================================

1 Design
========

The edge cell turns the data and its half-UI replica into the two ring reset
pulses. Both arrive as complementary pairs: dp and dn from s2d, and hp and hn
from the replica's second stage. rr is set by a rising edge of dp and cleared
by the rising edge of hp that follows it, and rf is set by a rising edge of dn
and cleared by the rising edge of hn. Each pulse therefore ends exactly one
replica delay (0.5 UI) after its own data edge, whatever the width of the bit.
The cell is static CMOS. hctl, which makes the internal hold and the clock
gate, is described in the notes on retiming, clock division, demultiplexing
and hold control (section 1.6).

1.1 Pulse latches
-----------------

Each input drives a rising-edge detector, a NAND of the input and its own copy
through five 1-fin inverters, which gives a low pulse of about 40 ps. The set
and clear pulses drive a NAND latch for each ring, and each latch output goes
through a NOR with free and two inverters::

   rr = not free and latchA      latchA: set by dp rising or by hold, cleared by hp rising
   rf = not free and latchB      latchB: set by dn rising or by hold, cleared by hn rising

The end of each pulse sets the ring's restart, so rr and rf end through the
same gates (detector, latch NAND, NOR, two inverters), and the two end delays
agree within 0.1 ps at tt. A pulse starts one gate later than it ends, so an
isolated pulse is about 10 ps shorter than the replica delay.

1.2 Arming after hold
---------------------

hold sets both latches through the third input of their set NANDs and
overrides a clear. After hold each latch stays set, so each ring stays frozen
until the replica edge of its own first data edge: ring A restarts 0.5 UI after
the first rising edge and ring B 0.5 UI after the first falling edge. free
forces both pulses low whatever the latch state.

1.3 Data delay
--------------

ddel copies the fixed delay of the clock path, so each clock edge falls half a
UI after the data edge that restarted its ring, at the middle of the bit on dd.
The copy holds s2d, a copy of edge wired so that each data edge clears one
latch and sets the other, the reset drivers under a ring's reset load, two ring
stages with their coarse and band loads, the shaper, a dummy interpolator and
c2c. Each latch output carries a trim capacitor of 2.6 fF beyond its route,
which delays dd by 5 ps at tt. The trim was chosen so that the worst opening
and closing margins of the lane are equal at tt (section 5).

1.4 Single bits
---------------

At a 38 % received duty cycle a single 1 after a run of 0s leaves the
comparator 64 to 70 ps wide, and the design must pass a single 1 or 0 of 0.4 UI
(50 ps) at the comparator output at every corner, with ddel keeping its width
within 5 ps. The present cells do not meet this. The limit is not the edge
detectors but the copies of the clock path behind them. A 50 ps pulse is lost in the
half-UI replica (hdel) at tt and ss, so the pulse latch of its ring is not
cleared until the next edge of the same direction, and it is lost in ddel's
shaper, dummy interpolator and c2c, which are built for the 125 ps half period
of the 4 GHz clock. At ss the replica and ddel also lose a 65 ps pulse. Table 3
gives the figures and section 6.7 the fix that is planned.

2 Ports
=======

The ports of edge are listed below in netlist order.

====== ======= ========= ==================================================
Cell   Port    Direction Function
====== ======= ========= ==================================================
edge   dp      in        comparator data from s2d
edge   dn      in        its complement
edge   hp      in        data delayed by the half-UI replica
edge   hn      in        its complement
edge   hold    in        holdi from hctl, sets both latches
edge   free    in        training mode, forces rr and rf low
edge   rr      out       reset pulse of ring A
edge   rf      out       reset pulse of ring B
====== ======= ========= ==================================================

rstgen contains one hdel and one edge. hdel brings out both s2d outputs and
both outputs of its second stage, each with its 2 fF route.

3 Sizes
=======

Device sizes are given in fins (n/p) and were chosen for a load of 5 fF on rr
and rf.

============================== ============ ==================================
Group                          Fins         Reason
============================== ============ ==================================
detector delay inverters       1/1          delay unit, five make a 40 ps pulse
detector NAND                  2/2          drives one latch input
latch set NAND3                3/3          three in series, fast set
latch NAND2                    2/2          cross-coupled latch
output NOR                     2/6          two p in series, fast pulse start
rr and rf inverters            2/3, 6/8     the ring's rdrv input and a 2 fF route
============================== ============ ==================================

4 Measured figures
==================

The figures below come from the edge bench (``signoff sim
signoff/microburst.toml edge --corner <corner>``, schematic) with ddel's
delay trim in place. The bench drives d and dh, and their complements, with the
same 8 Gb/s pattern 62.5 ps apart, each through 200 ohm with 20 ps edges, and
runs hold, release and free in turn. hctl takes hold with free and bclk low.
Delays are taken between 50 % crossings at the cell pins, and power is the
average drawn by edge and hctl over 23 bits of data with ck and cka running.
The deck carries ring stages, so it runs with trapezoidal integration and a
2 ps maximum step.

Table 1 gives the pulse latch and hold figures.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
rr_width_ps               52.4    47.1    54.6    isolated rising edge
rf_width_ps               52.4    46.9    54.6    isolated falling edge
dh_to_rr_fall_ps          46.2    62.0    35.7    hp rising to rr falling
dh_to_rf_fall_ps          46.2    61.9    35.7    hn rising to rf falling
arm_release_ok            1       1       1       pulses held until their own edges
free_ok                   1       1       1       both pulses low under free
holdi_ok                  1       1       1       holdi rises only after a ck fall
gate_ok                   1       1       1       gate held from holdi to cka
power_uw                  47.1    43.3    51.6    edge and hctl together
========================= ======= ======= ======= ==================================

A second part of the bench drives cmp, as the comparator drives it, through
200 ohm with 20 ps edges into rstgen and ddel on ring code 98 with band low.
A 50 ps 1 follows 1 ns of 0s, and a 50 ps 0 follows 1 ns of 1s. dd drives a
retiming flop with ck held low, and rr and rf each drive a reset driver under
a ring's reset load. A ddel pulse passes when dd reaches 90 % of the supply and
returns, and its width error is the width of dd less that of cmp, both taken
from the pulse area. An edge pulse passes when rr and rf each rise above 90 %
and have fallen again within 300 ps of their own data edge.

Table 2 gives the single-bit figures. A 0 in a passed row is a failure of the
design requirement of section 1.4.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
cmp_one_ps                50.0    50.0    50.0    width of the single 1 at cmp
cmp_zero_ps               50.0    50.0    50.0    width of the single 0 at cmp
ddel_one_passed           0       0       1       single 1 through ddel
ddel_zero_passed          1       0       1       single 0 through ddel
ddel_one_error_ps         -49.9   -50.0   -9.8    dd width less cmp width (limit 5)
ddel_zero_error_ps        -29.5   -50.0   -7.0    dd width less cmp width (limit 5)
edge_one_passed           0       0       1       rr and rf pulses for the single 1
edge_zero_passed          0       0       1       rr and rf pulses for the single 0
========================= ======= ======= ======= ==================================

Table 3 follows single pulses through the cells in hand-run decks of the same
cells and drive without the delay trim (schematic, trapezoidal integration,
2 ps step), to show where each pulse is lost.

====== ====== ========================================= =============================================
Corner Width  rstgen                                    ddel
====== ====== ========================================= =============================================
tt     50 ps  hp peaks at 0.36 V and hn stays high, so  the latch and stage copies pass, the dummy
              neither latch clears until the next edge  interpolator's outputs reach about half their
                                                        swing and c2c does not switch
tt     65 ps  passes                                    dd is 50 ps wide for the 1 and 55 ps for the 0
ss     65 ps  hp and hn make no pulse, rr stays high    the latch copy passes, dd has no pulse
              until the next rising edge
====== ====== ========================================= =============================================

5 Sampling margins
==================

For each counted bit of the lane, the opening margin is the time from the
transition of dd that starts the bit to the bit's sampling edge of ck, and the
closing margin the time from that edge to the transition that ends the bit.
Bits that do not start or end with a transition give no opening or closing
margin. The lane decks ran on the codes and reference of the sign-off run
(trim code 32 at both corners, ring code 98 and vref 404 mV at tt, ring code
490 and vref 421 mV at ff), and every bit was received without an error.

Table 4 gives the worst margins at tt before and after the delay trim, and at
ff after it.

========================================== ========= ========= =====================================================
Run                                        Opening   Closing   Source
========================================== ========= ========= =====================================================
sign-off run, no trim, both bursts         30.5 ps   20.6 ps   lane bench at tt, gear, 3 ps step, schematic
no trim, shortened stimulus, first burst   30.2 ps   19.9 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
2.6 fF trim, whole stimulus, first burst   25.0 ps   25.1 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
2.6 fF trim, whole stimulus, second burst  25.2 ps   29.9 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
ff, 2.6 fF trim, shortened, first burst    29.4 ps   29.7 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
ff, 2.6 fF trim, shortened, second burst   29.4 ps   27.1 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
========================================== ========= ========= =====================================================

The shortened stimulus holds the whole first burst of 127 PRBS bits, 2 ns of
hold and a second burst of 34 bits. The trim raises the worst margin at tt from
20.6 ps (0.16 UI) to 25.0 ps (0.20 UI), and the margins stay balanced at ff
within 0.3 ps over the first burst. The offset at ss is not known, because the
rings cannot be trimmed to 4 GHz there. The trim moves both margins by the same
amount, so it cannot mend the closing margin of single bits, which ddel
shortens by up to 15 ps at tt (section 1.4). The trim must be set again once
single bits pass, because the split of section 6.7 changes both margins.

6 Design failures met
=====================

The failures below were met while the cells were sized. Each was found by the
edge bench at tt unless stated.

6.1 Slow pulse edges
--------------------

The first complex gate had free in series with the data branch (a 3-stack) and
2-fin devices. d to rr rising and dh to rr falling were both 46 ps, because the
3-stack pull-down and the 2-fin pull-up drove a 12-fin output inverter. free
was moved into the split NORs and the arm branch, and the gate was sized 4/6
fins into a 3x3-fin inverter, which brought the end delay to 34 ps.

6.2 Unequal rr and rf
---------------------

With 2-fin pass gates, dh to rr falling was 45.9 ps against 42.3 ps for rf,
and the pulses were 62 and 55 ps wide. The pass gates switched in 3 ps and the
inverters they were meant to match in 7 to 8 ps. The pass gates were cut to
1 fin and the NOR pull-up raised to 6 fins, which leaves 0.2 ps at tt and
0.5 ps at ss.

6.3 Late gate release
---------------------

The first hctl released gate 87 ps after cka rose, and holdi followed a falling
ck by 69 ps. The delay came from three inverters after the release flop,
1-fin clock buffers ahead of the slave pass gates and a NOR and inverter at the
output. The slave pass gates now take ck and cka directly, the chain was
removed and gate is made by a single NAND, which gives 55 ps at tt and 41 ps at
ff.

6.4 Slow gate rise at ss
------------------------

At ss, gate was still at 0.60 V 50 ps after holdi rose, because a 3-fin
pull-up charged 5 fF. The NAND pull-up was raised to 5 fins.

6.5 Bench expressions
---------------------

ngspice read ``>`` and ``&`` in a control ``let`` as output redirection and
left the pass flags undefined. The flags use ``gt``, ``lt`` and ``and``.

6.6 Pulses cut short by narrow bits
-----------------------------------

In the first lane run at tt, a single 1 after a long run of 0s reached the
comparator output only 0.5 UI wide, less than the replica delay. The gate
d AND NOT dh then ended ring A's pulse when d fell, not when dh rose, and rf
started only when dh rose, so both rings restarted at the wrong time and the
pulses came out as runts of 0.45 to 0.65 V. The gate was replaced by edge
detectors and set-clear latches, so each pulse is set by its data edge and
ended by the replica of that edge, however short the bit.

6.7 Single bits lost in the replica and in ddel
-----------------------------------------------

The single-bit case of the edge bench lost the 50 ps 1 in both rstgen and ddel
at tt, and every pulse at ss (Table 2). Shorter detector pulses cannot help,
because the pulses are lost in hdel and in ddel's shaper, dummy interpolator
and c2c (Table 3). Copies of the clock path cannot carry a pulse much narrower
than half the clock's half period without changing the delay they copy.

The fix that is planned splits each path by edge direction. A toggle flop on
the rising data edges and one on the falling edges turn the data into two
signals whose levels last at least two UI. In rstgen each toggle gets its own
hdel, and edge is set and cleared by either edge of its toggle and of that
toggle's replica. In ddel each toggle runs through its own copy of the clock
path, and an edge cell at the end is set by the one and cleared by the other,
which gives dd back. A hand-run deck of this arrangement (cdiv as the toggle
flop, tt and ss, 50 ps bits, started from zero without an operating point)
carried both toggles and both replicas through,
and the ddel copies delivered every event to the final latch. It is not in the
cells yet, for three reasons that were met on the way:

- The operating point of the bench did not converge with ddel's toggle flops
  unset, because ddel has no hold input to clear them. rstgen converged once
  its toggles were cleared by hold.
- With two-inverter delay chains the new detectors gave 7 ps pulses, too short
  to flip a latch.
- At ss the event of a falling data edge reached the final latch 22 ps later
  than that of a rising edge, against a limit of 5 ps on the width error.

6.8 First pulse after hold at ss
--------------------------------

With the rings' integration setting (trapezoidal, 2 ps step) the first pulse
after hold ended 64.2 ps after its replica edge at ss, where an isolated pulse
ends after 62.0 ps, and arm_release_ok read 0 against a fixed bound of 60 ps.
The bound now follows the isolated pulse end at each corner with 10 ps to
spare, which is tighter than before at tt and ff.

6.9 hctl ports
--------------

The bench stopped with too few ports on hctl once free and bclk were added to
it. The bench now ties both low through 1 kohm.

7 Open points
=============

The single-bit requirement of section 1.4 is not met at any corner, and the
split of section 6.7 must be built before the lane can pass single bits at ss.
ddel's offset against the clock path is not characterised at ss, and the trim
of section 1.3 must be set again once the split is in, because it changes the
delay of both paths.
