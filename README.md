# microburst-receiver

microburst-receiver is the receive end of a burst-mode die-to-die lane for
chiplets on an organic package. It takes 8 Gb/s NRZ from a 12 mm microstrip,
recovers a half-rate clock without a PLL and delivers 8 bits at 1 GHz. Two
gated rings are restarted by the data edges themselves, ring A on rising edges
and ring B on falling edges, and a half-phase interpolator averages them, so
the equal and opposite edge shifts that a receiver offset causes cancel. The
lane stops between bursts and resumes on a 1-0 preamble without retraining.
It is a pre-layout design on the ASAP7 predictive kit, with LVT FinFETs at
0.70 V (5 % either way) from 0 to 105 °C.

```
  bench TX -> channel (3 coupled lines, 150 fF pads) -> pad
  pad --term--+--comp(+trimdac)-- d --+--rstgen(hdel, edge)--rr--> gro A --shaper--+
  vref -------+                       |                    \-rf--> gro B --shaper--+--interp--c2c-- ck
                                      |                                 hctl(hold, ck, ring A) -> hold, gate
                                      +--ddel (copy of the clock path)-- dd --retime(ck)-- qe, qo
                                                 qe, qo --dmx14 (even, odd)--> q0..q7, bclk 1 GHz  <- cdiv(ck)
```

## 1 Results

The table gives the figures measured so far, each with the run that made it.
Every figure comes from the transistor schematics with estimated wire loads
(schematic). Nothing has been extracted from a layout, and the bit-level model
is not built yet, so no figure comes from a model. Rows of the specification
that are not met or not built yet are listed in `signoff/pending`, which CI
prints.

| Figure | Specification | Result | Run | Source |
|---|---|---|---|---|
| PRBS7 errors at 8 Gb/s, 38 % duty, tt | 0 | 0 (also 0 at ff; 51 at ss, not met) | lane bench, `signoff run` | schematic |
| PRBS7 bits compared | at least 127 | 127 at tt and ff; 125 at ss, not met | lane bench, `signoff run` | schematic |
| Errors after 20 ns of hold, from the third bit | 0 | 0 of 40 at tt and ff; 10 of 40 at ss, not met | lane bench, `signoff run` | schematic |
| Energy per bit at 8 Gb/s, termination included | at most 1.5 pJ/bit | 0.66 pJ/bit (0.90 at ff) | lane bench at tt, `signoff run` | schematic |
| Received duty cycle at the pad, comparator output | 38 % | 39.7 %, 37.2 % | lane bench at tt (vref 404 mV), `signoff run` | schematic |
| Worst polarity-latch margin, worst sampling margin | (printed) | 34.9 ps, 0.009 UI | lane bench at tt, `signoff run` | schematic |
| Interpolator crossing error, 0 to 30 ps, ss | at most 4 ps | 1.42 ps | interp bench at ss | schematic |
| Interpolator error and swing at 64 ps, ss | (characterised) | 7.41 ps, 324 mV | interp bench at ss | schematic |
| Comparator delay, rise and fall, tt | (budget 40 ps) | 36.8 ps, 37.3 ps | frontend bench at tt | schematic |
| Trim step and range, tt | (LSB 4 mV, range 100 mV) | 3.52 mV mean, 5.04 mV largest, 110 mV | frontend bench at tt | schematic |
| Ring frequency after trim, tt | 4 GHz | 4.014 GHz at code 98 | lane bench code search at tt | schematic |
| Ring tuning ratio, full and half band, tt | at least 2.1 | 2.88, 2.12 | gring bench at tt | schematic |
| Ring power, tt | (budget 0.2 mW) | 0.67 mW a ring | gring bench at tt | schematic |
| Reset pulse end after replica edge, rr and rf, tt | equal | 46.1 ps, 46.2 ps | edge bench at tt | schematic |
| Word order of q0 to q7 | q0 first in time | in order at tt, ss, ff | clocking bench | schematic |
| Channel loss at 4 GHz, pads excluded | 5 dB | 5.00 dB (ladder 5.001 dB) | `make test` (test_channel) | channel model |

The transistor lane carries both bursts without an error at tt and ff. At ss
the rings reach only 3.32 GHz at code 0, so the lane cannot be trimmed to
8 Gb/s there. The worst sampling margin, 0.009 UI, falls on the second PRBS
bit after the hold, which was still received correctly, and inside the first
burst the clock stays at least 17 ps from every data edge. The plot below, made by `python3 -m microburst.plots` from
the lane bench run at tt in `signoff run`, shows the pad and the delayed data
folded on every recovered clock edge inside the bursts.

![Pad and delayed data against the recovered clock, lane bench at tt](doc/plots/lane_eye_tt.png)

## 2 Use

Two commands do all the set-up on a fresh machine and run the lane:

```
make lane     # builds the netlists and runs the transistor lane at tt
make test     # builds everything and runs the tests
```

Both install the Python packages of requirements.txt first. `make lane` runs
`signoff sim signoff/microburst.toml lane --corner tt` and prints the lane's
figures; a lane run takes about 35 minutes. `make test` runs pytest on the channel, the stimulus
and the measurements. CI (`.ci/run`) installs the Python packages, builds,
runs the tests and then runs `signoff run signoff/microburst.toml` whole.

## 3 Tools

The project needs these tools on the PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with OSDI | transistor simulation with the kit's BSIM-CMG models |
| xschem | leaf-cell schematics and their netlists |
| Python 3.11 with numpy, scikit-rf, matplotlib, pytest | channel model, lane bench, measurements and tests |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list, with its reason.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the two FinFET symbols |
| spice | hand-written composites (gro, hdel, rstgen, ddel, dmx14, rx_lane) and the generated channel |
| channel | RLGC values of the channel |
| microburst | channel model, stimulus, measurements and the lane bench |
| benches | block testbenches |
| signoff | configuration, locked limits and the pending list |
| doc | design review, design notes and plots |
| tests | pytest tests, with inputs in tests/cases |
