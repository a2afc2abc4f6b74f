=======================
Channel design notes
=======================

1 Design
========

The channel is three equal 12 mm microstrips on an organic build-up substrate.
Line 1 is the victim and lines 0 and 2 are the neighbours driven by the bench.
Every value lives in ``channel/rlgc.toml``, and one Python module
(``microburst/channel.py``) turns it into a scikit-rf network for the model and
into the SPICE ladder ``spice/channel.sp`` for the transistor lane.

Per unit length the series impedance is the external inductance matrix plus an
internal impedance on each line, and the shunt admittance is the Maxwell
capacitance matrix plus a flat loss tangent on the capacitance to ground:

.. math::

   Z_{int}(f) = R_{dc}\sqrt{1 + jf/f_s}, \qquad f_s = R_{dc}^2 / (2k^2)

   Z = Z_{int} I + j\omega L, \qquad Y = j\omega C + \omega C_g \tan\delta \, I

Well above the skin corner :math:`f_s` the internal impedance tends to
:math:`k\sqrt{f}(1+j)`, so the resistance grows as :math:`\sqrt{f}` and the
internal reactance equals it. The mutual capacitances are taken as lossless and
the ground return carries no resistance.

The scikit-rf network is exact for this model. Its chain matrix comes from the
modes of :math:`ZY`, and it is converted to a six-port Y and then to S between
50 Ω ports. Pulse responses are taken from S21 by FFT.

The ladder has 16 π segments of 0.75 mm. Each line in each segment has a series
resistor at :math:`R_{dc}`, four parallel R-L blocks for the skin effect and one
inductor, which carries the external inductance plus a fitted share of the
internal one (29.9 nH/m). The inductors of each segment are coupled by K
elements (adjacent and far pairs). Each node has a capacitor to ground, two
series R-C branches for the dielectric loss and the mutual capacitors. The
branch values are fitted over 0.1 to 20 GHz from the same RLGC values every time
the deck is generated. The ladder contains no LTRA, TXL or CPL element.

2 Subcircuits
=============

Both subcircuits are in ``spice/channel.sp`` and use node 0 as ground.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Contents
   * - ``channel``
     - ``a0 a1 a2 b0 b1 b2``
     - ladder, a at the transmitter end, b at the receiver end, index 1 is the victim
   * - ``pads``
     - ``p0 p1 p2``
     - 150 fF pad and ESD capacitance per line, ``'150f*cscale'``, one instance per end

The ladder itself is not scaled by ``cscale`` or ``rscale`` because it stands for
the package, not the die. Only the pads spread with the corner.

3 RLGC values
=============

The values below are those of ``channel/rlgc.toml``. The skin coefficient was set
so that the isolated victim loses the specification's 5 dB at 4 GHz.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - length
     - 12 mm
   * - external self inductance
     - 189 nH/m
   * - mutual inductance, adjacent / far pair
     - 28.4 / 9.5 nH/m
   * - DC resistance
     - 575 Ω/m (6.9 Ω for the line)
   * - skin coefficient k
     - 0.0727 Ω/(m·√Hz), skin corner 31 MHz
   * - capacitance to ground
     - 145.8 pF/m
   * - mutual capacitance, adjacent / far pair
     - 9.9 / 1.0 pF/m
   * - loss tangent
     - 0.015
   * - pad and ESD capacitance
     - 150 fF at each end of each line
   * - ladder
     - 16 segments, 4 skin blocks, 2 dielectric branches, 834 elements

Because the internal reactance at 4 GHz is as large as the external one, the
characteristic impedance of the victim varies with frequency. Its magnitude is
104 Ω at 0.1 GHz, 63 Ω at 1 GHz, 50 Ω at 4 GHz and 42 Ω at 16 GHz, while the
lossless figure :math:`\sqrt{L/C}` is only 34 Ω. The line is matched at the
Nyquist frequency and its mismatch at low frequency is of little effect because
the line is electrically short there.

4 Results
=========

The figures below were measured with the neighbours terminated in 50 Ω and
without pads unless stated. Pulse figures are for a 125 ps pulse with 20 ps
edges and 1 V source EMF behind 50 Ω, read at ``b1``.

.. list-table::
   :header-rows: 1

   * - Figure
     - scikit-rf
     - Ladder (ngspice)
   * - victim loss at 4 GHz
     - 5.00 dB
     - 5.00 dB
   * - victim loss at 4 GHz with pads at both ends
     - 5.26 dB
     - 5.23 dB
   * - victim loss at 1 / 8 GHz
     - 2.19 / 7.83 dB
     - see figure
   * - NEXT from one neighbour at 4 GHz
     - −30.4 dB
     - see figure
   * - FEXT from one neighbour at 4 GHz
     - −34.0 dB
     - see figure
   * - pulse peak and its time
     - 0.3757 V at 234.0 ps
     - 0.3752 V at 232.5 ps
   * - FEXT pulse from one neighbour, min / max
     - −8.2 / +10.1 mV
     - −7.8 / +9.7 mV
   * - group delay at 4 GHz
     - 83.7 ps
     -
   * - 50 ns transient of the bare channel, 1 ps max step
     -
     - 12 to 14 s

At the bench swing of 0.7 V the main cursor is 263 mV, the precursor 2.5 mV and
the post-cursors 26, 8.6, 5.3, 3.8 and 2.8 mV. The tail falls slowly because of
the skin effect: a long pulse reaches 96 % of its DC value after 1 ns and 99.9 %
after 9 ns. The model should therefore keep at least 32 UI (4 ns) of post-cursors.

The transient was run single-threaded with method gear, a 1010 pattern on the
victim and slower patterns on both neighbours. The 45 ns lane run would spend about
12 s of its estimated 6 minutes in the channel, so the channel does not dominate.

5 Figure
========

.. image:: ../plots/channel_loss.png

The figure shows the victim's insertion loss and the near- and far-end crosstalk
from line 0, scikit-rf solid and ladder dashed, with the 4 GHz point marked. It
is made, together with ``spice/channel.sp``, by::

   python3 -m microburst.channel

The checks are run by ``python3 -m pytest -q tests/test_channel.py``.

6 Failures met
==============

The table lists the problems found while the model and ladder were built, with
their cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Ladder loss at 4 GHz 5.15 dB against 4.99 dB with three R-L blocks.
     - R-L blocks alone can not follow the :math:`\sqrt{f}` rise of the
       internal reactance, so the fit traded resistance for it.
     - A series inductance was added to the fit, the pole span is chosen from a
       fixed grid, and four blocks are used.
   * - Dielectric branches gave a conductance 20 % low at 4 GHz.
     - The complex fit was dominated by the susceptance, which is 67 times the
       conductance.
     - The conductance is fitted first, in relative terms, and the ground
       capacitance is set afterwards over the top decade of the band.
   * - Far-end crosstalk came out capacitive (positive on a rising aggressor
       edge) with 10 % inductive and 5 % capacitive coupling.
     - The internal inductance is uncoupled and about equal to the external one
       at 4 GHz, so the effective inductive coupling was halved.
     - Inductive coupling raised to 15 %, capacitive to 6 %, so the microstrip
       sign is kept.
   * - A DC check of the pulse response failed by 1.3 % at 2.5 ns.
     - The skin-effect tail settles slowly.
     - The check reads the value 9 ns into a 10 ns pulse.
   * - A deck ran its transient twice.
     - A ``.tran`` line and a ``run`` command in ``.control`` each start the
       analysis in batch mode.
     - Analyses are issued only inside ``.control``.
