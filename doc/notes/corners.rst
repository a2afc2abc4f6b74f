..
   ==============================================================================
   corners.rst    block figures at crossed corners
   ==============================================================================

=================
Crossed corners
=================

1 Crossings
===========

The locked corners move process, supply, temperature and the passives
together. The specification allows 0 to 105 °C, 0.70 V ±5 % and a 15 % spread
of every resistor and capacitor that is independent of the transistors, so
the four crossings below were run once on the block benches frontend,
interp, div32 and offset, and once more on the benches that carry the
redesigned ring (gring and edge), on the clocking bench and on the lane bench.
They are not part of the sign-off run.

=====  ==================================  =======  ======  ======  ======  ======
No.    Crossing                            Process  vdd     temp    rscale  cscale
=====  ==================================  =======  ======  ======  ======  ======
1      slow devices cold at low supply     ss       0.665   0       1.15    1.15
2      fast devices hot at low supply      ff       0.665   105     0.85    0.85
3      passives low against slow devices   ss       0.665   105     0.85    0.85
4      passives high against fast devices  ff       0.735   0       1.15    1.15
=====  ==================================  =======  ======  ======  ======  ======

Crossings 1 and 2 were run from the sign-off configuration with ``--at``, for
example::

   signoff sim signoff/microburst.toml interp --corner ss --at temp=0
   signoff sim signoff/microburst.toml interp --corner ff --at temp=105 --at vdd=0.665

``--at rscale=0.85`` was refused for the frontend and interp decks, which
name rscale only inside their cells (``the deck of bench interp never uses
{rscale}``), although the corner's rscale reaches those cells. Crossings 3 and 4 were therefore run as
two more corners (``ss_rc_low`` and ``ff_rc_high``) of a configuration,
benches/crossed.toml, which includes the sign-off configuration and adds only
these corners. It lies outside signoff/, so CI does not run it. The runs were,
for example, ``signoff sim benches/crossed.toml frontend --corner ss_rc_low``.
The header of
every run was checked for its model file, temperature, supply, rscale and
cscale. The interp bench also runs its doubled wire load case (wscale = 2) at
each crossing. Every figure below comes from the schematic, except the
model figures of the lane bench.

The gring, edge, clocking and lane benches took the crossings in the same
way. The lane bench is a command bench, and ``--at`` reaches it through the
corner header and its SIGNOFF_TEMP and SIGNOFF_VDD settings, which the lane's
own decks read. Every block of the lane, the characterisation, the logic's
training and the model therefore ran at the crossing. The edge bench picks
the logic's band 0 code from the supply alone (169 below 0.68 V, 1388 above
0.72 V, 845 between), so it ran on those codes, and not on the codes that
the logic found in the lane bench at each crossing (section 8).

2 Front end
===========

The frontend bench and its figures are described in the front end design
notes (section 4). The table below gives the four crossings beside the locked
corners.

==================  =====  =====  =====  ======  ======  ======  ======
Figure              tt     ss     ff     1       2       3       4
==================  =====  =====  =====  ======  ======  ======  ======
delay_rise_ps       36.8   49.1   29.5   44.6    35.4    53.2    32.8
delay_fall_ps       37.3   49.1   30.1   45.4    35.7    44.8    33.5
power_mw            0.54   0.40   0.76   0.37    0.59    0.46    0.63
offset_mv           1.7    4.6    0.7    2.5     2.4     16.1    0.4
trim_lsb_mv         3.52   3.75   3.53   3.25    3.69    3.93    3.37
trim_step_max_mv    5.0    5.5    4.6    6.2     5.2     5.5     4.3
trim_range_mv       110    113    114    (a)     115     118     112
cal_swing_v         0.700  0.665  0.735  0.665   0.665   0.665   0.735
==================  =====  =====  =====  ======  ======  ======  ======

(a) Not measured. At crossing 1 code 0 never trips, so the DC sweep of that
code finds no crossing and ``signoff sim`` refuses the bench's figures. The
bench still prints 2.5 mV for the range, taken against an offset of zero left
in place of code 0, and that figure is wrong. The other figures of that run
rest on valid measures. The top end of the range is 97.9 mV above code 32, and
code 1 lies 247 mV below it.

The table comes from the comparator with a 40-fin pair and 800 Ω of
degeneration. The comparator now has a 56-fin pair with 1.2 kΩ (front end
design notes, section 7). On it code 0 trips at crossing 1 (133.9 mV below
code 32), the range ends 136.5 mV below and 105.6 mV above code 32 there, and
the LSB is 3.24, 3.83, 3.88 and 3.77 mV at crossings 1 to 4, with ranges of
106, 128, 124 and 114 mV (``signoff sim`` of bench frontend on commit
2a3cd53, schematic). Both failures of crossing 1 are mended (section 9).

The comparator delay exceeds the 40 ps budget at crossings 1 and 3, as it does
at ss. At crossing 3 the rising delay (53.2 ps) is the largest seen, and the
8.4 ps between the two edges follows from the untrimmed offset of 16 mV on
the bench's 60 ps input edges. That offset is systematic, because the bench
has no mismatch. The spread of the untrimmed offsets over the mismatch seeds
also widens at this crossing (section 5), which points to a lower gain ahead
of the CMOS stage with the lower load resistors. The cause was not examined
further. The trim range covers the offset.

3 Interpolator path
===================

The interp bench and its figures are described in the interpolator path design
notes (sections 2 and 3). The specification holds error_ps to 4 ps at ss
alone. The table below gives it and the figures that go with it at every
crossing. The row wscale = 2 repeats error_ps with every wire load doubled,
which the interpolator path design notes give at ss alone.

========================  =====  =====  =====  =====  =====  =====  =====
Figure                    tt     ss     ff     1      2      3      4
========================  =====  =====  =====  =====  =====  =====  =====
error_ps                  2.33   1.42   3.44   1.27   3.44   2.47   1.88
error_ps, wscale = 2             0.48          0.26   2.13   1.44   0.50
error64_ps                11.2   7.41   13.3   7.47   13.2   9.85   10.8
error100_ps               18.7   13.4   24.4   13.4   23.5   18.1   18.9
swing0_mv                 460    429    442    443    421    403    492
swing64_mv                368    324    377    334    361    343    366
swing100_mv               209    161    241    164    227    199    200
c2c_delay_ps              33.0   47.7   24.3   44.0   29.0   40.9   28.6
c2c_skew_ps               1.4    2.2    1.2    2.2    1.4    2.9    0.8
ck_duty_pct               49.4   49.1   49.5   49.1   49.4   48.8   49.7
shaper_rise_ps            36.4   54.8   24.9   49.9   27.9   36.9   40.1
shaper_swing_pct          98.9   92.4   100.7  94.5   100.4  99.5   97.4
power_uw (interp)         49     40     56     41     48     44     53
c2c_power_uw              80     61     119    59     84     63     105
shaper_power_uw           31     29     31     29     25     24     38
========================  =====  =====  =====  =====  =====  =====  =====

error_ps stays within 4 ps at every crossing. It follows the shaper's edge,
which is set mostly by its resistor and capacitor, so crossing 2 (passives
low) gives the ff figure and crossing 3 lies between ss and ff. With gate
asserted out stayed below 0.2 mV and outb at vdd at every crossing.

4 Ring divider
==============

The div32 bench and its figures are described in the notes on retiming, clock
division, demultiplexing and hold control (section 5.3). The bench runs ring A
at code 0 with its lane loads and two further dividers on bench clocks at
8 GHz and 1 GHz. The table below gives the crossings beside the locked
corners.

================  ======  ======  ======  ======  ======  ======  ======
Figure            tt      ss      ff      1       2       3       4
================  ======  ======  ======  ======  ======  ======  ======
ring_ghz          4.825   3.395   6.468   3.696   5.221   3.480   6.322
ring_ratio        32.000  32.000  32.000  32.000  32.000  32.000  32.000
ring_half         16.025  16.025  16.025  16.025  16.026  16.026  16.025
fast_ratio        32.000  32.000  32.000  32.000  32.000  32.000  32.000
fast_half         16.041  16.058  16.031  16.054  16.039  16.059  16.032
slow_half         16.006  16.008  16.004  16.007  16.005  16.008  16.004
divide_ok         1       1       1       1       1       1       1
stop_ok           1       1       1       1       1       1       1
running_uw        13.6    9.1     20.6    9.2     14.1    8.5     22.0
stopped_nw        14.3    61.2    16.2    25.7    110     69.7    0.77
================  ======  ======  ======  ======  ======  ======  ======

The divider divides by 32 and stops at every crossing. Ring A at code 0 runs
faster at crossing 1 (3.70 GHz) than at ss, so the hot end stays the slow end
of the ring. stopped_nw is an average over 2 ns while the ring still runs.
Crossing 4 gives 0.77 nW against 16.2 nW at ff with the same devices, supply
and temperature, so the figure is not leakage alone. It was not examined
further, because it is far below the running power.

5 Offset over mismatch seeds
============================

The offset bench and its figures are described in the front end design notes
(section 5). It was run with its 20 fixed seeds at every crossing. The
specification allows at most 10 mV after trim at every corner, and the table
below gives the crossings beside the locked corners. Run times are wall time
from the first deck to the last seed, with other simulations on the same
eight cores.

======================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure                  tt          ss          ff          1           2           3           4
======================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
trimmed_mv              6.67        6.80        5.77        3.77        5.90        4.11        4.86
untrimmed_mv            52.3        70.7        50.0        57.2        63.4        104.0       55.2
trimmed_worst_seed      15          11          15          2           10          10          10
trimmed_worst_code      20          40          20          33          36          34          36
untrimmed_worst_seed    14          14          15          14          14          14          15
untrimmed_worst_code    50          54          20          53          53          57          18
cal_failures            0           0           0           0           0           0           0
point_tables            0           0           3           5           0           0           3
run time                4 min 54 s  4 min 19 s  6 min 39 s  7 min 38 s  3 min 31 s  4 min 5 s   6 min 10 s
======================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

Every crossing meets the 10 mV limit after trim, and offset_cal found a code
on every seed. At crossing 3 the untrimmed offset of seed 14 reaches −104 mV
and takes code 57, so six codes are left at the top of the range on that seed.
The trim walk stopped with a time step too small on seeds 2, 10, 14, 15 and 16
at crossing 1 and on seeds 2, 7 and 17 at crossing 4, and those seeds took
their tables from operating points as the bench provides. Code 0, which never
trips in the frontend bench at crossing 1 (section 2), was chosen on no seed
at that crossing (the lowest code found was 19).

6 Rings
=======

6.1 Gated ring
--------------

The gring bench and its figures are described in the ring notes (section 3).
It runs one ring with its replica, loaded by two small inverters on ck and
ckb, at the codes named in the table. The table below gives the crossings
beside the locked corners, which the ring notes (section 3) give from
``signoff sim`` runs of the same ring. The crossings ran under ``signoff
sim`` on 22 December 2026, with the ring and hdel of commit f103f12, on the
bench as mended at commit aa2fee8 (section 9), except crossing 2, which ran
before the mend.

============================  ======  ======  ======  ======  ======  ======  ======
Figure                        tt      ss      ff      1       2       3       4
============================  ======  ======  ======  ======  ======  ======  ======
freq_max_ghz (code 0)         6.264   4.378   8.401   4.789   6.791   4.590   8.046
freq_mid_ghz (code 960)       3.747   2.678   4.847   2.973   3.898   2.810   4.646
freq_min_ghz (code 2047)      2.442   1.715   3.054   2.005   2.451   1.859   2.944
ratio_full                    2.57    2.55    2.75    2.39    2.77    2.47    2.73
freq_half_max_ghz             2.990   2.134   4.016   2.373   3.141   2.202   3.881
freq_half_mid_ghz (1152)      1.922   1.502   2.349   1.630   1.872   1.459   2.309
freq_half_min_ghz             1.541   1.145   1.817   1.273   1.525   1.145   1.772
ratio_half                    1.94    1.86    2.21    1.86    2.06    1.92    2.19
first_edge_ps                 57.5    78.5    46.4    71.0    55.5    75.5    47.8
polarity_ok                   1       1       1       1       1       1       1
freq_after_ghz                3.751   2.684   4.846   2.980   3.899   2.816   4.646
hdel_ps                       70.4    (a)     (a)     88.9    67.7    93.4    57.1
quarter_ps                    66.7    93.4    51.6    84.1    64.1    89.0    53.8
power_uw                      799     508     1244    521     847     509     1240
============================  ======  ======  ======  ======  ======  ======  ======

(a) Measured before hdel gained its driver stage and is not comparable. The
tt figure comes from commit 35b789b, whose hdel is that of the sign-off run.

Code 0 of band 0 runs at 4.59 GHz or more at the crossings and the top
code at 2.94 GHz or less, so 4 GHz stays more than 5 % inside band 0 at every crossing, as
it does at the locked corners. In band 1 code 0 runs at 2.20 GHz or more
and the top code at 1.77 GHz or less, so 2 GHz stays 5 % inside as well.
Crossing 1, cold, runs the ring 11 % faster at code 960 than ss, so the hot
end stays the slow end of the ring. The replica reads 5.7 % and 5.5 % above
gring's quarter period at crossings 1 and 2, against 5.6 % at tt, because
gring's ring carries no shaper or div32. The edge bench holds the replica to
the ring in the lane's loading (section 6.2). The first run at crossing 1
read a half-band ratio of 0.77, which was the bench's fault (section 9).


6.2 Reset pulses and data delay
-------------------------------

The edge bench and its figures are described in the edge notes (sections 4.1
and 4.2). The table below gives the crossings beside the locked corners,
whose figures come from the edge benches of the whole CI run on commit
f103f12. The replica rows give each replica's error against a quarter of
ring A's period on each toggle direction (rows replica_a_error and
replica_b_error take the worse direction, within 3 %). The bench ran on code
169 at crossings 1, 2 and 3 and on code 1388 at crossing 4 (section 1),
where the lane's logic found 323, 939, 224 and 1330.

==============================  ======  ======  ======  ======  ======  ======  ======
Figure                          tt      ss      ff      1       2       3       4
==============================  ======  ======  ======  ======  ======  ======  ======
quarter_ps                      63.4    63.9    63.0    58.4    41.0    60.5    65.8
replica A, rising toggle (%)    0.6     0.6     1.3     −0.1    1.8     1.1     0.8
replica A, falling toggle (%)   0.5     −2.0    2.3     −1.9    −1.1    −1.4    1.9
replica B, rising toggle (%)    0.9     0.8     1.4     0.2     2.0     1.4     0.9
replica B, falling toggle (%)   0.0     −2.2    1.6     −2.1    −1.3    −1.6    1.1
rr_width_ps                     69.3    77.8    64.0    69.6    49.3    72.9    67.5
rf_width_ps                     69.7    78.0    64.4    69.8    49.5    73.2    67.9
d_to_rr_fall_ps                 239.7   302.3   202.7   276.7   195.5   280.5   214.9
d_to_rf_fall_ps                 235.9   297.3   199.9   272.0   192.0   275.6   211.8
arm_release_ok                  1       1       1       1       1       1       1
free_ok                         1       1       1       1       1       1       1
holdi_ok                        1       1       1       1       1       1       1
gate_ok                         1       1       1       1       1       1       1
gate_release_ps                 54.7    76.4    41.3    72.1    49.0    67.8    46.0
power_uw                        437     297     642     278     317     282     665
ddel_one_error_ps               −1.2    −6.8    −0.7    −4.0    −0.6    −4.3    −0.9
ddel_zero_error_ps              1.6     0.4     1.0     1.5     1.4     2.0     1.1
ddel_one_passed                 1       1       1       1       1       1       1
ddel_zero_passed                1       1       1       1       1       1       1
edge_one_passed                 1       1       1       1       1       1       1
edge_zero_passed                1       1       1       1       1       1       1
==============================  ======  ======  ======  ======  ======  ======  ======

Both replicas stay within 2.1 % of the quarter period on both toggle
directions at every crossing, inside the 3 % of rows replica_a_error and
replica_b_error, and every pulse, hold and gate check passes. Both single
bits pass rstgen and ddel, and ddel keeps their width within 4.3 ps at every
crossing, inside the 5 ps that it misses at ss (6.8 ps). At crossing 2 the
bench's code runs ring A with a quarter period of 41.0 ps (6.1 GHz), so its
pulse and release figures there are not those of the lane, whose logic
trimmed the rings to code 939.


7 Clocking
==========

The clocking bench and its figures are described in the notes on retiming,
clock division, demultiplexing and hold control (sections 5.1 and 5.2). It
carries no ring. The table below gives the crossings beside the locked
corners, which those notes give from ``signoff sim`` runs of the same cells.
The hold control cases were not run at ff there.

============================  ======  ======  ======  ======  ======  ======  ======
Figure                        tt      ss      ff      1       2       3       4
============================  ======  ======  ======  ======  ======  ======  ======
order_ok                      1       1       1       1       1       (a)       1
first_bclk_rise_ps            936.9   961.5   921.8   956.5   930.2   (a)       926.6
power_uw                      82.0    76.3    91.8    73.0    77.4    (a)       101.0
setup_margin_ps               60      55      60      55      60      (a)       60
hold_margin_ps                55      55      55      55      55      (a)       55
entry_pulse_ps                167.7   224.7   118.0   230.7   116.6   (a)       225.6
entry_reset_ok                1       1       1       1       1       (a)       1
s1_holdi_ps                   54.8    77.7            70.8    49.2    (a)       45.2
s1_ok                         1       1               1       1       (a)       1
s2_wait_ps                    617.7   673.4           161.3   598.5   (a)       606.9
s2_entry_ps                   59.5    85.5            79.6    53.3    (a)       48.7
s2_bclk_low_ps                535.4   638.9           489.4   474.9   (a)       572.5
s2_ok                         1       1               0       1       (a)       1
t6_entry_ns                   4.43    6.10            6.00    3.27    (a)       5.60
t6_ok                         1       1               1       1       (a)       1
t6h_entry_ns                  4.45    6.13            6.01    3.29    (a)       5.62
t6h_ok                        1       1               1       1       (a)       1
============================  ======  ======  ======  ======  ======  ======  ======

(a) Not run.

At crossing 1 the bench found no operating point (section 9). Column 1
comes from the bench with its operating point taken from a 2 ns transient at
2 ps (commit b5cd330), which was not kept. There s2_ok reads 0 because bclk
had already fallen when hold rose (s2_request_bclk 0 V), so the case that S2
checks did not arise. hctl entered the hold 79.6 ps after the next falling
edge of ck with bclk low, as it must, and every other check passes. At
crossings 2 and 4 every check passes, with the hold entry on a stopped ck at
3.27 ns at crossing 2, where R and C are 15 % low. At crossing 4 it comes 5.60 ns
after hold, inside the 1 to 8 ns that the bench allows, and the dividers'
shortest pulse after entry is 225.6 ps, as at ss, because the clear's RC
delay is 15 % high in both.


8 Lane
======

The lane bench and its figures are described in the lane integration notes
(sections 1 and 4.2). At each crossing the whole bench ran: the ring table,
the trim table and vref, the logic's training on that plant, both rings at
the logic's codes, the transistor lane on those codes and the model on the
same stimulus. The crossings ran under ``signoff sim`` on commit 4b0cecb,
whose lane circuits are those of commit f103f12, on 22 December 2026, two
lane benches at a time beside other simulations on the eight cores. The
table below gives the crossings beside the locked corners, whose figures come
from the whole CI run on commit f103f12 (lane integration notes, section
4.2). The figures are from the schematic, except model_vref_mv,
model_margin_ui and margin_agreement_pct.

============================  ======  ======  ======  ======  ======  ======  ======
Figure                        tt      ss      ff      1       2       3       4
============================  ======  ======  ======  ======  ======  ======  ======
prbs_errors                   0       0       0       0       0       0       0
prbs_bits                     127     127     127     127     127     127     127
resume_errors                 0       0       0       0       0       0       0
resume_bits                   34      34      34      34      34      34      34
energy_pj_per_bit             0.759   0.555   1.051   0.554   0.802   0.647   0.933
comparator_duty_pct           35.37   34.91   36.07   34.69   34.90   33.78   36.48
vref_mv                       407.9   389.7   425.0   389.7   384.5   384.5   430.7
trim_code                     32      31      32      32      32      28      32
ring_a_code, ring_b_code      845     169     1389    323     939     224     1330
ring_a_error_pct              0.024   −0.006  0.017   −0.034  0.021   0.030   0.061
latch_margin_ps               26.1    34.5    19.3    32.2    24.5    33.7    19.8
sampling_margin_ui            0.231   0.216   0.223   0.206   0.179   0.080   0.167
opening_ps                    29.8    27.2    27.8    29.0    33.4    36.2    20.9
closing_ps                    28.9    27.0    32.6    25.8    22.4    10.0    42.2
centre_offset_ps              0.44    0.10    −2.37   1.61    5.51    13.08   −10.69
worst_bit                     24      24      30      24      24      24      30
model_vref_mv                 403.2   385.2   420.2   385.2   380.2   380.2   425.8
model_margin_ui               0.222   0.174   0.242   0.180   0.156   0.011   0.193
margin_agreement_pct          3.9     19.5    8.8     12.7    12.9    86.1    15.5
lane deck (minutes)           46.2    42.5    47.0    45.2    45.4    42.7    46.5
lane bench (minutes)          55.7    51.9    57.4    55.3    54.8    53.2    58.3
============================  ======  ======  ======  ======  ======  ======  ======

The lane carries both bursts without an error at every crossing, and the
logic trims both rings to within 0.061 % of 4 GHz on the trim code and ring
codes that it finds there. At crossing 3 the comparator's systematic offset
(section 2) moves the trim code to 28.

The sampling point moves with the passives against the devices. With the
passives 15 % low on slow devices (crossing 3) the clock lands 13.1 ps late
in the bit, the closing margin falls to 10.0 ps and the signed margin to
0.080 UI. With the passives 15 % high on fast devices (crossing 4) it lands
10.7 ps early, with 20.9 ps to the opening edge. At the locked corners, where
R and C move with the devices, the sampling point lies within 2.4 ps of the
centre of the worst margins. Crossing 2, on the passives of ff, puts it 5.5 ps
late. The row sampling_centre (within 3 ps, design review, U3) is therefore
missed at crossings 2, 3 and 4, and margin_agreement (at most 20 %) at
crossing 3, where the model gives 0.011 UI against the lane's 0.080 UI.

The waveforms of the lane deck give the two paths from the release of ring
A's reset pulse (rsti falling) on rising data edges, as medians over the
first burst. From ff to crossing 2 the release to the next ck edge grew from
84.3 ps to 93.8 ps, and the release to the rising edge of dd from 51.9 ps to
55.9 ps, so the clock path after the release slowed by 5.5 ps more than
ddel's copy of it. At code 939 the coarse field sets c7, c8 and c9, and
xdel's DAC carries c9 alone (edge notes, section 1.3), so xdel lacks three of
the seven coarse units of the ring stage that it stands for, against two at
tt and ff. A coarse unit is worth about 2 ps of stage delay at tt (7.0 % of
the period over eight stage delays), so it may account for part of the shift.
No run has confirmed this, and the cause of the shifts at crossings 3 and 4,
where the coarse fields match those of ss and ff, was not located. Any mend
lies in ddel's chains, which were not changed here.

9 Failures met
==============

The failures met at the crossings are listed below. Two of them were in the benches and were mended there, and no block was changed.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Status
   * - Trim code 0 never trips at crossing 1, so the frontend bench finds no
       offset for it and its figures are refused.
     - With the pad low the vref side of the first-stage pair carries the
       whole pair current, 114 µA at 0 °C against 132 µA at 105 °C, while the
       32 units of code 0 sink 121 µA from tn. The pair's larger Vgs when cold
       leaves the split tails 17 mV and 47 mV, deeper in triode than at ss.
       This is the failure of the first cut in the front end design notes
       (section 6), back at the cold end. The currents come from operating
       points at code 0 with the line at 0 V, run outside the bench.
     - Mended on the third sizing of the comparator (front end design
       notes, section 7). A pair of 56 fins a side with 800 Ω mended code 0
       alone, and with 1.6 kΩ both failures but raised the LSB to 4.01 mV at
       tt. With 1.2 kΩ code 0 trips 133.9 mV below code 32 at crossing 1 and
       the LSB at tt is 3.64 mV.
   * - Trim range at crossing 1 ends 97.9 mV above code 32, below the 100 mV
       that the trim DAC's budget asks for in each direction.
     - The mean step above code 32 is 3.16 mV when cold, against at least
       3.5 mV at the locked corners, whose smaller end is 110 mV or more. The
       cause was not examined.
     - Mended with the row above: the range ends 105.6 mV above code 32 at
       crossing 1 (mean step 3.24 mV).
   * - The comparator's delay exceeds its 40 ps budget at crossings 1 and 3
       (45.4 ps and 53.2 ps).
     - Slow devices, as at ss (49.1 ps). At crossing 3 the systematic offset
       of 16 mV delays the rising edge further.
     - Not mended. No row of the specification reads the delay, and the lane
       carries both bursts without an error at crossings 1 and 3 (section 8).
   * - The lane's sampling point lies 5.5 ps, 13.1 ps and −10.7 ps from the
       centre of its worst margins at crossings 2, 3 and 4, against 3 ps (row
       sampling_centre). The lane makes no error, and its signed margin is
       0.179, 0.080 and 0.167 UI.
     - The clock path and ddel's copy of it part when the passives move
       against the devices (section 8). At crossing 2 the clock path after
       the release slowed by 5.5 ps more than the copy from ff, and xdel
       lacks one coarse unit more of the ring stage that it stands for than
       at tt and ff. The cause at crossings 3 and 4 was not located.
     - Not mended. The mend lies in ddel's chains, the lane's data path.
   * - margin_agreement reads 86.1 % at crossing 3, against 20 %.
     - The model gives 0.011 UI where the lane gives 0.080 UI. Which of the
       model's block figures carries the difference was not examined.
     - Not mended.
   * - gring read freq_half_min_ghz 3.081 and freq_half_mid_ghz 1.437 at
       crossing 1, a half-band ratio of 0.77.
     - The bench's restart pulse stood at 1.5 ns in every frequency run. The
       ring at band 1 and code 2047 runs slowly enough when cold for the
       pulse to fall between the two rising edges that the bench times, so
       the period read was cut by the restart. A hand-run of that case with
       the waveform kept gave a period of 785 ps (1.274 GHz).
     - Mended in the bench (commit aa2fee8). The pulse is parked beyond the
       frequency runs, and the rerun at crossing 1 reads 1.273 GHz and
       1.630 GHz. The mended bench at ss reads freq_min_ghz 1.779,
       freq_half_mid_ghz 1.431 and freq_half_min_ghz 1.111 against 1.715,
       1.502 and 1.145 in the ring notes, so the same restart cut those
       periods at ss as well. tt and ff were not rerun.
   * - The clocking bench found no operating point at crossing 1. Dynamic and
       true gmin stepping, source stepping and ngspice's fallback transient
       all failed, and the run stopped at its first time point on node ck.
     - Not found. The lane, which carries the same cells, ran at crossing 1
       with its operating point from a transient (section 8).
     - Not mended. With the operating point from a 2 ns transient at 2 ps,
       as in the edge bench (commit b5cd330), the bench ran at crossing 1
       (section 7). That setting was not rerun at tt, ss and ff, so it was
       taken out again (commit 8c398dd). In that run the hold case S2 did
       not arise, because bclk had already fallen when hold rose.
   * - ``signoff sim --at rscale=0.85`` refused the frontend and interp
       benches.
     - signoff accepts a parameter with ``--at`` only when the bench deck
       names it, and these decks use rscale only through their cells.
     - Crossings 3 and 4 were run as corners of a configuration outside the
       project (section 1).
