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

2 Settings
==========

The settings that differ from the platform's defaults are listed below.

====================  ===================  ==================================================
Setting               Value                Reason
====================  ===================  ==================================================
CORNER                WC                   synthesis maps on the slow Liberty views
CORNERS               slow fast            every repair step sees both corners
SLOW_LIB_FILES        $(WC_NLDM_LIB_FILES) SS views, 0.63 V, 100 °C
FAST_LIB_FILES        $(BC_NLDM_LIB_FILES) FF views, 0.77 V, 25 °C
HOLD_SLACK_MARGIN     20 ps                hold is repaired to 20 ps at either corner
SETUP_SLACK_MARGIN    20 ps                setup is repaired to 20 ps
CORE_UTILIZATION      45 %                 die from the synthesised cell area
CORE_MARGIN           2 µm                 room for the power ring and the pins
PLACE_DENSITY         0.60
TNS_END_PERCENT       5                    run time, see section 7
SKIP_LAST_GASP        1                    run time
====================  ===================  ==================================================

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
cmp_i, fa_i,     false path from the port                     no relation to clk_ref, and each enters a sync2
fb_i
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

Q_DELAY_TABLE

5 Results
=========

RESULTS_TEXT

6 Layout fault
==============

FAULT_TEXT

7 Design failures met
=====================

FAILURES_TEXT
