Design notes
============

Failures met while the first cut was designed, each with its cause and the fix that was kept. Figures
are from the schematic, with the block decks in ``benches/blocks`` or the sign-off benches named.

LNA
---

Mirror current 14% high
   The input devices (60 fingers) and a single-finger reference were set up as a 1:30 mirror, and the
   kit model treats ``nf = 1`` differently from ``nf >= 2``. The reference was given two fingers.

Mirror ratio 23% off
   The kit bins ``nfet_01v8`` by total width (3 to 5, 5 to 7 and 7 to 1010 um). A 5 um reference
   against a 150 um device sat in different bins. Both sides were moved into the 7 to 1010 um bin
   (7.5 um against 225 um).

Current from 2.58 to 3.53 mA per side over corners
   With the cascode gates at vdd, the input device's drain voltage followed the supply while the
   reference's followed its gate voltage, and drain-induced barrier lowering at L = 0.15 um moved the
   current. The cascode gates now take an internal divider (vcas), and a replica cascode gives the
   reference the same drain voltage. The current holds at 3.02 to 3.13 mA per side.

S11 of -13.3 dB at ff and -13.9 dB at ss
   Mostly the current spread above. With the current held and the gate coil and gate-source MIM
   retuned, the worst corner read -15.1 dB in ``lna_ac``.

Mixer quad and LO buffer
------------------------

Rm of 180 ohm in place of 45 ohm
   ngspice ignores ``m`` and ``mult`` on ``res_high_po`` instances. The four parallel units of each Rm
   are separate instances.

Switch gate at 1.96 V with 106 ps rise
   The first coupling capacitors were sized from the small-signal gate capacitance. They were resized
   from the measured large-signal swing (0.37 pF for set A, 0.28 pF for set B) and the bias resistors
   lengthened to keep the time constant.

LO edges of 70 to 90 ps
   Every buffer stage had a fanout of 3 to 4. The last two stages were enlarged (taper about 3.5).

Duty from 22.4% to 26.0%
   The duty is very sensitive to the skew of the odd stages. Only the first stage's P/N ratio is used
   to trim it (2.4 gives 25.04% at tt).

TIA and trim DAC
----------------

Op-amp DC gain of 41.6 dB
   The second-stage device at L = 0.15 um and the lvt pair at L = 0.5 um had too little intrinsic
   gain. The pair went to L = 1 um and the second stage to W = 240 um, L = 0.5 um.

DC gain of 47.7 dB at ff
   Too little drain voltage across the input pair. A wider second-stage device lowers the first-stage
   output level and gave the pair its headroom back.

CM phase margin of 44.6 degrees
   Loads and CMFB diode at L = 2 um put a pole near 37 MHz on the CMFB node. They went back to
   L = 1 um, and the sense pair was lengthened to slow the CM loop.

Outputs stuck at 0.02 V
   A 2.75:1 CMFB mirror could not sink the 110 uA that each load needs. The 5.5:1 ratio was restored.

DAC step of 2 LSB from code 0 to code 1
   The ladder's code-dependent conductance loaded the reference chain. The ladder unit was raised to
   about 107 kohm and the chain stiffened, which brought the worst DNL to 0.22 LSB.

Whole chain and benches
-----------------------

Start-up bench over 10 CPU minutes
   Four start-up cases in one deck, one of them with the LO running at 958 MHz, made every case pay
   for the LO edges. The LO-running case became a bench of its own (``tia_startup_lo``), with a
   project row held to the same 5 us limit, and the other three cases take 5 s.

Start-up never settled with the LO running
   The outputs carry LO ripple of about the 10 mV settling band. The settling time is now read
   through a box filter over ten LO periods, against the final level, which must itself lie within
   50 mV of vcm.

I and Q TIAs pulling each other's common mode
   The first op-amp sensed its inputs for the CMFB. With the LO running, the switches join the I and
   Q TIA inputs through the shared RF nodes, each CMFB held its own input level, and an offset
   difference between them was multiplied about 5.5 times at the outputs (one mismatch draw of the
   chain slice gave 622 and 350 mV). The CMFB now senses the outputs through two sense ports of the
   op-amp, tied behind the Tian probes in the TIA.

CM phase margin of 46 degrees with output sensing
   Sensing the outputs directly put the larger output load of the set-B-on state (Cf in series with
   Cm) inside the CM loop. The sense and reference pairs went to W = 3 um, L = 2 um, which lowers the
   CM crossover and keeps the area for matching. The worst CM margin is 53 degrees.

Mismatch of the op-amp mirrors overstated
   The mirrors were drawn as ``mult`` copies, which share one mismatch draw, so a mismatch sample
   treated an 11-unit load as one small device. Every mirror is now one multi-finger device of the
   full width. The first-stage loads went from 22 to 23 um to take out a 15 mV systematic offset of
   the output common mode.

Noise chain gain 15 dB above the transient
   Two slips in the first cut of the noise bench. The port was driven from one side only, so the
   current per side into the quads, taken over the differential port voltage, read twice its value,
   and the baseband current was counted once per output and again for the pair. The port is now
   driven differentially and each side is counted once. The chain gain then reads 43.1 dB at tt
   against 40.4 dB from the transient, and the remaining 2.7 dB is the charge that the second switch
   set shares back into the RF node, which the model leaves out.

Block decks without the kit's compatibility mode
   The block decks in ``benches/blocks`` first ran without a ``.spiceinit``, so ngspice read ``nf``
   without the kit's hsa mode, and one multi-finger op-amp device stopped the model check (negative
   Dsub). ``make blocks`` now copies the kit's spinit into each run folder, as the sign-off runs do.
   The block figures quoted in these notes for the LNA and the mixer were taken before that change,
   and the sign-off benches, which always ran in hsa mode, give the figures of record.
