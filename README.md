# microburst-receiver

microburst-receiver is the receive end of a burst-mode die-to-die lane for
chiplets on an organic package. It takes 8 Gb/s NRZ from a 12 mm microstrip,
recovers a half-rate clock without a PLL and delivers 8 bits at 1 GHz. Two
gated rings are restarted by the data edges themselves, ring A on rising edges
and ring B on falling edges, and a half-phase interpolator averages them, so
the equal and opposite edge shifts that a receiver offset causes cancel. The
lane stops between bursts and resumes on a 1-0 preamble without retraining.
Its trained codes hold only at the supply and temperature at which they were
trained, because nothing tracks either, so a change of supply or temperature
after training needs a new training. It is a pre-layout design on the ASAP7
predictive kit, with LVT FinFETs at 0.70 V (5 % either way) from 0 to 105 °C.

```
  bench TX -> channel (3 coupled lines, 150 fF pads) -> pad
  pad --term--+--comp(+trimdac, cal)--cmp--+--rstgen(esplit, hdel x2, pctl x2)--rr--> gro A --shaper--+
  vref -------+                            |                                  \--rf--> gro B --shaper--+--interp--c2c-- ck
                                           |               hctl(hold, free, ck, bclk, ring A) -> holdi, gate
                                           |               div32 A, div32 B (free) -> fa, fb
                                           +--ddel (esplit, dchain x2, dxor)-- dd --retime(ck)-- qe, qo
                                                qe, qo --dmx14 (even, odd)--> q0..q7, bclk 1 GHz  <- cdiv(ck)
  rx_logic on clk_ref 500 MHz: offset_cal, ring_trim (fa, fb), rx_seq, rx_regs, word12, word_fifo, PRBS
```

## 1 Results

The table gives the figures of the last whole sign-off run (`.ci/run` on a
clean clone of commit 34f7c2d, `signoff run` with every bench at tt, ss and
ff, SIGNOFF PASS), each with its bench. The band-1 replica and skew rows of
the edge bench come from the whole CI run on commit 7cdc4b5, on the same
circuits, because the sign-off run now leaves those decks to `make
edge-full`. The design is the redesigned ring,
hdel driven by a ring stage with cross-coupled pull-downs on its s2d outputs
and a band load on its driver, ddel's stage copies released through their
reset, a comparator whose 56-fin input pair has 1.2 kΩ of degeneration, and
a polarity latch whose input halves close together, with hdel's driver DAC
copied onto dchain's driver. Lane, mode, ring, offset,
edge and block figures come from the transistor schematics with estimated
wire loads (schematic). The sampling point, the model margin and the training
time come from the bit-level model, whose parameters are characterised on the
schematics in the same bench run (model). The logic figures come from the
SystemVerilog in Icarus against the model. Nothing has been extracted from a
layout. Rows that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

| Figure | Specification | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors at 8 Gb/s, 38 % duty | 0 | 0 | 0 | 0 | lane | schematic |
| PRBS7 bits compared | at least 127 | 127 | 127 | 127 | lane | schematic |
| Errors after 20 ns of hold, from the third bit | 0 | 0 | 0 | 0 | lane | schematic |
| Bits compared after the hold | at least 32 | 34 | 34 | 34 | lane | schematic |
| Energy per bit, termination included | at most 1.5 pJ/bit | 0.76 | 0.55 | 1.05 | lane | schematic |
| Received duty cycle at the pad, comparator output | 38 % or less | 37.9 %, 35.0 % | 37.9 %, 34.5 % | 37.9 %, 35.8 % | lane | schematic |
| Signed sampling margin (opening, closing) | (printed) | 0.224 UI (29.6 ps, 28.0 ps) | 0.208 UI (26.9 ps, 25.9 ps) | 0.222 UI (27.7 ps, 31.9 ps) | lane | schematic |
| Sampling point from the centre of the worst margins | within 3 ps | 0.79 ps | 0.50 ps | −2.09 ps | lane | schematic |
| Polarity latch margin, nearest crossing | (printed) | 26.1 ps | 31.2 ps | 19.3 ps | lane | schematic |
| Polarity latch margin before and after the freeze, less follow and hold time | (printed) | 43.1 ps, 34.6 ps | 26.3 ps, 43.8 ps | 51.0 ps, 27.2 ps | lane | schematic |
| Model margin on the lane stimulus | (printed) | 0.231 UI | 0.212 UI | 0.222 UI | lane | model |
| Margin agreement, model against transistors | at most 20 % | 3.17 % | 2.28 % | 0.02 % | lane | both |
| Pulses lost before dd, transistors and model | equal (project row) | 0, 0 | 0, 0 | 0, 0 | lane | both |
| Errors and bits through 8 Gb/s, 4 Gb/s in band 1 (64 bits) and 8 Gb/s, on stored codes after hold | 0, at least 64 | 0, 96 | 0, 96 | 0, 96 | mode | schematic |
| Ring codes, band 0 and band 1 | | 845, 988 | 169, 92 | 1389, 1706 | mode | logic on model |
| Signed margin and sampling point at 4 Gb/s | (printed; not centred, review-V2) | 0.198 UI, −41.7 ps | 0.195 UI, −42.2 ps | 0.143 UI, −54.7 ps | mode | schematic |
| Margin agreement at 4 Gb/s, model against transistors | (printed) | 7.7 % | 4.8 % | 21.7 % | mode | both |
| Pulses lost before dd in the three bursts, transistors against model | equal (project row) | 0 apart | 0 apart | 0 apart | mode | both |
| Energy per bit at 4 Gb/s | (printed) | 1.50 pJ/bit | | | mode | schematic |
| PRBS7 errors at 32 % received duty (31.9 % at the pad) | (stretch) 0 | 0 of 127 and 34 | | | lane32 | schematic |
| Signed margin and sampling point at 32 % | (printed) | 0.018 UI, +11.1 ps | | | lane32 | schematic |
| Codes from the logic (trim, ring A, ring B) | | 32, 845, 845 | 31, 169, 169 | 32, 1389, 1389 | lane | logic on model |
| Ring error from 4 GHz at the logic's codes | at most 0.4 % | 0.024 % | 0.00074 % | 0.017 % | ring | schematic |
| Ring error from 2 GHz at the logic's codes | at most 0.4 % | 0.0090 % | 0.037 % | 0.0036 % | ring | schematic |
| Ring range left beyond the trimmed code | at least 5 % | 24.7 % | 8.5 % | 8.7 % | ring | schematic |
| Ring error at the trained code 5 °C away (20, 100 and 5 °C), band 0 and band 1 | (printed) | 0.59 %, 0.68 % | 0.30 %, 0.43 % | 0.62 %, 0.74 % | ring | schematic |
| Largest fine step near the trimmed code | (0.15 %) | 0.085 % | 0.130 % | 0.053 % | ring | schematic |
| Receiver offset after trim, 20 mismatch seeds | at most 10 mV | 5.03 mV | 4.56 mV | 4.98 mV | offset | schematic |
| Receiver offset before trim, same seeds | (printed) | 58.0 mV | 71.4 mV | 59.6 mV | offset | schematic |
| Sampling point over 64 identical bits | at most 1/3 UI | 0.144 UI | 0.122 UI | 0.163 UI | model | model |
| Longest run within 1/3 UI | (printed) | 584 bits | 2048 bits | 692 bits | model | model |
| Longest run within 1/3 UI, rings 0.15 % off in opposite directions | (printed) | 62 bits | 39 bits | 62 bits | model | model |
| Polarity latch window on the model, a quarter period less the follow time | (printed) | 39.0 ps | 30.3 ps | 41.7 ps | model | model |
| Training from reset to ready | (stretch 30 us) | 25.1 us | 28.5 us | 27.7 us | model | model |
| Sampling point moved by rings trimmed 1 % apart | within 3 ps | 1.16 ps | 1.54 ps | 1.03 ps | apart | schematic |
| Replica A and B against a quarter period, worse toggle direction | within 3 % | 0.6 %, 0.9 % | −2.0 %, −2.2 % | 2.3 %, 1.6 % | edge | schematic |
| The same in band 1, on band 1's trained codes | (printed) within 3 % | 1.0 %, −1.7 % | −1.6 %, −2.5 % | 1.7 %, 2.3 % | edge, make edge-full | schematic |
| Clock-to-data skew moved in band 1, and either side of a coarse boundary, against band 0's trained code | (not met, review-V2) | −39.9 ps; +0.8, −9.9 ps | −39.8 ps; +4.3, −9.4 ps | −48.3 ps; +0.0, −9.4 ps | edge, make edge-full | schematic |
| Interpolator crossing error, 0 to 30 ps | at most 4 ps | | 1.56 ps | | interp | schematic |
| Interpolator crossing error, 0 to 64 ps | (not met, review-W3) | 11.1 ps | 7.45 ps | 13.3 ps | interp | schematic |
| Logic bench failures, cases, unknown outputs | 0, at least 4, 0 | 0, 15, 0 | | | logic | logic on model |
| Interpolator crossing error, every wire load doubled | (stretch) at most 4 ps | 1.03 ps | 0.67 ps | 1.97 ps | interp | schematic |
| Ring error from 4 GHz, every wire load doubled | (stretch) at most 0.4 % | 0.018 % | 1.22 % (trim fails at code 0) | 0.034 % | ring | schematic |
| Ring range left, every wire load doubled | (stretch) at least 5 % | 26.9 % | −1.22 % | 10.7 % | ring | schematic |
| Lane signed margin and sampling point, every wire load doubled | (printed) | 0.143 UI, −9.64 ps | −0.068 UI, −12.9 ps, 3 and 3 bits lost (trim fails) | 0.169 UI, −8.76 ps | lane, outside CI | schematic |
| Ring restarts out of phase and ck edges lost or gained, 64-bit runs, rings 0.15 % off in opposite directions | 0, 0, 0 | 0 of 20, 0, 0 | 0 of 20, 0, 0 | 0 of 20, 0, 0 | longrun | schematic |
| Polarity latch margin before and after the freeze on those runs, less follow and hold time | (printed) | 28.7 ps, 15.3 ps | 6.7 ps, 42.9 ps | 40.7 ps, 7.5 ps | longrun | schematic |
| q0 to q7 after bclk's falling edge, least and most | (constrains the flow) | 40.6, 52.4 ps | 57.9, 74.3 ps | 30.4, 39.7 ps | lane | schematic |
| Routed logic: router and antenna violations | 0 | 0, 0 | | | flow | layout |
| Routed logic: worst slack at the slow and fast corners, 5 % derate | at least 0 | 0.052 ns, 0.021 ns (both hold) | | | flow | layout |

The sampling point is read at each bit's own clock edge, signed, so a clock
that drifts past half a UI reads its whole offset. In that run, on the
developers' machine with nothing else running, the whole CI took 60.8
minutes (sign-off rows 50.3, faults 9.4, 565 tests passed), 2.23 times the
lane bench at tt against a budget of 2.0, and about 386 CPU-minutes. The
lane benches took 27.2, 24.9 and 28.6 minutes at tt, ss and ff (lane deck
19.9, 17.8 and 20.5), the mode benches 38.0, 36.3 and 39.7 (deck 21.5, 20.7
and 22.7, now with 64 counted bits at 4 Gb/s), lane32 27.8, the edge benches
7.0 to 7.5 (band 0 alone), the long-run benches 11.7, 10.2 and 12.0, the
model benches 7.3, 8.1 and 9.6, the ring benches 3.3 to 5.3, the apart
benches 3.8 to 4.2, the offset benches 1.7 to 3.1 and the flow bench 11.1.
The whole CI on a clean clone of ca1eaf5, whose circuits and sign-off benches
are those of 34f7c2d, printed the same figures in 51.1 minutes (320
CPU-minutes, a faster run of the same machine kind), 2.24 times the lane
bench at tt (22.8 minutes), with the mode benches at 1.34 to 1.38 times the
lane bench.
signoff run started the long-run benches 37 to 39 minutes in, after every
bench that a locked row names, so they ended the group. In the run on
7cdc4b5, with the edge bench's band-1 and skew decks and 32 counted bits at
4 Gb/s, the whole CI took 62.7 minutes, 2.30 times the lane bench at tt, and
in the run on e60655e, without the mode bench and lane32, 50.3 minutes with
the lane bench at 24.9. The earlier runs on f103f12 and 265504f
took 73 and 66.5 minutes on a slower machine of the same kind, so run-time
budgets are read as ratios within one run. The interpolator's error to 64 ps at tt
and ff comes from `signoff sim` runs of the interp bench on a9070a6, since the
sign-off run holds that bench at ss alone.

The doubled-wire rows of the interpolator at ss and of the ring come from the
same run, the interpolator at tt and ff from `signoff sim` runs on fe0baa8,
and the lane's from `make lane-wire2` on 089a0d4 at tt and `signoff sim` runs
on bd73068 at ss and ff (doubled wire load notes). The q delays come from the
lane benches of the same run. The mode and lane32 rows come from their
benches in the same run; the 4 Gb/s energy includes the termination and bias,
which do not scale with the bit rate (half-speed notes). The routed-logic rows come from the flow bench in the sign-off run,
which lays out the logic through the kit's OpenROAD flow on four threads.
KLayout's DRC of the routed block with the kit's own deck runs outside it
(`make flow-drc`, about 40 minutes on one core). It found 70 markers on the
block's present settings, every one under a rule that the kit's own gcd
design also breaks or inside the kit's cells (flow notes).

The plot below, made by `python3 -m microburst.plots` from the lane bench at
tt of that sign-off run, shows the pad and the delayed data folded on every
recovered clock edge inside the bursts. The training trace of the model bench
at tt (both ring codes and the trim code from reset to ready) is in
doc/plots/training_tt.png, copied from the model bench at tt of the same
run.

![Pad and delayed data against the recovered clock, lane bench at tt](doc/plots/lane_eye_tt.png)

No row of the specification holds the block figures below. They come from
`signoff sim` runs of each bench at the corners named (the edge bench also
runs under `signoff run` for its replica rows). The clocking figures were
measured on the ring before its redesign, and the edge and gring figures on
commit 35b789b, whose hdel and ddel are those of the sign-off run.

| Figure | Budget | Result | Bench | Source |
|---|---|---|---|---|
| Interpolator error and swing at 64 ps, ss | (characterised) | 7.41 ps, 324 mV | interp at ss | schematic |
| Interpolator error to 64 ps with the ring-timed shaper (shaper3, interp3), not in the lane, band 0 and band 1 | 4 ps | 1.96, 2.98 ps at tt; 2.27, 0.75 ps at ss; 0.71, 1.01 ps at ff | interp3 bench copy with ideal stage-delayed sources, `signoff sim benches/interp3.toml interp3` on the working tree after 7955e5c | schematic |
| Comparator delay, rise and fall, tt | 40 ps | 38.2 ps, 38.3 ps | frontend at tt, on 2a3cd53 | schematic |
| Trim step and range, tt | LSB 4 mV, range 100 mV | 3.64 mV mean, 4.71 mV largest, 122 mV | frontend at tt, on 2a3cd53 | schematic |
| Trim at slow devices, 0.665 V and 0 °C (crossing 1) | code 0 trips, range 100 mV | code 0 at −133.9 mV, range 136.5 mV down and 105.6 mV up | frontend at crossing 1, on 2a3cd53 | schematic |
| Ring at code 0 and at the top code, band 0 | 4 GHz 5 % inside at every corner | 6.26 and 2.44 GHz at tt, 4.38 and 1.71 GHz at ss, 8.40 and 3.05 GHz at ff | gring at tt, ss, ff | schematic |
| Ring tuning ratio, full and half band, tt | at least 2.1 | 2.56, 1.94 (not met in band 1) | gring at tt | schematic |
| Replica against gring's quarter period at code 960, tt, both edges | (printed) | 70.4 ps against 66.7 ps (gring's ring carries no shaper or div32) | gring at tt | schematic |
| Ring power at 3.75 GHz, tt | about 1 mW | 0.80 mW a ring | gring at tt | schematic |
| Reset pulse end after replica edge, rr and rf, tt | equal | 60.3 ps, 52.3 ps (timed from thp and tfhp, which end the pulse on one toggle direction only) | edge at tt | schematic |
| Single bit of 50 ps through ddel, 1 and 0 | passes, width within 5 ps | passes at tt, ss, ff; −1.2 ps and 1.6 ps at tt, −6.8 ps (not met) and 0.4 ps at ss, −0.7 ps and 1.0 ps at ff | edge at tt, ss, ff | schematic |
| div32 ratio at 8 GHz and at the ring's code 0 | 32 | 32.000 at tt and ss, 31.999 at ff (ring at 6.40, 4.49 and 8.56 GHz) | div32 at tt, ss, ff | schematic |
| Hold entry with ck stopped (T6) | a few reference cycles | 4.43 ns at tt, 6.10 ns at ss (before the redesign) | clocking at tt, ss | schematic |
| Word order of q0 to q7 | q0 first in time | in order at tt, ss, ff (before the redesign) | clocking | schematic |
| Channel loss at 4 GHz, pads excluded | 5 dB | 5.00 dB (ladder 5.001 dB) | `make test` (test_channel) | channel model |
| Lane at the four crossed corners (corner notes) | no error, sampling point within 3 ps | no error at each; sampling point 1.6, 5.5, 13.1, −10.7 ps (not met at 2 to 4); margin 0.206, 0.179, 0.080, 0.167 UI | lane at the crossings, outside CI, on the circuits of f103f12 | schematic |

## 2 Use

Two commands do all the set-up on a fresh machine and run the lane:

```
make lane     # builds the netlists and the logic, then runs the transistor lane at tt
make test     # builds everything and runs the tests
```

Both install the Python packages of requirements.txt first. `make lane` runs
`signoff sim signoff/microburst.toml lane --corner tt` and prints the lane's
figures. The lane bench characterises the blocks, trains the logic against the
model in Icarus and runs the transistor lane on the codes it found, which takes
about 27 minutes at tt on the developers' machine. The sign-off run also runs the mode bench at every corner, which carries
the transistor lane through an 8 Gb/s burst, a 4 Gb/s burst in band 1 and
another 8 Gb/s burst, with the band and codes changed in hold (half-speed
notes), and lane32, the lane bench with vref set for 32 % received duty, at
tt. `signoff sim signoff/microburst.toml mode --corner tt` runs the mode bench
alone in about 38 minutes. `make test` runs pytest on the channel, the stimulus, the
measurements, the model, the ring and offset benches and the training run.
`make all` also lints the logic with Verilator and synthesises it with Yosys,
and fails on any latch or unmapped cell. CI (`.ci/run`) installs the Python
packages, builds, runs the tests and then runs `signoff run
signoff/microburst.toml` whole.

Longer runs are make targets whose results are recorded in the notes:
`make lane-wire2` runs the lane at tt with every wire load doubled, `make
lane-variants` runs the lane at tt, ss and ff on the committed stimulus, on
the model's worst stimulus variant and on variant 10, and at ss on the worst
variant with the comparator offset in the harmful direction at the trimmed
figure of an offset bench run made first, and at ss on the committed stimulus
with vref 10 mV above its level (`vref10`), and prints a table of every variant
run (`make -j3 lane-variants` runs the corners side by side; it fails on a bit
error or a figure not printed), `make edge-full` runs the edge bench at tt,
ss and ff with band 1's edge deck, the four skew decks and the coarse-boundary
rings, which the sign-off run leaves out, `make flow` runs the flow bench alone (about 10 minutes), `make
flow-drc` runs KLayout's DRC of its routed block and counts the markers by
rule, and `make flow-gcd` does the same for the kit's own gcd design. The lane
bench takes two settings from the environment: `LANE_DUTY_AIM` sets the
received duty cycle that vref is found for (0.379 if unset), and
`LANE_VARIANTS` lists the stimuli of a variant run.

## 3 Tools

The project needs these tools on the PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with OSDI | transistor simulation with the kit's BSIM-CMG models |
| xschem | leaf-cell schematics and their netlists |
| Icarus Verilog 13, Verilator, Yosys with read_slang | simulation, lint and synthesis of the logic |
| Python 3.11 with numpy, scikit-rf, matplotlib, pytest, cocotb | channel model, bit-level model, benches, logic testbench and tests |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list, with its reason.

## 4 Layout of the project

The folders hold the following.

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the two FinFET symbols |
| spice | hand-written composites (gro, hdel, esplit, dchain, rstgen, ddel, dmx14, rx_lane) and the generated channel |
| rtl | SystemVerilog logic, one module a file, with its top rx_logic |
| channel | RLGC values of the channel |
| microburst | channel and bit-level models, characterisation, training run, stimulus, measurements and the command benches |
| benches | block testbenches and the offset calibration testbench |
| signoff | configuration, locked limits and the pending list |
| doc | design review, design notes and plots |
| tests | pytest tests, with inputs in tests/cases and the planted faults in tests/faults |
