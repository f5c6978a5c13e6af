Devrix datasheet
================

Devrix is a receive front end for band 8 (925 to 960 MHz) on SKY130. An inductively degenerated
cascode LNA drives two passive mixer quads with embedded filtering, each followed by a fully
differential TIA. The transmit leak 45 MHz below the channel is averaged on the Rm-Cm section of each
mixer path before it reaches the TIA, so the chain rejects it at RF as well as in the TIA's own pole.

A control block (``devrix_ctrl``) holds the two 7-bit trim codes behind a 3-wire serial port. Each code
sets the gate-bias difference between the two halves of one quad, and the code is found once, at
27 C and 1.8 V, by the trim procedure below.

Every figure below comes from one run of ``signoff run`` on each configuration (``.ci/run`` on a clean
clone), unless a recorded run is named. Both quads and both trim ladders are simulated from their
drawn layout, extracted with capacitance (the quad with its fingers merged), and every other block
from its schematic with junction areas and estimated wire loads. IIP2 comes from the model, whose
parameters are block simulations of the same extracted core at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_p, rf_n
     - in
     - antenna port, 100 ohm differential, 0 V DC from the board
   * - lo0, lo90, lo180, lo270
     - in
     - 25% LO phases at f_lo, rail to rail, lo90 a quarter period after lo0
   * - trim_i[6:0], trim_q[6:0]
     - in
     - trim codes of the I and Q quads, static during reception (from ``devrix_ctrl``)
   * - bb_ip, bb_in, bb_qp, bb_qn
     - out
     - baseband outputs at vcm, for 2 pF and 20 kohm differential
   * - ib_lna, ib_tia
     - in
     - bias currents, sunk
   * - vcm, vg, vgb
     - in
     - TIA common mode, set-A gate bias and ladder reference, set-B gate bias
   * - vdd, vss
     - supply
     -

``devrix_ctrl`` has the ports sclk, sdata, sen, rst_n (in), sdo (out) and trim_i[6:0], trim_q[6:0]
(out), described under Control interface.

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
   * - Current from vg into both trim ladders
     -
     - 85
     -
     - uA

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
     - 56.7 dB
     - 49.3 dB
     - 57.7 dB
     - whole
   * - Transmit rejection at 45 MHz
     - 25 dB min
     - 41.6 dB
     - 43.7 dB
     - 39.4 dB
     - whole
   * - S11, 925 to 960 MHz
     - -10 dB max
     - -23.1 dB
     - -15.2 dB
     - -15.5 dB
     - whole
   * - Gain drop, -25 dBm blocker at f_lo - 45 MHz
     - 1 dB max
     - 0.19 dB
     - 0.45 dB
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
     - 3.7 dB
     -
     -
     - noise

The S11 figure is the worst of three probe tones at each f_lo (the wanted tone, 942 MHz and the band
edge away from the LO). The noise figure is an estimate: a ``.noise`` run of the LNA, loaded by the
quads with one set-A phase held on, and one of the TIA fed through one path with set B held on, are
joined by the model's conversion (which carries the charge that set B shares back into the RF node)
and the 25% mixer's folding of the odd LO harmonics. Its own chain gain is the model's, 39.3 dB at tt
against 40.3 dB from the transient. The power row holds at tt alone, and the figures at ss and ff
are given for reference.

.. figure:: plots/gain_rejection.png

   Gain from the port to I against the RF offset from f_lo at tt_1v80_27c, from the model (``model``
   bench's block figures, extracted core), with the whole-chain transient's wanted and transmit points
   of the same bench.

.. figure:: plots/s11.png

   S11 across the band at tt_1v80_27c: the LNA with its coils and tank into a resistive load (``.ac``
   of the model's LNA deck, schematic LNA), and the whole-chain transient's probe tones (extracted
   core).

.. figure:: plots/baseband_spectrum.png

   I + jQ at the TIA outputs at tt_1v80_27c, f_lo of 958 MHz, from the ``whole`` run (extracted core). The
   wanted tone at +2 MHz, its image at -2 MHz and the transmit tone at -45 MHz are marked. The S11
   probe tones land at -33 MHz and -16 MHz.

IIP2 and trim
-------------

IIP2 at the 45 MHz offset is set by mismatch. The model takes each draw's switch thresholds and
conductance slopes, set-B resistances, Rm, Cm, TIA offsets and feedback resistors, both ladders and
the LO waveform at every switch gate from one ngspice run of ``benches/match.sp`` with its probes
(``devrix/blocks.py``), and finds the IM2 of two blocker tones at f_lo - 45 and f_lo - 43 MHz
(``devrix/model.py``). IIP2 is referred to the input by the wanted gain, on available power from the
100 ohm source.

Trim procedure. The code of each quad is found once, at 27 C and 1.8 V: IM2 at codes 0, 64 and 127,
the code where its signed value crosses zero, and the neighbours of that crossing, of which the code
with the least IM2 is kept. The trim bench (``python3 -m devrix.trim``) runs each draw first at
27 C and 1.8 V and then at the corner's supply and temperature in the same ngspice process, so that
the draw holds, and computes IIP2 at the corner with the code held.

.. list-table::
   :header-rows: 1

   * - Parameter (20 draws)
     - Limit
     - tt
     - ss
     - ff
   * - Draws at 55 dBm or more after trim
     - 95% min
     - 20 of 20
     - 13 of 20
     - 20 of 20
   * - IIP2 after trim, worst draw
     - 55 dBm min (stretch)
     - 76.0 dBm
     - 48.9 dBm
     - 62.2 dBm
   * - IIP2 at code 64, worst draw
     -
     - 39.9 dBm
     - 36.3 dBm
     - 43.0 dBm
   * - Full null, sigma over the draws
     -
     - 1.34 mV
     - 1.32 mV
     - 1.36 mV
   * - Residual at the corner, largest
     -
     - 0.054 mV
     - 0.65 mV
     - 0.43 mV

The trim misses the 95% row at ss_1v70_m30c. The null of each draw shrinks to about 0.8 of its
27 C value at -30 C and 1.7 V, while the ladder's span, a ratio of resistors from vg, holds, so a
draw whose null is large keeps up to 0.65 mV after trim. At ff the null grows by about 1.15, but the
IM2 per volt of residual is lower there. The row stays open with these figures.

.. figure:: plots/iip2_draws.png

   IIP2 of each draw at code 64 (open) and after trim (filled) at the three corners, from the ``trim``
   bench (model on block figures of the extracted core).

The model is compared with the transistors at tt on the extracted core, with no mismatch, by two-tone
transients (-22 dBm a tone) at codes 0, 64 and 127 (``model`` bench).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Limit
     - I
     - Q
   * - Transmit rejection, model against the transient
     - 1.5 dB max
     - 1.74 dB
     - 1.76 dB
   * - IM2 at codes 0 and 127, model against the transients
     - 3 dB max
     - 4.6 and 1.0 dB
     - 26.2 and 26.0 dB
   * - IM2 at codes 0 and 127 over the code-64 run
     - 20 dB min
     - 11.1 and 14.1 dB
     - -0.7 and -1.0 dB
   * - Null code, model (transistors)
     - 1 code max apart
     - 63.8 (52.2)
     - 63.8 (none)

None of these rows is met at tt. The rejection row is held at every corner, and the model reads 1.30
and 1.36 dB below the transistors at ss, where the row is met, and 1.70 and 1.71 dB at ff. The transistors' Q channel barely follows its own trim (0.28, 0.30 and
0.27 mV at codes 0, 64 and 127), while I does (3.3, 0.92 and 4.7 mV). The two quads share the RF
nodes, and in the LO sequence each half of I follows the same half of Q, while each half of Q follows
the opposite half of I, so the quads are not alike once the RF node carries charge from one window
into the next. The model holds them alike. This is the likely cause, and it has not been traced. Recorded runs: with Rm, Cm, Rf and Cf at 0.8 of
nominal (``make model_rc_low``) and at blocker offsets of 25 and 65 MHz (``make rejection_offsets``),
given below.

Recorded runs, outside CI. ``make model_rc_low`` takes the model bench's block figures of each corner
and sets Rm, Cm, Rf and Cf to 0.8 of their values (the TIA's measured transimpedance and input
impedance scaled as an RC pair, the LNA, tank and coupling capacitors kept). The model's transmit
rejection then reads 33.5 dB at tt, 36.2 dB at ss and 31.3 dB at ff, against 39.9, 42.4 and 37.7 dB
nominal, so the 25 dB row keeps 6 dB with every R and C 20% low, on a model that reads about 1.7 dB
below the transistors.
``make rejection_offsets`` runs the whole chain at tt with the transmit tone 25, 45 and 65 MHz below
the LO (958 MHz, extracted core) against the model at the same offsets:

.. list-table::
   :header-rows: 1

   * - Blocker offset
     - 25 MHz
     - 45 MHz
     - 65 MHz
   * - Rejection, transistors
     - 32.3 dB
     - 41.6 dB
     - 47.3 dB
   * - Rejection, model
     - 30.7 dB
     - 39.9 dB
     - 43.0 dB

The model's error grows from 1.6 dB at 25 MHz to 4.3 dB at 65 MHz. At 45 MHz the TIA's input
impedance, which the model takes from an ``.ac`` run with every switch off, moves the model's
rejection more than any other figure, and its share at 65 MHz was not checked.

.. figure:: plots/iip2_code.png

   IIP2 against code for both quads at once at tt_1v80_27c with no mismatch: the model (line) and the
   two-tone transients (``model`` bench, extracted core).

Control interface
-----------------

``devrix_ctrl`` holds trim_i and trim_q. A frame is taken while sen is low, MSB first on sclk rising:
a read bit, an address bit and a 7-bit code.

.. list-table::
   :header-rows: 1

   * - Bit
     - Name
     - Meaning
   * - 8
     - read
     - 1 reads the addressed code on sdo, 0 writes it
   * - 7
     - address
     - 1 selects trim_q, 0 selects trim_i
   * - 6 to 0
     - code
     - trim code, MSB first

A write takes effect when sen rises after exactly 9 bits, and a frame cut short or run long by sen
changes nothing. In a read, sdo shifts the addressed code out on sclk falling edges from the third
bit, so the host samples it on the next rising edge. rst_n (asynchronous, active low) sets both
codes to 64 and drops any frame in progress. The codes come straight from flip-flops clocked by sen
rising, so they do not move during reception.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Failures of the self-checking Icarus bench (every code written and read back on both channels,
       back-to-back frames, a frame cut short, reset in mid-frame)
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Routing violations, stock OpenROAD flow on sky130hd
     - 0
     - 0
   * - Worst setup slack at 20 MHz, slow and fast corners, 5% derate
     - 0 ns min
     - 3.27 ns
   * - Worst hold slack, slow and fast corners, 5% derate
     - 0 ns min
     - 0.21 ns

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
the ladder units each form one row with a dummy at each end, and the two half-span units of the
string are drawn 1.65 um long in their places in the row, which sets the 14.2 mV span.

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
     - 13.25 to 15.15 mV
     - 14.17 mV
     - 14.22 mV
     - 14.15 mV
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
