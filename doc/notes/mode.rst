.. ==============================================================================
.. mode.rst    half-speed mode and code retention on transistors
.. ==============================================================================

Half-speed mode notes
=====================

1. Mode bench
-------------

The mode bench (``python3 -m microburst.modebench``, bench ``mode``) runs the
whole transistor lane through one stimulus of three bursts: 8 Gb/s in band 0,
4 Gb/s in band 1 and 8 Gb/s in band 0 again, with 20 ns of hold between them.
band and every ring code bit that differs between the two bands' stored codes
switch in the middle of each hold, as rx_seq applies a mode change in hold. The
trim code is not touched. Every figure comes from runs made in the bench at its
own corner, in this order:

#. ring code tables in both bands (ring A, preset 0), the comparator against
   trim code, and the logic's training in Icarus from reset to ready in band 0
   followed by a mode change into band 1 (``training.train`` with both bands),
   which gives the trim code and four ring codes,
#. each ring alone on transistors at its code in each band, against 4 and
   2 GHz, and the polarity latch deck,
#. vref for 37.9 % received duty cycle on the first burst's postamble (lane
   notes, section 2), which serves the whole stimulus,
#. the mode deck, whose figures are printed as soon as it ends,
#. the model's characterisation at the trained codes in each band, and the
   model on each burst with its band's parameters.

Each burst is a stream at its own rate from the start of its 16 UI lead: the
1-0 preamble, its share of one PRBS7 sequence (16, 34 and 18 bits), a 12 UI
postamble and 4 UI of low line before hold is asserted. Hold is released
0.37 UI off the bit grid about 1 ns before each preamble. The neighbours carry
their own PRBS at the burst's rate and run on through the hold that follows,
as in the lane's hold, while the victim's line is low. The first burst's bits are counted from its first PRBS bit, and the
later bursts' from the third, as after any hold, which gives 16, 32 and 16
bits, 64 in all.

The 8 Gb/s bursts are kept to the length that the change needs, because the
deck runs on the lane's 2 ps cap throughout (architecture budget of 0.8 times
the lane bench). The hold that follows the band-1 burst runs on that cap up to
its switch back to band 0, because its stretch without the cap stopped on
"timestep too small" 0.8 ns in at tt when the neighbours were quiet in hold
(section 3).

The bench prints the figures below.

================================== =================================================================
Figure                             Meaning
================================== =================================================================
errors, bits                       errors and bits compared over the three bursts (rows half_errors,
                                   half_bits)
b0_errors ... b2_bits              the same for each burst
code_a_0 ... code_b_1              the logic's ring codes in each band
ring_a_0_error_pct ...             each ring at its code on transistors, from the band's target
trim_code, vref_mv                 the logic's trim code and the lane's vref
energy_half_pj_per_bit             vdd power over the band-1 burst's PRBS, per bit at 4 Gb/s
latch_margin_ps, latch_before_ps,  the polarity latch over the three bursts (lane notes, section 1)
latch_after_ps
b0_margin_ui ... b2_margin_ui      signed worst sampling margin of each burst, in its own UI
b0_centre_offset_ps ...            half the worst opening less the worst closing margin, positive late
b0_swallowed ... b2_swallowed      pulses of each burst, preamble and postamble included, lost before dd
b0_model_margin_ui ...             the model's margin on each burst with its band's parameters
b0_margin_agreement_pct ...        abs(model - transistors) / transistors x 100, each burst
b0_model_swallowed ...             the model's lost pulses on each burst
swallowed_gap                      sum over the bursts of abs(model - transistors) lost pulses, held at
                                   0 (row mode_swallowed_equal)
================================== =================================================================

2. Results
----------

The table gives the mode bench's figures in the whole CI run on a clean clone
of commit 7cdc4b5 (schematic; the model lines from the model on the same run's
characterisation). Every counted bit was carried at every corner.

=============================== ========= ========= =========
Figure                          tt        ss        ff
=============================== ========= ========= =========
errors, bits                    0, 64     0, 64     0, 64
code_a_0, code_a_1              845, 988  169, 92   1389, 1706
ring_a_1_error_pct              0.0090    0.0371    -0.0037
vref_mv                         399.8     381.9     416.7
energy_half_pj_per_bit          1.52      1.13      2.11
b0_margin_ui                    0.252     0.235     0.235
b1_margin_ui                    0.205     0.203     0.150
b2_margin_ui                    0.288     0.281     0.264
b0_centre_offset_ps             -1.9      -2.3      -5.2
b1_centre_offset_ps             -43.1     -43.4     -56.0
b2_centre_offset_ps             -4.7      -3.0      -9.1
latch_before_ps                 44.3      25.7      53.2
latch_after_ps                  34.0      43.9      30.2
b1_model_margin_ui              0.219     0.211     0.178
b1_margin_agreement_pct         6.9       4.1       18.3
swallowed_gap                   0         0         0
mode deck, minutes              22.2      21.2      23.5
whole bench, minutes            37.8      35.9      39.1
=============================== ========= ========= =========

At 4 Gb/s the clock sits 43 to 56 ps early in its 250 ps bit, because ddel's
stand-in gate still carries band loads that pctl's gate does not (design
review, V2), but the margin left is 0.15 UI or more. The short 8 Gb/s bursts
sample up to 9.1 ps early at ff; no row holds them, and the lane bench's own
sampling point (0.8, 0.5 and -2.1 ps in the same run) is read over 161 bits.
Energy per bit at half speed is the larger because the termination and the
bias do not scale with the bit rate. The model's characterisation in both
bands took 10.2 to 11.2 minutes of each bench.

Earlier ``signoff sim`` runs of the bench at tt and ss on the working tree
after commit 939b669, with the neighbours low in the holds, gave the same
errors, codes and band-1 margins within 0.003 UI.

3. Design failures
------------------

The failures below were met while the bench was brought up.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first mode deck at tt stopped on "timestep too small" at 45.2 ns,
       0.8 ns into the hold that follows the band-1 burst.
     - That part of the hold ran without the step cap, as the lane's hold
       does, and the step control failed there with the rings held in band 1
       (ngspice named the node hold, with singular-matrix warnings on fdac's
       inner nodes). The same stretch after a band-0 burst, and the stretch
       of band 1 held before its burst, ran.
     - The hold after a band-1 burst keeps the 2 ps cap until its switch to
       band 0. The deck's later parts, run on the cap after the stop, had
       carried all 64 bits with no error.
   * - The mode deck at ff stopped on "timestep too small" at 9.07 ns, 0.8 ns
       into the first hold, with the neighbours low through the hold.
     - Without any source edge in the hold the step grew to about a
       fiftieth of the run. In the lane's hold the neighbours keep running,
       so their edges bound the step, and that hold has run at every corner.
     - The neighbours run on through each hold at the rate of the burst
       before it.
