.. ==============================================================================
.. lane.rst    design notes of the lane integration
.. ==============================================================================

Lane integration notes
======================

1. Failures met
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

2. State of the lane
--------------------

Each ring now restarts one stage delay (about 30 ps at tt) after the stages'
reset net falls, at every pulse, and the polarity latch stores the level that
ck holds or is about to take. In a development run at tt with the whole first
burst and 2 ns of hold, a pulse froze a ring 21 to 116 ps after the ring's
last edge, and the latch input's nearest edge was at least 35 ps from the
freeze. Ring A and ring B stay in phase through both bursts, and the
clock samples the delayed data near the middle of the eye, which is about
85 ps wide at a 38 % received duty cycle.

The lane bench in ``signoff run`` (schematic, whole stimulus, 3 ps maximum
step, on a clean clone) gave the figures below.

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

The worst sampling margin at tt, 0.009 UI, falls on the second PRBS bit after
the hold, which was still received correctly. Inside the first burst the
clock stays at least 17 ps (0.14 UI) from every data edge.

The rings cannot reach 4 GHz at ss (3.32 GHz at code 0), so the lane is not
trimmed at ss and makes errors there.

3. Run time
-----------

The lane deck holds about 1,950 transistors, and the BSIM-CMG model costs
about 14 us a device and iteration. A run of 22 ns took 15 to 19 minutes at a
3 ps maximum step. In ``signoff run`` the three lane corners run side by side,
each with its code searches and the whole stimulus of about 52 ns, and the
whole run took 33 to 38 minutes. A ring at a 3 ps step runs 0.3 % slower than at 1 ps, and the code
search uses the same step as the lane.
