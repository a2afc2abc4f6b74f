..
   ==============================================================================
   edge.rst    reset pulse gates and data delay notes
   ==============================================================================

=====================================
Reset pulse gates and data delay
=====================================

1 Design
========

rstgen turns the comparator data into the two ring reset pulses, rr for ring A
on rising data edges and rf for ring B on falling edges. ddel delays the same
data by a copy of the clock path, so each recovered clock edge lands half a UI
after the data edge it follows. Both blocks begin with the same edge split,
which turns the data into two toggles whose levels are never shorter than the
time between two data edges of one direction. Every copy of the clock path
behind the split then carries wide levels, however narrow the bit. All cells
are static CMOS. hctl, which makes the internal hold and the clock gate, is
described in the notes on retiming, clock division, demultiplexing and hold
control (section 1.6).

1.1 Edge split
--------------

esplit buffers the data in an s2d and drives two toggle flops (tog) from its
outputs. tr toggles on every rising data edge and tf on every falling one, so
the data is recovered as d = tr xor tf. hclr clears both toggles while hold is
asserted and the line is low::

   clr = hold and not dp

Clearing both toggles with the line low puts the pair back in step with the
line in every hold (the lane holds for 20 ns with the line low). A rising line
releases the clear at once.

tog is a master-slave flop on the rising edge of its clock, with the master
open while the clock is low. The master's feedback gate is a NAND on clrb, so
a clear sets the master as well, and a clear released while the clock is high
does not toggle. The slave's NOR on clr holds q low during the clear.

1.2 Ring pulses
---------------

rstgen gives each toggle its own half-UI replica (hdel). hdel's s2d drives a
gstage sized and loaded as a ring stage, so the replica's first stage sees an
edge of the ring's own shape (design review, U5). A cross-coupled pair of
pull-downs on the s2d outputs holds each rise until the other output has
fallen, so the driver's outputs lie as far apart as ck and ckb (section 6.18).
The driver's outputs carry fdacd, a copy of fdacc with 22 of the band
element's 36 capacitor units, so that their skew in band 1 is also ck's
(section 6.22). pctl compares the toggle at
this driver's outputs (t, tb) with its replica at hdel's second stage (td,
tdb) and drives the ring's reset pulse::

   r = not free and (xor(t, td) or armed)

The pulse starts when the toggle moves and ends when the replica catches up,
one replica delay (nominally half a UI) later, whatever the width of the bit.
The release (the falling edge of r) sets the ring's restart, and comes 218 ps
after the data edge at tt (Table 1). The
comparing gate is built as two halves with the inputs swapped, so t and td see
the same stack positions and the pulse starts and ends through equal paths.

armed is a latch that hold sets and that is cleared while the toggle and its
replica differ. After hold each pulse therefore stays high until the replica
edge of its own ring's first data edge: ring A restarts one replica delay
after the first rising edge and ring B one replica delay after the first
falling edge. free
forces both pulses low whatever the latch state.

1.3 Data delay
--------------

ddel has an esplit of its own, cleared by holdi as rstgen's is, and runs each
toggle through its own copy of the clock path (dchain). The copy holds the
clock path less the replica's two stages: hdel's s2d and driver stage, a
copy of pctl's delay for each polarity, the reset driver copies under a ring's
reset load, two ring stage copies and their join (cjoin), the shaper, a dummy
interpolator and c2c. dxor joins the two chains again::

   dd = xor(rx, fx)

The rising chain copies ring A and runs on its code, and the falling chain
copies ring B on ring B's code.

A ring restarts through its reset. While rsti is high the presets hold S4 with
its input pointing the other way, and the first ck edge follows the fall of
rsti by about one stage delay (30.2 to 36.5 ps in band 0 and 50.3 ps in band 1
at tt in the path deck, section 5.2), a ratio that moves with the corner and
the band. A stage copy that switches through its inputs cannot follow that
ratio, so each chain has two stage copies that are released through their
reset, as S4 is. Both have their inputs tied and are preset with op high, so
each release gives a falling op. xfall is held by the reset net copy that
follows the toggle (gpr) and xrise by the one that follows its complement
(gnr), so every toggle edge releases one copy and presets the other. cjoin is
a pass-gate select on the same two nets. It passes xrise's outputs crossed
while gpr is high and xfall's while gpr is low, so the copy that is being
preset is deselected before its preset edge comes and only release edges reach
the shaper. Each stage output carries the loads of a ring node: the coarse and
band DAC on the chain's code, a dummy stage as S1's input and a route.

pctl's delay from its replica input is four small gate levels. dxor adds two
such levels behind the chains that the clock path does not have, so a chain
copies pctl with one gate level (pcopy, pctl's 8/6-fin output inverter) and a
gstage (xdel) under a coarse and band DAC that takes c9, c10 and band of the
chain's code, with c7 and c8 parked. xdel stands in for the fourth level and
follows the trimmed ring, where a small gate would not. No capacitor is left
in the chain. Section 5.1 gives the designs that led to this split. The
chains' s2d carries hdel's pair of pull-downs. A copy of pctl's comparing gate
in xdel's place (pcmp) centred the lane at tt alone and was taken out again
(sections 5.3 and 6.21).

1.4 Single bits
---------------

At a 38 % received duty cycle a single 1 after a run of 0s leaves the
comparator 64 to 70 ps wide. Both blocks must pass a single 1 or 0 of 0.4 UI
(50 ps) at the comparator output at every corner, and ddel must keep its width
within 5 ps. Copies of the clock path cannot carry a pulse much narrower than
half the clock's half period without changing the delay they copy, so the
split carries each bit as two events on separate toggles, each of which lasts
until the next edge of its direction. Both blocks pass both single bits at
every corner. With the chains of section 1.3 and hdel's pull-downs ddel
keeps their width within 1.6 ps at tt and ff, but narrows the single 1 by
6.8 ps at ss, 1.8 ps beyond the requirement (sections 4.1 and 4.2).

2 Ports
=======

The ports of the cells and composites are listed below in netlist order. Every
cell also has vdd and vss.

======= ========= ========= ====================================================
Cell    Port      Direction Function
======= ========= ========= ====================================================
tog     ck        in        toggles q on its rising edge
tog     clr       in        forces q low
tog     clrb      in        complement of clr
tog     q, qb     out       toggle and its complement
hclr    hold      in        holdi
hclr    dp        in        data from s2d
hclr    clr, clrb out       toggle clear, hold and line low, and its complement
esplit  d         in        comparator data
esplit  hold      in        holdi, clears both toggles with the line low
esplit  tr        out       toggles on every rising data edge
esplit  tf        out       toggles on every falling data edge
pctl    t, tb     in        toggle from hdel's s2d, and its complement
pctl    td, tdb   in        replica of the toggle from hdel, and its complement
pctl    hold      in        holdi, arms the pulse
pctl    free      in        training mode, forces r low
pctl    r         out       ring reset pulse
pcopy   in        in        output of the chain's xdel stage
pcopy   r         out       input of the reset driver copy
cjoin   ap, an    in        pair passed while s is high
cjoin   bp, bn    in        pair passed while sb is high
cjoin   s, sb     in        select and its complement (the reset net copies)
cjoin   op, on    out       selected pair
dxor    a, ab     in        output of the rising-edge chain, and its complement
dxor    b, bb     in        output of the falling-edge chain, and its complement
dxor    y         out       a xor b
dchain  t         in        toggle from esplit
dchain  c7..c10   in        coarse code of the ring loads
dchain  band      in        band switch of the ring loads
dchain  nbias     in        interpolator bias
dchain  o, ob     out       delayed toggle from c2c, and its complement
rstgen  d         in        comparator data
rstgen  hold      in        holdi from hctl
rstgen  free      in        training mode, forces rr and rf low
rstgen  c0..c10   in        ring code of the replicas
rstgen  band      in        band switch of the replicas
rstgen  rr        out       reset pulse of ring A
rstgen  rf        out       reset pulse of ring B
ddel    d         in        comparator data
ddel    hold      in        holdi from hctl
ddel    c0..c10   in        ring code (the chains take c7 to c10)
ddel    band      in        band switch
ddel    nbias     in        interpolator bias
ddel    dd        out       delayed data to retime
======= ========= ========= ====================================================

hdel brings out both driver outputs and both outputs of its second stage, each
with its 2 fF route. esplit's s2d outputs and clear lines carry a route each,
as do tr and tf in rstgen and in ddel and both outputs of each chain.

3 Sizes
=======

Device sizes are given in fins (n/p).

============================== ============ ==========================================
Group                          Fins         Reason
============================== ============ ==========================================
tog clock inverters            2/2          four pass gates and two keepers
tog pass gates and keepers     1/1          minimum, inside the latches
tog master NAND                2/1          series pair, clear sets the master
tog slave NOR                  1/2          series pair, clear holds q low
tog output inverters           4/4, 6/6     the next s2d and a 2 fF route, single bits at ss
hclr hold inverter             1/1          one NOR input
hclr NOR                       1/2          series pair
hclr clrb inverter             2/2          the master NANDs of both toggles
pctl comparing gate            1/1 a half   two halves with the inputs swapped
pctl arm latch                 1/2          series pair, one inverter of 1/1
pctl pulse gate                2/4          series pair in the pull-up
pctl driver                    2/3, 6/8     the reset driver's 22-fin input and a route
pcopy                          6/8          pctl's output inverter
hdel driver                    30/30        a gstage under fdacd, as S4 drives S1
hdel s2d pull-downs            4/-          cross-coupled, driver skew as ck's
fdacd band capacitor           -/32 x 22    36 in fdacc, driver skew as ck's in band 1
dchain xdel                    30/30        a gstage, for pctl's fourth gate level
cjoin pass gates               10/10        the shaper behind the copy at ss
dxor comparing gate            2/2 a half   rising and falling data edges matched
dxor output inverter           4/3          retime flop and a route
============================== ============ ==========================================

4 Measured figures
==================

The figures below come from the edge bench (``signoff sim
signoff/microburst.toml edge --corner <corner>`` at tt, ss and ff, schematic).
The deck carries ring stages, so it runs with trapezoidal integration and a
2 ps maximum step. With the edge toggles in the deck gmin stepping fails at
every corner and source stepping fails at ff, so the operating point is taken
from a transient of 2 ns at 2 ps alone (section 6.10).

The first part drives rstgen on the corner's band 0 ring code with band low. d carries an
8 Gb/s pattern through 200 ohm with 20 ps edges, and hold, release and free
follow in turn. hctl takes hold with free and bclk low and gives rstgen its
holdi, and each pulse drives a reset driver under a ring's reset load. The
replica edge of each ring is taken inside rstgen at hdel's output (thp for
ring A, tfhp for ring B). Delays are taken between 50 % crossings, and power is
the average drawn by rstgen and hctl over 23 bits of data with ck and cka
running. rstgen now contains both replicas, so the power is not comparable to
the figure of the previous edge cell.

The release rules are as follows. Both pulses must stay above 90 % from hold
until the replica edge of their own first data edge. The first pulse after
hold must end within 10 ps of where an isolated pulse ends after its replica
edge, and the second pulse of ring A must be as wide as an isolated one within
10 ps. Both bounds follow the corner, because the pulse width is set by the
replica.

Table 1 gives the pulse and hold figures. Tables 1 and 2 were measured on the
ring before its redesign, at code 98 for every corner. Section 7 gives the
figures of the redesigned ring.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
rr_width_ps               74.1    104.9   56.3    isolated rising edge
rf_width_ps               72.6    103.0   54.9    isolated falling edge
d_to_rr_rise_ps           134.2   189.3   101.8   d rising to rr rising
d_to_rf_rise_ps           132.3   186.9   100.4   d falling to rf rising
d_to_rr_fall_ps           208.3   294.2   158.0   d rising to rr falling (release)
d_to_rf_fall_ps           204.9   290.0   155.3   d falling to rf falling (release)
dh_to_rr_fall_ps          56.1    80.0    42.3    replica edge to rr falling
dh_to_rf_fall_ps          56.2    80.0    42.5    replica edge to rf falling
rr_peak_v                 0.711   0.674   0.748   isolated pulse
rf_peak_v                 0.711   0.674   0.749   isolated pulse
rr_first_ps               56.2    80.0    42.5    replica edge to end of the first rr
rf_first_ps               56.0    79.8    42.4    replica edge to end of the first rf
rr_second_ps              74.0    104.9   56.2    width of the second rr
arm_release_ok            1       1       1       pulses held until their own edges
free_ok                   1       1       1       both pulses low under free
holdi_ok                  1       1       1       holdi rises only after a ck fall
holdi_clk_ps              59.9    83.9    45.7    ck falling to holdi rising
holdi_clear_ps            56.8    78.4    44.1    hold falling to holdi falling
gate_ok                   1       1       1       gate held from holdi to cka
gate_release_ps           54.7    76.4    41.3    cka rising to gate falling
power_uw                  277.2   253.3   323.9   rstgen and hctl together
========================= ======= ======= ======= ==================================

Ring B is released 2.7 to 4.3 ps earlier after its data edge than ring A,
because hclr's NOR loads the true output of esplit's s2d and not the other.

The second part drives cmp, as the comparator drives it, through 200 ohm with
20 ps edges into a second rstgen and ddel on the same code. hold is asserted
at the start with the line low and released before the data. A 50 ps 1
follows 1 ns of 0s, and a 50 ps 0 follows 1 ns of 1s. dd drives a retiming flop
with ck held low, and rr and rf each drive a reset driver under a ring's reset
load. A ddel pulse passes when dd reaches 90 % of the supply and returns, and
its width error is the width of dd less that of cmp, both taken from the pulse
area. An edge pulse passes when rr and rf each rise above 90 % and have fallen
again within 400 ps of their own data edge. The release comes about 310 ps
after the edge at ss, and the next edge of the same direction is 1 ns away.

Table 2 gives the single-bit figures. A 0 in a passed row, or an error beyond
5 ps, is a failure of the requirement of section 1.4.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
cmp_one_ps                50.0    50.0    50.0    width of the single 1 at cmp
cmp_zero_ps               50.0    50.0    50.0    width of the single 0 at cmp
ddel_one_passed           1       1       1       single 1 through ddel
ddel_zero_passed          1       1       1       single 0 through ddel
ddel_one_error_ps         -1.1    -7.4    -0.1    dd width less cmp width (limit 5)
ddel_zero_error_ps        1.2     0.4     0.8     dd width less cmp width (limit 5)
edge_one_passed           1       1       1       rr and rf pulses for the single 1
edge_zero_passed          1       1       1       rr and rf pulses for the single 0
========================= ======= ======= ======= ==================================

At ss the single 1 reaches dd above the 0.599 V that 90 % of the supply asks,
but its width error is outside the 5 ps of section 1.4 (section 6.14).

4.1 Redesigned replica and chains
---------------------------------

Tables 1 and 2 predate hdel's driver stage and the chains of section 1.3.
Table 6 gives the edge bench on them (``signoff sim`` of bench edge at tt, ss
and ff, schematic). The bench now carries ring A on the same code with ck
loaded by a shaper, div32 and routes as in the lane, and quarter_ps is a
quarter of its period over 16 periods. Each replica is hdel's delay inside
rstgen from its driver output to its replica output, on the isolated edge of
its ring, with pctl's gates on both ends as in the lane. Ring B's replica is
set against ring A's period, because the bench runs both on one code, and
hctl's 3-fin load on ring A's ck is left out.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
quarter_ps                63.4    63.9    63.0    a quarter of ring A's period on the code
replica_a_ps              65.2    64.5    65.7    hdel of ring A, driver to replica output
replica_b_ps              63.2    63.3    63.3    hdel of ring B, driver to replica output
replica_a_error_pct       2.9     0.9     4.3     against quarter_ps (limit 3 %)
replica_b_error_pct       −0.3    −1.0    0.4     against quarter_ps (limit 3 %)
rr_width_ps               66.5    73.6    61.7    isolated rising edge
rf_width_ps               67.7    75.0    62.8    isolated falling edge
d_to_rr_fall_ps           234.2   294.2   198.5   d rising to rr falling (release)
d_to_rf_fall_ps           231.8   291.2   196.7   d falling to rf falling (release)
arm_release_ok            1       1       1       pulses held until their own edges
free_ok                   1       1       1       both pulses low under free
power_uw                  433.3   293.0   638.3   rstgen and hctl together
ddel_one_passed           1       1       1       single 1 through ddel
ddel_zero_passed          1       1       1       single 0 through ddel
ddel_one_error_ps         −1.2    −6.8    −0.6    dd width less cmp width (limit 5)
ddel_zero_error_ps        0.2     −1.8    −0.1    dd width less cmp width (limit 5)
edge_one_passed           1       1       1       rr and rf pulses for the single 1
edge_zero_passed          1       1       1       rr and rf pulses for the single 0
========================= ======= ======= ======= ==================================

Ring B's replica lies within 1.0 % of the quarter period at every corner.
Ring A's reads 2.9 % long at tt and 4.3 % long at ff, against 3 %. Each
replica was read on one toggle direction only, ring A's on a falling tr and
ring B's on a rising tf, and section 4.2 shows that the difference lies
between the two directions and not between the rings. The ring
itself runs 0.8 % to 2.2 % below 4 GHz on the lane's codes in this deck. Both single bits pass rstgen and ddel at every
corner. The single 1 through ddel is 6.8 ps narrow at ss, against 7.5 ps
before the redesign and 5 ps allowed.

4.2 Replica on both toggle directions
-------------------------------------

Each replica carries its toggle both ways in the lane. The edge bench now
measures each one on a rising and a falling toggle, on edges whose toggle has
been still for at least 375 ps, and replica_a_error_pct and
replica_b_error_pct carry the worse direction with its sign.

A gstage's falling output leads its rising one, because the rising output
completes through the keeper once its partner has fallen. In the ring, the
falling one of ck and ckb leads the rising one by 8.2 ps at tt and 11.6 ps at
ff. hdel's driver, fed by s2d outputs that cross within 3 ps of each other,
led by 10.9 to 12.4 ps at tt and 15.4 to 16.7 ps at ff. In both hdels the leg
that starts with a falling driver output therefore ran 1.6 to 2.9 ps longer
than the other at tt and ff. On a falling toggle that leg is the one from tap
to thp that the bench reads. pctl ends its pulse when the falling output of
the replica pair passes, which is the end of the long leg in either toggle
direction, so the lane follows the long leg. The differential crossing lay
between the two legs, 0.6 % long at tt and 1.3 % to 1.6 % long at ff. These
figures come from the waveforms of the hand-run decks of Table 7 on commit
5612a29 (schematic). Section 6.18 gives the change that closed the gap.

Table 7 gives the replica delays in ps, from tap to thp for ring A and from
tbp to tfhp for ring B, with their errors against quarter_ps in percent. The
rows of commit 5612a29 come from hand-run decks of the edge bench with the
waveforms kept (schematic), and those of commit 35b789b from ``signoff sim``
of bench edge at tt, ss and ff (schematic).

======= ====== ============= ============= ============= ============= =======
Commit  Corner A rise        A fall        B rise        B fall        Quarter
======= ====== ============= ============= ============= ============= =======
5612a29 tt     63.04 (−0.6)  65.21 (+2.9)  63.20 (−0.3)  64.95 (+2.4)  63.40
5612a29 ss     63.14 (−1.2)  64.50 (+0.9)  63.31 (−1.0)  64.36 (+0.7)  63.93
5612a29 ff     63.24 (+0.3)  65.73 (+4.3)  63.30 (+0.4)  65.32 (+3.6)  63.03
35b789b tt     63.78 (+0.6)  63.73 (+0.5)  63.95 (+0.9)  63.40 (+0.0)  63.40
35b789b ss     64.29 (+0.6)  62.64 (−2.0)  64.46 (+0.8)  62.50 (−2.2)  63.93
35b789b ff     63.83 (+1.3)  64.51 (+2.3)  63.89 (+1.4)  64.05 (+1.6)  63.03
======= ====== ============= ============= ============= ============= =======

Before the change ring B's replica was 3.6 % long on its falling toggle at
ff, which the previous bench did not read. With the pull-downs every direction
of both replicas lies within 2.4 % of the quarter period at every corner.
Table 8 gives the other figures of the same runs, to be set against Table 6.

========================= ======= ======= ======= ==================================
Figure                    tt      ss      ff      Condition
========================= ======= ======= ======= ==================================
rr_width_ps               69.3    77.8    64.0    isolated rising edge
rf_width_ps               69.7    78.0    64.4    isolated falling edge
d_to_rr_fall_ps           239.7   302.3   202.7   d rising to rr falling (release)
d_to_rf_fall_ps           235.9   297.3   199.9   d falling to rf falling (release)
arm_release_ok            1       1       1       pulses held until their own edges
free_ok                   1       1       1       both pulses low under free
power_uw                  436.6   297.2   641.7   rstgen and hctl together
ddel_one_error_ps         −1.2    −6.8    −0.7    dd width less cmp width (limit 5)
ddel_zero_error_ps        1.6     0.4     1.0     dd width less cmp width (limit 5)
edge_one_passed           1       1       1       rr and rf pulses for the single 1
edge_zero_passed          1       1       1       rr and rf pulses for the single 0
========================= ======= ======= ======= ==================================

Both single bits still pass rstgen and ddel at every corner. The single 1
through ddel keeps its width error of Table 6. The single 0 comes out 1.6 ps
and 1.0 ps wide at tt and ff, where it was within 0.2 ps, and 0.4 ps wide at
ss, where it was 1.8 ps narrow.

The pair holds back the driver's falling output, which the pulse end follows,
more than its rising output, which starts the pulse. The release therefore
comes 4.2 to 8.1 ps later after the data edge, and the pulses are 2.3 to
4.2 ps wider than in Table 6. ddel's chains copy hdel's s2d and driver, so
they carry the same pair. In the whole CI run on commit f103f12 the lane's
sampling point lies 0.44, 0.10 and −2.37 ps from the centre of its worst
margins at tt, ss and ff, within 0.2 ps of where it was before the pair (lane
notes, section 4.2).

gring (``signoff sim`` of bench gring at tt, schematic, commit 35b789b) reads
hdel_ps 70.44 ps against a quarter period of 66.73 ps at code 960. Its ring
carries two inverter inputs on ck and ckb in place of the shaper and div32, so
its quarter period is shorter than in the lane.

4.3 Trained codes, band 1 and coarse boundaries
-----------------------------------------------

The edge bench trains the logic at its own corner, as the ring bench does,
and runs the edge deck on ring A's trained code in each band. In band 1 the
quarter period is taken over 8 ring periods, because the deck is 8 ns long.
It then runs the path deck of section 5.1 on both rings' trained codes of
each band, and on the two codes either side of the c9 or c10 boundary nearest
to the band 0 code, each with the bit time at its own ring's half period, as
a lane trimmed to that code would run. The rows read band 0's replica errors,
the band of the lane. Table 10 gives its figures on the chains with pcmp in
xdel's place (``signoff sim signoff/microburst.toml edge --corner <corner>``
on commit 30b593b, schematic). The design as kept, with xdel, is run by the
same bench in every sign-off run. A skew shift is the skew less that of band 0 on the trained
code, positive for a clock that moves late against dd.

============================ ======== ======== ======== ====================================
Figure                       tt       ss       ff       Condition
============================ ======== ======== ======== ====================================
code_a_0                     845      169      1389     ring A's trained code, band 0
code_a_1                     988      92       1706     ring A's trained code, band 1
quarter_0_ps                 63.4     63.9     63.1     a quarter of ring A's period, band 0
replica_a_error_0_pct        +0.6     −2.0     +2.4     row replica_a_error (limit 3 %)
replica_b_error_0_pct        +0.9     −2.2     +1.6     row replica_b_error (limit 3 %)
quarter_1_ps                 126.0    126.8    125.6    a quarter of ring A's period, band 1
replica_a_error_1_pct        +5.1     +5.0     +7.5     ring A's replica, band 1
replica_b_error_1_pct        +4.1     +3.9     +5.8     ring B's replica, band 1
skew_0_ps                    −9.2     −19.0    −5.7     path deck, band 0, trained codes
skew_1_shift_ps              +7.0     +13.7    +5.7     band 1, trained codes
code_below                   1023     511      1535     below a c9 or c10 change
code_above                   1024     512      1536     above the same change
ring_below_ghz               3.627    3.213    3.749    ring A at code_below, band 0
ring_above_ghz               3.792    3.471    3.792    ring A at code_above, band 0
skew_below_shift_ps          +1.1     +4.6     +0.3     code_below at its own bit time
skew_above_shift_ps          +0.1     +2.4     −0.1     code_above at its own bit time
ddel_one_error_ps            −1.2     −7.1     −0.7     dd width less cmp width (limit 5)
ddel_zero_error_ps           +1.5     +0.0     +0.9     dd width less cmp width (limit 5)
============================ ======== ======== ======== ====================================

The design as kept, with xdel under c9, c10 and band, gave the figures below
in the whole sign-off run on commit c9d46ae (``.ci/run`` on a clean clone,
schematic). The trained codes and band 0's replica figures are those of
Table 10.

============================ ======== ======== ======== ====================================
Figure                       tt       ss       ff       Condition
============================ ======== ======== ======== ====================================
replica_a_error_1_pct        +5.0     +5.0     +7.4     ring A's replica, band 1
replica_b_error_1_pct        +4.1     +3.9     +6.0     ring B's replica, band 1
skew_0_ps                    −14.5    −13.8    −18.7    path deck, band 0, trained codes
skew_1_shift_ps              −39.3    −39.1    −47.9    band 1, trained codes
skew_below_shift_ps          +0.8     +4.2     +0.0     code_below at its own bit time
skew_above_shift_ps          −9.9     −9.5     −9.4     code_above at its own bit time
ddel_one_error_ps            −1.2     −6.8     −0.7     dd width less cmp width (limit 5)
============================ ======== ======== ======== ====================================

On xdel the clock sits about 39 ps earlier against dd in band 1 at tt and ss
and 48 ps earlier at ff, because xdel's band element delays dd (section 6.20)
beside the replica's own error, and about 9.5 ps earlier just above each c9 or
c10 change, where xdel's load jumps by four coarse units. Neither is held by a row. They stand in the
pending list as review-V2.

Band 0's replica rows hold at every corner. In band 1 both replicas are
long at every corner, by 3.9 % to 7.5 %, on their falling toggle (section 6.22),
and the skew moves by 7.0 ps, 13.7 ps and 5.7 ps at tt, ss and ff. Across
the coarse boundary the skew moves by 1.0 ps, 2.3 ps and 0.4 ps at tt, ss
and ff, where xdel's load jumped by four coarse units. Against the trained
code every boundary code lies within 3 ps but code 511 at ss, 4.6 ps late,
whose ring runs at 3.21 GHz. The single 1 through ddel is 7.1 ps narrow at
ss, as before (section 4.2).

With fdacd on hdel's driver (section 6.22) the edge bench gave the figures
below (``signoff sim signoff/microburst.toml edge --corner <corner>`` on
commit d7c1694, schematic, each corner on its own). The bench trained the
codes of Table 10 again at every corner. Band 1's rows give each direction of
each replica.

============================ ======== ======== ======== ====================================
Figure                       tt       ss       ff       Condition
============================ ======== ======== ======== ====================================
replica_a_error_0_pct        +0.60    −2.02    +2.34    row replica_a_error (limit 3 %)
replica_b_error_0_pct        +0.87    −2.24    +1.62    row replica_b_error (limit 3 %)
replica_a_error_1_pct        +1.05    −1.62    +1.64    ring A's replica, band 1, worse direction
replica_b_error_1_pct        −1.75    −2.51    +2.28    ring B's replica, band 1, worse direction
ring A rising toggle, %      +1.05    +1.50    +1.64    band 1
ring A falling toggle, %     −0.94    −1.62    +1.63    band 1
ring B rising toggle, %      +1.71    +2.34    +2.28    band 1
ring B falling toggle, %     −1.75    −2.51    +0.57    band 1
skew_1_shift_ps              −47.5    −48.2    −55.7    band 1, trained codes
skew_below_shift_ps          +0.8     +4.2     +0.0     code_below at its own bit time
skew_above_shift_ps          −9.9     −9.5     −9.4     code_above at its own bit time
ddel_one_error_ps            −1.2     −6.8     −0.7     dd width less cmp width (limit 5)
ddel_zero_error_ps           +1.6     +0.4     +1.0     dd width less cmp width (limit 5)
============================ ======== ======== ======== ====================================

Band 0's replica rows read as in the whole CI run on commit c9d46ae at tt and
ss. At ff the band 0 edge deck of this run, run again by hand with hdel as on
commit bd73068, gave the same replica and ddel figures to every printed digit,
so the change leaves band 0 where it was. Both replicas lie within 2.6 % of
the quarter period in band 1 at every corner. In band 1 the clock now sits
7.8 ps to 9.1 ps earlier against dd than in the CI run, because the replica
ends earlier and dchain's driver copy does not follow hdel's driver (section
6.22).

4.4 Figures outside the sign-off run
------------------------------------

The sign-off run holds band 0's replica errors alone, so its edge bench trains
band 0 and runs band 0's edge deck, and nothing more. Band 1's ring table,
training and edge deck, and the four path decks of section 4.3 with the two
boundary rings, run with ``EDGE_FULL=1`` in the bench's environment, which
``make edge-full`` sets (``make -j3 edge-full`` runs the three corners side
by side, each in build/signoff/edge-full-CORNER). At tt, in runs side by side
on the working tree after commit 7955e5c with two to five other simulations on
the machine, the bench took 6.6 minutes against 20.4 with ``EDGE_FULL=1``, and
both printed band 0's replica and ddel figures to every digit of the whole CI
run on commit 7cdc4b5. The full run also gave that run's band 1 and skew
figures at tt (schematic): replica errors +1.05 % and −1.75 % in band 1,
skew_0_ps −14.45, skew_1_shift_ps −39.94, skew_below_shift_ps +0.76 and
skew_above_shift_ps −9.89. The figures at ss and ff in the pending list and the
README come from the edge bench of that whole CI run, when the sign-off run
still ran these decks. In the whole CI run on commit 34f7c2d the edge bench
took 7.5, 7.0 and 7.4 minutes at tt, ss and ff, against 17.7 to 18.2 on
7cdc4b5, and printed the same band 0 figures.

5 Sampling margins
==================

For each counted bit of the lane, the opening margin is the time from the
transition of dd that starts the bit to the bit's sampling edge of ck, and the
closing margin the time from that edge to the transition that ends the bit.
Bits that do not start or end with a transition give no opening or closing
margin.

Table 3 keeps the margins that set the delay trim of the previous ddel, which
ran the data through one copy of the clock path with the old pulse latch. The
lane decks ran on the codes and reference of the sign-off run (trim code 32 at
both corners, ring code 98 and vref 404 mV at tt, ring code 490 and vref
421 mV at ff), and every bit was received without an error.

========================================== ========= ========= =====================================================
Run                                        Opening   Closing   Source
========================================== ========= ========= =====================================================
sign-off run, no trim, both bursts         30.5 ps   20.6 ps   lane bench at tt, gear, 3 ps step, schematic
no trim, shortened stimulus, first burst   30.2 ps   19.9 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
2.6 fF trim, whole stimulus, first burst   25.0 ps   25.1 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
2.6 fF trim, whole stimulus, second burst  25.2 ps   29.9 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
ff, 2.6 fF trim, shortened, first burst    29.4 ps   29.7 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
ff, 2.6 fF trim, shortened, second burst   29.4 ps   27.1 ps   hand-run lane deck, trapezoidal, 2 ps step, schematic
========================================== ========= ========= =====================================================

The shortened stimulus holds the whole first burst of 127 PRBS bits, 2 ns of
hold and a second burst of 34 bits. With the previous ddel the trim raised the
worst margin at tt from 20.6 ps (0.16 UI) to 25.0 ps (0.20 UI). It moved both
margins by the same amount, so it could not mend the closing margin of single
bits, which that ddel shortened by up to 15 ps at tt.

The split changes the delay of both the clock path and ddel, so these margins
no longer hold. Table 4 gives the lane bench at tt (``signoff sim``, both
bursts, trapezoidal integration at a 2 ps step, schematic) on the split, with
ddel's chains as they were set in turn. Every run received both bursts without
an error on the logic's codes (trim 32, rings 178, vref 408 mV).

================================================== ========= ========= ======== ==========
ddel chains                                        Opening   Closing   Margin   Worst bit
================================================== ========= ========= ======== ==========
two stage copies, 2.6 fF trim, 2-fin toggle output 13.0 ps   44.9 ps   0.104 UI 30
two stage copies, no trim, 4/6-fin toggle output   17.9 ps   40.9 ps   0.144 UI 30
one stage copy, 7 fF trim, 4/6-fin toggle output   32.3 ps   26.4 ps   0.211 UI 24
================================================== ========= ========= ======== ==========

The toggles' output inverters speed rstgen and ddel alike, so only the trim
moved the margins between the first two runs. The last was the design until
the chains of section 1.3, with
its margins within 6 ps of each other. The single 1 of bit 24 now bounds the
closing margin at 26.4 ps where it gave 17.7 ps before the split.

5.1 Clock-to-data skew in the path deck
---------------------------------------

The lane bench takes about an hour a corner, so the chain was set on the
model's path deck (``characterise.path_deck`` and ``path_timing``, run by hand
at each corner on the netlists of ``signoff sim`` of bench edge, schematic,
trapezoidal integration at a 2 ps step, both rings on the logic's band 0 code
of the corner). Its skew is the mean offset of ck from the bit centres of dd.
On the design of Table 4 it read −8.0 ps, −20.4 ps and −3.2 ps at tt, ss and
ff, where the lane bench gave half the difference of the worst opening and
closing margins as +2.6 ps, −12.75 ps and +10.25 ps. The lane therefore sits
10.6 ps, 7.7 ps and 13.4 ps later than the path deck, and a centred lane
needs a skew of −10.6 ps, −7.7 ps and −13.4 ps at tt, ss and ff. These offsets
come from the lane's comparator, channel and bit patterns and were taken on
the previous chain.

Table 5 gives the path deck on each chain that was tried, as the lane's
half-difference that its skew stands for (skew plus the offset above). A
figure within 3 ps of zero centres the lane at that corner.

=========================================================== ======== ======== ========
ddel chains                                                 tt       ss       ff
=========================================================== ======== ======== ========
one stage copy through its inputs, 7 fF trim (Table 4)      +2.6     −12.7    +10.2
released stage copies and cjoin, pcopy as pctl              −8.9     −25.5    +0.9
as above, pcopy without pctl's pulse gate and its inverter  +3.9     −7.7     +10.1
pcopy as pctl's output inverter, xdel under fdacc           −4.5     −3.0     −6.9
as above, xdel with no DAC                                  +13.4    +6.0     +17.0
as above, xdel under c9, c10 and band                       +0.2     −0.3     −2.6
pcmp with pctl's loads on its output, no dummy stage        −0.5     −13.6    +6.2
pcmp driving pcopy alone, dummy stage on the driver         +3.5     −8.5     +9.6
as above, with the arm latch's inputs on pcmp               +1.4     −11.3    +7.7
=========================================================== ======== ======== ========

cjoin's pass gates had 6 fins in the second row and 10 fins from the third.
The sixth row is the design. The last three rows come from the path deck run
by hand on the tree of commit 31fe088 with the change named, and the last
row's ff figure from the edge bench on commit 30b593b (schematic). They are the
three sizings of pcmp that were tried in xdel's place (section 6.21). In the runs of the first six rows the replica
pulse at the ring's reset net (``replica_a_ps``, release less freeze) fell
from 71.7 ps, 74.4 ps and 68.5 ps to 67.1 ps, 74.3 ps and 62.5 ps at tt, ss
and ff, and hdel's own delay from its driver output to its replica output read
62.8 ps, 63.0 ps and 63.1 ps (hand-run probe of the second design, which has
the same hdel). The pulse is longer than the replica by pctl's and rdrv's fall
delay less their rise delay, about 11 ps at ss. That difference does not move
the sampling point, because the chains copy the falling pulse edge alone.

5.2 Chain against the clock path, segment by segment
----------------------------------------------------

Table 9 follows one rising data edge through ring A's clock path and through
the rising chain of ddel, as medians over the path deck's rising edges (tt,
ss and ff on the logic's band 0 codes 845, 169 and 1389, band 1 at tt on code
845 with the bit time set to the ring's own half period, hand-run path deck on
the design of commit 31fe088 with pcmp's arm latch loads left out,
schematic). Each row is the chain's delay less the clock path's, in ps.

=============================================== ======== ======== ======== ==========
Segment, chain against clock path               tt       ss       ff       tt band 1
=============================================== ======== ======== ======== ==========
driver copy against hdel's driver               +0.1     +0.1     +0.1     +0.2
pcmp against pctl's comparing gate              +0.1     +0.7     +1.1     +0.3
pcopy and dxor against pctl's last three levels +2.4     +6.7     +0.2     +2.8
rdrv copy against the ring's reset driver       +0.3     +0.2     +0.7     +0.5
released stage copy and cjoin against restart   +0.1     −0.1     +0.1     −0.6
shaper                                          +1.6     +3.6     +1.2     +1.3
dummy interpolator and c2c against interp, c2c  +3.2     +5.1     +2.0     +4.2
=============================================== ======== ======== ======== ==========

The released stage copy and its join follow the ring's restart within 0.6 ps
in both bands. In these decks the first edge of ck comes 31.7 ps, 36.5 ps and
30.2 ps after rsti falls at tt, ss and ff (about one stage delay of the
trimmed ring), and 50.3 ps in band 1 at tt. The stage copy's own release is
2 to 3 ps quicker, because its reset net falls in 11.7 ps (80 % to 20 %)
where rsti falls in 14.7 ps, and cjoin takes up the difference. What is left
is in the small gates behind and around the copies, which are slower at ss
than their counterparts, so the chain's delay over the clock path's runs from
5.4 ps at ff to 16.3 ps at ss. In band 1 the skew moves by 7.4 ps at tt, of
which 6.4 ps is hdel's replica, 125.3 ps against a quarter period of
118.9 ps, and not the chain.

5.3 Lane on the gate copy
-------------------------

Table 11 gives the lane bench on the chains of section 1.3 (``signoff sim
signoff/microburst.toml lane --corner <corner>`` on commit 31fe088, logic's
codes 845, 169 and 1389, schematic) beside the whole CI run on commit a601503,
which carried xdel. Every bit of both bursts was received at every corner.

============================ ========= ========= ========= ========= ========= =========
Figure                       tt before tt        ss before ss        ff before ff
============================ ========= ========= ========= ========= ========= =========
centre_offset_ps (limit ±3)  +0.44     +2.04     +0.10     −10.58    −2.37     +7.88
sampling_margin_ui           0.231     0.217     0.216     0.131     0.223     0.178
margin_agreement_pct (20)    3.9       0.1       19.5      20.4      8.8       2.8
latch_margin_ps              26.1      26.1      34.5      34.5      19.3      19.4
prbs_errors, resume_errors   0, 0      0, 0      0, 0      0, 0      0, 0      0, 0
============================ ========= ========= ========= ========= ========= =========

The energy per bit at tt reads 0.755 pJ. The sampling point moved as the
path deck foretold (Table 5, last row): it stays centred at tt, and lies
10.6 ps early at ss and 7.9 ps late at ff, both outside 3 ps. At ss
margin_agreement reads 20.4 % against 20 %. Section 6.21 gives the cause.

6 Design failures met
=====================

The failures below were met while the cells were designed. Each was found by
the edge bench at tt unless stated.

6.1 Late gate release
---------------------

The first hctl released gate 87 ps after cka rose, and holdi followed a falling
ck by 69 ps. The delay came from three inverters after the release flop,
1-fin clock buffers ahead of the slave pass gates and a NOR and inverter at the
output. The slave pass gates now take ck and cka directly, the chain was
removed and gate is made by a single NAND, which gives 55 ps at tt and 41 ps at
ff.

6.2 Slow gate rise at ss
------------------------

At ss, gate was still at 0.60 V 50 ps after holdi rose, because a 3-fin
pull-up charged 5 fF. The NAND pull-up was raised to 5 fins.

6.3 Bench expressions
---------------------

ngspice read ``>`` and ``&`` in a control ``let`` as output redirection and
left the pass flags undefined. The flags use ``gt``, ``lt`` and ``and``.

6.4 Pulses cut short by narrow bits
-----------------------------------

In the first lane run at tt, a single 1 after a long run of 0s reached the
comparator output only 0.5 UI wide, less than the replica delay. The gate
d AND NOT dh then ended ring A's pulse when d fell, not when dh rose, and rf
started only when dh rose, so both rings restarted at the wrong time and the
pulses came out as runts of 0.45 to 0.65 V. Each pulse is now started by its
own data edge and ended by the replica of that edge, however short the bit.

6.5 Single bits lost in the replica and in ddel
-----------------------------------------------

With edge detectors and set-clear latches behind one replica of the data, the
edge bench lost the 50 ps single 1 in both rstgen and ddel at tt, and every
single bit at ss. Hand-run decks of the same cells without the delay trim
(schematic, trapezoidal integration, 2 ps step) showed where each pulse was
lost, as listed below.

====== ====== ========================================= =============================================
Corner Width  rstgen                                    ddel
====== ====== ========================================= =============================================
tt     50 ps  hp peaks at 0.36 V and hn stays high, so  the latch and stage copies pass, the dummy
              neither latch clears until the next edge  interpolator's outputs reach about half their
                                                        swing and c2c does not switch
tt     65 ps  passes                                    dd is 50 ps wide for the 1 and 55 ps for the 0
ss     65 ps  hp and hn make no pulse, rr stays high    the latch copy passes, dd has no pulse
              until the next rising edge
====== ====== ========================================= =============================================

Shorter detector pulses could not help, because the pulses were lost in hdel
and in ddel's shaper, dummy interpolator and c2c, which are built for the
125 ps half period of the 4 GHz clock. The data path was split by edge
direction (section 1).

6.6 First pulse after hold at ss
--------------------------------

With the rings' integration setting (trapezoidal, 2 ps step) the first pulse
after hold ended 64.2 ps after its replica edge at ss, where an isolated pulse
ended after 62.0 ps, and arm_release_ok read 0 against a fixed bound of 60 ps.
The bound now follows the isolated pulse end at each corner with 10 ps to
spare.

6.7 hctl ports
--------------

The bench stopped with too few ports on hctl once free and bclk were added to
it. The bench now ties both low through 1 kohm.

6.8 Comparing gate of the wrong polarity
----------------------------------------

The first comparing gate was drawn with its pull-down conducting on equal
inputs, so it gave the xor where pctl's latch needs the xnor, and the delay
copies inverted the data. The stack order was corrected.

6.9 Toggle on a late clear
--------------------------

A toggle that was cleared while its clock was high toggled as soon as the
clear fell, because the master still held the other state. The master's
feedback gate became a NAND on clrb, so the clear sets the master as well.

6.10 Operating point
--------------------

With the toggles in the deck, gmin and source stepping both failed, and in
the model's path deck a transient started after them failed as well. Decks
that carry rstgen or ddel now take the operating point from a 2 ns transient
at 2 ps alone (``optran 0 0 0 2p 2n 0`` ahead of the run).

6.11 Unequal rising and falling delays
--------------------------------------

With one stack order in the comparing gate, the input at the rail side
switched later than the other, and ddel's rising and falling delays differed
by 10 ps. Each comparing gate became two halves with the inputs swapped.

6.12 Narrow single 0 at ss
--------------------------

An xnor with a weak pull-up in dxor left a 50 ps single 0 9 ps narrow at ss.
The xnor (2/2 fins a half) and its output inverter (4/3 fins, n/p) were sized
so that both single bits stayed within 5 ps at tt and ss in the hand-run
decks, after four other sizings of the two gates had left one bit or the other
7 to 14 ps off at ss.

6.13 Idle detector as the toggle clear
--------------------------------------

The toggles were first cleared by an idle detector, an RC timer of about 3 ns
on the line. Its high-impedance node broke the operating point, and a single
bit after an idle period could be undone by the clear. The clear now comes
from hold with the line low.

6.14 Single 1 narrowed by ddel at ss
------------------------------------

The first edge bench run at ss narrowed the single 1 through ddel by 11.1 ps,
where the hand-run decks of section 6.12 had left it 4.4 ps narrow. Those
decks had no route on ddel's toggles and no delay trim. The 2 fF routes that
the wire load rule puts on tr and tf cost the single 1 about 5 ps at ss behind
the toggles' 2-fin output inverters. The output inverters were raised to 4 and
6 fins and the trim was taken out, which left the single 1 6.6 ps narrow at
ss. With the previous single stage copy and its 7 fF trim it was 7.4 ps
narrow at ss and within 1.2 ps at tt and ff (Table 2).

6.15 Replica driven by s2d
--------------------------

hdel's first stage was driven by s2d's 4-fin inverters, unlike any edge inside
the ring, and the replica pulse read 71.7 ps, 74.4 ps and 68.5 ps at tt, ss
and ff in the path deck against 62.5 ps. A gstage under fdacc now drives the
first replica stage, as S4 drives S1, and pctl takes the toggle at its
output. hdel's own delay is then 62.8 ps to 63.1 ps at every corner in the
path deck (section 5.1).

6.16 Chain late by dxor's gate levels
-------------------------------------

With the released stage copies and a pcopy that copied pctl whole, ddel came
out 20.5 ps, 35.5 ps and 13.6 ps later against the clock path at tt, ss and ff
(hand-run probes of the path deck). Of this, dxor's two gate levels behind the
chains were 25.5 ps, 38.1 ps and 18.3 ps, a delay that the clock path does not
have. Two of pctl's levels, its pulse gate and the inverter behind it, were
taken out of pcopy (Table 5, third row).

6.17 Small gates against the trimmed ring
-----------------------------------------

A ring stage on the trimmed code has about the same delay at every corner,
while a small gate takes about twice as long at ss as at ff. With pcopy reduced to
two gate levels the chain still drifted by 17.8 ps between ss and ff (Table
5). The comparing gate was replaced by a ring stage (xdel). Under the full
coarse and band DAC it left ddel 3 ps to 7 ps late, and with no DAC 6 ps to
17 ps early, because the coarse field has 1, 6 and 10 units set at ss, tt and
ff. xdel's DAC now takes c9, c10 and band, with c7 and c8
parked.

6.18 Replica legs apart by the driver's skew
--------------------------------------------

The waveforms of the edge bench at tt and ff showed that hdel's driver took
s2d outputs that cross almost together. Its falling output therefore led its
rising one by more than in the ring, and the leg of the replica that starts
with a falling driver output ran 2.0 % to 4.3 % longer than a quarter period
(section 4.2). Two cross-coupled 4-fin pull-downs now hold each s2d output's
rise until the other output has fallen, as a ring stage's keeper holds it, and
ddel's chains carry the same pair in their copy of hdel's s2d. The sizings
below were tried in turn, at tt on a hand-run deck of rstgen and ring A cut
from the edge bench (to 3.8 ns), and at ss and ff on the whole edge deck, run
by hand or by ``signoff sim`` (schematic). The range runs over both
directions of both replicas.

====================================== ====== ================ ====================
Sizing                                 Corner Range            Run
====================================== ====== ================ ====================
2-fin pull-downs on sp and sn          tt     +0.1 % to +1.4 % rstgen deck
2-fin pull-downs on sp and sn          ff     +0.8 % to +3.2 % edge deck, by hand
4-fin cross-coupled pull-ups on dp, dn tt     −0.5 % to +1.9 % rstgen deck
4-fin pull-downs on sp and sn          tt     −0.3 % to +0.9 % rstgen deck
4-fin pull-downs on sp and sn          ss     −2.2 % to +0.8 % edge deck, by hand
4-fin pull-downs, copied in dchain     tt     +0.0 % to +0.9 % signoff sim
4-fin pull-downs, copied in dchain     ss     −2.2 % to +0.8 % signoff sim
4-fin pull-downs, copied in dchain     ff     +1.3 % to +2.3 % signoff sim
====================================== ====== ================ ====================

The 2-fin pair left ring A's falling toggle 3.2 % long at ff, and the
pull-ups on the driver outputs closed less of the gap at tt than either
pull-down pair. The pull-ups would also have loaded pctl's start directly.

6.19 Doubled wire loads at ss
-----------------------------

With every wire load doubled (wscale = 2) the edge bench at ss lost the single
1 of 50 ps in both blocks. esplit's s2d output sp, under its doubled route,
rose to 0.59 V of 0.665 V for 44.5 ps, and the rising toggle's master did not
take so short a clock pulse (tr dipped to 0.56 V and returned), so rr7 never
pulsed and ddel's toggles stayed out of step after the bit. The hold flop
also missed the bench's 100 ps bounds (holdi 114.6 ps after ck, cleared
104.1 ps after hold), and both replica rows read -4.4 % and -4.6 % against a
ring that no code brings to 4 GHz there. Nothing was changed. The doubled wire
load notes (section 5) give the runs and what a fix would take. At tt and ff
every check of the bench passed with doubled loads, though ddel narrowed the
single 1 by 4.9 ps at tt (1.2 ps with wscale = 1), just inside 5 ps.

6.20 Stand-in gate under the band and the upper coarse bits
-----------------------------------------------------------

xdel, the ring stage that stood for pctl's comparing gate, carried a DAC on
c9, c10 and band (section 6.17). In band 1 its band element slowed it far
beyond any gate of pctl, and the path deck at tt (code 845, bit time at the
ring's own half period of 2.103 GHz, commit 159beee, run by hand, schematic)
gave a skew of −49.1 ps against −10.2 ps in band 0, so dd landed 39 ps late
against ck. In band 0 its load jumped by four coarse units wherever c9 or c10
changed. xdel and its DAC were replaced by pcmp, a copy of pctl's comparing
gate with its devices alone (pctl's sixteen 1-fin devices with t held low),
and the driver copy's outputs took a dummy stage as hdel's driver outputs
carry the first replica stage. The same deck then gave +0.3 ps in band 1 against −7.1 ps in band 0 (without the
arm latch's inputs on pcmp), and the rest of the 7.4 ps is hdel's replica
(section 5.2).

6.21 Sampling point by corner without the stand-in gate
--------------------------------------------------------

xdel's DAC had 0, 4 and 8 coarse units set at the ss, tt and ff codes (169,
845 and 1389), so its delay grew from ss to ff by about as much as the lane's
own offset against the path deck (7.7, 10.6 and 13.4 ps, section 5.1). That
held the lane's sampling point within 2.4 ps of the centre at every corner,
but through the choice of bits and not through a copy of the clock path. With
pcmp the chain follows the clock path within 0.6 ps wherever a ring node is
copied (Table 9), and its small gates leave it late by 16.3 ps at ss and 5.4
ps at ff against the clock path. The lane's offset runs the other way, so no
gate of the chain can centre the lane at all three corners, and the design was
set to centre tt. The lane bench then put the sampling point 2.0 ps late at
tt, 10.6 ps early at ss and 7.9 ps late at ff (Table 11), and margin_agreement
read 20.4 % at ss. Not mended. xdel under c9, c10 and band was put back,
because it keeps both rows in band 0, so band 1 and the coarse boundaries
keep the faults of section 6.20 and the edge bench prints them. The lane's offset grows from ss to ff as the
interpolator's bend past 30 ps of spacing does (design review, W3), and is
likely to come from it, so the chain can be centred at every corner once that
bend is gone. No run has confirmed this.

6.22 Replica long in band 1 by the driver's skew
------------------------------------------------

In band 1 both replicas read 3.9 % to 7.5 % long on their falling toggle in
the edge bench (section 4.3). A hand-run deck of rstgen beside ring A on
ring A's band 1 code (988, 92 and 1706 at tt, ss and ff, data edges 250 ps
apart so that each toggle moves every 500 ps, tree of commit bd73068 with the
change named, schematic, trapezoidal integration at a 2 ps step) gave the
same errors within 0.5 %. It showed the driver's outputs 39.7 ps, 28.8 ps and
45.7 ps apart at tt, ss and ff, where ck and ckb are 30.7 ps, 22.3 ps and
33.4 ps apart. The cross-coupled pull-downs of section 6.18 match the two in
band 0 (7.9 ps to 8.2 ps against 8.2 ps at tt), but they act on s2d, whose
edges do not slow with the band. S4 takes S3's band-loaded edges, which lie
about 35 ps apart at tt, while the driver takes s2d's, which lie 6 ps apart.
Its rising output therefore comes late under the full band load, and the leg
that starts with its falling output runs long.

Three kinds of change were tried on that deck, as listed below. The range
runs over both directions of both replicas.

============================================ ====== ================ ===========
Change                                       Corner Range            Driver skew
============================================ ====== ================ ===========
none                                         tt     +1.8 % to +5.3 % 39.7 ps
none                                         ss     +2.8 % to +5.2 % 28.8 ps
none                                         ff     +2.2 % to +7.9 % 45.7 ps
4-fin pull-downs on sp and sn under band     tt     +2.2 % to +4.7 % 37.7 ps
8-fin pull-downs on sp and sn under band     tt     +2.5 % to +4.3 % 36.1 ps
33 band units on h1 and h2                   tt     −1.0 % to +3.3 % 39.7 ps
33 units on h1 and h2, 24 on the driver      tt     −1.8 % to −1.7 % 31.7 ps
33 units on h1 and h2, 12 on the driver      tt     −7.9 % to −2.4 % 22.4 ps
28 band units on the driver                  tt     +1.3 % to +1.9 % 34.4 ps
24 band units on the driver                  tt     +0.1 % to +1.1 % 31.7 ps
24 band units on the driver                  ss     −0.5 % to +1.6 % 20.3 ps
24 band units on the driver                  ff     +1.7 % to +3.0 % 38.0 ps
20 band units on the driver                  tt     −1.8 % to +0.9 % 28.7 ps
20 band units on the driver                  ss     −2.5 % to +1.2 % 17.3 ps
20 band units on the driver                  ff     +1.1 % to +1.5 % 35.2 ps
22 band units on the driver                  ss     −1.5 % to +1.4 % 18.8 ps
22 band units on the driver                  ff     +1.6 % to +2.1 % 36.6 ps
============================================ ====== ================ ===========

Pull-downs under band on s2d's outputs moved the skew little, because the
4-fin pair already holds each rise until the other output has fallen, and the
mean of the two legs stayed 3.4 % long. A smaller band element on the replica
stages shortened both legs and left them further apart. A smaller band element
on the driver's outputs alone brought its rising output earlier by 8 ps to
10 ps, left its falling output within 0.1 ps, and closed both the gap between
the legs and their mean. 22 of 36 units is kept, the middle of the sizings
that held every direction within 3 % at every corner. The driver's outputs
now carry fdacd, fdacc with 22 band capacitor units, whose band switches and
coarse field are fdacc's, so every figure of band 0 is unchanged. The hand-run
deck read the same band 0 replica delays to 0.001 ps at tt, and the band 0
edge deck at ff the same figures to every printed digit (section 4.3). In the
edge bench on commit d7c1694 the worse direction of band 1's replicas reads
+1.05 % and −1.75 % at tt, −1.62 % and −2.51 % at ss, and +1.64 % and +2.28 %
at ff, for rings A and B (section 4.3).

dchain's copy of hdel's driver still carries fdacc. In band 1 the replica now
ends 6 ps to 12 ps earlier after the data edge in the hand-run deck, and 8 ps
to 10 ps of that is the driver's own rising output, which the chain does not
follow. skew_1_shift_ps moves from −39.3 ps, −39.1 ps and −47.9 ps to
−47.5 ps, −48.2 ps and −55.7 ps at tt, ss and ff (section 4.3). The chain's
driver copy needs fdacd as well to follow hdel in band 1.

7 Open points
=============

The lane bench has been run on the chains with pcmp (Table 11), and the
offsets of section 5.1 between the lane and the path deck held within 1 ps
at every corner. The replica pulse at the ring's reset net stays 11.8 ps longer than hdel at ss (74.3 ps in the
path deck) because pctl's and rdrv's falling edges are slower than their
rising ones there. It does not move the sampling point, but the model's
replica_a_ps and replica_b_ps read the pulse. Since hdel gained its driver
stage the gring bench has been rerun at tt alone (section 4.2). The redesign
adds about 470 transistors to the 2,587 of the lane deck (in each chain a
driver copy, xdel, two stage copies with their dummy stages, their DACs and
cjoin, and in each hdel a driver with its DACs), which the lane's run time
will feel.

xdel still carries c9, c10 and band (section 6.20), because the gate copy in
its place centred the lane at tt alone and left margin_agreement 0.4 % past
its limit at ss (section 6.21). In band 1 both replicas were long on their
falling toggle by the skew of hdel's driver, and with fdacd on the driver they
lie within 2.6 % of the quarter period at every corner (section 6.22). The
rows read band 0 alone. dchain's copy of the driver still carries fdacc, so in
band 1 ddel does not follow the 8 ps to 10 ps by which hdel's driver now
raises its rising output earlier.

In the hand-run deck of section 6.22 at tt in band 1, before the change, both
legs of the replica read 1.3 % to 1.6 % longer with each toggle still for
1.2 ns than for 500 ps. The band element's inner node keeps charging through
its switch while the ring node is high, and a replica node stays high longer
than a ring node. The lane's band 1 toggles are still for 500 ps or more, so
long runs lengthen the replica. No bench reads this.

The single 1 through ddel is 6.8 ps narrow at ss against 5 ps (section 4.2).
