..
   ==============================================================================
   frontend.rst    termination, comparator, trim DAC and bias notes
   ==============================================================================

=======================
Front end design notes
=======================

1 Design
========

The pad is terminated by 100 Ω to vdd and 100 Ω to vss (``term``), a
Thevenin 50 Ω to vdd/2. The comparator (``comp``) compares the pad with vref
and drives ``out`` to vdd when the pad is above vref. A transmission gate
passes the pad to the positive input of the first stage. Two CML gain stages
and a CML-to-CMOS stage (a mirror-loaded pair and two inverters) follow.

The input common mode is vdd/2, which is 0.33 V at the slow corner. The first
stage is therefore an NMOS pair of 56 fins a side, so that its Vgs stays near
0.3 V at about 150 µA a side, also with slow devices at 0 °C. Its split tails
are left with under 0.1 V and run partly in triode. The pair current therefore
falls as the pad falls, and the 1.2 kΩ between the two sources sets the
transconductance that the trim is referred to (section 7).

The trim DAC (``trimdac``) sinks current from the first-stage loads ``tp`` and
``tn``. Its unit is two 1-fin devices in series on nbias, about 5 µA. The
offset binary code is split into sign and magnitude by NOR gates, so only
\|code − 32\| units flow, all from one load. A higher code raises the trip point.

The bias cell (``bias``) sets 20 µA at tt through one resistor into the
reference diode (2 fins). Every CML tail of the lane mirrors that diode, and a
100 fF capacitor on nbias holds it against tail kicks. While ``en`` is low the
resistor is cut off and nbias is pulled to vss.

2 Ports and codes
=================

The ports of the four cells are listed in the order of their subcircuits.

========  ===========================================  ===================================
Cell      Ports                                        Notes
========  ===========================================  ===================================
term      pad vdd vss                                  50 Ω to vdd/2
bias      en nbias vdd vss                             en = 1 on, nbias at vss when off
comp      pad vref cal tp tn nbias out vdd vss         out = 1 while pad > vref + offset
trimdac   t0 t1 t2 t3 t4 t5 nbias tp tn vdd vss        t5 is the MSB, code 32 draws nothing
========  ===========================================  ===================================

The trim code acts on the loads as shown below (one unit is about 5 µA).

===========  =====================  ===================
Code         Current                Trip point
===========  =====================  ===================
32 to 63     (code − 32) units, tp  raised
32           none                   untrimmed
0 to 31      (32 − code) units, tn  lowered
===========  =====================  ===================

3 Calibration
=============

While ``cal`` is high the pass gate from the pad is open and the positive
input is tied to vref, so both first-stage gates sit at vref whatever the line
does. The output then shows the sign of the trimmed offset alone. The bench
checks this with the line held at 0 V (the pad at vdd/4) and prints the output
difference between codes 0 and 63 (``cal_swing_v``).

4 Measured figures
==================

The figures below come from the schematic in ``benches/frontend.sp`` through
``signoff sim signoff/microburst.toml frontend --corner CORNER`` on commit
2a3cd53. The pad
carries a 1010 pattern at 8 Gb/s of 0.2 V peak to peak centred on vref
(vdd/2 + 40 mV), from a source behind 50 Ω with 60 ps edges and 150 fF on the
pad. The output drives four 2-fin inverters and 2 fF. Delays and power are
taken at code 32. Power is that of comp, trimdac and bias, without the
termination.

==================  =======  =======  =======
Figure              tt       ss       ff
==================  =======  =======  =======
delay_rise_ps       38.2     50.8     30.8
delay_fall_ps       38.3     50.2     31.0
power_mw            0.56     0.41     0.78
offset_mv           1.7      4.6      0.7
trim_lsb_mv         3.64     3.79     3.77
trim_step_max_mv    4.7      4.7      4.9
trim_range_mv       122      123      123
cal_swing_v         0.700    0.665    0.735
==================  =======  =======  =======

The offset is input referred and found by a DC sweep of the line at every
code with cal low. ``trim_lsb_mv`` is the mean step over codes 16 to 48,
``trim_step_max_mv`` is the largest step within 100 mV of code 32, and
``trim_range_mv`` is the smaller of the two ends. The steps grow towards code
0 because the pair current falls with the pad (9 mV for the last step at tt).
No mismatch run is made in this bench.

At ss the delay is 51 ps, above the 40 ps that the budget allows at tt, and
the bias current is 15.6 µA against 20.3 µA at tt and 26.7 µA at ff, as a
resistor reference gives.

5 Offset over mismatch seeds
============================

ASAP7 has no mismatch models, so the offset bench (``python3 -m
microburst.offset``) draws its own. Every device of ``comp`` and ``trimdac``
gets a threshold shift (``delvtrand``) with a sigma of 15 mV, written on its
line in the bench's own copy of the netlist. Seeds 1 to 20 each start a numpy
generator, and the devices draw from it in netlist order. One draw covers a
whole instance with all of its fins and its m parallel devices, so a wide
device is given the full 15 mV. ``bias`` and ``term`` stay nominal.

The pad is connected as at bring-up, with the line held low behind 50 Ω, the
termination in place and vref at vdd/2 + 40 mV behind 2 kΩ. Each seed then
takes three steps.

1. With ``cal`` asserted, one transient walks the trim code through all 64
   codes in Gray order, 1 ns a code, and the output level at the end of each
   code gives the seed's table.
2. ``offset_cal`` runs in Icarus against that table. The testbench
   (``benches/offset_cal_tb.sv``) answers ``cmp_i`` from the table at the
   present ``trim_o`` through two flops, on a 500 MHz clock, and prints the
   final code and the fail flag.
3. With ``cal`` clear, the line is swept behind its 50 Ω, first in steps of
   about 2 mV at the pad and then in steps of about 0.05 mV around the
   switching point. The offset is v(pad) − v(vref) where ``out`` crosses
   vdd/2. It is taken at code 32, which steers no trim current (untrimmed), and
   at the code that ``offset_cal`` found (trimmed).

A seed whose calibration fails is counted and enters the trimmed figure with
its untrimmed offset. On some seeds BSIM-CMG stops the walk of step 1 with a
time step too small just after a trim bit switches. Such a seed takes its table
from an operating point at each code instead, which costs about four times as
long. Both ways gave the same table at every code on seeds 11 and 14 at tt, in
a comparison run outside the bench.

The bench prints the figures below.

======================  =====================================================
Figure                  Meaning
======================  =====================================================
trimmed_mv              largest magnitude of the trimmed offset
untrimmed_mv            largest magnitude of the untrimmed offset
trimmed_worst_seed      seed that gives trimmed_mv
trimmed_worst_code      code that ``offset_cal`` found on that seed
untrimmed_worst_seed    seed that gives untrimmed_mv
untrimmed_worst_code    code that ``offset_cal`` found on that seed
cal_failures            seeds on which ``offset_cal`` set ``fail_o``
point_tables            seeds whose table came from operating points
seeds                   seeds run
======================  =====================================================

The figures below come from the schematic, through ``signoff sim
signoff/microburst.toml offset --corner CORNER`` on commit 2a3cd53. Run times
are wall time, with other simulations running on the same eight cores.

The specification allows at most 10 mV after trim at every corner, and the
untrimmed figure is printed without a limit.

======================  ==========  ==========  ==========
Figure                  tt          ss          ff
======================  ==========  ==========  ==========
trimmed_mv              5.03        4.56        4.98
untrimmed_mv            58.0        71.4        59.6
trimmed_worst_seed      10          10          1
trimmed_worst_code      36          36          28
untrimmed_worst_seed    15          14          15
untrimmed_worst_code    18          55          19
cal_failures            0           0           0
point_tables            2           0           4
run time                2 min 5 s   1 min 45 s  3 min 10 s
======================  ==========  ==========  ==========

The fault ``tests/faults/trimdac_crossed.patch`` swaps trimdac's two outputs at
its ports, so every trim step moves the offset the wrong way. On a copy with
the patch applied, the offset bench at tt printed cal_failures = 20 of 20
seeds and trimmed_mv = 52.3, equal to the untrimmed figure, so the fault fails
the row offset_trimmed (``signoff sim`` at tt, schematic, on the 40-fin pair
with 800 Ω that the design had before section 7). The fault is run again in
every whole sign-off run.

``offset_cal`` keeps the first code at which the output is low, so every
trimmed offset is positive and at most the trim step at the flip. The steps
are far from uniform under mismatch, because each binary group of DAC units is
one instance with one draw. On seed 11 at tt the step from code 39 to code 40
(the carry into bit 3) is 11.4 mV, and the offset at code 39 is −9.2 mV
(sweeps of codes 38 to 41 run outside the bench, on the 40-fin pair with
800 Ω). The search lands on code 40 (2.2 mV at tt, 6.8 mV at ss), but a
search that stopped one code lower would be close to the limit of 10 mV.

6 Design failures met
=====================

The first cut missed the delay (42 ps rising, 47 ps falling at tt). Stage 1
took 11 ps behind the pass gate with 64-fin input devices, and the inverters
took 17 to 22 ps after a mirror stage with an 80 µA tail. The input devices
were cut to 40 fins, the mirror stage's tail was raised to 240 µA and the
inverters were resized, which gave 37 ps.

Code 0 could not trip at all. With the pad low only the vref side of the pair
conducted, about 140 µA through tails near triode, which is less than the
160 µA of 32 units on tn, so out stayed high at every pad level. The tails
were raised from 8 to 12 units of 20 µA.

The degeneration was weaker than hand analysis gave. Each tail near triode
looks like about 600 Ω to vss and shunts the resistor between the sources, so
the value (800 Ω) was set by simulation of the trim step.

The load common mode collapsed just below code 32. The first DAC sank the low
bits from tp and 32 units from tn whenever t5 was low, so code 31 drew 155 µA
from each load and tp and tn fell to 0.34 V. The code is now split into sign
and magnitude, so only \|code − 32\| units flow, from one load.

A first sign-and-magnitude DAC with two switches in series on each path left
a node between two off devices, and the DC sweeps fell back to source stepping
and a transient operating point and stalled. Each path now has one switch,
driven by a NOR gate.

The untrimmed offset was 3.7 mV at tt and 10 mV at ss. The gain from pad to
the mirror stage is only about 11 (three stages near 1.55 and 2.9 in the
mirror stage), and the first inverter tripped above the mirror's level. The
mirror PMOS was widened to 16 fins and the inverter set to 6 and 10 fins,
which gave 1.7 mV at tt and 4.6 mV at ss.

The first trim table of the offset bench took an operating point at each code,
and each one needed dynamic gmin stepping (about 500 iterations), so a table
cost about 21 s and twenty seeds took 7 minutes before any sweep. A DC sweep
over the code with the bits ramped between codes fell back to gmin stepping
just as often. The table now comes from one transient walk in Gray order,
about 5 s a seed.

That walk stopped with a time step too small at node pad, just after bit 5
switched, on seed 1 at tt with 150 fF on the pad and on seeds 2, 10 and 16 at
ff without it. Other settings did not remove it. With a shunt capacitance of
0.1 fF on every node seed 4 stopped instead, with gmin raised to 1e-10 seeds 10
and 16 still stopped, and trapezoidal integration passed seed 2 with 20 ps
edges but not with 100 ps edges. The pad capacitor was left out, because it
plays no part in a static measurement, and a seed whose walk stops takes its
table from operating points.

At crossing 1 of the corner notes (ss, 0.665 V, 0 °C, passives 15 % high)
code 0 never tripped and the range ended 97.9 mV above code 32. The pair's
larger Vgs when cold left the split tails deep in triode, and the range
above code 32 was short because the input-referred step of a unit was too
small. A 56-fin pair alone mended code 0 but shortened the range, and with
1.6 kΩ it mended both but raised the LSB at tt beyond 4 mV. A 56-fin pair with
1.2 kΩ of degeneration meets both ends at crossing 1 and the LSB at tt
(section 7).

7 Trim at slow devices and 0 °C
===============================

At crossing 1 of the corner notes (ss, 0.665 V, 0 °C, passives 15 % high)
trim code 0 never trips and the range ends 97.9 mV above code 32 (corner
notes, section 2). With the pad low the 32 units of code 0 sink 121 µA from
tn, while the vref side of the pair carries at most 114 µA, because the
pair's larger Vgs when cold leaves the split tails deep in triode. The range
above code 32 is 31 units times the input-referred step of one unit. Both
figures scale with the unit current, so the trim DAC alone cannot mend both.
A unit small enough for code 0 to trip (below 3.56 µA against 3.78 µA) would
end the range near 92 mV by proportion. The mend must raise the current that
the vref side can carry when cold, or the input-referred step per unit of
current, and both lie in the comparator.

The trials below were each checked with the frontend bench at crossing 1
(``signoff sim signoff/microburst.toml frontend --corner ss --at temp=0``,
schematic, 22 December 2026 for trials 1 and 2 and 23 December 2026 for
trial 3). The first row is the design before the trials, from the corner
notes. Ranges are measured from code 32, down to code 0 and up to code 63,
and the delay column gives the slower of the two edges.

=====================================  ========  ============  ==========  =========  ===========  ========
Design                                 Commit    Code 0        Range down  Range up   LSB, delay   Verdict
=====================================  ========  ============  ==========  =========  ===========  ========
40-fin pair, 800 Ω degeneration        1ba7b25   never trips   (none)      97.9 mV    3.25 mV,     fails
                                                                                      45.4 ps
56-fin pair, 800 Ω                     9b91750   −116.7 mV     119.2 mV    89.4 mV    2.89 mV,     fails
                                                                                      46.4 ps
56-fin pair, 1.6 kΩ                    3a28f95   −149.2 mV     152.3 mV    120.0 mV   3.52 mV,     passes
                                                                                      46.7 ps
56-fin pair, 1.2 kΩ                    2a3cd53   −133.9 mV     136.5 mV    105.6 mV   3.24 mV,     passes
                                                                                      46.4 ps
=====================================  ========  ============  ==========  =========  ===========  ========

The wider pair (trial 1) lowers Vgs by enough to leave the tails the headroom
that code 0 needs, but its larger transconductance cuts the step of a unit
by 11 %, so the range above code 32 shrinks further. Doubling the
degeneration (trial 2) raises the step by 22 % over trial 1, and both ends of
the range then exceed 100 mV at crossing 1.

Trials 2 and 3 were then run at tt (``signoff sim
signoff/microburst.toml frontend --corner tt``, schematic, commits 3a28f95
and 2a3cd53). The table below sets them against the design at tt (section
4).

==================  ========  ========  ========
Figure              Design    Trial 2   Trial 3
==================  ========  ========  ========
delay_rise_ps       36.8      38.6      38.2
delay_fall_ps       37.3      38.3      38.2
power_mw            0.54      0.56      0.56
offset_mv           1.7       1.8       1.7
trim_lsb_mv         3.52      4.01      3.64
trim_step_max_mv    5.0       4.9       4.7
trim_range_mv       110       138       122
==================  ========  ========  ========

In trial 2 the larger step moves the LSB to 4.01 mV, beyond the 4 mV of the
trim DAC's budget, and the comparator is 1.8 ps slower. A larger step also
widens the worst trimmed offset, which is at most one step at the flip
(section 5). Trial 2 was therefore taken out. It was not run at ss and ff,
nor through the offset bench, because the tt run already showed the move.

Trial 3 keeps the 56-fin pair, which code 0 needs, and places the
degeneration between the first two trials. The input-referred step of a unit
follows 1/gm plus the degeneration of each half circuit, which is R/2 in
parallel with its tail (about 600 Ω near triode, section 6). That is 240 Ω
at 800 Ω, 343 Ω at 1.6 kΩ and 300 Ω at 1.2 kΩ, so 1.2 kΩ lies 58 % of the
way from trial 1 to trial 2. By that fraction the range above code 32 at
crossing 1 comes to 107 mV. The 56-fin pair with 800 Ω was not run at tt, so
its LSB there was taken as 3.13 mV, which is the design's 3.52 mV scaled by
the ratio of trial 1 to the design at crossing 1 (2.89 against 3.25 mV). The
same fraction then gives 3.64 mV at tt. This rule reaches 100 mV at
about 1.02 kΩ (1.08 kΩ if the step is taken as linear in R), so 1.2 kΩ
leaves about 7 mV of range at crossing 1 and about 0.36 mV of LSB at tt.

At crossing 1 trial 3 trips at code 0 (−133.9 mV) and its range ends
136.5 mV below and 105.6 mV above code 32. At tt its LSB is 3.64 mV, as
interpolated, and the comparator is 0.9 ps slower than the design, within
the 40 ps budget. The bench prints no rows of its own. The table below gives
trial 3 at ss and ff beside the design (``signoff sim
signoff/microburst.toml frontend --corner CORNER``, commit 2a3cd53,
schematic).

==================  ========  ========  ========  ========
Figure              ss        ss        ff        ff
                    design    trial 3   design    trial 3
==================  ========  ========  ========  ========
delay_rise_ps       49.1      50.8      29.5      30.8
delay_fall_ps       49.1      50.1      30.1      31.0
power_mw            0.40      0.41      0.76      0.78
offset_mv           4.6       4.6       0.7       0.7
trim_lsb_mv         3.75      3.78      3.53      3.77
trim_step_max_mv    5.5       4.7       4.6       4.9
trim_range_mv       113       123       114       123
==================  ========  ========  ========  ========

At ss the delay grows by 1.7 ps to 50.8 ps, where the design already
exceeded the 40 ps that the budget allows at tt (section 4).

The offset bench was run on trial 3 at each corner (``signoff sim
signoff/microburst.toml offset --corner CORNER``, commit 2a3cd53,
schematic). Its figures are given below beside those of the design (section
5). Run times are wall time on a shared machine.

======================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                  tt          tt          ss          ss          ff          ff
                        design      trial 3     design      trial 3     design      trial 3
======================  ==========  ==========  ==========  ==========  ==========  ==========
trimmed_mv              6.67        5.03        6.80        4.56        5.77        4.98
untrimmed_mv            52.3        58.0        70.7        71.4        50.0        59.6
trimmed_worst_seed      15          10          11          10          15          1
trimmed_worst_code      20          36          40          36          20          28
untrimmed_worst_seed    14          15          14          14          15          15
untrimmed_worst_code    50          18          54          55          20          19
cal_failures            0           0           0           0           0           0
point_tables            0           2           0           0           3           4
run time                4 min 54 s  2 min 5 s   4 min 19 s  1 min 45 s  6 min 39 s  3 min 10 s
======================  ==========  ==========  ==========  ==========  ==========  ==========

The row offset_trimmed is met at every corner (at most 10 mV). The untrimmed
spread is wider at tt and ff. This agrees with the lower gain of the
degenerated first stage, which refers the shifts of the later stages and of
the DAC units to the input with a larger factor, but the cause was not
examined further.

The other three crossings of the corner notes were also run once on trial 3
with the frontend bench, crossing 2 with ``--corner ff --at temp=105 --at
vdd=0.665`` and crossings 3 and 4 as the corners ``ss_rc_low`` and
``ff_rc_high`` of benches/crossed.toml (commit 2a3cd53, schematic). The
table below gives the trim figures and the slower edge beside the design's
(corner notes, section 2).

==================  ========  ========  ========  ========  ========  ========
Figure              2         2         3         3         4         4
                    design    trial 3   design    trial 3   design    trial 3
==================  ========  ========  ========  ========  ========  ========
trim_lsb_mv         3.69      3.83      3.93      3.88      3.37      3.77
trim_range_mv       115       128       118       124       112       114
slower delay_ps     35.7      36.7      53.2      54.4      33.5      34.5
offset_mv           2.4       2.5       16.1      15.7      0.4       0.4
==================  ========  ========  ========  ========  ========  ========

Trial 3 is kept in the schematic, and sections 1, 4 and 5 give its figures.
The lane bench ran on it at tt, ss and ff (``signoff sim
signoff/microburst.toml lane --corner CORNER``, commit 2a3cd53, schematic)
and met every row. The signed margin is 0.225, 0.208 and 0.222 UI against
0.231, 0.216 and 0.223 UI before, the sampling point sits 0.76, 0.48 and
-2.11 ps from the bit centre and margin_agreement is 2.3, 2.1 and 0.03 %.
The offset bench at the crossings was not run on trial 3.
