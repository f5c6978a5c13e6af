Devrix datasheet
================

Devrix is a receive front end for band 8 (925 to 960 MHz) on SKY130. An inductively degenerated
cascode LNA drives two passive mixer quads with embedded filtering, each followed by a fully
differential TIA. The transmit leak 45 MHz below the channel is averaged on the Rm-Cm section of each
mixer path before it reaches the TIA, so the chain rejects it at RF as well as in the TIA's own pole.

A control block (``devrix_ctrl``) holds the two 7-bit trim codes behind a 3-wire serial port. Each code
sets the gate-bias difference between the two halves of one quad, and the code is found once, at
27 C and 1.8 V, by the trim procedure below.

The rows that the specification holds come from the clean run of commit 6c816b0 (``.ci/run`` on a
clean clone, ``signoff run`` on each configuration), unless another run is named. In that run both
quads and both trim ladders are simulated from their drawn layout, extracted with capacitance (the
quad with its fingers merged, the ladder with its wiring capacitance merged to ground), and every
other block from its schematic with junction areas and estimated wire loads. This view is called the
extracted core below. IIP2 comes from the model, whose parameters are block simulations of the same
extracted core at the same corner. The plots below are drawn from the same run by ``make plots``
(``scripts/plots.py``), except the picture of the drawn core. The bias, supply,
LO drive and TIA response tables come from the recorded run ``make datasheet_runs``, which runs the
decks ``benches/supply.sp`` and ``benches/tia_response.sp`` at the three corners, and the block deck
``benches/blocks/lna_ac.sp`` (schematic LNA with its coils) and the sign-off deck
``benches/tia_loop.sp`` (extracted quad) with the bias current stepped. Its figures below were taken on the commit that
added the target, and a second run with the ladder's merged extraction gave the same figures to the
digits given.

Ports
-----

The analog macro ``devrix`` has the ports below.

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
     - trim codes of the I and Q quads, static during reception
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

The control block ``devrix_ctrl`` is placed beside the macro and drives its trim pins.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - sclk, sdata, sen
     - in
     - serial port, described under Control interface
   * - rst_n
     - in
     - asynchronous reset, active low
   * - sdo
     - out
     - read-back data
   * - trim_i[6:0], trim_q[6:0]
     - out
     - held codes, to the macro's trim pins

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

Bias and references
-------------------

The bias currents are sunk by the macro from a source on the supply side, and the references are
voltage sources. The pin voltage is the level that the bias source must reach, taken with the LO
running at 958 MHz and both codes at 64 (``supply`` deck, extracted core).

.. list-table::
   :header-rows: 1

   * - Pin
     - Nominal
     - Current drawn
     - Pin voltage tt, ss, ff
     - Shown to hold
   * - ib_lna
     - 100 uA sunk
     - 100 uA
     - 0.81, 0.87, 0.74 V
     - 70 to 130 uA
   * - ib_tia (both op-amps, 20 uA each)
     - 40 uA sunk
     - 40 uA
     - 0.78, 0.82, 0.75 V
     - 28 to 52 uA
   * - vcm
     - 0.5 V
     - under 0.01 uA
     -
     - not characterised
   * - vg
     - 0.7 V
     - 84.5, 76.0, 96.0 uA (tt, ss, ff)
     -
     - not characterised
   * - vgb
     - 0.7 V
     - under 0.02 uA
     -
     - not characterised

The range shown to hold for each current is the range that was stepped, and every row below holds
over it at every corner. The LNA was stepped in its block deck (``lna_ac``, schematic LNA with its
coils and tank into a resistive stand-in for the quads), and the TIA in the sign-off deck
``tia_loop`` (extracted quad, both set-B states), with 14 to 26 uA in each op-amp.

.. list-table::
   :header-rows: 1

   * - ib_lna
     - 70 uA
     - 85 uA
     - 100 uA
     - 115 uA
     - 130 uA
   * - LNA S11 over 925 to 960 MHz, worst (limit -10 dB)
     - -13.2 dB
     - -14.5 dB
     - -15.4 dB
     - -15.1 dB
     - -14.3 dB
   * - LNA gm at 942 MHz, lowest
     - 90.3 mS
     - 93.6 mS
     - 96.0 mS
     - 97.7 mS
     - 99.1 mS
   * - LNA current per side, tt
     - 2.13 mA
     - 2.57 mA
     - 3.00 mA
     - 3.44 mA
     - 3.87 mA

.. list-table::
   :header-rows: 1

   * - ib_tia (each op-amp)
     - 28 uA (14 uA)
     - 34 uA (17 uA)
     - 40 uA (20 uA)
     - 46 uA (23 uA)
     - 52 uA (26 uA)
   * - TIA phase margin, worse set-B state (limit 45 deg)
     - 63.7 deg
     - 64.6 deg
     - 65.4 deg
     - 66.2 deg
     - 66.9 deg
   * - TIA CM phase margin, worse set-B state (limit 45 deg)
     - 53.4 deg
     - 53.5 deg
     - 53.4 deg
     - 51.7 deg
     - 50.3 deg
   * - Tail headroom less (vdsat + 0.1 V) (limit 0 V)
     - 0.217 V
     - 0.197 V
     - 0.183 V
     - 0.175 V
     - 0.172 V

The LNA's current per side scales with ib_lna (3.0 mA per side at 100 uA), while its
transconductance at 942 MHz moves by only a few percent over the range. The gain and the noise figure have not been run away from the nominal currents. vcm
feeds only the gates of the CMFB reference pair, vg feeds both trim ladders, whose span is a ratio of
vg, and vgb feeds the set-B gate bias resistors. A move of vg, vgb or vcm was not simulated.

Each trim ladder's two outputs carry an 84 pF stacked MIM bypass, which holds them at 943 ohm (out)
and 442 ohm (mid) at the 2 MHz beat of the transmit leakage. The R-2R output then settles with an
18 us time constant. Out minus mid comes within 0.1 LSB 196 us after vg comes up at tt and 239 us
at ss, 1.7 V, -30 C, and 127 us (tt) to 155 us (ss) after a full-scale code step, from transients of
the ladder alone. The set-A gates are AC coupled from the LO buffers and biased from out and mid, so
the LO's start charges the coupling capacitors through both and moves out minus mid, which then
settles with the same 18 us time constant. The receiver must therefore be given 0.25 ms after
power-up and after the LO starts, and 0.2 ms after a code write, before IM2 is measured or the trim
is relied on.

Supply current
--------------

Each block has its own supply branch in the ``supply`` deck (the top level of
``spice/devrix.spice`` rebuilt with one branch a block), with the LO running at 958 MHz, no RF
signal, both codes at 64, and the average taken over 96 LO periods after 0.3 us.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss
     - ff
   * - LNA with its tank
     - 6.03 mA
     - 6.07 mA
     - 6.16 mA
   * - Four LO buffers
     - 6.53 mA
     - 6.10 mA
     - 7.06 mA
   * - TIA I
     - 1.38 mA
     - 1.32 mA
     - 1.43 mA
   * - TIA Q
     - 1.38 mA
     - 1.32 mA
     - 1.43 mA
   * - Both trim DACs
     - 0.8 nA
     - 0.1 nA
     - 89.8 nA
   * - Total from vdd
     - 15.45 mA
     - 14.94 mA
     - 16.22 mA
   * - Power
     - 27.8 mW
     - 25.4 mW
     - 30.8 mW

The total includes the 140 uA of the two bias sources, which sit on vdd in this deck as in the
sign-off benches. The quads draw nothing from vdd, and the trim DACs draw only leakage because their
switches are static. The total at tt agrees with the ``power`` row of the CI run (27.8 mW).

Lumped coils
------------

The coils are lumped models outside the drawn core (``spice/coils.spice``), each an ideal inductor
with a series resistance that sets its Q at 942 MHz. They are placed by ``spice/devrix.spice`` and
are not part of any layout here, so the integrator provides them.

.. list-table::
   :header-rows: 1

   * - Coil
     - Value
     - Q at 942 MHz
     - Series resistance
     - Placed
   * - Gate (Lg), one a side
     - 22.6 nH
     - 30
     - 4.46 ohm
     - rf_p or rf_n to the DC block at the LNA gate
   * - Degeneration (Ls), one a side
     - 2 nH
     - 15
     - 0.79 ohm
     - LNA source to vss
   * - Tank, one a side
     - 21.5 nH
     - 8
     - 15.9 ohm
     - vdd to the LNA drain, which reaches the quads through a 50 x 50 um MIM coupling capacitor

LO drive
--------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Levels
     - 0 V and vdd, rail to rail
   * - Duty of each phase
     - 25%, non-overlapping phases in the order lo0, lo90, lo180, lo270
   * - Edges and source impedance in every bench
     - 40 ps, 50 ohm
   * - Input capacitance of each LO buffer, large signal, tt, ss, ff
     - 16.8 to 17.1, 16.1 to 16.1, 17.9 to 18.2 fF
   * - Gate duty at the switches, budget
     - 24 to 26%
   * - Gate edges at the switches, 10 to 90%, budget
     - 60 ps max

The input capacitance is the mean charge that each LO source delivers over whole periods, divided by
twice the swing and the LO frequency (``supply`` deck). The buffers regenerate the edges. The gate duty
and edges at the crossed corners are given in ``doc/corners.rst``, and the image rejection that the
gate errors imply is held in sign-off by ``lo_image_rejection``. Every bench drives exactly
25% duty with 40 ps edges. The tolerance of the macro to duty error or slower edges at its LO pins
was not characterised.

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
     - 39.7 dB
     - 39.6 dB
     - whole
   * - Wanted over image in I + jQ
     - 25 dB min
     - 57.9 dB
     - 50.5 dB
     - 57.9 dB
     - whole
   * - Transmit rejection at 45 MHz
     - 25 dB min
     - 41.7 dB
     - 44.2 dB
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
     - 0.20 dB
     - 0.39 dB
     - 0.13 dB
     - desense
   * - Power
     - 30 mW max at tt
     - 27.8 mW
     - 25.3 mW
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
against 40.3 dB from the transient (1.001 dB apart in I, just outside the 1 dB that the estimate is
held to). The power row holds at tt alone, and the figures at ss and ff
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

Baseband response and offset
----------------------------

The baseband bandwidth is set by the TIA pole (Rf of ``res_high_po`` in parallel with a MIM Cf on
each side) and the embedded pole of the quads. The ``tia_response`` deck drives a differential test
current into one TIA fed through one quad path held on (set B on, as in ``tia_loop``), loaded by
2 pF and 20 kohm differential.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Transimpedance at 10 kHz, differential
     - 8.05 kohm
     - 8.88 kohm
     - 7.12 kohm
   * - Pole (-3 dB)
     - 4.38 MHz
     - 3.45 MHz
     - 5.63 MHz
   * - Drop from 2 to 45 MHz
     - 27.8 dB
     - 28.4 dB
     - 27.1 dB

In the chain, the wanted gain at 2 MHz and the rejection at 45 MHz in the Performance table are the
figures of record, and the model's gain against offset is plotted above (``gain_rejection.png``).
The chain's own -3 dB bandwidth was not run.

The DC offset at the outputs comes from two benches. ``match`` prints the differential output of
each TIA at rest over mismatch, with the LO stopped, and ``whole`` prints the mean differential
output over its window with the LO running (``dc_offset_i_mv``, ``dc_offset_q_mv``).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - I
     - Q
     - Run
   * - TIA output offset, 20 mismatch draws, lowest to highest (sigma)
     - -4.3 to 3.2 mV (1.74 mV)
     - -2.1 to 2.6 mV (1.57 mV)
     - ``signoff sim signoff/devrix.toml match --corner tt_1v80_27c``, extracted core
   * - Output offset of the whole chain, no mismatch, 927 and 958 MHz
     - 0.04 and -0.30 mV
     - -0.52 and -0.03 mV
     - ``whole`` in the clean run of 6c816b0, extracted core
   * - Output offset of the whole chain, three mismatch draws, 958 MHz
     - -14.3 to 4.4 mV
     - 11.9 to 19.3 mV
     - ``make whole_mismatch`` on an earlier deck, extracted core (design notes)

The three-draw figures were taken before the whole-chain benches preset their slow nodes, and hold
part of the I channel's DC settling in their window (about -10 mV on the matched chain, see R24 of
the design review), so they overstate the settled I offset. The matched chain of the preset bench
reads within 0.6 mV of zero. ``make whole_mismatch`` was not run again on the preset bench.

IIP2 and trim
-------------

IIP2 at the 45 MHz offset is set by mismatch. The model takes each draw's switch thresholds and
conductance slopes, set-B resistances, Rm, Cm, TIA offsets and feedback resistors, both ladders and
the LO waveform at every switch gate from one ngspice run of ``benches/match.sp`` with its probes
(``devrix/blocks.py``), and finds the IM2 of two blocker tones at f_lo - 45 and f_lo - 43 MHz
(``devrix/model.py``). IIP2 is referred to the input by the wanted gain, on available power from the
100 ohm source.

The two quads share the RF nodes, and each switch's IM2 current also appears on its node at f_lo
plus and minus 2 MHz, where the next switch on the node takes it back to baseband. The I output
therefore follows the sum of the two codes and the Q output their difference, with about equal
weight, and both codes are trimmed together.

Trim procedure. The code pair is found once, at 27 C and 1.8 V, with two blocker tones at
f_lo - 45 MHz and f_lo - 43 MHz and no wanted signal, and is then held over supply and temperature.

1. With the LO running for at least 0.25 ms, write codes (64, 64), wait 0.2 ms for the ladder
   outputs to settle, and measure the 2 MHz IM2 of both outputs as phasors against the phase of the
   two tones' beat.
2. Repeat at (127, 127) and at (127, 0). The first pair drives the I output and the second the Q
   output.
3. Fit each output's IM2 as a + b x code_i + c x code_q through the three runs (complex a, b and c),
   and take the real code pair that minimises the sum of the squared I and Q magnitudes of the fit.
4. Measure the nine pairs around it (the rounded pair and its neighbours in both codes, within 0 to
   127) and keep the pair with the least sum of squared magnitudes.
5. Write that pair.

What is left of each output at the fitted pair lies in quadrature with its levers, and no real code
pair removes it. The trim bench (``python3 -m devrix.trim``) runs this procedure on the model with
-28 dBm a tone for each draw at 27 C and 1.8 V, then holds the pair while the same draw is simulated at
the corner's supply and temperature, and prints both codes, each channel's null in codes and its
quadrature residual, and each channel's IIP2 at the corner with the pair held. The ladder's out
reaches its value with an 18 us time constant, so the 0.2 ms wait of step 1 holds for every code
write, and 0.2 ms after vg comes up (out minus mid within 0.1 LSB 196 us after vg comes up, in a settling run of the chain at tt).

.. list-table::
   :header-rows: 1

   * - Parameter (20 draws, model)
     - Limit
     - tt
     - ss
     - ff
   * - Draws at 55 dBm or more after trim
     - 95% min
     - 20 of 20
     - 1 of 20
     - 20 of 20
   * - IIP2 after trim, worst draw
     - 55 dBm min
     - 69.5 dBm
     - 47.1 dBm
     - 58.0 dBm
   * - IIP2 at codes (64, 64), lowest and highest draw
     -
     - 36.7 to 57.5 dBm
     - 33.1 to 52.4 dBm
     - 40.1 to 62.8 dBm
   * - Null pair at 27 C and 1.8 V, sigma over the draws (I, Q)
     -
     - 14.6, 13.9 codes
     - 14.0, 13.3 codes
     - 15.1, 14.6 codes
   * - Held pair against the corner's own null pair, largest
     -
     - 1.0 code
     - 4.6 codes
     - 3.6 codes
   * - Quadrature residual at the null pair, largest
     -
     - 0.017 mV
     - 0.017 mV
     - 0.015 mV

Figures from the ``trim`` bench of the clean run of 9f507ee (model on block figures of the extracted
core, IM2 at -28 dBm a tone). The trim misses the 95% row at ss_1v70_m30c. The pair is found at 27 C
and 1.8 V, and at -30 C and 1.7 V the null pair of a draw lies up to 4.6 codes from it, while each code
of either quad moves its output's IM2 by about 0.09 mV at -22 dBm a tone. I takes the sum of both
quads' drift and Q their difference, so the worse channel of a draw carries both. The lever matrix of
every draw is well posed (condition number 1.02 to 1.12). The row stays open with these figures.
These are the model's figures, not a die's: three seeded draws at tt, each run on the extracted core
at the pair that the model picked (the recorded ``make trim_draws`` run of open item ``im2_draws``),
read 11.1 to 44.2 dB below the model, because the model's null of a draw lies some 5 to 15 codes
from the transistors'.

.. figure:: plots/iip2_draws.png

   IIP2 of each draw at codes (64, 64) (open) and after trim (filled) at the three corners, from the
   ``trim`` bench (model on block figures of the extracted core).

The model is compared with the transistors at tt on the extracted core, with no mismatch, by two-tone
transients at -22 dBm a tone at (64, 64), (127, 127) and (127, 0) (``model`` bench). The pair
(127, 127) drives I and (127, 0) drives Q, and both null pairs come from the joint fit of the three
runs. The (64, 64) run lasts 1.5 us and is read over its last 1 us with 1 and 3 MHz in the fit,
because the simulator's own error near those frequencies moved a 0.5 us window's floor by up to
0.67 mV. Figures from the clean run of 9f507ee.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Limit
     - I
     - Q
   * - Transmit rejection, model against the transient
     - 1.5 dB max
     - 1.80 dB
     - 1.79 dB
   * - IM2 at the driving pair, model (transistors)
     - 3 dB max apart
     - 11.94 mV (11.66 mV)
     - 12.31 mV (11.83 mV)
   * - IM2 at the driving pair over that channel's (64, 64) run
     - 20 dB min
     - 52.5 dB
     - 42.8 dB
   * - Own and cross levers per 64 codes, model (transistors)
     -
     - 6.01 and 6.08 mV (5.85 and 5.98 mV)
     - 6.28 and 6.12 mV (6.06 and 5.79 mV)
   * - Null pair, model (transistors)
     - 1 code max apart
     - 63.76 (63.43)
     - 63.76 (64.35)
   * - Beat's term on out minus mid, and its drift over the window, largest over the three runs
     - 0.1 mV and 0.02 mV max
     - 0.014 mV and 0.011 mV
     - 0.014 mV and 0.010 mV

The rejection row is held at every corner, and the model reads 1.81 and 1.77 dB below the
transistors at ss and 1.73 and 1.72 dB at ff. The TIA's input impedance at 45 MHz moves the model's
rejection most, and how two paths share it within their windows is not settled.

Recorded runs, outside CI, made on the runs of commit 1372008. ``make model_rc_low`` takes the model bench's block figures of each corner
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

   IIP2 of each channel along the code pairs that drive it at tt_1v80_27c with no mismatch (I at
   (c, c), Q at (c, 127 - c)): the model (lines) and the two-tone transients of the ``model`` bench
   (points, extracted core).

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
changes nothing. Each frame counts its bits from its first sclk edge, so a frame of no bits (sen low
and high again with no sclk edge) changes nothing and does not affect the next frame. In a read, sdo
shifts the addressed code out on sclk falling edges from the third bit, so the host samples it on the
next rising edge. rst_n (asynchronous, active low) sets both codes to 64 and drops any frame in
progress. The codes come straight from flip-flops clocked by sen rising, so they do not move during
reception.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Failures of the self-checking Icarus bench (every code written and read back on both channels,
       back-to-back frames, a frame cut short, a write right after one and after two empty frames,
       reset in mid-frame)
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
     - 3.26 ns
   * - Worst hold slack, slow and fast corners, 5% derate
     - 0 ns min
     - 0.23 ns

The figures above are from ``signoff sim signoff/devrix.toml logic_sim`` and ``logic_flow`` on
commit 2dad9e8: the bench on the RTL in Icarus, the slack on the routed block with its extracted
parasitics. The port was timed by the stock OpenROAD flow on sky130hd (``make logic``,
which runs ``scripts/logic_flow.sh`` through ``devrix/logic_flow.py``) against
``flow/constraint.sdc``, at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with
a 5% derate. The host timing below is what the constraints assume, and the slack is what the routed
block keeps on top of it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - sclk frequency
     - 20 MHz max (50 ns period, the only period timed)
   * - sdata and rst_n at the pins
     - change 0 to 5 ns after sclk falls, so set up at least 20 ns before and held at least 25 ns
       after the sclk rising edge that samples them
   * - sen
     - moves only while sclk is low, at least 10 ns from either sclk edge
   * - sdo
     - changes after sclk falls and is valid at least 10 ns before the next sclk rise, and held
       until at least 2 ns after it
   * - Worst setup slack, slow and fast
     - 3.26 ns (slow), 4.37 ns (fast)
   * - Worst hold slack, slow and fast
     - 0.55 ns (slow), 0.23 ns (fast)
   * - Levels
     - CMOS, 0 V and vdd, from sky130_fd_sc_hd cells on the macro's supply
   * - Drive and load assumed
     - sky130_fd_sc_hd__buf_2 on every input, 0.02 pF on sdo

The setup and hold times that the flip-flops themselves need at the pins were not extracted from the
flow, so the windows above are the host's guarantee, not the block's limit. A faster sclk was not
timed.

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
bias at 2 us. The CMFB senses the TIA outputs. With the LO stopped and no mismatch, the output
common mode settles within 10 mV of vcm at tt_1v80_27c, ss_1v70_m30c and ff_1v90_85c (3.1, 9.3 and
8.8 mV at most, ``tia_startup``, TIA schematic on the extracted quad, clean run of a5994a3), and
more than 10 mV below vcm at ff_1v70_85c, after the supply ramp and also from outputs started at vdd
(from a run at that corner that signoff does not make and the project has not recorded). With the LO
running, the switches join the I and Q TIAs through the shared RF nodes, and the mismatch samples of
the chain slice put an output common mode up to 20 mV from vcm. Settling is judged on a level and
one exponential tail fitted over the last 1.5 us of each run, so a tail longer than the run is not
mistaken for a final level.

.. figure:: plots/tia_loop_gain.png

   TIA loop gain by Tian's method at tt_1v80_27c (``tia_loop``, extracted core), differential and
   common mode, fed through one quad path held off and held on, loaded by 2 pF and 20 kohm
   differential. The common-mode loop with set B on sets the 54 degree margin.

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
     - -0.16 to 0.09 LSB
     - -0.18 to 0.06 LSB
     - -0.16 to 0.09 LSB

The quad's own limit is its share of the 28 dB rejection budget with every R and C 20% low: the TIA
pole then moves from 3.5 to 5.5 MHz and gives 17.8 dB, and the embedded pole from 9 to 14 MHz the
other 10.4 dB. These figures are from ``signoff/core.toml`` on the extracted cells alone.

Area
----

Only the quads and the trim ladders are drawn. The LNA, the LO buffers, the TIAs, the DC blocks and
the coupling capacitors are schematics, the coils are lumped models, and ``devrix_ctrl`` is a routed
block of its own. The area of each block that is not drawn is an estimate from its schematic
devices: each MIM at 1.1 times its plate area (the drawn quad, almost all MIM, takes 1.03 times its
device area) and every transistor and resistor at 3 times its own area, W x (L + 1 um) for a
transistor (the drawn ladder takes 2.8 times its device area).

.. list-table::
   :header-rows: 1

   * - Block
     - Count
     - Area
     - Source
   * - efp_quad
     - 2
     - 2 x 0.1738 mm2
     - drawn core (CI run of 1372008, ``signoff/core.toml``)
   * - trim_dac
     - 2
     - 2 x 0.0710 mm2
     - drawn core with its bypass (CI run of 9f507ee, ``signoff/core.toml``)
   * - Cf of both TIAs, 73 x 73 um, four
     -
     - 0.023 mm2
     - estimate
   * - DC blocks, 70 x 70 um, and coupling capacitors, 50 x 50 um, two each
     -
     - 0.016 mm2
     - estimate
   * - MIMs inside the LNA and the op-amps (Miller capacitors)
     -
     - 0.005 mm2
     - estimate
   * - LNA, LO buffers, op-amps and Rf (transistors and resistors)
     -
     - 0.023 mm2
     - estimate
   * - devrix_ctrl
     - 1
     - 0.0081 mm2
     - die area of the stock flow (90 x 90 um)
   * - Whole macro with devrix_ctrl, coils left out
     -
     - 0.56 mm2
     - drawn core and estimates, with no routing between blocks

The coils are not included. As on-chip spirals of 22.6 and 21.5 nH they would dominate the area of
the macro.

.. figure:: plots/core_layout.png

   The drawn quad (left, with its Cm field below the switch band) and the trim ladder (right, the
   ladder's column beside the two 84 pF stacked MIM arrays that bypass out and mid), from
   ``make layout_plot``.
