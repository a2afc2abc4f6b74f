..
   ==============================================================================
   logic.rst    receive lane logic notes
   ==============================================================================

===================
Receive lane logic
===================

1 Design
========

The logic (``rx_logic``) runs on the 500 MHz reference clock clk_ref. It
brings the lane up from reset, trims the comparator offset and both ring
frequencies, holds the trained codes of both bands, and turns the 8 bits at
bclk into 16-bit words on clk_ref. Every module is synthesisable
SystemVerilog in ``rtl/``, one module a file.

The modules are listed below.

==============  ==============================================================
Module          Function
==============  ==============================================================
rx_logic        top, holds the modules below and the lane control outputs
sync2           two-flop synchroniser for cmp, fa, fb and the FIFO pointers
rx_regs         register block on a parallel bus
rx_seq          bring-up, training and mode sequencer with time-outs
offset_cal      successive approximation of the comparator trim t[5:0]
ring_trim       frequency trim of both rings against clk_ref
word12          byte pairs at bclk into 16-bit words, byte phase cleared by hold
word_fifo       Gray-pointer FIFO from bclk to clk_ref, eight words
prbs7_gen       16-bit parallel PRBS7 generator with a seed load
prbs7_chk       self-synchronising PRBS7 checker with error, bit and slip counts
==============  ==============================================================

cmp, fa and fb each pass a sync2 before they are used. word12 and the write
side of the FIFO run on bclk, and the Gray pointers cross through sync2 in each
direction. Nothing else is clocked by bclk.

2 Ports
=======

The ports of ``rx_logic`` are given below. The lane controls drive the
inputs of ``rx_lane`` of the same names.

=============  =====  ========================================================
Port           Dir    Function
=============  =====  ========================================================
clk_i          in     reference clock, 500 MHz
rst_ni         in     asynchronous reset, active low
hold_o         out    hold request to hctl, from a flop
free_o         out    free-running rings for counting, from a flop
cal_o          out    offset calibration (comparator inputs tied to vref)
den_o          out    bias enable, high from the first cycle after reset
band_o         out    0 for 8 Gb/s (4 GHz rings), 1 for 4 Gb/s (2 GHz rings)
t_o[5:0]       out    comparator trim code
ca_o[10:0]     out    ring A code, coarse field [10:7], fine field [6:0]
cb_o[10:0]     out    ring B code
cmp_i          in     comparator output, asynchronous
fa_i, fb_i     in     div32 outputs of ring A and ring B, asynchronous
bclk_i         in     word clock, 1 GHz at 8 Gb/s, stopped in hold
q_i[7:0]       in     received byte, q0 first in time, changes on bclk falling
req_i, we_i    in     bus request and write
addr_i[3:0]    in     register address
wdata_i[15:0]  in     write data
rdata_o[15:0]  out    read data, valid the cycle after a read request
word_o[15:0]   out    received word, bit 0 first in time
word_valid_o   out    word_o carries a new word this cycle
=============  =====  ========================================================

3 Registers
===========

Every register is 16 bits wide. A bus write takes effect at the next clk_ref
edge, and a read returns its data one cycle after the request. The registers
are listed below.

=======  ============  ====  =====  =================================================
Address  Name          Type  Reset  Fields
=======  ============  ====  =====  =================================================
0x0      CONTROL       RW    0x2    [0] start (write 1 to train again, reads 0),
                                    [1] hold, [2] mode (band), [3] prbs_en
0x1      STATUS        RO    --     [3:0] state, [4] ready, [5] cal_fail,
                                    [6] trim_fail, [7] timeout, [8] band,
                                    [10:9] bands trained, [11] FIFO overflow,
                                    [12] PRBS lock
0x2      TRIM          RW    32     [5:0] comparator trim code
0x3      CODE_A0       RW    0x440  [10:0] ring A code, band 0
0x4      CODE_B0       RW    0x440  [10:0] ring B code, band 0
0x5      CODE_A1       RW    0x440  [10:0] ring A code, band 1
0x6      CODE_B1       RW    0x440  [10:0] ring B code, band 1
0x7      PRBS_ERRORS   RO    0      bit errors counted in lock, saturating
0x8      PRBS_BITS_LO  RO    0      bits counted in lock, low half
0x9      PRBS_BITS_HI  RO    0      bits counted in lock, high half
0xA      PRBS_SLIPS    RO    0      [7:0] losses of lock
=======  ============  ====  =====  =================================================

Training writes TRIM and the code registers of the band it trains, and wins
over a bus write in the same cycle. A code written over the bus reaches the
lane at once when its band is the present one. The PRBS counters clear when
prbs_en rises and hold their values while it is low.

cal_fail, trim_fail and timeout describe the last training. They clear when a
training starts, on start or on the entry into an untrained band, and stay set
through a return from Fail to a trained band. ready and a flag can therefore
be set together, which tells that the lane runs on one band while the other
failed.

What each failure leaves in the registers is listed below. "Kept" means the
value from before the failed step, which is the reset value, a bus write or
an earlier training. A failure never changes the codes of the other band, and
the lane is left in hold on the band of the failed step, with t, ca and cb
driven from TRIM and that band's code registers.

====================  =========  =====================  ========================  ==================
Failure               Flag       TRIM                   Codes of the failed band  Trained bits
====================  =========  =====================  ========================  ==================
Calibration fails     cal_fail   kept                   kept                      both clear
Calibration time-out  timeout    kept                   kept                      both clear
Trim fails            trim_fail  the new calibration,   nearest reachable codes   failed band clear,
                                 or kept on a first     (section 6)               other band kept
                                 entry into a band
Trim time-out         timeout    as for a failed trim   kept                      failed band clear,
                                                                                  other band kept
====================  =========  =====================  ========================  ==================

Calibration runs only after reset or start, which both clear the trained
bits, so both bits are clear after a calibration failure. A trim that times
out stores nothing, because the aborted search stands at no useful code.

4 Sequence
==========

``rx_seq`` steps through the states below. Each state's outputs are those
with which the lane is held while the step runs.

=====  =========  =====  =====  ======================================  ===============
Code   State      hold   free   Leaves when                             Time-out
=====  =========  =====  =====  ======================================  ===============
0      Reset      1      0      at once                                 --
1      Bias       1      0      64 cycles (den set)                     --
2      Calibrate  1      0      offset_cal done                         4,096 cycles
3      Trim       0      1      ring_trim done                          131,071 cycles
4      Freeze     1      1      8 cycles                                --
5      Release    1      0      8 cycles                                --
6      Ready      bus    0      start, or a mode change in hold         --
7      ModeHold   1      0      16 cycles                               --
8      Fail       1      0      start, or a mode request in hold to a   --
                                trained band
=====  =========  =====  =====  ======================================  ===============

Training runs from Reset through Bias, Calibrate, Trim, Freeze and Release to
Ready. Every other transition is listed below.

=========  ==============================================  =========
From       Condition                                       To
=========  ==============================================  =========
Calibrate  offset_cal done with fail set                   Fail
Calibrate  time-out, offset_cal aborted                    Fail
Trim       ring_trim done with fail set                    Fail
Trim       time-out, ring_trim aborted                     Fail
Ready      start                                           Calibrate
Ready      hold set and mode differs from the band         ModeHold
ModeHold   16 cycles, the requested band trained           Ready
ModeHold   16 cycles, the requested band not trained       Trim
Fail       start                                           Calibrate
Fail       hold set and mode names a trained band          ModeHold
=========  ==============================================  =========

Training ends by raising hold while free is still set and dropping free eight
cycles later. hctl takes a hold during free at once, so the rings are frozen
even when they run in antiphase and ck has no edge to align the hold to. A
failed calibration, a failed trim and a time-out each end in Fail, with
cal_fail, trim_fail or timeout set, and the lane is left in hold. A failure
clears the trained bit of its own band alone.

In Ready the hold output follows the CONTROL register. A mode change is taken
only while that hold is set. ModeHold keeps hold for 16 cycles, which covers
hctl's entry on a stopped ck, then applies the band and its stored codes. A
band that has not been trained since reset, or whose last training failed, is
trained on its entry, and the sequence then runs Trim, Freeze and Release in
that band. start in Ready or Fail trains again from Calibrate in the present
band and forgets both bands.

In Fail the present band is never trained. A mode request in hold to the other
band, when that band is trained, leaves through ModeHold to Ready on its
stored codes, with no training. This is the way back to band 0 after a first
entry into band 1 has failed or timed out (design review V4). Note that start
also clears the other band's trained bit, so when a start in the failed band
fails again, only reset leaves that band.

Each time-out counts reference cycles from the entry into its step. When it
expires, the sequencer raises the abort of the step's block for one cycle,
which returns offset_cal or ring_trim to Idle at once with done and fail low.
The next start therefore begins a new search and never takes the result of an
aborted one (design review U8). The time-outs are the parameters CAL_TIMEOUT
and TRIM_TIMEOUT of ``rx_logic``, and the values in the table are the
product's. The timer is as wide as the longest count needs.

The time-outs sit well above the longest step. A window of ring_trim ends
at the latest 2,047 cycles past its target span, and its iteration caps (6
coarse, 6 fine and 8 final windows, each with about 30 cycles of guard and
arithmetic) bound a trim at about 65,600 cycles in either band, because both
bands use the same spans. TRIM_TIMEOUT (131,071 cycles, 262 µs) is twice that
bound and about 12 times the 10,300 cycles that the bring_up case spends in
Trim. A calibration takes at most 7
steps of 32 cycles and a few cycles of start and finish, about 230 cycles in
all, and CAL_TIMEOUT (4,096 cycles) is about 18 times that.

5 Offset calibration
====================

``offset_cal`` searches the six trim bits from the MSB, with cal set. Each
step applies a trial code, waits SETTLE cycles (32) and samples the
synchronised comparator. A higher code raises the trip point, so with both
inputs at vref the output is high below the flip and low from the flip on. A
trial bit is kept while the output is high, so the search leaves the last code
at which the output is high. The code applied at the end is the one above it,
the first code past the flip.

The search fails when the output never changes sign. If every trial is high
the search ends at 63, and if every trial is low it ends at 0, where code 0 is
sampled once more. Both cases set fail_o and leave the trim at 32. A
comparator of the opposite sense also ends in one of these cases. A
calibration takes 6 or 7 steps of 32 cycles (0.4 µs), and done_o stays high
until the next rising edge of start_i.

abort_i, raised by the sequencer's time-out, returns the search to Idle at
once with the trim at 32 and done_o and fail_o low. The next rising edge of
start_i begins a new search.

6 Ring trim
===========

``ring_trim`` measures both rings by reciprocal counting. A window opens on
the first edge of a synchronised div32 output and closes on a fixed count of
further edges, rising and falling. Its span, the reference cycles from the
first edge to the last, is good to one cycle however many edges it holds.
div32 toggles every 16 ring periods, so a ring at 4 GHz gives an edge every
two reference cycles. Band 1 counts half as many edges, so the target spans
and the resolution are the same in both bands. Both rings are measured in the
same windows, each from its own first edge, and a window ends when the last
ring still searching has counted its edges.

The windows of the three phases are listed below.

========  ============  ===================  ==========  ===================================
Phase     Target span   Edges, band 0 and 1  Resolution  Windows
========  ============  ===================  ==========  ===================================
Coarse    256 cycles    128 and 64           0.39 %      at most 6
Fine      1,024 cycles  512 and 256          0.10 %      at most 4, or 6 after a coarse move
Final     2,048 cycles  1,024 and 512        0.05 %      3, at most 8
========  ============  ===================  ==========  ===================================

Each window follows a guard of 8 cycles after a code change. The span counter
is loaded with minus the target at the first edge, so it ends as the error in
cycles, positive for a slow ring. It saturates 2,047 cycles past the target,
so a ring that never toggles reads as slow.

Every trim starts from 0x440 (coarse 8, fine 64), because code 0 at ff may run
near 8 GHz, where div32 toggles every reference cycle. The coarse phase moves
c[10:7] with the fine field at 64, and the fine phase moves c[6:0] from 64.
The first point of a phase takes a trial step towards the target, one coarse
value or 16 fine codes, unless its error is one cycle or less. Every later
point steps by the secant round(error × Δcode / Δspan) through the stored
point. A pair whose span does not grow with the code gives a single step
instead. A fine point closer than 8 codes to the stored one leaves the stored
point in place, since such a pair resolves little more than the count noise.

The coarse phase settles on a zero step, or on a step back onto the stored
point, because the two then bracket the target. The fine phase settles on a
secant step of one code or less, which lies within the resolution of its
window, or on a point without error, and it ends after four windows. A fine
estimate beyond 0 or 127 moves the coarse field by one and starts the fine
field again from 64, once for each ring, and that ring may then take two more
windows.

No product or quotient is formed within one reference cycle. Both rings share
one datapath and are evaluated one after the other when a window ends. The
product of the error and the code step is built by shift and add in 7 cycles,
and its quotient by the span step by restoring division in 9 cycles. The first
of these checks that the quotient fits 7 bits, and a larger step is cut to 127.
The last gives the rounding bit. One 14-bit adder serves both.

The final phase measures the estimate, the code below it and the code above
it, and keeps the code with the smallest error, so a tie keeps the estimate.
While every error measured so far has one sign, the target lies beyond the
three codes, and the search walks on towards it. Otherwise it walks on from
the best only when the best lies at an edge, and goes on while each code
improves on the best. A carry of the fine field that steps backwards therefore
cannot hold the search between two codes (design review T1). The estimate is
kept one code inside the fine field, and the walk stops at either end of the
field and after eight windows.

trim_fail is set when a ring measured at code 0 is still slow or a ring
measured at code 2047 is still fast. A failed trim still writes the code
registers of the band it trained, while trim_fail stays set and ready stays
low. A ring that fails is held on the end code at which it was measured, code
0 when it is slow and code 2047 when it is fast, and the other ring trims on
to its own code. trim_fail then rises when the final phase ends, or at once
when both rings have failed. These are the nearest codes that the rings can
reach, and they serve a user best, because the lane then runs as close to rate
as it can. An abort from the sequencer returns the block to idle with done and
fail low and the codes kept.

The reference cycles of each step of the fine_dither case of the logic bench
(section 9) are given below. Each fine and final window takes about 30 cycles
more than its span, for the guard, the wait for the first edge and the
arithmetic.

==================================  ======  =======
Step                                Cycles  Windows
==================================  ======  =======
Reset, bias and offset calibration     260
Coarse phase                           941  3
Fine phase                           4,248  4
Final phase                          6,183  3
Freeze and release                      17
Reset to ready                      11,649
==================================  ======  =======

The figures come from the logic on the model, in a run of ``signoff sim
signoff/microburst.toml logic --corner tt`` on commit 40093a8. In the same run
bring_up was ready after 10,568 cycles (21.1 µs), against the architecture's
estimate of about 11,700 cycles for two rings measured at once. On the model
bench at tt (``signoff sim signoff/microburst.toml model --corner tt``, same
commit) the logic on the model trained in 25.1 µs, the final phase taking four
windows because ring A walked on past an edge. The ring bench trained in
28.4 µs at ss and 27.7 µs at ff.

Generic synthesis of ring_trim alone (Yosys, ``read_slang --top ring_trim
rtl/ring_trim.sv; synth -top ring_trim -flatten; stat``) gives 1,654 cells, 164
of them flip-flops, on commit 40093a8. The search that counted edges gave 4,680
cells, 287 of them flip-flops, with the same command on commit a16aa9f (4,694
in the design review). The widest registers are the two 12-bit spans, the two
12-bit stored spans, the 12-bit partial remainder and the two 10-bit edge
counters.

7 Words and PRBS
================

q0..q7 change on the falling edge of bclk and ``word12`` takes them on the
rising edge. The first byte after a hold carries seven bits from before the
restart (retiming, clock division and demultiplexing notes, section 3) and is
dropped. Later bytes are paired, the earlier byte in word bits 7:0, and the
word is written into the FIFO at the edge of its second byte. hold clears the byte phase asynchronously, so a
burst with an odd count of bytes leaves no half word behind (design review
S2). Note that hold is released while bclk is stopped, because hctl holds ck
until ring A's first edge. This is the one timing exception of word12.

``word_fifo`` holds eight words. Its write side has no timer and needs no
running bclk, so a stopped bclk in hold and a 500 MHz bclk in band 1 are both
legal. A word offered to a full FIFO is dropped and sets the overflow flag.

``prbs7_chk`` takes each word on clk_ref. While unlocked it seeds its
generator from the word's newest seven bits and locks when the next word
matches the prediction and is not all zero. In lock it counts 16 bits and the
errors of each word, except that a word with 8 or more errors ends the lock
and counts as a slip. Note that the word in which a burst's PRBS gives way to
its postamble usually has fewer than 8 errors, so each burst adds a few
errors at its end.

8 Synthesis and lint
====================

``make rtl`` lints the logic with Verilator (``--lint-only -Wall``) and
synthesises it with Yosys (read_slang, generic ``synth``). It fails on any
warning of the lint, any latch and any cell left unmapped. On commit 40093a8
the generic netlist has 3,469 cells, of which 551 are flip-flops (128 of them
the FIFO's storage, which has no reset), and ring_trim is 1,654 of them
(section 6).

9 Logic bench
=============

The logic bench (``python3 -m microburst.logicbench``) runs rx_logic in Icarus
through cocotb. Its plants are written as equations in the bench. A ring's
period grows linearly with its switched load, where fine bit k weighs 2^k units
plus a quarter unit of wire, so every carry of the fine field steps slightly
backwards, and each coarse element weighs 68 units. The comparator's trip point
is a given offset plus 3.5 mV a code. A behavioural model of hctl, the clock
path, cdiv and the demultiplexer (architecture section 2) drives bclk and
q0..q7 from the hold and free that the logic drives. It holds ck low during
free, takes a hold during free at once, enters hold on a falling ck edge that
leaves bclk low or at once after 8 ns without a ck edge, and releases ck on
ring A's first data edge. Each burst is a 1-0 preamble, PRBS7 and a 24-bit
postamble at 8 Gb/s.

The cases and their results are listed below. A trim passes when its code is
within 0.15 % of the target and within 0.1 % of the best code of the table.

=====================  ======================================================  ====================================
Case                   Run and check                                           Result
=====================  ======================================================  ====================================
reset                  no output unknown over 200 cycles after reset           pass, 0 of 11 outputs unknown
bring_up               offset +10 mV, rings 6.0 and 6.1 GHz at code 0; ready,  pass, trim 30, codes 710 and 730
                       trim at the first code past the flip, both codes        (−0.039 %, −0.017 %), 21.1 µs
cal_fail_low           offset −150 mV, output high at every code               pass, cal_fail after 260 cycles
cal_fail_high          offset +150 mV, output low at every code                pass, cal_fail after 292 cycles
trim_fail_slow         every code below 4 GHz; both band 0 codes 0, band 1     pass, trim_fail after 5,268 cycles,
                       codes 0x440, ca and cb carry the band 0 codes           codes 0 and 0
trim_fail_fast         every code above 4 GHz; both band 0 codes 2047, band 1  pass, trim_fail after 3,498 cycles,
                       codes 0x440, ca and cb carry the band 0 codes           codes 2047 and 2047
fast_mid_code          code 0x440 at 4.40 and 4.44 GHz (design review R3)      pass, codes 1350 and 1364
                                                                               (+0.024 %, +0.042 %)
fine_dither            the rings of bring_up on the first plant's fine field,  pass, codes 709 and 729
                       1.5 units of wire a bit (design review U7); ready       (−0.009 %, −0.074 %), 11,649 cycles
                       within 11,700 cycles, both codes
mode_retention         band 0, idle, a mode request held off while hold is     pass, band 1 codes 861 and 945
                       low, band 1 trained on entry, a 4 Gb/s burst, then      (+0.023 %, +0.011 %), 6 words
                       bands 0, 1, 0 on stored codes; codes read back
failed_band_return     band 1 below 2 GHz at every code; band 1 fails,         pass, back on codes 709 and 730 in
                       mode 0 in hold returns to band 0 on its stored codes    17 cycles, 11 words, band 1 codes
                       with no Trim, codes read back, a burst; band 1 trained  0 and 0
                       again on its next entry, start in Fail calibrates
                       again (design review V4)
antiphase_training     training on identical rings, free released only after   pass, 53 words in 6 bursts
                       hold has acted, then the first burst (S1)
odd_bytes_before_hold  a burst leaves an odd count of bytes before hold, the   pass, 13 bytes before hold
                       next burst keeps its word boundary (S2)
hold_after_drift       rings drift into antiphase after a burst and ck stops,  pass, hold entered on the stopped
                       hold is requested about 15 ns later, next burst (T6)    ck, next burst intact
trim_timeout           own image, trim time-out 1.5 times the training of      pass, time-out after 37,430 cycles,
                       bring_up; band 1 runs out of time, both blocks stay     ready again on codes 709 and 730
                       idle for 1,000 cycles, band 0 on its stored codes,
                       start ends ready (design review U8)
cal_timeout            own image, calibration time-out 150 cycles; two         pass, each calibration aborted
                       starts, each calibration aborted with both blocks idle  after 150 cycles, TRIM 32, no trim
=====================  ======================================================  ====================================

Every burst case compares each word out of the FIFO with the word that the
model's bytes give, and compares the counts of prbs7_chk with a reference
checker on the same words (240 bits and 23 errors, all of them in words that
carry postamble bits). failed_band_return does the same for its one burst.

The two time-out cases run on Icarus images of their own, built with
TRIM_TIMEOUT or CAL_TIMEOUT overridden, while every other case runs on the
product's values. The trim time-out is set to 1.5 times the cycles from reset
to ready that bring_up measured, so band 0 still trains. Band 1's rings run
at 1 MHz in that case, as with a band load stuck on, so every window of the
band-1 trim waits to the end of its span and the first entry into band 1 runs
out of time. The value follows the length of the trim, so it holds when
ring_trim changes. Without
a bring_up result that image is not built and trim_timeout counts as a
failure. The calibration time-out of 150 cycles stops the search about three
quarters of the way through. Each case reads the states of offset_cal and
ring_trim through the hierarchy. With both abort inputs tied low on a copy,
trim_timeout found ring_trim still counting after the time-out and band 0
trained onto the band 1 codes 861 and 945 (−7.0 %), and cal_timeout found
offset_cal still searching and the second start running a trim on the
aborted calibration.

The results come from the model, in a run of
``signoff sim signoff/microburst.toml logic --corner tt`` on commit 0bb3df7.
The bench printed failures = 0, cases = 15 and unknown_outputs = 0, and took
40 s of CPU.

The fault ``tests/faults/ring_trim_one_edge.patch`` makes ring_trim step its
edge count only on the rising edges of div32, so every window holds twice the
edges it should and each ring reads about twice as slow as it runs. On a copy
of commit 0bb3df7 with the patch applied, the logic bench printed failures = 10
(bring_up, trim_fail_fast, fast_mid_code, fine_dither, mode_retention,
failed_band_return, the three burst cases, and trim_timeout, whose image needs
a ready bring_up), so the fault fails the row logic_failures. On the earlier
commit 40093a8 the same run showed the rings of trim_fail_fast, which run above
4 GHz at every code, trimmed to codes 430 and 425 and reported ready.

10 Design failures met
======================

The first word12 registered its word and write strobe, so a finished word
went into the FIFO only at the next bclk edge. The last word of a burst would
then have waited for an edge that hold never gives, and been cleared with the
byte phase. The word and its write enable now leave word12 at the edge of the
high byte, before any simulation was run with the registered version.

The first plant of the bench gave each fine bit 1.5 units of its own wire, as
the fine field of the first transistor ring has (design review T1). Its fine
steps reached 0.16 % and its carries stepped back by up to 0.4 %. A window of
1,000 cycles resolves about 0.4 counts a fine code, so the secant of two
points 9 codes apart was off by about 40 %, and in bring_up ring A moved
between codes 702 and 720 for seven windows of the fine phase before it
settled. In the fast mid-code case ring B ended 0.125 % off at code 1361, a
local best of coarse field 10, while code 1425 of coarse field 11 was 0.03 %
off. The search compares the neighbours of its estimate only, so it needs the
fine field of the T1 fix, and the plant now models that field (a quarter unit
of wire a bit). The fine phase of bring_up then takes three windows. The fine
phase also settles on a step of two or less, because the final phase covers
two codes either side, and keeps the older point for the slope when the new
one lies closer than 8 codes.

Icarus 13 rejected automatic variables declared inside procedural blocks and
the inside operator. The arithmetic of ring_trim was moved into arrays of
module-level signals, one element for each ring.

A trim from reset took about 50 µs at 8 Gb/s, against the stretch goal of
30 µs, because the final phase compared five codes on 4,000 cycles each
(design review U7). The search by reciprocal counting of section 6 replaced
it, and so did a single datapath for both rings in place of a secant product
formed within one cycle (design review V5).

The reciprocal search was tried on the plants of the bench and on rough ring
plants, in runs outside the benches: 24 bench rings of 4.4 to 7.6 GHz at code
0, and 90 rings whose fine bits are binary within 3 % with 0.1 to 1.5 units of
wire each and whose coarse elements are within 5 % and grow by up to 3 % for
each further element on, each trained in both bands. Those runs met the
failures below.

* The coarse phase first settled only on a zero step. Where the target lay
  half way between two coarse values, the rounded secant stepped between them
  until the window limit. It now settles on a step back onto its stored point.
* Settling the coarse field on an estimate one value away, unmeasured, saved
  a window but left a band 1 ring 3 % off at fine code 64, because the coarse
  steps were uneven. The coarse field now settles only on a measured point.
* A ring whose estimate left the fine field in the last fine window started
  the final phase from an untried point of the next coarse value and ended
  1.04 % off, and a target in a gap between two coarse values moved the
  coarse field back and forth. The coarse field now moves once for each ring,
  and that ring may take two more windows.
* The final phase first compared magnitudes alone. Where a carry stepped back
  by 0.08 %, the estimate and both neighbours were slow with the estimate the
  best, and the search stopped 0.17 % off. It now walks on towards the target
  while every error has one sign. A first coding of that walk went on after a
  worse code, and it now goes on only on an improvement or one sign.
* The fine phase first stopped on an error of one cycle or less, which left
  an estimate two codes off and added two final windows. It now stops on a
  secant step of one code or less.
* The first reciprocal build took 14,075 cycles on the plant of fine_dither,
  over its budget, with four coarse windows and a walk past an edge. The
  present one takes 11,649, with a guard of 8 cycles instead of 16.

In the last of those runs every ring ended within 0.15 % of its target. One
band 1 ring, whose carry at fine code 64 stepped back by 0.5 % (beyond the
largest step of the T1 fix), ended 0.134 % off against 0.017 % for its best
code, because the walk ran out of windows. Reset to ready took at most 15,020
cycles (30.0 µs) on the bench rings and 21,364 cycles on the rough rings,
where a coarse move or a long walk adds windows.

Verilator rejects ``small`` as a signal name, because it is a strength keyword
of Verilog.

A failed trim first wrote no code register, so the lane fell back to the
reset code 0x440 (design review U9). At ss the rings then ran at 1.75 GHz
instead of the 3.40 GHz that code 0 reaches. The runs at ss recorded in the
ring, lane and model notes were made with that logic.

The first return from Fail to a trained band left trim_fail and timeout set
in Ready, where start cleared only the trained bits. A start after the return
then trained with timeout still set, and trim_timeout read the flag in
Calibrate. start now clears the flags in Ready as it does in Fail.
