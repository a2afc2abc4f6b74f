.. ==============================================================================
.. lane.rst    design notes of the lane integration
.. ==============================================================================

Lane integration notes
======================

1. Failures met
---------------

Each failure met while closing the lane is kept here with its cause and fix.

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

2. State of the lane
--------------------

The lane bench at tt (``signoff sim signoff/microburst.toml lane --corner tt``,
the whole stimulus, 3 ps maximum step) gave the figures below.

============================== ==========================
Figure                         Lane bench at tt
============================== ==========================
prbs_errors                    62 (of which 19 missing)
prbs_bits                      108
resume_errors                  8
resume_bits                    40
energy_pj_per_bit              0.61
duty_cycle_pct (pad)           39.7
comparator_duty_pct            37.2
latch_margin_ps                0.42
sampling_margin_ui             0.049
codes (trim, rings)            32, 199 (ring error -0.14 %)
============================== ==========================

A shortened development run (40 PRBS bits, 2 ns of hold, 34 PRBS bits) gave
10 errors in 40 and 13 in 34. The lane recovers a clock from the first
preamble bit, both rings run at 4 GHz between restarts, and hold and the armed
restart behave as planned. The errors come from three faults that are not
fixed yet:

- A pulse still starts about 0.8 UI after its data edge, because the
  comparator output drives three s2d cells and its edges are slow. A ring that
  is frozen within a few picoseconds of its own edge latches a level in
  transit, restarts with the wrong polarity, and its clock shows a glitch of
  about 30 ps. The interpolated clock then loses edges while the two rings
  run in antiphase.
- Pulses of about 41 ps are shorter than the 62.5 ps the presets were sized
  for.
- The sampling point has not been measured on a lane without glitches, so the
  skew of ddel against the clock path is still unknown.

The next steps are a buffered comparator output with one branch for the
pulse sets, pulse starts before the replica's own s2d, and then the ddel skew
from the sampling margin that the lane bench prints.

3. Run time
-----------

The lane deck holds about 1,900 transistors, and the BSIM-CMG model costs
about 14 us a device and iteration. A run of 22 ns took 15 to 19 minutes at a
3 ps maximum step, and the lane bench at tt took 45 minutes with its code
searches for the whole stimulus of about 52 ns. A ring at a 3 ps step runs 0.3 % slower than at 1 ps, and the code
search uses the same step as the lane.
