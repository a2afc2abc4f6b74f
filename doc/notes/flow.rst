..
   ==============================================================================
   flow.rst    logic layout flow notes
   ==============================================================================

=====================
Logic layout flow
=====================

1 Design
========

The logic (``rx_logic``, ``rtl/*.sv``) is laid out by the stock
OpenROAD-flow-scripts (ORFS) flow for ASAP7 in ``$FLOW_HOME``, from synthesis
to the final report and KLayout's DRC of the final GDS. ORFS reads the
SystemVerilog sources itself through the read_slang front end built into Yosys
(``SYNTH_HDL_FRONTEND = slang``), so the generic netlist that ``make rtl``
writes is not used. The design settings are in ``flow/config.mk`` and the
constraints in ``flow/rx_logic.sdc``. Nothing of the flow is copied into the
project, and every output is written under a work folder of its own (``WORK_HOME``).

``python3 -m microburst.flow [FOLDER]`` runs the flow alone. The flow bench
(``python3 -m microburst.flowbench``, bench ``flow``) runs it in its signoff
folder, or in ``build/flow/bench`` by hand, starting from an empty work
folder, and then times the final database at each corner on its own. OpenROAD
runs on one thread (``NUM_CORES = 1``), because the bench counts as one core
under signoff.

The bench and its layout fault are declared in benches/flow.toml, which
includes the sign-off configuration and adds only them, and ``make flow`` runs
the bench from there (``signoff sim benches/flow.toml flow``). The sign-off
run does not carry them yet, because the flow takes about an hour (section 7)
and the whole run must end within 60 minutes, so the rows flow_violations,
flow_slack_slow and flow_slack_fast stay open there.

2 Settings
==========

The settings that differ from the platform's defaults are listed below.

====================  ====================  ==================================================
Setting               Value                 Reason
====================  ====================  ==================================================
CORNER                WC                    synthesis maps on the slow Liberty views
CORNERS               slow fast             every repair step sees both corners
SLOW_LIB_FILES        $(WC_NLDM_LIB_FILES)  SS views, 0.63 V, 100 °C
FAST_LIB_FILES        $(BC_NLDM_LIB_FILES)  FF views, 0.77 V, 25 °C
HOLD_SLACK_MARGIN     20 ps                 hold is repaired to 20 ps at either corner
SETUP_SLACK_MARGIN    20 ps                 setup is repaired to 20 ps
CORE_UTILIZATION      45 %                  die from the synthesised cell area
CORE_MARGIN           2 µm                  room for the power ring and the pins
PLACE_DENSITY         0.60
TNS_END_PERCENT       5                     run time, see section 7
SKIP_LAST_GASP        1                     run time
====================  ====================  ==================================================

3 Constraints
=============

The SDC is in ps and fF, as the ASAP7 views are. Both clocks and every
exception are listed below.

===============  ===========================================  ===============================================
Object           Constraint                                   Reason
===============  ===========================================  ===============================================
clk_i            clock clk_ref, 2,000 ps
bclk_i           clock bclk, 1,000 ps                         1 GHz at 8 Gb/s, the fastest bclk of both modes
clk_ref, bclk    asynchronous clock groups                    every crossing passes a sync2 or the Gray FIFO
q_i[7:0]         input delay to bclk's falling edge,          q0 to q7 change on bclk's falling edge and are
                 -max and -min from the lane (section 4)      taken on its rising edge (design review S3)
cmp_i fa_i fb_i  false path from the port                     no relation to clk_ref, and each enters a sync2
rst_ni, bus      input delay 400 ps to clk_ref
outputs          output delay 400 ps to clk_ref, load 2 fF
every path       derate 0.95 early, 1.05 late
===============  ===========================================  ===============================================

The clock groups cover the crossings below.

- The FIFO's write pointer (Gray) and its overflow flag go from bclk to
  clk_ref through sync2. The FIFO's storage is read on clk_ref two cycles
  after its pointer was seen, so its words are stable when read.
- The FIFO's read pointer (Gray) goes from clk_ref to bclk through sync2.
- hold clears word12's byte phase asynchronously, and hold and rst_ni are
  released while bclk is stopped, because hctl holds ck until ring A's first
  edge.

4 q-to-bclk delays
==================

The lane bench prints the shortest and the longest delay from bclk's falling
crossing of vdd/2 to any crossing of q0 to q7 inside the bursts
(q_delay_min_ps and q_delay_max_ps). Every crossing must lie within a quarter
of bclk's period of a falling edge, or the figures are not printed.
``flow/make_q_delays.py`` writes the three runs' figures into
``flow/q_delays.toml``, and the SDC takes the longest delay over the corners
as -max and the shortest as -min, which gives both flow corners the same
window. The delays measured on the schematic lane are given below.

The runs were ``signoff sim`` runs of the lane bench, one a corner, on commit
6cbe8a0 on 2026-12-22 (schematic). Each printed 0 PRBS and 0 resume errors.

======  ==========  ==========  ======================
Corner  Min (ps)    Max (ps)    Used in the SDC
======  ==========  ==========  ======================
tt      40.59       52.38
ss      57.91       74.29       -max
ff      30.43       39.71       -min
======  ==========  ==========  ======================

The whole window lies within the first 75 ps of bclk's low half period of
500 ps, ahead of the rising edge at which word12 takes the byte.

5 Results
=========

The flow bench ran once (``signoff sim``, bench flow, started 2026-12-22
04:19 UTC on commit c2ee3fd). signoff stopped it at the bench's first time-out
of 60 minutes, during KLayout's DRC, after the final database, extraction and
GDS had been written.
The slacks and the router's figures below were then taken from that run's
work folder with the bench's own functions (``flowbench.judge``,
``route_violations``, ``antenna_violations``), by hand, and KLayout's DRC was
started again on its GDS. That DRC run spent more than 16 minutes on one
front-end rule (GATE.ACTIVE.S.4, line 186 of the deck) and was stopped after
19 minutes, so no KLayout DRC count exists for the routed block. The bench's
time-out is now 180 minutes.

Each slack is the worse of the worst setup and the worst hold slack, with a
derate of 0.95 on early and 1.05 on late delays, from an OpenSTA session with
that corner's Liberty views alone, on the final database and its OpenRCX
extraction (``flow/slack.tcl``). The figures are given below.

=========================  ==============  ==============
Figure                     Slow corner     Fast corner
=========================  ==============  ==============
Worst setup slack          -1.102 ns       0.407 ns
Worst hold slack           0.056 ns        0.024 ns
slack_slow_ns, _fast_ns    -1.102 ns       0.024 ns
=========================  ==============  ==============

The detailed router left 0 violations (1,356, 102, 53 and then 0 after its
passes), and the antenna check after routing found 0 nets. The core is about
43 µm square inside a 2 µm margin, with 952 µm² of cells at 51 %
utilisation after the flow's repairs. A picture of the routed block from its
final GDS is in ``doc/plots/flow_routed.png`` (``flow/plot_layout.py``).

The flow took 54 minutes to the final report. KLayout's DRC had run 7
minutes when the bench was stopped, and 19 minutes unfinished when it was run
again by hand. The stages took the times below, with
OpenROAD on one thread and the machine shared with other runs.

====================================  ==========
Stage                                 Wall time
====================================  ==========
Synthesis                             0.7 min
Floorplan and placement               3.4 min
Clock tree and its repair             1.4 min
Global routing (pin access 5.5 min)   6.6 min
Detailed routing                      40.4 min
Fill, final report and extraction     1.2 min
KLayout DRC                           over 19 min
====================================  ==========


6 Layout fault
==============

The layout fault ``tests/faults/flow_route_cut.patch`` (fault flow-route-cut,
aimed at the row flow_violations) ends the detailed router at iteration 1
(DETAILED_ROUTE_END_ITERATION = 1), as a designer might to shorten the flow.
The router then stops after its second pass, and the violations it has not
cleared stay in the routed block, while every later step of the flow still
runs.

The patch was applied to a copy of the project at commit c2ee3fd, and the
flow bench was run there with ``signoff sim`` beside the clean run. Its router
stopped after iteration 1 with 102 violations in its DRC report (41 metal
spacing, 24 end-of-line, 18 recheck, 14 shorts and 5 cut spacing, nearly all
on M1 to M3), where the clean run's router went
on to 0, and the antenna check found 0 nets. signoff stopped that run at the
same 60-minute time-out during KLayout's DRC, so its printed violations and
the row's failure under the fault were not seen. ``signoff run`` with the
fault has not been run.

7 Design failures met
=====================

The secant step of ring_trim does not fit clk_ref's period at the slow
corner. In the Setup state one cycle takes count_q through error (target less
count), the product of error and dx, its absolute value, a shift and the sum
with the slope's absolute value into remain_q and divisor_q. On the
synthesised netlist this path took 3.59 ns at the slow corner against 1.97 ns
(ideal clocks, no wires), and after the clock tree the flow left it at
-1.15 ns with 83 failing endpoints, the worst at remain_q of ring A. Sizing and buffering cannot close it. The fix lies in the logic: the
product is registered in a state of its own ahead of Setup, so that Setup
forms only the absolute values and the sum, or the product is built by
shift and add over several cycles as the quotient is. Neither is made yet, so
the slow corner's slack fails its row.

The first run repaired setup at the floorplan for more than 660 iterations on
that path with no gain. TNS_END_PERCENT = 5 now limits repair to the worst
endpoints, and the repair after global routing took 24 s.

The flow is too slow for the sign-off run. Pin access took 309 s in
global routing and 305 s again in detailed routing, and detailed routing took
40 minutes in all, with OpenROAD on one thread beside other runs. Global
routing used about 26 % of the routing resources of M2 to M4, so the time is
not a sign of congestion. No setting that shortens it has been tried yet.

The flow's own ``make lvs`` fails as installed, so it is not run, and no LVS
figure is counted.
