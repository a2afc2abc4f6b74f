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
to the final report. ORFS reads the SystemVerilog sources itself through the
read_slang front end built into Yosys (``SYNTH_HDL_FRONTEND = slang``), so the
generic netlist that ``make rtl`` writes is not used. The design settings are
in ``flow/config.mk`` and the constraints in ``flow/rx_logic.sdc``. Nothing of
the flow is copied into the project, and every output is written under a work
folder of its own (``WORK_HOME``), never into ``$FLOW_HOME``.

The flow bench (``python3 -m microburst.flowbench``, bench ``flow``) is part of
the sign-off configuration, with its layout fault. It runs the flow in its
signoff folder from an empty work folder, then times the final database at
each corner on its own, and prints the figures below. A missing report, log or
figure fails the bench.

=============================  ======================================================
Figure                         Source
=============================  ======================================================
violations                     route_violations plus antenna_violations
route_violations               entries of the detailed router's DRC report
antenna_violations             net violations of the antenna check after routing
slack_slow_ns                  worse of setup and hold slack at the slow corner
slack_fast_ns                  worse of setup and hold slack at the fast corner
setup_*_ns, hold_*_ns          worst setup and hold slack at each corner
synthesis_min to finish_min    wall time of each stage, from the flow's step logs
wall_min                       the bench from start to its last figure
=============================  ======================================================

Each stage's time is the sum of the elapsed times that the flow's own time
command writes at the end of each step log (``1_*`` synthesis, ``2_*``
floorplan, ``3_*`` place, ``4_*`` cts, ``5_*`` route, ``6_*`` finish). A step
log without its time line fails the bench.

OpenROAD runs on four threads (``NUM_CORES = 4``, set in
``microburst/flow.py``), so that the flow ends within the lane bench's time at
tt in a sign-off run, where eight benches run side by side. The bench's
time-out is 60 minutes, which leaves room for a machine 2.6 times slower than
the one that gave the figures below.

KLayout's DRC of the final GDS is not part of the bench, because it takes
about 40 minutes on one core (section 6). It runs outside the sign-off run as
a make target. The make targets of the flow are listed below.

======================  ==============================================================
Target                  Action
======================  ==============================================================
``make flow``           ``signoff sim signoff/microburst.toml flow --corner tt``
                        into build/signoff/flow
``make flow-drc``       KLayout's DRC of the bench's final GDS with the flow's own
                        deck on one thread, counted by rule into build/flow/drc
                        (``FLOW_GDS`` and ``FLOW_DRC`` choose another GDS and folder)
``make flow-gcd``       the flow's own asap7 gcd design through the stock flow into
                        build/flow/gcd, then its DRC as above
======================  ==============================================================

``python3 -m microburst.flow FOLDER [NAME=VALUE ...]`` runs the flow alone
into FOLDER, with trial settings that override the design's own, and
``python3 -m microburst.flow drc GDS FOLDER`` runs the DRC of one GDS. The
DRC uses a run-time copy of the deck in FOLDER, in which ``threads(8)`` is
replaced by ``threads(1)``, and writes ``drc.lyrdb``, ``drc.log`` and the
count by rule in ``drc_rules.txt``.

2 Settings
==========

The settings that differ from the platform's defaults are listed below.

=====================  ======================  ==================================================
Setting                Value                   Reason
=====================  ======================  ==================================================
CORNER                 WC                      synthesis maps on the slow Liberty views
CORNERS                slow fast               every repair step sees both corners
SLOW_LIB_FILES         $(WC_NLDM_LIB_FILES)    SS views, 0.63 V, 100 °C
FAST_LIB_FILES         $(BC_NLDM_LIB_FILES)    FF views, 0.77 V, 25 °C
HOLD_SLACK_MARGIN      20 ps                   hold is repaired to 20 ps at either corner
SETUP_SLACK_MARGIN     20 ps                   setup is repaired to 20 ps
CORE_UTILIZATION       45 %                    die from the synthesised cell area
CORE_MARGIN            2 µm                    room for the power ring and the pins
PLACE_DENSITY          0.60
TNS_END_PERCENT        5                       run time, see section 8
SKIP_LAST_GASP         1                       run time
MIN_CLK_ROUTING_LAYER  M2                      M4 and M5 rules of the deck, see section 6
MAX_ROUTING_LAYER      M3                      M4 and M5 rules of the deck, see section 6
IO_PLACER_H, _V        M2, M3                  pins on the routing layers
DONT_USE_CELLS         platform's list and     M1 rules of the deck at the router's pin
                       AND3x1, OR3x1,          access, see section 6
                       OAI21x1, AOI21x1
NUM_CORES              4                       run time in the sign-off run (section 1)
=====================  ======================  ==================================================

The platform sets DONT_USE_CELLS after the design's settings are read, so
``flow/config.mk`` sets the whole list with ``override``.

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

In the whole sign-off run (``.ci/run`` on a clean clone of commit a601503,
started 2026-12-22 19:40 UTC, with nothing else running), which carries the
ring_trim rebuilt with reciprocal counting, the flow bench printed the figures
below, from the routed layout. The bench ran beside seven other benches and
took 9.4 minutes, against 23.1 minutes for the lane bench at tt. The core held
588 µm² of cells at 49 % utilisation.

=========================  ==============  ==============
Figure                     Slow corner     Fast corner
=========================  ==============  ==============
Worst setup slack          0.088 ns        0.415 ns
Worst hold slack           0.052 ns        0.021 ns
slack_slow_ns, _fast_ns    0.052 ns        0.021 ns
=========================  ==============  ==============

The router and the antenna check left 0 violations. The stages took 0.23
(synthesis), 0.40 (floorplan), 1.07 (place), 0.28 (clock tree), 6.53 (route)
and 0.39 minutes (finish). The picture of the routed block
(``doc/plots/flow_routed.png``) is drawn from that run's final GDS by
``python3 flow/plot_layout.py GDS doc/plots/flow_routed.png "rx_logic on
a601503 (signoff run)"``.

The runs described in the rest of this section and in sections 6 and 7 were
made before the rebuilt ring_trim, on the earlier logic, and the slow
corner's setup slack they give is that logic's. The flow bench ran with ``make flow`` (``signoff sim
signoff/microburst.toml flow --corner tt --out build/signoff/flow``) on commit
f8a90a7, started 2026-12-22 18:57 UTC on the shared eight-core machine, beside
other work and one KLayout DRC. Every figure below comes from the routed
layout, that is the final database and its OpenRCX extraction.

Each slack is the worse of the worst setup and the worst hold slack, with a
derate of 0.95 on early and 1.05 on late delays, from an OpenSTA session with
that corner's Liberty views alone (``flow/slack.tcl``). The printed figures are
given below.

=========================  ==============  ==============
Figure                     Slow corner     Fast corner
=========================  ==============  ==============
Worst setup slack          -1.145 ns       0.406 ns
Worst hold slack           0.053 ns        0.020 ns
slack_slow_ns, _fast_ns    -1.145 ns       0.020 ns
=========================  ==============  ==============

The detailed router left 0 violations after seven passes (1,639, 323, 180, 7,
1, 1 and 0), and the antenna check after routing found 0 nets, so violations
is 0. Global routing used 35 % of the routing resources of M2 and 25 % of M3.
The core is about 43 µm square inside a 2 µm margin, with 973 µm² of cells at
51 % utilisation after the flow's repairs.

The stage times of that run are listed below, beside those of the first bench
run on commit fde7439 (``make flow``, 2026-12-22 16:31 UTC), which routed on
the platform's layers M2 to M7 with the platform's cells and printed
slack_slow_ns = -1.160 ns, slack_fast_ns = 0.023 ns and 0 violations.

========================================  ===========  ===========
Stage                                     f8a90a7      fde7439
========================================  ===========  ===========
Synthesis                                 0.28 min     0.31 min
Floorplan                                 0.52 min     0.45 min
Place                                     1.05 min     1.03 min
Clock tree                                0.71 min     0.53 min
Route (global 0.99 and 1.00,              6.95 min     6.15 min
detailed 5.89 and 5.08)
Finish                                    0.46 min     0.44 min
Bench in all, with both corners' timing   10.44 min    9.37 min
========================================  ===========  ===========

An earlier picture of the routed block was drawn from
the final GDS of the run on f8a90a7 by ``flow/plot_layout.py``, with
``python3 flow/plot_layout.py GDS doc/plots/flow_routed.png "rx_logic on
f8a90a7 (make flow)"``. It shows the whole block and a 3 µm detail at its
centre, with logic cells, fill, decap and tap cells, the power grid (M5 and M6
stripes, and the M1 rails in the detail) and the signal routes of each layer
in colours of their own.

6 KLayout DRC
=============

6.1 Runs
--------

KLayout 0.30.8 ran the flow's own deck (``asap7.lydrc``) on one thread with
``make flow-drc``. The deck works in its deep (hierarchical) mode, so a marker
that lies wholly inside a cell is reported once for that cell, and once more
for each orientation variant of the cell (KLayout's m0 and r0), never once for
each instance. The column "in cells" counts such markers. Every other marker
lies in the top cell, between cells, vias and wires.

The runs are listed below. The flow's own gcd design went through the stock
flow with NUM_CORES = 4 into build/flow/gcd in 1.9 minutes, and its DRC was
then run by ``make flow-drc`` and again by ``make flow-gcd``, which runs both.

==========================================  =========  ========  ==========  ===========
Run                                         Markers    In cells  Wall time   Peak memory
==========================================  =========  ========  ==========  ===========
rx_logic, bench run on fde7439              278        34        37.7 min    5.7 GB
rx_logic, trial with padding                207        35        39.5 min    6.3 GB
rx_logic, trial on M2 and M3                202        34        39.6 min    5.5 GB
rx_logic, settings of f8a90a7               70         34        41.3 min    6.0 GB
gcd of the flow                             41         9         0.5 min     0.4 GB
==========================================  =========  ========  ==========  ===========

Two steps at one front-end rule of the deck (GATE.ACTIVE.S.4) took 21
minutes of the run on fde7439 and 25 minutes of the run with the settings of
f8a90a7. The trials are described in section 6.3. The trial with the
settings of f8a90a7 and the bench run on f8a90a7 wrote the same final DEF and
netlist line for line, and their GDS files differ only in the time stamps of
the structures, so that DRC is the bench run's own.

6.2 Count by rule
-----------------

The deck names two rules together with their descriptions (a comma is
missing between them), and KLayout lists them by the joined text, which the
count cuts at the colon (LIG.LISD.S.7LIG.LISD.S.7, LIG.SDT.S.8LIG.SDT.S.8).
The deck gives M1.S.2 a blank name, listed here as M1.S.2. The counts by rule
are given below, with the place of the markers as found in the layout.

================  ========  ========  =======  =================================================
Rule              fde7439   f8a90a7   gcd      Place of the markers
================  ========  ========  =======  =================================================
M1.S.2 (blank)    116       1         9        router's V1 landing on M1 pins of AND3x1 and
                                               OR3x1 (one on AOI211x1 on f8a90a7)
M4.S.5            54        0         0        M4 wire ends on adjacent tracks
M1.S.6            41        0         0        router's V1 landing on M1 pins of OAI21x1 and
                                               AOI21x1
V1.S.4            29 (6)    30 (6)    3 (2)    router's V1 on HAxp5, NAND2x1 and others, and
                                               inside DFFASRHQNx1 and DFFHQx4
LIG.LISD.S.7      12 (12)   12 (12)   0        inside TIEHIx1 and TIELOx1
M4.S.3            6         0         0        M4 wire ends on adjacent tracks
V0.S.1            5 (5)     5 (5)     0        inside DFFASRHQNx1, TIEHIx1 and TIELOx1
M4.S.4            4         0         0        M4 wire ends on adjacent tracks
V5.M6.AUX.2       3 (3)     2 (2)     2 (2)    inside the power grid's via cells
LIG.S.4-5         2 (2)     2 (2)     2 (2)    inside DFFHQx4
LIG.SDT.S.8       2 (2)     2 (2)     0        inside DFFASRHQNx1
V4.M5.AUX.2       2 (2)     2 (2)     2 (2)    inside the power grid's via cells
GATE.ACTIVE.S.4   1 (1)     2 (2)     0        inside AO211x2
V2.M3.AUX.2       1 (1)     1 (1)     1 (1)    inside a generated via cell
GATE.S.1          0         11        22       FILLERxp5 beside BUFx2 and INVx1 (gcd: BUFx3)
Total             278 (34)  70 (34)   41 (9)
================  ========  ========  =======  =================================================

The figures in parentheses are the markers inside cells.

The kit's own design also breaks M1.S.2, V1.S.4, LIG.S.4-5, GATE.S.1,
V2.M3.AUX.2, V4.M5.AUX.2 and V5.M6.AUX.2. LIG.LISD.S.7, V0.S.1, LIG.SDT.S.8 and
GATE.ACTIVE.S.4 lie wholly inside library cells that gcd does not use (on
f8a90a7, 546 TIEHIx1 tie the unused set input of 515 DFFASRHQNx1 and the
unused reset input of 31), so the kit's cells break them by
themselves, and no placement or routing setting moves them. The rules that
come from this block's routing are M4.S.3, M4.S.4 and M4.S.5, which the
router's technology LEF does not hold, and M1.S.6, where the router lands V1
on the pins of OAI21x1 and AOI21x1. M1.S.2 has the same cause on AND3x1 and
OR3x1, of which the block holds 468 against gcd's 28. Nearly every marker in
the top cell lies within one cell's outline, among the router's vias, so
hardly any comes from two cells placed side by side, except GATE.S.1 beside
FILLERxp5.

6.3 Trials
----------

Each trial ran the flow by hand with ``python3 -m microburst.flow
build/flow/NAME SETTING ...``, took its figures from the work folder with the
bench's own functions (``flowbench.figures``), and ran the DRC with ``make
flow-drc FLOW_GDS=... FLOW_DRC=...``. The trials and their figures are given
below. The flow time is the sum of the stage times.

======================  ====================================  ========  =======  =======  =======  ==================  ========
Trial                   Settings added                        Commit    Markers  M1.S.2   M1.S.6   M4.S.3 to M4.S.5    Flow
======================  ====================================  ========  =======  =======  =======  ==================  ========
none (bench run)                                              fde7439   278      116      41       64                  8.9 min
padding                 CELL_PAD_IN_SITES_GLOBAL_PLACEMENT    7965252   207      76       53       30                  7.6 min
                        and _DETAIL_PLACEMENT = 1
M2 and M3               MAX_ROUTING_LAYER = M3,               7965252   202      95       47       0                   10.4 min
                        MIN_CLK_ROUTING_LAYER = M2,
                        IO_PLACER_H = M2, IO_PLACER_V = M3
M2 and M3, cells        as above, and DONT_USE_CELLS with     0a95be6   70       1        0        0                   9.7 min
                        AND3x1, OR3x1, OAI21x1 and AOI21x1
======================  ====================================  ========  =======  =======  =======  ==================  ========

Every trial routed with 0 router and 0 antenna violations. The slacks at the
slow and fast corners were -1.151 and 0.022 ns with padding, -1.120 and
0.019 ns on M2 and M3, and -1.145 and 0.020 ns with the cells left out.

Padding cleared no rule. It moved the counts of the rules that the routing
sets, because the routes changed, which agrees with the finding that the
markers do not come from neighbouring cells. Routing on M2 and M3 alone
cleared every M4 marker, at 25 to 35 % use of the two layers and about a
minute more of routing. Leaving out the four x1 cells cleared M1.S.6 and all but one
M1.S.2, and synthesis took their x2 forms (142 AND3x2, 106 OR3x2) and others
in their place. Both are now the design's settings. The new placement put
FILLERxp5 beside BUFx2 and INVx1 in 11 places, which breaks GATE.S.1 as in
gcd. Fill without FILLERxp5 has not been tried.

7 Layout fault
==============

The layout fault ``tests/faults/flow_route_cut.patch`` (fault flow-route-cut,
aimed at the row flow_violations) ends the detailed router at iteration 0
(DETAILED_ROUTE_END_ITERATION = 0), as when a designer looks at the router's
first pass while debugging and leaves the setting in. The router then stops
after its first pass, and the violations it has not cleared stay in the
routed block, while every later step of the flow still runs.

The patch was applied to a copy of the project at commit f8a90a7
(``git archive`` into build/fault/flow-route-cut, then ``make all``), and the
flow bench was run there with ``signoff sim signoff/microburst.toml flow
--corner tt``. It printed violations = 1639, all from the router's DRC report
(614 end-of-line keep-out, 397 recheck, 289 metal spacing, 215 shorts, 122
end-of-line spacing and 2 cut shorts; 1,221 on M2, 220 on M3, 196 on M1 and 2
on V2), with 0 antenna violations, and signoff reported flow_violations as
missed. The run took 7.1 minutes against 10.4 for the clean bench run (route
stage 3.3 against 7.0 minutes), because the steps ahead of detailed routing
still take about 4.5 minutes. The fault's first form, on fde7439 with the
platform's routing layers, printed 1,498 violations in 6.6 minutes against
9.4. ``signoff run`` with the fault has not been run.

8 Design failures met
=====================

The secant step of ring_trim does not fit clk_ref's period at the slow
corner. In the Setup state one cycle takes count_q through error (target less
count), the product of error and dx, its absolute value, a shift and the sum
with the slope's absolute value into remain_q and divisor_q. On the
synthesised netlist this path took 3.59 ns at the slow corner against 1.97 ns
(ideal clocks, no wires). In the bench run on f8a90a7 the worst setup slack at
the slow corner is -1.145 ns, at remain_q[20] of ring_trim, and the flow's
final report counts 83 failing setup endpoints. Sizing and buffering cannot
close it. The fix lies in the logic: the product is registered in a state of
its own ahead of Setup, so that Setup forms only the absolute values and the
sum, or the product is built by shift and add over several cycles as the
quotient is. ring_trim was rebuilt with reciprocal counting and its secant
step by shift and add over cycles (logic notes, section 6), and the routed
logic of the sign-off run on a601503 meets the slow corner with 0.088 ns of
setup and 0.052 ns of hold slack (section 5).

The first run repaired setup at the floorplan for more than 660 iterations on
that path with no gain. TNS_END_PERCENT = 5 now limits repair to the worst
endpoints.

On one thread the flow took 54 minutes to its final report (detailed routing
40 minutes) beside other runs, too long for the sign-off run. With OpenROAD on
four threads the bench takes about 10 minutes, and KLayout's DRC, which takes
about 40 minutes on one core, runs outside the sign-off run.

KLayout's DRC finds markers in layouts that the router leaves clean, because
the kit's deck holds rules that the router's technology LEF does not, and
because some of the kit's own cells break the deck by themselves (section
6.2). After the settings of section 6.3, 70 markers remain, all under rules
that gcd also breaks or inside library cells.

The flow's own ``make lvs`` fails as installed, so it is not run, and no LVS
figure is counted.
