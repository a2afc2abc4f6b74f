.. ==============================================================================
.. design_review.rst    findings against the lane plan and their covers
.. ==============================================================================

Design review
=============

1. Findings before design
-------------------------

The plan was reviewed before design began by reviewers who had no part in it
and worked from the requirements and the plan alone. Each finding below was
shown with a failing case, and the plan was changed before any circuit was
drawn. The table gives the case, its severity, the fix, and the run that covers
it. Where that run is not built yet, the part of the work that brings it is
named and the cover is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - At a 38 % received duty cycle a polarity latch that samples the other
       ring sees its edge 32.5 ps less one stage delay after the data edge, and
       a narrow single bit after a long run brings the margin below zero. Ring B
       then restarts in antiphase and the interpolated clock cancels.
     - critical
     - Each ring keeps its own polarity. The latch in pol follows the ring's
       s3n, which leads ck by one stage, and holds while the net that freezes
       the stages is high, so the stored level is the one ck holds or is about
       to take. Hold presets ring A at 0 and ring B at 1.
     - lane bench at every corner (prbs_errors), with the worst latch margin
       printed; lane32 (prbs_dcd32) comes with the 32 % bench.
   * - R2
     - A frequency DAC of 255 steps at 0.3 % spans a ratio of 1.38 to 1.77,
       while the kit's ring moves by 1.87 from ff to ss and needs 2.06 with 5 %
       left at each end.
     - critical
     - fdac has an 11-bit code, a 4-bit coarse field of 15 identical elements
       overlapped by a 7-bit fine field, FinFET-gate loads, and a ratio of at
       least 2.1 in each band.
     - ring bench (range_margin_pct, error_full_pct, error_half_pct), which
       comes with the ring trim logic. The gring block bench prints the range
       in the meantime.
   * - R3
     - Counting one edge of div32 for 16 reference cycles resolves 25 % and the
       search stops beside a code that runs 10 % fast. Final windows of 3200
       cycles resolve 0.125 %, and the budget left out 96 UI of carried drift
       and the channel's jitter.
     - major
     - ring_trim counts both edges, moves the code by the computed number of
       steps over windows of 250 to 1000 cycles, then compares neighbouring
       codes over 4000 cycles (8000 in the half band). The budget aims at
       0.15 % and closes at 0.299 UI.
     - ring bench and model (sampling_point), with a logic case whose mid code
       runs 10 % fast. All come with the logic and the model.
   * - R4
     - With the line idle low the pad is a 25 ohm source at vdd/4. A cal
       switch to vref through 200 ohm leaves about 140 mV across the input,
       beyond the trim range, so calibration fails at every corner.
     - major
     - cal opens a series pass gate between pad and first stage and ties both
       first-stage gates to vref behind it.
     - offset bench with the pad driven as at bring-up, which comes with the
       offset calibration logic. The lane bench's own trim search runs with
       cal set and the line low.
   * - R5
     - Hold that stops ck at once loses the last byte of a burst and can cut a
       runt on bclk. After hold the rings and cdiv restart on a reference edge
       with no fixed phase to the data, so the byte lane of the next burst
       depends on the release time.
     - major
     - A 24 UI postamble follows each burst and hold enters on a falling edge
       of ck. After hold each ring's pulse stays high until its own first
       data edge, and ck and cdiv are released by ring A's first edge.
     - lane bench (prbs_bits, resume_bits, resume_errors) with hold released
       off the bit grid and the byte lane of the first bit after hold printed.
   * - R6
     - Rings trimmed with opposite errors add 34 to 94 ps of relative drift to
       the 30 ps duty-cycle spacing, and the interpolator and c2c were never
       measured beyond 30 ps. The summed clock loses swing as the cosine of the
       spacing.
     - major
     - The interpolator and c2c are designed for linear phase and full
       switching to 64 ps and characterised to 100 ps for the model.
     - interp bench (error_ps at ss, with error and swing at 64 ps printed).

2. Findings from the second review
----------------------------------

A second reading of the plan found three more cases. They are kept here with
the state of each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - Ring trim ends with free set, so the rings run with unrelated phases. If
       the sequencer goes to ready without a hold, about half of all bring-ups
       leave the rings in antiphase. The interpolated clock then has no edges,
       so hold, which waits for a falling edge of ck, never enters.
     - critical
     - rx_seq must leave free through a hold that acts at once, without
       waiting for ck, before it reports ready, and ck stays gated low while
       free is set.
     - logic bench (training that ends with the rings in antiphase, then the
       first burst); clocking bench (free set, hold acts at once).
   * - S2
     - cdiv restarts every burst on the same byte lane, but word12 keeps its
       choice of low or high byte across hold. A burst with an odd count of
       bclk edges shifts every later 16-bit word by 8 bits. Hold aligned to ck
       alone can also cut bclk's high time.
     - major
     - word12's byte phase is reset in hold, and hold enters only on a falling
       edge of ck at which bclk is already low.
     - logic bench (a burst with an odd count of bclk edges before hold);
       clocking bench (hold asserted while bclk is high waits for a falling
       ck with bclk low).
   * - S3
     - The timing of q0 to q7 against bclk was not defined, so word12 could
       capture a new or mixed byte while every row passed.
     - major
     - q0 to q7 change on the falling edge of bclk and are captured on its
       rising edge. The flow will take minimum and maximum q-to-bclk delays
       measured on the transistor lane at each corner.
     - clocking block bench for the edge relation; lane bench
       (q_delay_min_ps and q_delay_max_ps at tt, ss and ff). The flow's SDC
       takes its maximum from ss and its minimum from ff, from the lane runs
       on 6cbe8a0 (flow notes, section 4).

3. Changes to the plan found in design
--------------------------------------

The blocks below differ from the plan. Each change was made because the plan
could not be built as written, or because the first lane runs showed a fault.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Block
     - Change
     - Reason
   * - gstage, gro, hdel
     - The ring is pseudo-differential, four stages of two inverters with a
       cross-coupled keeper, and S1 takes S4's outputs crossed. gstage has the
       ports ip in op on rst pv.
     - Half of a single-ended ring of odd length is not a whole number of
       stages, so hdel could not be half of the ring. With four differential
       stages T/4 is exactly two stages.
   * - gstage
     - The keepers are 4 fins against 26-fin drivers.
     - With 1-fin keepers the two chains drifted apart under a heavy DAC
       load and their edges met, and the ring stopped at code 255.
   * - pol
     - The polarity latch follows s3n while the stages' reset net rsti is
       low and holds while it is high.
     - A latch on ck lagged it by about 42 ps (development lane run at tt)
       and closed on the bare pulse before the stages froze, so a pulse just
       after a ring edge stored the old level and the presets pulled ck
       back. s3n leads ck by one stage, which cancels the lag.
   * - rdrv, rload, ddel
     - Each ring's rst reaches its stages through a two-inverter reset driver
       (rdrv). ddel copies the driver under a gate load (rload) equal to a
       ring's reset net and runs the data through two ring stages.
     - edge drove about 400 fins of enables and presets from a 14-fin
       inverter. With one stage in ddel the clock sampled 31 ps after the
       middle of the eye (development lane run at tt, schematic).
   * - fdac, fdacc
     - The coarse field is four elements multiplied by 1, 2, 4 and 8, and the
       fine field is gate-switched and wired on S1 and S3 only. S2 and S4 use
       fdacc, the coarse and band fields alone.
     - A decoder in each of 22 instances, varactors on the code lines and a
       fine field on every node made the lane ten times slower and coupled
       the rings through their code lines.
   * - edge, rstgen
     - Each pulse is set by its data edge and cleared by the replica of that
       edge, through edge detectors and latches fed by complementary pairs.
     - With rr = d AND NOT dh, a single 1 after a run of 0s (0.5 UI wide at
       the comparator output) ended ring A's pulse early and started ring B's
       late.
   * - hctl, s2d, shaper, dmx12
     - New leaf cells: hold alignment and the clock gate, single to
       differential conversion, slew shaping for the interpolator, and the
       1:2 stage of dmx14.
     - The plan named these functions but gave no cell for them.
   * - rx_lane
     - retime's qo carries the bit before qe's, so the odd tree gives q0, q2,
       q4 and q6. rx_lane has no fa and fb ports yet.
     - Bit order in time. div32 is not built yet.

4. Findings after the first lane
--------------------------------

The plan was reviewed again after the first lane closed at tt, from the
requirements, the updated plan and the design as built, by reading and hand
calculation, together with the sign-off run's waveforms and short ring and lane
runs at tt. The table gives each case with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - Each fine net carries its own route load whatever its size, so a fine
       step without a carry moves the ring by about 0.37 % and the carry from
       63 to 64 steps back by about 1 %. A trim on one neighbour leaves about
       0.28 %, and the 96 UI drift alone then reaches 0.35 UI.
     - critical
     - ring_trim compares every code within two steps of its estimate. The
       fine field is redrawn with a largest step of 0.15 % near the trimmed
       code together with the ring's range at ss.
     - ring bench (error_full_pct, error_half_pct, largest fine step printed);
       model bench (sampling_point). The fine field's redraw is not done, and
       its largest step (0.36 % at tt) is listed in signoff/pending.
   * - T2
     - A ring at code 127, tt, runs 0.28 % slow with gear at a 3 ps step
       against a converged run, twice the trim budget, and a model
       characterised at another step parts from the lane.
     - major
     - Every deck that carries a ring uses trapezoidal integration at a 2 ps
       maximum step, where halving the step moves the ring by less than
       0.05 %.
     - ring notes (halving test); margin_agreement.
   * - T3
     - The lane's margin took every clock crossing of the burst, unsigned, so
       it scored the uncounted preamble bit and a clock just outside a bit as
       one just inside.
     - major
     - One signed margin function serves the lane and the model. Each counted
       bit is located through the alignment of dd to the sent stream, and its
       sampling edge is measured against the transitions of dd that bound it.
     - lane (sampling_margin_ui, margin_agreement_pct); tests of the measure.
   * - T4
     - The rings run for about 235 UI of the 416 UI stimulus, and the
       neighbours keep the ladder busy through the hold, so a lane bench at
       5 CPU s a bit cannot meet its budget.
     - major
     - The lane deck uses KLU, and the bench budgets come from the measured
       cost of an active and a held bit.
     - run time of each bench, in the lane notes; CI time. The lane bench is
       still over its budget, listed in signoff/pending.
   * - T5
     - vref was set on a 1010 pattern with quiet neighbours, and the lane
       printed 39.7 % at the pad at tt, 2 ps a side less distortion than the
       requirement.
     - major
     - vref is set with the lane's own neighbours running, and the printed
       duty cycle is 38 % or less at every corner.
     - lane (duty_cycle_pct).
   * - T6
     - After a burst the free-running rings drift into antiphase in about
       19 ns, ck stops, and a hold that waits for a falling edge of ck never
       enters.
     - major
     - hctl enters hold at once when ck has made no edge for a few reference
       cycles.
     - clocking bench (rings held in antiphase); logic bench case.
   * - T7
     - A single 1 after a long run of 0s leaves the comparator 64 to 70 ps
       wide. ddel's edge detectors make pulses about as long, so ddel drops
       every such bit at ss and shortens it by 15 ps at tt.
     - critical
     - ddel and edge pass a single bit of 0.4 UI at every corner, and ddel
       keeps a single bit's width within 5 ps.
     - edge bench (50 ps pulse after 1 ns, every corner): after the split of
       section 5, rstgen and ddel pass both single bits at tt, ss and ff, and
       ddel keeps their width within 1.6 ps at tt and ff in the whole CI run
       on f103f12. At ss it narrows the single 1 by 6.8 ps, listed in
       signoff/pending.
   * - T8
     - At tt the clock came at least 30.5 ps after the opening transition of
       dd and 20.6 ps before the closing one, so it sampled about 5 ps late.
     - major
     - ddel's delay is set so that the worst opening and closing margins are
       equal at tt.
     - lane (sampling_margin_ui with opening_ps and closing_ps).

5. Changes to the plan found in the logic and model work
---------------------------------------------------------

The changes below were made where the plan could not be built as written. Each
is kept with its reason.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Part
     - Change
     - Reason
   * - rstgen, ddel (T7)
     - The data is split by edge direction into two toggles (esplit), one
       toggled by every rising edge and one by every falling edge. rstgen
       runs each toggle through its own half-UI replica, and pctl makes each
       ring's pulse as the toggle against its replica. ddel runs each toggle
       through its own copy of the clock path (dchain) and joins the two
       again in dxor. pctl replaces the edge cell, and ddel takes hold
       (``ddel d hold c0 ... c10 band nbias dd vdd vss``), which clears the
       toggles while the line is low.
     - A copy of the clock path cannot pass a 50 ps pulse without changing
       the delay it copies, while a toggle's level lasts at least two UI
       however narrow the bit. Clearing the toggles in hold with the line low
       puts ddel's pair back in step with the line in every hold.
   * - Operating point
     - Decks that carry rstgen or ddel find their operating point by a
       transient of 2 ns at 2 ps (``optran``) when gmin and source stepping
       fail.
     - With the toggles in the deck, gmin and source stepping both failed at
       tt and ff, and ngspice's own fallback of 100 ns steps failed too.
   * - ddel (T8)
     - Each of ddel's chains holds one ring stage copy instead of two, and
       each reset driver input carries 7 fF. The lane bench at tt gave
       opening and closing margins of 32.3 ps and 26.4 ps (0.211 UI).
     - With the split, two stage copies without a trim left the clock 11 ps
       early at tt (17.9 ps and 40.9 ps). Before the split a 2.6 fF trim had
       balanced the margins at 25 ps.
   * - ring_trim, training time
     - The final comparison measures five codes on windows of 4000 cycles,
       and training takes about 51 us on the model.
     - The plan's 25 us counted two neighbour windows, while the fix of T1
       compares every code within two steps of the estimate. Accuracy is kept
       ahead of the stretch goal.
   * - hctl (T6)
     - Hold enters at once after 4.4 ns (tt) to 6.1 ns (ss) without an edge
       of ck, timed by two RC timers, one for ck stuck high and one for ck
       stuck low.
     - hctl has no reference clock. The time-out stays above the longest
       bclk half period (1 ns in half speed), so it cannot cut a runt.
   * - Benches
     - Each command bench is a module of its own (lane, modelbench,
       ringbench, offset, logicbench) over shared modules for the decks,
       characterisation, rings, plant, training run and model.
     - One script serving five benches would carry every bench's options.
       The shared modules keep one copy of each step.
   * - Lane run time (T4)
     - The lane deck runs with KLU and trapezoidal integration at a 2 ps
       maximum step. A lane bench took about 68 minutes at tt on a loaded
       machine, against the 25 minutes budgeted.
     - The step cap sets the step in bursts and hold alike (about 67 steps a
       UI), so a held bit costs nearly as much as an active one. The budget
       came from gear at 3 ps. Device evaluation of the 2,587 transistors takes
       91 % of a step at 2.6 iterations a step, so no solver tolerance
       shortens it (lane notes, section 5.4).
   * - Model channel
     - The model terminates the pad in 50 Ω times rscale, as term does, and
       runs on the lane's own vref when it is compared with the lane.
     - The plan's channel model took 50 Ω ports at every corner, which put
       the model's single 1s 4 ps wider than the lane's at ff, and the model's
       own vref for 38 % lay 4.7 mV below the lane's at tt. With both mended
       margin_agreement is 5.2 % at tt and 5.1 % at ff (whole sign-off run,
       model against schematic).
   * - Model path deck
     - ddel's delay is read by pairing data and dd edges of each direction in
       order from the release.
     - After the split ddel's delay (289 ps at tt) passes the two UI between
       data edges of one direction, and reading the next dd edge after each
       data edge misread it by up to 250 ps on some edges.

6. Findings after the logic and model
-------------------------------------

The plan was reviewed a third time after the logic and the model had landed,
from the requirements, the updated plan, the design as built and the sign-off
run's reports. The table gives each case with its fix and the run that covers
it. Where the fix is not built, the cover is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - U1
     - At ss code 0 ran the ring at 3.40 GHz, so the logic ended in trim_fail
       and every row held at every corner failed there. The DAC's off-state
       switches loaded each node with 7.5 to 14.0 fF at code 0.
     - critical
     - 30-fin stages, a fine field of series capacitors into switched nets
       (22 switch fins), 4-fin coarse switches and a 24-fin band switch into
       a 1152-fin load (ring notes, section 1). Code 0 runs at 4.49 GHz
       at ss and the top code at 3.08 GHz at ff (ring bench, schematic).
     - ring bench (range_margin_pct 24.7 %, 8.5 % and 8.7 %
       at tt, ss and ff), gring.
   * - R1 at ss
     - With the rings trimmed at ss, ring A came 28 ps late on a rising edge
       that intersymbol interference had moved early. The freeze landed 24 ps
       after s3n moved, the polarity latch missed the move, and ring A
       restarted in antiphase with ring B (41 errors in the first burst, lane
       bench at ss).
     - critical
     - The latch follows s2p, two stages ahead of ck, which centres its window
       on the freeze (ring notes, section 1.3).
     - lane (prbs_errors, latch_margin_ps) at every corner.
   * - U2
     - The plan's 0.2 mW a ring cannot be met, because a stage's own load and
       fan-out already exceed what it allows at 4 GHz.
     - major
     - The plan budgets about 1 mW a ring at tt. The energy row stays at
       1.5 pJ/bit.
     - lane (energy_pj_per_bit); ring power printed by gring.
   * - U3
     - ddel's stage copy switches through its inputs while the ring's first
       edge comes through its reset, and a 7 fF capacitor that follows cscale
       stands in for the difference, so the opening and closing margins part
       by corner.
     - major
     - Each chain has two stage copies, preset as S4 is and released through
       their reset from rdrv copies, one held while the toggle is low and one
       while it is high, joined by pass gates (cjoin) that pass only release
       edges. Each copy carries a ring node's loads. The 7 fF trim is gone,
       and the trim left is a ring stage (xdel) under the upper coarse bits
       (edge notes, section 1.3).
     - lane (row sampling_centre): in the whole CI run on f103f12 the
       sampling point lies 0.44 ps, 0.10 ps and −2.37 ps from the centre of
       the worst margins at tt, ss and ff, and the signed margin is 0.231,
       0.216 and 0.223 UI (lane notes, section 4.2); fault ddel-stages moves
       sampling_point to 0.45 to 0.50 UI (model bench on the planted copy,
       same run). At the crossed corners the sampling point lies 13.1 ps late
       with the passives 15 % low on slow devices and 10.7 ps early with them
       15 % high on fast devices (corner notes, section 8), so U3 holds at the
       locked corners only (L8).
   * - U4
     - rstgen and ddel took ring A's code for both replicas and both chains,
       so with mismatch ring B's pulse would end off its own T/4.
     - major
     - Ring B's replica and the falling chain take ring B's code (rstgen and
       ddel take ca0..ca10 and cb0..cb10).
     - apart bench (row rings_apart): with ring B's table 1 % fast the logic
       trims the rings onto codes 845 and 858 at tt and 168 and 177 at ss,
       and the path deck's sampling point moves 1.25 ps and 1.45 ps against
       both rings on ring A's code (model notes, section 5).
   * - U5
     - hdel's first stage is driven by s2d's 4-fin inverters and its outputs
       carry pctl's gates, so the replica is longer than T/4.
     - major
     - A ring stage with the coarse and band loads drives hdel's first
       stage, as S4 drives S1, and pctl takes its pulse start from that
       stage. Cross-coupled 4-fin pull-downs on s2d's outputs give that
       driver the skew between falling and rising outputs that ck and ckb
       have (edge notes, section 6.18).
     - edge (rows replica_a_error and replica_b_error, each replica on both
       directions of its toggle against a quarter period of ring A on the
       same code in the lane's loading): within −2.2 % to +2.4 % at tt, ss
       and ff (edge notes, section 4.2).
   * - U6
     - The model's sampling error took the clock edge nearest each bit
       centre, so a clock 0.75 UI late read 0.25 UI and passed.
     - major
     - Each bit is read at its own sampling edge, signed. In a run the first
       bit owns the edge nearest its centre and bit j the edge j places later.
     - tests of the model bench with clocks 0.75 UI and 1 UI late, which
       fail the row; model bench (sampling_error_ui).
   * - U7
     - Training takes about 51 us, 41 us of it in the final comparison of
       five codes on 4000-cycle windows.
     - major
     - Not built (reciprocal counting).
     - model (training_us, a stretch row), listed in ``signoff/pending`` as
       training-time.
   * - U8
     - The time-outs are far longer than any trim, and a fired one would
       leave the trim running.
     - major
     - Not built (abort into offset_cal and ring_trim).
     - logic bench case, listed in ``signoff/pending``.
   * - U9
     - A trim failure left the rings on the start code, and a hand-written
       fixture gave other codes.
     - major
     - A ring that meets an end of its range is held on that end code, the
       nearest it can reach, while the other ring trims on, and the sequencer
       stores the codes with trim_fail set. The fixture is made by the logic
       with its generator beside it.
     - logic bench (trim_fail_slow and trim_fail_fast check the codes left);
       tests of the training run to trim_fail.
   * - U10
     - The lane, ring and model benches start several ngspice runs each
       beside the eight benches of a sign-off run, which loads the machine
       past its cores.
     - major
     - Every command bench runs one ngspice at a time, each with
       OMP_NUM_THREADS=1, and the transient operating point takes a 5 ps
       step. A 2.5 ps cap failed both halving tests (the lane's ck edges
       moved up to 1.13 ps and a ring at code 845 by 0.052 %), so the 2 ps
       cap stays (lane notes, section 5.5). The lane deck and every ring run
       carry div32 cut to its clock gate and the inverter after it, and the
       second burst holds 34 PRBS bits (lane notes, section 5.6). The lane
       deck lifts the cap in four quiet stretches of its stimulus, and fails
       on any probe edge inside one (lane notes, section 5.7).
     - bench run times in the lane notes and CI time. In the whole CI run on
       f103f12 the lane bench took 52 to 57 minutes a corner against 30, the
       ring bench 8.8 to 9.4, the model bench 8.9 to 10.9 against 10, and the
       whole CI 73 minutes against 60 (82 on fda04e3). In the whole CI run
       on 265504f, after the quiet stretches, the lane bench took 42.6 to
       49.6 minutes, the model bench 8.7 to 10.0 and the whole CI 66.5
       minutes, listed in ``signoff/pending`` as lane-runtime and
       bench-runtime. In the whole CI run on ca1eaf5 the model bench took
       5.5 to 6.6 minutes, the ring bench 2.8 to 4.2 and the offset bench 1.3
       to 2.4, so bench-runtime was closed, and lane-runtime holds the ratio
       of the whole CI to the lane bench (2.24 against 2.0).
   * - U11
     - Size comments in gstage, fdac and the ring notes no longer matched the
       netlists.
     - minor
     - The comments and notes follow the netlists.
     - reading of gstage, fdac, fdacc and the ring notes.

Two figures of the plan did not hold once these fixes were built.

* The plan gives the lane deck about 28 minutes a corner at the 2 ps cap
  uncontended and about 22 minutes at 2.5 ps. The 2.5 ps cap failed both
  halving tests, and with the released chains and hdel's driver stage the
  deck holds about 470 more transistors. With the dividers cut to their
  clock gates and the shorter second burst it took 30 to 46 minutes a corner
  in ``signoff sim`` runs and 42 to 47 minutes in the whole CI run, where the
  cost of a step rises with eight benches side by side (lane notes, sections
  4.2 and 5.6). With the step cap lifted through the quiet stretches the
  deck took 33.2 minutes at tt against 49.7 beside it (lane notes, section
  5.7). The budget of 30 minutes a lane bench is still not met, and the lane
  bench stays listed as lane-runtime.
* The plan holds the replica to 3 % of T/4 on one edge. Each replica carries
  its toggle both ways, and pctl ends its pulse on the leg that starts with a
  falling driver output, which ran 2.4 % to 4.3 % long at tt and ff while
  s2d's outputs crossed almost together. With the pull-downs both directions
  of both replicas lie within 2.4 % at every corner (edge notes, section
  4.2).

7. Findings of the layout step
------------------------------

Nothing analog is drawn on ASAP7, so the layout step doubles every estimated
wire load (wscale = 2) and lays out the logic through the kit's OpenROAD
flow. The cases below were found in those runs. Where the fix is not built,
the cover is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - With every wire load doubled, code 0 runs at 3.95 GHz at ss (1.99 GHz
       in band 1), so the trim fails. The range holds up to about 1.4 times
       the estimated loads.
     - major
     - Not built. The ring needs about 6 % less load on each node at code 0,
       from the DAC's off state or band 1's load (doubled wire load notes,
       section 5.1).
     - ring bench at wscale 2 (stretch rows ring_error_wire2 and
       ring_range_wire2); wire-loads.
   * - L2
     - With every wire load doubled, ddel's copies gain 9.5 ps more delay
       than the clock path, so the lane at tt samples 10.05 ps early and the
       model, whose skew comes from the path deck, disagrees by 34.3 %.
     - major
     - Not built. ddel's copies need routes that follow the clock path's
       nodes one for one.
     - ``make lane-wire2``; wire-loads.
   * - L3
     - With every wire load doubled, the edge bench at ss loses the 50 ps
       single 1 in esplit and reads both replicas 4.4 % and 4.6 % short.
     - major
     - Not built.
     - edge bench at wscale 2; wire-loads.
   * - L4
     - The edge bench's reference ring carries a 2 fF route on ckr and ckrb
       that ring A in the lane does not, so the replica rows are read against
       a quarter period 0.9 % to 2.2 % long.
     - major
     - Not built. The bench's reference ring must be loaded as ring A is.
     - edge bench; edge-reference.
   * - L5
     - The model's path deck puts a second route on rr and rf beside gro's
       own.
     - minor
     - Not built.
     - model bench path deck; path-deck-route.
   * - L6
     - ring_trim's Setup state forms a product, its absolute value and a sum
       in one clk_ref cycle, 3.59 ns at the slow corner against 1.97 ns, so
       the routed logic misses setup by 1.102 ns.
     - major
     - ring_trim rebuilt with reciprocal counting and its secant step by
       shift and add over cycles (V5). The routed logic meets both corners
       (0.052 ns and 0.021 ns, whole CI run on a601503).
     - flow bench (flow_slack_slow) in the sign-off run.
   * - L7
     - The routed logic takes about an hour on one thread, 40 minutes of it
       in detailed routing, and KLayout's DRC did not end within 19 minutes.
     - major
     - OpenROAD on four threads and the lean ring_trim bring the flow bench
       to 9.4 minutes in the sign-off run, against 23.1 for the lane bench at
       tt, and its fault's run to 4.4. KLayout's DRC runs outside the
       sign-off run (``make flow-drc``).
     - flow bench and fault flow-route-cut in the sign-off run; klayout-drc.
   * - L8
     - At the crossed corners the lane makes no error, but the sampling point
       lies 5.5 ps late at ff, 105 °C and 0.665 V, 13.1 ps late with the
       passives 15 % low on slow devices and 10.7 ps early with them 15 %
       high on fast devices, and the model disagrees by 86 % at the third.
     - major
     - Not built. ddel's copies must follow the clock path when the passives
       move against the devices.
     - lane at the crossings (corner notes, section 8); crossed-rings.
   * - L9
     - At slow devices and 0 °C the clocking bench finds no operating point
       (gmin and source stepping and the fallback transient fail).
     - minor
     - Not built. A transient operating point, as the edge bench takes,
       lets it run.
     - clocking at crossing 1; crossed-rings.
   * - L10
     - gring's restart pulse fell inside the timed period of a slow ring,
       which cut band 1's figures at ss and at slow devices and 0 °C.
     - minor
     - The pulse is moved clear of every frequency run (benches/gring.sp).
     - gring at crossing 1 and at ss after the change.


8. Findings after the corners
-----------------------------

The landed design was run whole on a clean clone (SIGNOFF OPEN, every binding
row met at tt, ss and ff except the mode and flow rows, which had no bench in
the run), the lane's waveforms were read at each corner, and the netlists,
the logic and the notes were read again. The cases below came from that
reading and from those runs. Where the fix is not built, the cover is listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - The ring runs about 0.1 % per °C faster as it cools (2.678 GHz at
       105 °C and 2.973 GHz at 0 °C on ss devices, supply and passives at
       code 960), and nothing trims it again once the lane is ready. A lane
       trained hot that cools by 2 °C in idle drifts 0.20 UI over 96 UI,
       which with the other terms of the sampling budget passes 1/3 UI.
     - critical
     - The ring bench prints each ring's error at its trained code 5 °C from
       the corner's temperature (0.60, 0.30 and 0.62 % in band 0 at tt, ss
       and ff), and the ring notes give the change over which held codes
       keep the sampling row on the model (about 2 °C at tt and ff, 1 °C of
       warming at ss). The tracking trim during long holds (ring_trim's
       final phase from the stored code, aborted by hold release) is the
       first mode beyond the specification and is not built.
     - ring bench (error_step figures); tracking-trim.
   * - V2
     - dchain's stand-in for a gate level of pctl is a ring stage with a DAC
       on c9, c10 and band, so in band 1 it adds 16 to 30 ps that the clock
       path does not have, and in band 0 its load jumps by four coarse units
       where c9 or c10 change.
     - major
     - Not mended. The edge bench now trains at its own corner and prints
       the skew in band 1 and either side of a coarse boundary. A
       device-only copy of pctl's comparing gate held both within 2.3 ps at
       tt and ff, but left the lane 10.6 ps early at ss and 7.9 ps late at
       ff, because the lane's own offset against the path deck grows from ss
       to ff as the interpolator's bend does (W3), so the ring stage was
       kept (edge notes, sections 5.3 and 6.21). Band 1's replicas were 3.9
       to 7.5 % long on their falling toggle, because hdel's driver took
       sharp edges from its s2d under the full band load. The driver now
       carries 22 of the band element's 36 units (fdacd), which leaves band
       0 as it was, and band 1's replicas read within 2.6 % at every corner
       (edge notes, section 6.22).
     - edge bench (replica_a_error_1_pct, replica_b_error_1_pct,
       skew_1_shift_ps, skew_below_shift_ps, skew_above_shift_ps, printed);
       review-V2.
   * - V3
     - The polarity latch's margin (19.3 ps at ff, to the nearest s2p
       crossing, with no allowance for the latch's follow time) is less than
       the 24 ps that a ring 0.15 % off drifts over 128 UI, and the lane's
       PRBS7 has no run longer than seven bits.
     - major
     - The long-run bench runs 64 ones after 64 zeros and the reverse with
       the rings 0.15 % off in opposite directions, the lane prints the
       latch margin on each side less the latch's follow and hold times,
       and the model's latch window is a quarter period less the
       characterised follow time. The latch's enable path was resized so
       that both input halves close within 5 ps of each other, and the
       margin after the freeze went from 9.2, -3.9 and 1.6 ps to 15.2, 42.9
       and 7.6 ps at tt, ss and ff, with every ring in phase (clocking
       notes, section 5.4). The model's drift case holds only to 39 bits
       at ss, because its window takes no hold time.
     - long-run bench (longrun_in_phase, longrun_edges_lost,
       longrun_edges_extra, project rows at every corner); lane
       (latch_before_ps, latch_after_ps); model (longest_drift_run_bits);
       review-V3.
   * - V4
     - A failed first entry into band 1 ends in Fail with the band still
       set, so start trains band 1 again and fails again, and only a reset
       leaves, which forgets band 0's valid codes.
     - major
     - In Fail with hold asserted, a mode request to a trained band goes
       through ModeHold to Ready on its stored codes, and a failure clears
       only the failed band's trained bit (logic notes, section 4).
     - logic bench (logic_failures), case of a band-1 failure and the return
       to band 0 with a burst on the stored codes.
   * - V5
     - ring_trim was three quarters of the logic (4,694 of 6,503 generic
       cells), and its secant operands were formed in one reference cycle,
       3.59 ns at the slow corner against 1.97 ns, so the routed logic
       missed setup by 1.10 ns and the flow ran outside the sign-off run.
     - major
     - ring_trim rebuilt with reciprocal counting and a secant step by shift
       and add over cycles (logic notes, section 6). The flow bench runs
       inside the sign-off run with OpenROAD on four threads, and KLayout's
       DRC of the routed block is a make target outside it (flow notes).
     - flow bench (flow_violations, flow_slack_slow, flow_slack_fast) and
       its fault flow-route-cut; model bench (training_time); logic bench.
   * - W1
     - Model and transistors agree only on the committed stimulus. With
       another PRBS phase, other neighbour phases and another release offset
       the lane at ss sampled 5.47 ps late with a margin of 0.137 UI, and
       the model gave 0.024 UI (82.6 % apart). The worst bit is a single 1
       after four 0s.
     - critical
     - The model gained the toggle-direction split of ddel and rstgen,
       c2c's rise and fall, the comparator's peak overdrive and the lane's
       own routes on the reset nets, and agrees within 10 % on every variant
       run, the run with the trimmed offset at ss included (8.7 %). It
       searches 32 fixed variants, and the lane bench can run its worst
       (LANE_VARIANTS, make lane-variants, run whole on 089a0d4). The bench
       still runs the committed stimulus, because on the worst variant the
       lane samples 5.6 ps early at ff (model notes, section 4.1; lane
       notes, section 4.3).
     - lane (margin_agreement, sampling_centre) on the committed stimulus;
       make lane-variants, recorded; review-W1.
   * - W2
     - The same commit's whole CI took 25.1 minutes on one machine and 65 on
       another, so a run-time budget in minutes is met on one and missed on
       the other.
     - minor
     - Run-time budgets are read as ratios of two benches in one run, and a
       figure in minutes names the run and machine that gave it.
     - bench times in the report of each whole sign-off run; lane-runtime
       keeps the ratios of the last runs.
   * - W3
     - The interpolator's output is late by 6.0 to 10.9 ps at 50 ps of
       spacing and 9.2 to 15.8 ps at 64 ps, where the lane's rings sit 35 to
       47 ps apart, so the sampling point follows the duty cycle. At ss with
       vref 10 mV high the signed margin fell to 0.088 UI.
     - major
     - Not mended in the lane. The interp bench prints the error to 64 ps
       (7.5, 11.1 and 13.3 ps at ss, tt and ff). Of three designs tried, two
       were either still bent at ff or too slow to settle at ss. The third,
       a shaper that sums ck with copies one and two ring stages later
       (shaper3) into a degenerated interpolator without an output pole
       (interp3), gave 2.26, 1.95 and 0.94 ps at ss, tt and ff in a bench
       copy fed by ideal sources at the ring's stage delay. It is not in
       the lane, because it needs ring-stage taps out of gro and the same
       cells in ddel's copies (interp notes, sections 4 and 5). The lane's
       margin reader now reads the 32 % lane.
     - interp bench (error64_ps, printed); interp3 bench copy
       (benches/interp3.toml, outside the sign-off run); review-W3.

9. Findings after the sampling point
------------------------------------

The review of commit 939b669 read the whole CI on a clean clone, the lane's
waveforms at every corner with a margin reader of its own, lane runs at
4 Gb/s in band 1, at 32 % received duty, on a held-out stimulus and with a
residual offset, and the changed circuits, logic and benches. The table gives
each finding with its fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - X1
     - The model's width table for ddel ran from 45 to 250 ps and held the
       45 ps figure below it. A 43.5 ps comparator pulse that reached dd at
       30.2 ps at ss was kept wider, and the model gave 0.185 UI against the
       transistors' 0.127 UI.
     - major
     - The narrow-pulse deck reads every 5 ps down to 10 ps, which ddel
       swallows at every corner. A narrower pulse is dropped where ddel
       swallowed the 10 ps pulse, and the model stops on a width the table
       does not hold (model notes, section 4.2). The deck found that ddel
       passes one edge alone of some pulses of 20 to 35 ps, which leaves dd
       turned over until the next hold; esplit-unpaired.
     - model bench (narrow_swallow_high_ps and the like, printed); lane,
       lane32 and mode through the model.
   * - X2
     - A pulse lost at dd beside a counted run left that side unread
       (unread_sides), which no row held, so a swallowed preamble pulse could
       remove the worst side from the margin.
     - major
     - ``measure.swallowed_pulses`` counts the pulses of each burst lost
       before dd, preambles and postambles included, on transistors and on
       the model for the same stimulus, and the project's rows
       swallowed_equal and mode_swallowed_equal hold the two counts equal.
     - lane (swallowed_equal), mode (mode_swallowed_equal); lane32 prints
       the same figures.
   * - X3
     - dchain's copy of hdel's driver kept fdacc when hdel's driver took
       fdacd, so in band 1 the clock path's driver switched 8 to 10 ps
       before dd's. A lane at 4 Gb/s sampled 42.5 ps early.
     - major
     - dchain's driver copy takes fdacd. Band 0 is unchanged (the lane at
       tt printed the same figures). The rest of band 1's skew goes with
       the gate copy of V2 once the interpolator is linear (W3).
     - edge (band-1 skew, printed); mode (b1_centre_offset_ps, printed);
       review-V2.
   * - X4
     - shaper3 and interp3 were run only at band 0's stage delay.
     - major
     - Band-1 slots (62.5 ps stages, 500 ps period) in the interp3 bench,
       which shares its measurement part with the interp bench, and an 8 fF
       smoothing capacitor on each shaper3 output switched in by band. The
       error to 64 ps in band 1 is 0.75, 2.98 and 1.01 ps at ss, tt and ff,
       and band 0's 2.27, 1.96 and 0.71 ps (interpolator notes, section 5.2).
       shaper3 is not in the lane yet.
     - interp3 bench at ss, tt and ff (signoff sim benches/interp3.toml
       interp3, outside the sign-off run); review-W3.
   * - X5
     - The whole CI took 94 minutes on the review's machine, and the mode
       bench and lane32 were still to come.
     - critical
     - The mode bench's 8 Gb/s bursts are no longer than the change needs,
       and lane32 runs at tt alone. The configuration lists the longest
       benches first, but signoff run starts the benches of the locked rows
       first, so the long-run benches still end the group. The edge bench
       in the sign-off run holds band 0 alone, and its band-1 and skew decks
       run under make edge-full. The mode bench runs its holds without the
       cap and characterises the interpolator once for both bands, but
       carries 64 counted bits at 4 Gb/s. The whole CI on 34f7c2d took 60.8
       minutes, 2.23 times the lane bench at tt, against 2.0 (not met), and
       the mode bench 1.39 to 1.46 times the lane bench, against 0.8 (not
       met, three attempts in the half-speed notes, section 4). The
       architecture's budget of 0.8 times assumes that the 4 Gb/s stretch
       runs on a coarser step, which the deck's control lines cannot set for
       one stretch, so the budget is wrong for this simulator as used.
     - bench times of each whole run; lane-runtime, mode-runtime.
   * - X6
     - On the held-out stimulus at ss the model gave 0.185 UI against
       0.127 UI on transistors (45.6 %).
     - critical
     - X1 first, then the model's worst variant in the lane bench once the
       ring-timed interpolator is in (W1, W3).
     - lane on the model's worst variant (not built); make lane-variants,
       whose vref10 run at ss (vref 10 mV high) gave 0.068 UI, the clock
       7.34 ps late and margin_agreement 107.6 % on bfc4c46 (open,
       vref-high); review-W1.
