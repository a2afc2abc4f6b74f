..
   ==============================================================================
   edge.rst    reset pulse gates and hold control notes
   ==============================================================================

=====================================
Reset pulse gates and hold control
=====================================

1 Design
========

The edge cell turns the data and its half-UI replica into the two ring reset
pulses. Both arrive as complementary pairs: dp and dn from s2d, and hp and hn
from the replica's second stage. rr is set by a rising edge of dp and cleared
by the rising edge of hp that follows it, and rf is set by a rising edge of dn
and cleared by the rising edge of hn. Each pulse therefore ends exactly one
replica delay (0.5 UI) after its own data edge, whatever the width of the bit.
The hctl cell makes the internal hold (holdi), which enters on a falling edge
of ck, and the gate signal that keeps c2c and cdiv stopped until ring A has
made its first edge. Both cells are static CMOS.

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

1.3 Hold control
----------------

holdi comes from a master-slave flop on the falling edge of ck with hold as its
data. It is cleared asynchronously while hold is low, because ck stops while
holdi is high. gate comes from a second flop on the rising edge of cka with its
data tied high and an asynchronous set from holdi, followed by a NAND with the
complement of holdi. gate therefore rises as soon as holdi rises and falls
after the first rising edge of cka once holdi is low. The set acts on the
master as well as the slave, so a cka that is high when holdi falls cannot
release gate before a rising edge.

Note that hold comes from the clk_ref domain, so the holdi flop can go
metastable when hold changes within a few picoseconds of a falling ck edge.

2 Ports
=======

The ports of both cells are listed below in netlist order.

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
hctl   hold    in        hold request from the logic
hctl   ck      in        recovered clock
hctl   cka     in        ring A clock
hctl   holdi   out       hold aligned to a falling edge of ck
hctl   gate    out       clock gate of c2c and cdiv
====== ======= ========= ==================================================

rstgen contains one hdel and one edge. hdel brings out both s2d outputs and
both outputs of its second stage, each with its 2 fF route.

3 Sizes
=======

Device sizes are given in fins (n/p) and were chosen for a load of 5 fF on rr,
rf and gate and 6 fF on holdi.

============================== ============ ==================================
Group                          Fins         Reason
============================== ============ ==================================
detector delay inverters       1/1          delay unit, five make a 40 ps pulse
detector NAND                  2/2          drives one latch input
latch set NAND3                3/3          three in series, fast set
latch NAND2                    2/2          cross-coupled latch
output NOR                     2/6          two p in series, fast pulse start
rr and rf inverters            2/3, 6/8     the ring's rdrv input and a 2 fF route
hctl flops                     1/1, NOR 1/2 4 GHz clock, light loads
holdi driver                   2x3/2x3      edge, two polarity latches, routes
gate NAND                      6/5          c2c and cdiv routes
============================== ============ ==================================

4 Measured figures
==================

The figures below were measured with the edge bench (benches/edge.sp, run by
``signoff sim signoff/microburst.toml edge --corner <corner>``). The bench
drives d and dh, and their complements, with the same 8 Gb/s pattern 62.5 ps
apart, each through 200 ohm with 20 ps edges, and runs hold, release and free
in turn. The edge rows were measured on the pulse-latch cell at tt only; the
hctl rows at ss and ff come from the first cell of the same bench. Delays are
taken between 50 % crossings at the cell pins, and power is the average drawn
by both cells over 23 bits of data with ck and cka running.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
rr_width_ps               52.5    --      --      isolated rising edge
rf_width_ps               52.4    --      --      isolated falling edge
dh_to_rr_fall_ps          46.1    --      --      hp rising to rr falling
dh_to_rf_fall_ps          46.2    --      --      hn rising to rf falling
arm_release_ok            1       1       1       pulses held until their own edges
free_ok                   1       1       1       both pulses low under free
holdi_ok                  1       1       1       holdi rises only after a ck fall
holdi_clk_ps              58.3    81.6    44.5    ck falling to holdi rising
holdi_clear_ps            49.5    69.4    37.6    hold falling to holdi falling
gate_release_ps           54.6    76.4    41.3    first cka rise to gate falling
power_uw                  46.8    --      --      edge and hctl together
========================= ======= ======= ======= ==================================

5 Design failures met
=====================

The failures below were met while the cells were sized. Each was found by the
edge bench at tt unless stated.

5.1 Slow pulse edges
--------------------

The first complex gate had free in series with the data branch (a 3-stack) and
2-fin devices. d to rr rising and dh to rr falling were both 46 ps, because the
3-stack pull-down and the 2-fin pull-up drove a 12-fin output inverter. free
was moved into the split NORs and the arm branch, and the gate was sized 4/6
fins into a 3x3-fin inverter, which brought the end delay to 34 ps.

5.2 Unequal rr and rf
---------------------

With 2-fin pass gates, dh to rr falling was 45.9 ps against 42.3 ps for rf,
and the pulses were 62 and 55 ps wide. The pass gates switched in 3 ps and the
inverters they were meant to match in 7 to 8 ps. The pass gates were cut to
1 fin and the NOR pull-up raised to 6 fins, which leaves 0.2 ps at tt and
0.5 ps at ss.

5.3 Late gate release
---------------------

The first hctl released gate 87 ps after cka rose, and holdi followed a falling
ck by 69 ps. The delay came from three inverters after the release flop,
1-fin clock buffers ahead of the slave pass gates and a NOR and inverter at the
output. The slave pass gates now take ck and cka directly, the chain was
removed and gate is made by a single NAND, which gives 55 ps at tt and 41 ps at
ff.

5.4 Slow gate rise at ss
------------------------

At ss, gate was still at 0.60 V 50 ps after holdi rose, because a 3-fin
pull-up charged 5 fF. The NAND pull-up was raised to 5 fins.

5.5 Bench expressions
---------------------

ngspice read ``>`` and ``&`` in a control ``let`` as output redirection and
left the pass flags undefined. The flags use ``gt``, ``lt`` and ``and``.

6 Open points
=============

The cells were run with a bench-made dh. rstgen has only been checked to
parse and run with a stand-in replica, and it must be rerun when the half-UI
replica is available, because the pass gate match depends on dh having an edge
rate like that of the bench. gate_release_ps at ff is at the low end of the
40 ps that c2c needs to settle, so it should be checked in the lane.

5.6 Pulses cut short by narrow bits
-----------------------------------

In the first lane run at tt, a single 1 after a long run of 0s reached the
comparator output only 0.5 UI wide, less than the replica delay. The gate
d AND NOT dh then ended ring A's pulse when d fell, not when dh rose, and rf
started only when dh rose, so both rings restarted at the wrong time and the
pulses came out as runts of 0.45 to 0.65 V. The gate was replaced by edge
detectors and set-clear latches, so each pulse is set by its data edge and
ended by the replica of that edge, however short the bit.
