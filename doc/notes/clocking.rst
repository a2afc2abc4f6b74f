..
   ==============================================================================
   clocking.rst    retiming, clock divider and demultiplexer notes
   ==============================================================================

=============================================
Retiming, clock division and demultiplexing
=============================================

1 Design
========

The recovered clock ck samples the delayed data dd in retime, which splits the
8 Gb/s stream into an even and an odd stream at 4 Gb/s. Each stream passes a
dmx14, a tree of three dmx12 cells, and leaves it as four bits at 1 GHz. cdiv
divides ck by two and by four for the trees and makes the word clock bclk. All
cells are static CMOS. Every latch is a transmission gate into an inverter with
a 1-fin clocked-inverter keeper, so the state survives a hold of any length.

1.1 retime
----------

The even flop is a master-slave flop on the rising edge of ck and drives qe.
The odd flop samples on the falling edge of ck, and a third latch, open while ck
is high, passes its bit on at the next rising edge to qo. Both outputs therefore
change just after ck rises, and qo then holds the odd bit that came just before
the even bit in qe.

Each clock phase reaches the latches through three inverters, and d through
one. The two extra inverters make up for the setup time of the latch, which
puts the sampling aperture within 5 ps of the ck edge. ckb drives the chain that
makes the in-phase clock and ck the chain that makes its complement, so both
phases see the same delay. qe and qo follow a rising edge of ck by about 45 ps
at tt.

1.2 dmx12
---------

dmx12 is the same circuit as retime. q0 is the bit sampled at a falling edge
of ck and q1 the bit sampled at the next rising edge, so q0 is the earlier bit.
Both change just after the rising edge of ck.

1.3 dmx14
---------

The first dmx12 runs on ck2 and splits its input into two streams at 2 Gb/s.
Each of these goes to a dmx12 on ck4. The outputs are taken in time order
(q0 and q1 are the q0 outputs of the two second-level cells, q2 and q3 their q1
outputs), and all four change just after ck4 rises. The two routes between
the levels carry 2 fF each.

1.4 cdiv
--------

cdiv holds two toggle flops. The first toggles on every falling edge of ck and
gives ck2, and the second toggles on every falling edge of ck2 and gives ck4.
Each output and its complement have their own driver, taken from the two sides
of the slave latch. bclk equals NOT ck4 and has its own 4-fin driver. The
words change just after ck4 rises, which is when bclk falls, and bclk rises half
a word period later, in the middle of the window.

The ck2 edges fall between the edges of qe and qo, and the ck4 edges between
those of the first dmx12 level, so every stage samples near the middle of its
input bit.

2 Ports
=======

The ports of the three cells and the composite are listed below in netlist
order.

====== ======= ========= ==================================================
Cell   Port    Direction Function
====== ======= ========= ==================================================
retime d       in        delayed data dd at 8 Gb/s
retime ck      in        recovered clock, 4 GHz
retime ckb     in        complement of ck
retime qe      out       bit sampled at the rising edge of ck
retime qo      out       bit sampled at the falling edge, retimed to the rising edge
cdiv   ck      in        recovered clock
cdiv   hold    in        gate from hctl, high to stop and clear the dividers
cdiv   ck2     out       ck divided by two, toggles on falling edges of ck
cdiv   ck2b    out       complement of ck2
cdiv   ck4     out       ck divided by four, toggles on falling edges of ck2
cdiv   ck4b    out       complement of ck4
cdiv   bclk    out       word clock, NOT ck4
dmx12  d       in        data at twice the clock rate
dmx12  ck      in        clock
dmx12  ckb     in        complement of ck
dmx12  q0      out       earlier bit, sampled at the falling edge of ck
dmx12  q1      out       later bit, sampled at the rising edge of ck
dmx14  d       in        qe or qo at 4 Gb/s
dmx14  ck2     in        first-level clock
dmx14  ck2b    in        complement of ck2
dmx14  ck4     in        second-level clock
dmx14  ck4b    in        complement of ck4
dmx14  q0-q3   out       four bits in time order, q0 first
====== ======= ========= ==================================================

Each cell also has vdd and vss as its last two ports.

3 Bit order
===========

qo carries the earlier bit of each pair, so the tree that takes qo gives the
even-numbered lane outputs. The lane outputs are taken from the two trees as
shown below, with q0 first in time.

=========== ============== ==========
Lane output Tree           Tree port
=========== ============== ==========
q0          odd (from qo)  q0
q1          even (from qe) q0
q2          odd            q1
q3          even           q1
q4          odd            q2
q5          even           q2
q6          odd            q3
q7          even           q3
=========== ============== ==========

The word boundary is fixed by the release of hold. Counting from the bit that
is sampled at the first rising edge of ck after release, that bit lands in q7
of the first word, and the bit at the first falling edge of ck is q0 of the
next word. The first word is captured at the first rising edge of bclk and
holds seven bits from before the restart, so it must be dropped.

4 Hold and restart
==================

While hold is high, both toggle flops are cleared: ck2 and ck4 are low, ck2b,
ck4b and bclk are high. ck must be held low during hold, which c2c does. The
first edge of ck after release is then a rising one, which the dividers ignore,
and the first falling edge sets ck2.

hold reaches the flops through an RC delay of 50 kohm and 5 fF (both with
their corner spread) and a NAND with hold itself. The clear therefore comes
about 200 ps after hold rises at tt, while the release is immediate. The delay
exists because hold enters at a falling edge of ck, which is also when the
dividers toggle. hctl raises gate 60 to 90 ps after that edge, and an
immediate clear would then cut the output that had just toggled into a pulse
of a few picoseconds. With the delay, that output makes a pulse of at least
118 ps (ff) before it returns to its reset level, and the words in flight are
captured normally.

Note that a hold shorter than the delay leaves the dividers stopped but not
cleared, and they resume from where they stopped.

5 Measured figures
==================

The figures below were measured with the clocking bench (benches/clocking.sp,
run by ``signoff sim signoff/microburst.toml clocking --corner <corner>``). The
bench drives ck and ckb from 4 GHz sources with 20 ps edges through 100 ohm,
releases hold 312.5 ps before the first rising edge of ck, and feeds retime the
word 0xD6B1 (first bit first) at 8 Gb/s with its edges half a UI from the ck
edges. retime, cdiv and two dmx14 run as in the lane, with 2 fF on every route
and an inverter on each output. The eight outputs are checked at six rising
edges of bclk after the first. Power is the average drawn by retime, cdiv and
both trees over 4 ns. The margins come from copies of retime whose data is
moved towards the following clock edge (setup) or the preceding one (hold) in
5 ps steps up to 60 ps. Four further copies of cdiv take hold at a falling edge
of their clock in the states 00, 10 and 01 of ck2 and ck4, and 90 ps after a
falling edge in state 00.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
order_ok                  1       1       1       48 bits in time order
first_bclk_rise_ps        936.9   961.5   921.8   first ck rise to first bclk rise
power_uw                  82.0    76.3    91.8    retime, cdiv and two dmx14
setup_margin_ps           60      55      60      data moved towards the next edge
hold_margin_ps            55      55      55      data moved towards the last edge
entry_pulse_ps            167.7   224.7   118.0   shortest pulse after hold entry
entry_reset_ok            1       1       1       all outputs at reset level
========================= ======= ======= ======= ==================================

Note that 60 ps is the top of the margin grid, and the data edge is then
2.5 ps from the clock edge.

6 Design failures met
=====================

The failures below were met while the cells were designed. Each was found at
tt.

6.1 Sampling aperture before the clock edge
-------------------------------------------

The first retime had one inverter on each clock phase and one on d. The
aperture sat 8 to 15 ps before the ck edge, because the new level has to pass
the forward inverter and the keeper before the transmission gate closes. Three
inverters on d moved it the wrong way, to about 29 ps before the edge, since
the data then arrived later than the clock. The delay was put into the clocks
instead (three inverters on each phase, one on d), which brings the aperture
to within about 5 ps of the edge at every corner.

6.2 Runt on ck2 after a late hold
---------------------------------

With hold acting directly on the flops, ck2 gave a runt of 0.37 V when hold
came 50 ps after the falling edge of ck, because the slave had already opened
and begun to toggle. Three inverters in the clock path pushed the limit to
about 45 ps, which is still short of the 60 to 90 ps after which hctl raises
gate. The clear is now delayed by the RC (section 4), so the toggled output
completes a pulse of at least 118 ps first, and the clock path is back to one
inverter.

6.3 Charge sharing when ck runs during hold
-------------------------------------------

When ck ran during hold, ck2 showed bumps of 66 mV after every rising edge of
ck. The master node is held at the level opposite to ck2 while cleared, and its
charge is shared into ck2 when the master opens. This does not arise in the
lane, where ck is held low during hold, so it was left as it is and the bench
stops the clock of each copy of cdiv at its hold.

7 Open points
=============

The cells have been run only with bench sources for ck and dd. The aperture
must be checked again with ddel and c2c in the lane, because the offset between
the clock and data paths there adds to it directly. The word boundary of
section 3 must be matched to the first preamble bit in the lane bench.
