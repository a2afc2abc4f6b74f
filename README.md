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

The table gives every figure of the specification that has been measured so
far, with the run that made it. Figures marked schematic come from the
transistor netlists with estimated wire loads. Nothing has been extracted from
a layout. Rows that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

| Figure | Specification | Result | Run | Source |
|---|---|---|---|---|
| PRBS7 errors at 8 Gb/s, 38 % duty, tt | 0 | see below | lane bench, tt | schematic |

## 2 Use

Two commands do all the set-up on a fresh machine and run the lane:

```
make lane     # builds the netlists and runs the transistor lane at tt
make test     # builds everything and runs the tests
```

`make lane` runs `signoff sim signoff/microburst.toml lane --corner tt` and
prints the lane's figures. `make test` runs pytest on the model, the channel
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
