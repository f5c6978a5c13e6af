Devrix datasheet
================

Devrix is a receive front end for band 8 (925 to 960 MHz) on SKY130. An inductively degenerated
cascode LNA drives two passive mixer quads with embedded filtering, each followed by a fully
differential TIA. The transmit leak 45 MHz below the channel is averaged on the Rm-Cm section of each
mixer path before it reaches the TIA, so the chain rejects it at RF as well as in the TIA's own pole.

Every figure below comes from one run of ``signoff run`` on each configuration, pinned to two cores.
Both quads and both trim ladders are simulated from their drawn layout, extracted with capacitance
(the quad with its fingers merged), and every other block from its schematic with junction areas and
estimated wire loads. The error model, the trim search and the control logic are not built yet, so
IIP2 is not given.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - -30
     - 27
     - 85
     - C
   * - LO frequency (f_lo)
     - 925
     -
     - 960
     - MHz
   * - ib_lna, sunk
     -
     - 100
     -
     - uA
   * - ib_tia, sunk (both op-amps)
     -
     - 40
     -
     - uA
   * - vcm, vg, vgb
     -
     - 0.5, 0.7, 0.7
     -
     - V

Performance
-----------

Worst case over f_lo of 927 and 958 MHz, at tt_1v80_27c (tt, 1.8 V, 27 C), ss_1v70_m30c (ss, 1.7 V,
-30 C, resistors and capacitors high) and ff_1v90_85c (ff, 1.9 V, 85 C, resistors and capacitors low).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Bench
   * - Voltage gain at 2 MHz
     - 30 dB min
     - 40.3 dB
     - 39.9 dB
     - 39.6 dB
     - whole
   * - Wanted over image in I + jQ
     - 25 dB min
     - 55.2 dB
     - 49.2 dB
     - 57.8 dB
     - whole
   * - Transmit rejection at 45 MHz
     - 25 dB min
     - 41.7 dB
     - 43.8 dB
     - 39.5 dB
     - whole
   * - S11, 925 to 960 MHz
     - -10 dB max
     - -23.1 dB
     - -15.2 dB
     - -15.5 dB
     - whole
   * - Gain drop, -25 dBm blocker at f_lo - 45 MHz
     - 1 dB max
     - 0.21 dB
     - 0.51 dB
     - 0.13 dB
     - desense
   * - Power
     - 30 mW max at tt
     - 27.8 mW
     - 25.4 mW
     - 30.8 mW
     - whole
   * - LNA current per side
     -
     - 3.00 mA
     - 3.03 mA
     - 3.07 mA
     - whole
   * - DSB noise figure (estimate)
     - 5 dB max at tt
     - 2.7 dB
     -
     -
     - noise

The S11 figure is the worst of three probe tones at each f_lo (the wanted tone, 942 MHz and the band
edge away from the LO). The noise figure joins a ``.noise`` run of the LNA, loaded by the quads with one
set-A phase held on, and one of the TIA fed through one path with set B held on, by the 25% mixer's
conversion and its folding of the odd LO harmonics. Its own chain gain reads 43.4 dB, 3.1 dB above
the transistor transient at tt, so the back-end share is understated. The power row holds at tt
alone, and the figures at ss and ff are given for reference.

.. figure:: plots/baseband_spectrum.png

   I + jQ at the TIA outputs at tt_1v80_27c, f_lo of 958 MHz, from the ``whole`` run (extracted core). The
   wanted tone at +2 MHz, its image at -2 MHz and the transmit tone at -45 MHz are marked. The S11
   probe tones land at -33 MHz and -16 MHz.

TIA
---

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
   * - Differential phase margin, set B off and on
     - 45 deg min
     - 71.2 deg
     - 78.1 deg
     - 65.4 deg
   * - Common-mode phase margin, set B off and on
     - 45 deg min
     - 54.5 deg
     - 53.4 deg
     - 53.6 deg
   * - Tail headroom less (vdsat + 0.1 V)
     - 0 V min
     - 0.42 V
     - 0.18 V
     - 0.67 V
   * - Start-up, LO stopped (bias early, bias 1 us late, latched)
     - 5 us max
     - 2.19 us
     - 2.10 us
     - 2.23 us
   * - Start-up, LO running, chain slice
     - 5 us max
     - 1.18 us
     - 1.40 us
     - 0.99 us
   * - Output common mode from vcm, LO running, 3 mismatch samples
     - 50 mV max
     - 20.1 mV
     -
     -

Start-up is timed from the start of a 1 us supply ramp. The case with the bias 1 us late starts its
bias at 2 us. The CMFB senses the TIA outputs, and the output common mode sits within 10 mV of vcm at
every corner without mismatch. With the LO running, the switches join the I and Q TIAs through the
shared RF nodes, and the mismatch samples of the chain slice put an output common mode up to 20 mV
from vcm. Settling is judged on a level and one exponential tail fitted over the last 1.5 us of each
run, so a tail longer than the run is not mistaken for a final level.

.. figure:: plots/tia_loop_gain.png

   TIA loop gain by Tian's method at tt_1v80_27c (``tia_loop``, extracted core), fed through one quad path
   held off and held on, loaded by 2 pF and 20 kohm differential.

Drawn core
----------

The core holds one mixer quad (``efp_quad``) and one trim ladder (``trim_dac``), each drawn by
``layout/core.tcl`` from the kit's device generators, and the top level uses two of each. In the quad
each switch is split into four groups of three fingers, set A and set B alternating in one row with
dummy fingers at both ends, and the four groups of each switch share one centroid on the axis. The
right half mirrors the left with the paths that conduct together (pp with nn, np with pn) exchanged.
The sixteen Rm units of the four paths are interleaved in one row, and each path's Cm is one array of
4 x 6 stacked MIM units (84 pF) in one of four mirrored quadrants, fed from a centre channel on the
axis, where the RF nodes enter. Every bus group lies between vss shields and every connection crosses
its whole group, so the mirror pairs' wiring agrees within 0.1 fF. In the ladder the string units and
the ladder units each form one row with a dummy at each end.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
   * - Quad attenuation at 45 MHz against 2 MHz, quad alone into a low-ohmic load
     - 10.4 dB min
     - 15.5 dB
     - 17.6 dB
     - 13.7 dB
   * - Ladder span
     - 42 to 48 mV
     - 45.1 mV
     - 45.1 mV
     - 45.1 mV
   * - Ladder DNL, 20 mismatch draws
     - -1 to 0.5 LSB
     - -0.16 to 0.11 LSB
     - -0.18 to 0.11 LSB
     - -0.16 to 0.11 LSB
   * - Area, efp_quad and trim_dac
     -
     - 0.174 mm2, 0.025 mm2
     -
     -

The quad's own limit is its share of the 28 dB rejection budget with every R and C 20% low: the TIA
pole then moves from 3.5 to 5.5 MHz and gives 17.8 dB, and the embedded pole from 9 to 14 MHz the
other 10.4 dB. These figures are from ``signoff/core.toml`` on the extracted cells alone.

.. figure:: plots/core_layout.png

   The drawn quad (left, with its Cm field below the switch band) and the trim ladder (right), from
   ``make layout_plot``.
