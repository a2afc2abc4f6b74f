.. ==============================================================================
.. mode.rst    half-speed mode and code retention on transistors
.. ==============================================================================

Half-speed mode notes
=====================

1. Mode bench
-------------

The mode bench (``python3 -m microburst.modebench``, bench ``mode``) runs the
whole transistor lane through one stimulus of three bursts: 8 Gb/s in band 0,
4 Gb/s in band 1 and 8 Gb/s in band 0 again, with 10 ns of hold between them.
band and every ring code bit that differs between the two bands' stored codes
switch in the middle of each hold, as rx_seq applies a mode change in hold. The
trim code is not touched. rx_seq itself waits 16 reference cycles (32 ns) in
hold before it applies the new band, so the deck's holds are shorter than a
real mode change. The held lane is static apart from the switch, so only the
time from the switch to the release matters, and that is 4.5 ns or more
(section 4 gives the band-1 figures after holds of 20 and 10 ns). Every figure
comes from runs made in the bench at its own corner, in this order:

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
1-0 preamble, its share of one PRBS7 sequence (16, 66 and 18 bits), a
postamble and 4 UI of low line before hold is asserted. The postamble is
12 UI in the first burst, whose postamble sets vref, and in the last, whose
bits must leave the deserialiser before the run ends, and 4 UI in the band-1
burst. Hold is released
0.37 UI off the bit grid about 1 ns before each preamble. The neighbours carry
their own PRBS at the burst's rate and run on through the hold that follows,
as in the lane's hold, while the victim's line is low. The first burst's
bits are counted from its first PRBS bit, and the later bursts' from the
third, as after any hold, which gives 16, 64 and 16 bits, 96 in all. The
band-1 burst alone carries the 64 counted bits at 4 Gb/s. The 8 Gb/s bursts
cannot be cut to 8 bits, because the data alignment of so short a burst
matches its 1-0 preamble and postamble one period off.

The 8 Gb/s bursts are kept to the length that the change needs, because the
bursts run on the lane's 2 ps cap (architecture budget of 0.8 times the lane
bench). The cap is lifted in each hold but for 16 UI after hold is asserted,
0.5 ns either side of each switch and 4 UI ahead of each release, as in the
lane deck. The neighbours' edges still bound the step in the holds.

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
of commit 34f7c2d (schematic; the model lines from the model on the same run's
characterisation). Every counted bit was carried at every corner.

=============================== ========= ========= =========
Figure                          tt        ss        ff
=============================== ========= ========= =========
errors, bits                    0, 96     0, 96     0, 96
b1_bits (4 Gb/s)                64        64        64
code_a_0, code_a_1              845, 988  169, 92   1389, 1706
ring_a_1_error_pct              0.0090    0.0371    -0.0037
vref_mv                         399.8     381.9     416.7
energy_half_pj_per_bit          1.50      1.10      2.08
b0_margin_ui                    0.252     0.235     0.235
b1_margin_ui                    0.198     0.195     0.143
b2_margin_ui                    0.275     0.249     0.255
b0_centre_offset_ps             -1.9      -2.3      -5.2
b1_centre_offset_ps             -41.7     -42.2     -54.7
b2_centre_offset_ps             -5.1      -7.5      -8.0
latch_before_ps                 43.0      19.4      55.8
latch_after_ps                  27.1      43.9      10.0
b1_model_margin_ui              0.213     0.204     0.173
b1_margin_agreement_pct         7.7       4.8       21.7
swallowed_gap                   0         0         0
mode deck, minutes              21.5      20.7      22.7
whole bench, minutes            38.0      36.3      39.7
=============================== ========= ========= =========

At 4 Gb/s the clock sits 42 to 55 ps early in its 250 ps bit, because ddel's
stand-in gate still carries band loads that pctl's gate does not (design
review, V2), but the margin left is 0.14 UI or more. The short 8 Gb/s bursts
sample up to 8.0 ps early at ff; no row holds them, and the lane bench's own
sampling point (0.8, 0.5 and -2.1 ps in the same run) is read over 161 bits.
Energy per bit at half speed is the larger because the termination and the
bias do not scale with the bit rate. The model's characterisation in both
bands took 10.8 to 11.9 minutes of each bench.

The whole CI run on commit 7cdc4b5, with 20 ns holds and 32 counted bits at
4 Gb/s, gave the same errors and codes, b1_margin_ui of 0.205, 0.203 and
0.150 and b1_centre_offset_ps of -43.1, -43.4 and -56.0 ps. The 10 ns holds,
the longer band-1 burst and the neighbours' bits in the holds all differ
between the two runs, so the 1.3 to 1.4 ps move of the band-1 sampling point
is not assigned to one of them.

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
     - The hold after a band-1 burst kept the 2 ps cap until its switch to
       band 0. The deck's later parts, run on the cap after the stop, had
       carried all 64 bits with no error. Once the neighbours ran on through
       the holds (next row) that hold ran without the cap at tt, ss and ff
       (section 4).
   * - The mode deck at ff stopped on "timestep too small" at 9.07 ns, 0.8 ns
       into the first hold, with the neighbours low through the hold.
     - Without any source edge in the hold the step grew to about a
       fiftieth of the run. In the lane's hold the neighbours keep running,
       so their edges bound the step, and that hold has run at every corner.
     - The neighbours run on through each hold at the rate of the burst
       before it.
   * - With a 4 UI postamble on the last burst as well, the mode bench at ss
       counted 3 errors in burst 2 (signoff sim on the working tree after
       commit 7955e5c).
     - The last three counted bits of burst 2 were still inside the
       deserialiser when the run ended, so the bench read them as errors. The
       lane carried them, and the band-1 burst with the same postamble had no
       error.
     - The last burst keeps the 12 UI postamble, and only the band-1 burst,
       which has a hold after it, ends on 4 UI.
   * - With the 8 Gb/s bursts cut to 8 PRBS bits, to pay for 64 counted bits
       at 4 Gb/s, the bench's own tests failed: burst 0 printed no margin
       (``measure.data_latency``, 6 of 8 matched edges one period off).
     - So short a burst is mostly its 1-0 preamble and postamble, which match
       the data edges equally well one period either way.
     - The 8 Gb/s bursts keep 16 and 18 PRBS bits. No deck was run on the
       shorter bursts.

4. Run time
-----------

The architecture gives the mode bench 0.8 times the lane bench at the same
corner of the same run. The bench's time goes to the mode deck and to the
model's characterisation in both bands, and most of the deck's points fall in
the three bursts, which run on the lane's 2 ps cap as the lane's bursts do.
The attempts below were run with ``signoff sim`` at tt on the working tree
after commit 7955e5c (schematic). Those runs shared the machine with three to
eight other simulations, so their minutes compare only roughly, and the point
counts are the better measure.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Attempt
     - Deck points
     - Deck minutes
     - Effect
   * - As in the whole CI run on 7cdc4b5 (20 ns holds, cap kept in the hold
       after the band-1 burst, interpolator characterised once a band)
     - not counted
     - 22.2 (CI)
     - b1_margin_ui 0.205, b1_centre_offset_ps −43.1
   * - 1. The interpolator deck run once for both bands, because its sources
       do not depend on the band
     - unchanged
     - unchanged
     - model characterisation 0.2 minutes shorter, the same parameters
   * - 2. The cap lifted in the hold after the band-1 burst, now that the
       neighbours run through it
     - 21,666
     - 17.6
     - that hold took 2,785 points in place of about 5,000, and ran at tt,
       ss and ff; b1 0.2047 UI, −43.09 ps, as in CI
   * - 3. A 4 UI postamble on the band-1 burst and the last burst
     - 20,062
     - 15.2
     - b1 unchanged, b2_margin_ui 0.2801, but 3 bits lost at ss to the run's
       end (section 3), so the last burst keeps 12 UI
   * - 4. Holds of 10 ns in place of 20 ns
     - 17,925
     - 15.1
     - b1 0.2012 UI and −41.33 ps at tt, 0.1991 UI and −41.70 ps at ss,
       0.1467 UI and −54.22 ps at ff, no error at tt or ff
   * - The same with the last burst back on its 12 UI postamble, at tt, ss
       and ff
     - not counted
     - bench 28.2 at tt
     - no error at any corner, b1 as in attempt 4, b2_margin_ui 0.286, 0.285
       and 0.263

The band-1 sampling point moved by 1.8 ps with the shorter holds. The
neighbours' bits in the holds differ with the hold length, so settling and
crosstalk were not separated. The capped stretches (each burst with its 16 UI
after hold is asserted, 4 UI ahead of each release and 0.5 ns round each
switch) still take about 16,600 of the deck's 17,925 points, against the lane
deck's 18,892, so the mode deck runs at about 0.95 times the lane deck, and
the 32 more bits of the band-1 burst that carry its 64 counted bits at 4 Gb/s
add 8 ns on the cap. The
bench also makes band 1's ring table and band 1's characterisation, which the
lane bench does not, so 0.8 times the lane bench needs fewer than the 64
counted bits at 4 Gb/s, or a coarser cap, which failed the
halving tests in the lane deck (lane notes, section 5.5). The budget is
therefore listed as unmet in ``signoff/pending`` with these figures. In the
whole CI run on commit 34f7c2d (section 2) the bench took 1.40, 1.46 and 1.39
times the lane bench at tt, ss and ff, and its deck 1.08, 1.16 and 1.11 times
the lane deck. In the whole CI run on commit ca1eaf5, on the same benches,
the bench took 1.36, 1.38 and 1.34 times the lane bench.

The 4 Gb/s burst runs on the same 2 ps cap as the 8 Gb/s bursts. The deck's
control lines can only lift the cap or keep it, and no halving test of a
coarser cap for the 4 Gb/s stretch alone has been run. The ring's and the
chains' edges are as fast in band 1 as in band 0, and 2.5 ps already moved
the lane's edges by more than the lane deck's halving test allows.
