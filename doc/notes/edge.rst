..
   ==============================================================================
   edge.rst    reset pulse gates and hold control notes
   ==============================================================================

=====================================
Reset pulse gates and hold control
=====================================

1 Design
========

The edge cell turns the data d and its half-UI replica dh into the two ring
reset pulses. rr is high from a rising edge of d to the rising edge of dh, and
rf from a falling edge of d to the falling edge of dh, so each pulse is 0.5 UI
wide (62.5 ps at 8 Gb/s). The hctl cell makes the internal hold (holdi), which
enters on a falling edge of ck, and the gate signal that keeps c2c and cdiv
stopped until ring A has made its first edge. Both cells are static CMOS.

1.1 Pulse gates
---------------

Each pulse is made by one complex gate and an output inverter::

   rr = not free and (d and not dh or armA)
   rf = not free and (not d and dh or armB)

Both data inputs are split into two copies. The complement comes from a NOR
with free, and the true copy comes from a pass gate that is always on. The pass
gate has 1 fin so that it switches with the NOR, and the match holds for source
resistances from 50 to 600 ohm. Because free acts through the NORs and in
series with the arm branch, the data branch of each complex gate is a 2-stack
and free adds no stage to the timed path.

The end of each pulse sets the ring's restart, so rr and rf end through the
same kind of path (a split gate, the complex gate's pull-up and the output
inverter's pull-down). The two end delays agree within 0.5 ps at every corner.

1.2 Arming after hold
---------------------

armA is a set-dominant latch (AOI21 and inverter). It is set while hold is high
and cleared by the raw rise term (d and not dh) once hold is low. armB is the
same with the raw fall term. While armA is set, rr stays high, so ring A stays
frozen after hold until the first rising edge of d and restarts 0.5 UI after
it. Ring B waits in the same way for the first falling edge. armA is cleared by
the raw term itself, which is therefore already high when armA falls, so the
hand-over does not glitch. free forces both pulses low whatever the arm state.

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
edge   d       in        comparator data
edge   dh      in        data delayed by the half-UI replica
edge   hold    in        holdi from hctl, sets armA and armB
edge   free    in        training mode, forces rr and rf low
edge   rr      out       reset pulse of ring A
edge   rf      out       reset pulse of ring B
hctl   hold    in        hold request from the logic
hctl   ck      in        recovered clock
hctl   cka     in        ring A clock
hctl   holdi   out       hold aligned to a falling edge of ck
hctl   gate    out       clock gate of c2c and cdiv
====== ======= ========= ==================================================

rstgen contains one hdel and one edge, with 2 fF (times cscale and wscale) on
dh. The route that brings d to rstgen belongs to the lane.

3 Sizes
=======

Device sizes are given in fins (n/p) and were chosen for a load of 5 fF on rr,
rf and gate and 6 fF on holdi.

============================== ============ ==================================
Group                          Fins         Reason
============================== ============ ==================================
d and dh split NOR             3/6          free in series on the p side
d and dh pass gate             1/1          matches the NOR delay
complex gate, data branch      4/6          2-stack into the output inverter
complex gate, arm branch       1            static after hold
rr and rf output inverter      3x3/3x3      8 stage resets, latch, 2 fF route
arm latches                    1/1 to 1/2   static after hold
hctl flops                     1/1, NOR 1/2 4 GHz clock, light loads
holdi driver                   2x3/2x3      edge, two polarity latches, routes
gate NAND                      6/5          c2c and cdiv routes
============================== ============ ==================================

4 Measured figures
==================

The figures below were measured with the edge bench (benches/edge.sp, run by
``signoff sim signoff/microburst.toml edge --corner <corner>``). The bench
drives d and dh with the same 8 Gb/s pattern 62.5 ps apart, each through
200 ohm with 20 ps edges, and runs hold, release and free in turn. Delays are
taken between 50 % crossings at the cell pins, and power is the average drawn
by both cells over 23 bits of data with ck and cka running.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
rr_width_ps               58.3    55.4    59.1    isolated rising edge
rf_width_ps               58.2    55.5    58.9    isolated falling edge
d_to_rr_rise_ps           38.4    53.3    29.6    d rising to rr rising
d_to_rf_rise_ps           38.4    52.8    29.7    d falling to rf rising
dh_to_rr_fall_ps          34.2    46.3    26.2    dh rising to rr falling
dh_to_rf_fall_ps          34.1    45.8    26.2    dh falling to rf falling
rr_peak_v                 0.709   0.658   0.746   top of an isolated rr pulse
arm_release_ok            1       1       1       pulses held until their own edges
free_ok                   1       1       1       both pulses low under free
holdi_ok                  1       1       1       holdi rises only after a ck fall
holdi_clk_ps              58.3    81.6    44.5    ck falling to holdi rising
holdi_clear_ps            49.5    69.4    37.6    hold falling to holdi falling
gate_release_ps           54.6    76.4    41.3    first cka rise to gate falling
power_uw                  33.0    31.0    35.5    edge and hctl together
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
