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

I/Q error and duty spread of the first buffer sizes
   With the first stage at nfet 0.8/0.15 um, ``lo_phase`` read an I/Q error of 0.41 degree sigma at
   tt, and the image rejection fell to 33.7 dB in 20 draws at ss, where the duty spread over 23.3% to
   25.7% and the slowest gate edge took 68 ps. Most of the image came from the gain error that the
   duty spread implies, not from quadrature. The first stage went to four times its area (n 3.2/0.15,
   p 9.6/0.15 um) and the second to about 2.5 times (n 8, p 18 um), because four times there unbalanced
   the taper and gave 26.4% duty at ss. The last two stages were enlarged (n 14 and 34, p 42 and
   126 um) for edges under 60 ps at ss. The worst image rejection is now 48.1 dB (ss) and the buffers
   draw 9.2 mW at tt in place of 7.8 mW. The I/Q error of 1.19 degrees sigma quoted in the design
   review did not reproduce on this bench, which reads the phase between the fundamentals of the
   differential I and Q gate drives.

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

DNL of -0.16 to +0.22 LSB with no mismatch
   The string's 1.1 kohm behind vh and vl is loaded by the ladder by a different amount at each code.
   Doubling the ladder unit resistance halved that error, while wider switches did not help. The unit
   is now ``res_high_po_0p69`` 425.6 um long (201 kohm, 8.4 times the old area), which also averages
   its mismatch. With no mismatch the DNL runs -0.08 to +0.11 LSB, and over 20 draws at every corner
   it stays between -0.19 and +0.12 LSB in ``match``. Span and LSB are unchanged (45.1 mV, 0.352 mV).
   These are the figures of the 45 mV ladder. The resized 14.2 mV ladder (below, under Trim span
   four times the null) has its own DNL rows in the README.

Operating points of the match bench falling back to gmin stepping
   Under mismatch every operating point of the TIAs in ``match`` fell back to gmin stepping, and a run
   took up to ten times longer. Nodesets on the op-amp's inner nets fix it. They are plain numbers,
   because ngspice ignored an expression such as ``{vdd-0.6}`` in a ``.nodeset``.

Drawn core
----------

Generators that draw at the origin
   Magic's ``sky130::*_draw`` procedures draw at the origin whatever the box holds. ``layout/core.tcl``
   draws each device once into a cell of its own and places that cell.

Stacked MIM units shorting cm to metal5
   The generators' side contacts of the 29.4 um Cm units either sat under the upper plate or put cm
   on metal5 beside the vss plate. They are erased from both unit cells, and cm is taken from the
   metal4 plate between the two capacitors.

Set B in ten fingers
   Ten fingers of set B can't be split into four common-centroid groups of equal size. Set B is now
   twelve fingers of 4.17 um (W = 50.04 um), and Cm 24 units of 29.4 um per plate (84.0 pF per
   a-node) to tile the arrays, with every other value kept.

Mirror pairs with unequal wiring
   In the first placement the paths pp and nn, and np and pn, which conduct together, crossed
   different buses. Every bus group now sits between vss shields and every connection runs across
   its whole group, so that each mirror pair's wiring capacitance agrees within 0.1 fF (gate_a_pp
   99.62 fF, gate_a_nn 99.63 fF, rfp and rfn 131.7 fF).

Whole chain several times slower on the extracted quad
   Magic extracts each finger and each MIM unit as a device of its own, 100 transistors and 200
   capacitors for one quad against 8 and 8 in the schematic. The quad's own block bench ran 6 to 9
   times slower than on the schematic, and the first LO frequency of ``whole`` at tt had not finished
   after 16 minutes, against 9 for the schematic, when it was stopped. ``scripts/merge_fingers.py``
   merges the fingers and units of each device (``make merged``), and sign-off simulates that netlist,
   which signoff checks against the schematic and Magic's capacitance. ``whole`` at tt then took
   1152 CPU seconds for both LO frequencies against 1068 on the schematic (+8%), three runs side by
   side on three cores.

Quad rejection read 1 dB high
   The quad's block bench took its window from the whole chain's tone plan, and when that window
   went to 0.5 us the 45 MHz tone no longer held whole periods in it. The bench's unit tests failed
   (16.5 dB read for a known 20 dB), and the extracted quad read 16.5, 18.9 and 14.5 dB in place of
   15.5, 17.6 and 13.7 dB. The bench now keeps its own 1 us window, in which every one of its tones
   holds whole periods.

Whole chain and benches
-----------------------

Start-up bench over 10 CPU minutes
   Four start-up cases in one deck, one of them with the LO running at 958 MHz, made every case pay
   for the LO edges. The LO-running case became a bench of its own (``tia_startup_lo``), with a
   project row held to the same 5 us limit, and the other three cases take 5 s.

Start-up never settled with the LO running
   The outputs carry LO ripple of about the 10 mV settling band. The settling time is now read
   through a box filter of one LO period, which takes out the LO ripple alone, against the final
   level, which must itself lie within 50 mV of vcm. A box of ten periods was used first and was
   given up (R23), because its nulls at multiples of 95.8 MHz hid common-mode ringing.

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

Long transients at 11 to 16 CPU minutes
   Eight side by side, one ``whole`` run (2 us, with a 1 us window after 0.99 us) cost 11 CPU
   minutes, ``desense`` (two such transients) 16 and the LO-running chain slice (5.5 us) 10. The
   tone phasors are now a least-squares fit of every tone of the plan with a quadratic drift term,
   which needs no whole periods, over a 0.5 us window after 0.5 us of settling. ``desense`` runs one
   2 us transient with the blocker switched on at 1 us and read after 0.5 us of settling, and the
   chain slice runs 2.75 us. A read 0.3 us after the blocker (a 1.8 us run) was tried first, and at
   ss it gave 0.45 and 0.46 dB against 0.49 and 0.51 dB read 0.5 us after, so it was given up. The
   desense run therefore costs 53% of the old one, not half. A 40 ps step limit in place of 20 ps saved only 4% and moved S11 by 0.3 dB,
   so it was kept at 20 ps. The runs below were made in pairs, the old and the new deck at once on
   two cores with the rest of the machine loaded, at tt on the schematic quad.

   =========================  ======================  ======================
   Figure at tt               Old deck                New deck
   =========================  ======================  ======================
   whole, CPU seconds         762                     334
   gain (958 MHz)             40.347, 40.348 dB       40.341, 40.359 dB
   tx_rejection               39.922, 39.928 dB       39.882, 39.899 dB
   s11 (925, 942, 960 MHz)    -26.55, -30.39, -23.43  -26.54, -30.38, -23.42
   power                      23.786 mW               23.792 mW
   sideband                   80.05 dB                59.63 dB
   desense, CPU seconds       1635                    861
   desense (I, Q)             0.081 dB (worse)        0.078, 0.093 dB
   chain slice, CPU seconds   999                     453
   settle_us                  1.150, 1.157            1.177, 1.186
   cm_error_mv                2.605                   2.465
   =========================  ======================  ======================

   Every figure of ``whole`` and ``desense`` stays within 0.05 dB (0.03% for power) but the
   sideband ratio. On a matched chain that ratio only measures what is left of the I channel's DC
   settling in the window, which on the extracted chain is about -20 mV at 0.5 us and decays with a
   time constant near 0.3 us, so it moved from one floor to another far above the 25 dB row. The
   chain slice first lost its figures by 12% (settling) and 72% (output common mode), because its
   common mode keeps a slow tail (about 1 us, 2 mV between 2.5 and 5.25 us) and the rule then
   measured against the mean of the run's last 0.5 us. The rule now fits a level and one
   exponential tail over the last 1.5 us and measures against the level, so the 2.75 us run reads
   1.177 and 1.186 us and 2.47 mV, against 1.177 and 1.185 us and 2.54 mV from the 5.5 us run under
   the same rule, and 1.150 and 1.157 us and 2.61 mV under the old one (settling 2.5% and output
   common mode 5% from the old figures, so the 2% aim is missed by that much). Simulator options did
   not serve here: reltol of 2e-3 at the full length kept both figures within 0.3% but saved only
   about a quarter (734 CPU seconds in a run that was not paired), and gear integration had not
   finished when that run had, so it was stopped.

Clean run over two hours on two cores
   The clean run of 939c0bc took 133.8 minutes pinned to two cores, against CI's 120. A whole-chain
   run's step is set by the LO edges, so its cost is simulated time times devices, and most of it
   went into settling: the ladder's R-2R output (about 200 kohm) is pushed about 0.23 V up when the
   LO starts and relaxes with a time constant near 0.25 us at tt, and the mixer's common mode, held
   by the Cm capacitors against the TIA feedback resistors, drifts by about 15 mV with a time constant
   near 1 us. Four changes were made, each measured in pairs against the old deck at one corner:

   - ``benches/chain_preset.spice`` starts every slow node at its settled level (each gate's low level
     below its bias return, the ladder outputs, vcm on the a-nodes, Cm nodes and RF nodes), read
     from 2 us runs of the matched chain at tt. Presetting the gates alone was tried first and was
     worse than no preset: the operating point then held every switch off, the a-nodes and RF nodes
     floated to 0.31 to 0.33 V, and the gates' bias resistors pulled the ladder output down, so gain
     was still 0.3 dB off after 0.8 us. With every slow node preset, the gain of ``whole`` at tt
     holds within 0.02 dB of its value at 1.2 us from 0.25 us after the start, and the bench runs
     0.75 us in place of 1 us. ``desense`` reads its quiet window
     from 0.25 us, switches the blocker on at 0.75 us and keeps 0.5 us of settling before its blocked
     window (1.75 us in place of 2 us).
   - KLU in every full-chain deck (14% less CPU, figures within 0.003 dB). Device bypass was tried as
     well (21% less CPU in ``whole``) and taken out again. It moved the start-up bench's settling
     time from 1.18 to 1.39 us and ``tia_cm``'s common mode by 0.4 mV, and in ``whole`` at ff it
     moved the sideband ratio from 57.9 to 49.8 dB and gain by up to 0.06 dB (R46).
   - The ladder's extraction passed as ``extracted`` with its wiring capacitance merged to ground on
     each net (``make merged``), because every net of the ladder is static while the chain runs and
     none of its nets couples to another one that moves. A whole-chain run took 9% less CPU.
   - The output common mode over mismatch is read from a 0.4 us chain slice started at its operating
     point with the same presets (``tia_cm``), which holds from the start within 0.1 mV between its
     last two windows of 96 LO periods. The bench first accepted 1 mV between those windows, which
     on the start-up runs passes a level still 6 to 8 mV from its end, because the slow mode moves
     only a tenth of its remaining error in one window, so the bound is now 0.1 mV (R48). ``tia_startup_lo`` keeps the supply-ramp start-up at each
     corner, without its three mismatch samples.

   The trim bench's two conditions are one at tt, so they are simulated once there. Figures of the
   old and the new decks at tt on the extracted core, side by side: 939c0bc run here, the new decks
   with device bypass still in ``whole`` and ``desense`` run in pairs against the old ones (the
   ladder's wiring merged for ``model`` only), and the final decks in the clean run of 6c816b0. The
   CPU seconds are from the paired runs.

   ==================================  ===================  ===================  ===================
   Figure at tt                        939c0bc              With bypass          Final (6c816b0)
   ==================================  ===================  ===================  ===================
   whole, CPU seconds a run            241                  136
   gain (927 MHz)                      40.421, 40.399 dB    40.375, 40.354 dB    40.408, 40.392 dB
   gain (958 MHz)                      40.304, 40.317 dB    40.280, 40.269 dB    40.313, 40.303 dB
   tx_rejection (927 MHz)              41.846, 41.831 dB    41.865, 41.812 dB    41.879, 41.852 dB
   tx_rejection (958 MHz)              41.647, 41.670 dB    41.662, 41.657 dB    41.697, 41.696 dB
   s11, worst (927, 958 MHz)           -23.065, -23.163 dB  -23.059, -23.188 dB  -23.067, -23.188 dB
   power (927, 958 MHz)                27.412, 27.790 mW    27.402, 27.791 mW    27.407, 27.786 mW
   sideband (927, 958 MHz)             56.69, 61.24 dB      56.42, 56.11 dB      57.94, 63.55 dB
   dc_offset I, Q (958 MHz)            -11.11, 4.85 mV      -2.92, 0.76 mV       -0.30, -0.03 mV
   desense, CPU seconds                527                  332
   desense I, Q                        0.190, 0.192 dB      0.199, 0.144 dB      0.196, 0.169 dB
   tia_startup_lo, CPU seconds         (two runs at once)   237 (KLU)
   settle_us                           1.177, 1.181         1.180, 1.181         1.180, 1.181
   cm_error_mv (nominal)               2.37                 2.37, 2.75 tia_cm    2.37
   model, wall minutes at tt           9.2                  7.3
   transistor gain I, Q                40.304, 40.317 dB    40.284, 40.260 dB    40.313, 40.303 dB
   transistor rejection I, Q           41.647, 41.670 dB    41.703, 41.639 dB    41.697, 41.696 dB
   rejection_error                     1.743 to 1.765 dB    1.734 to 1.799 dB    1.791 to 1.793 dB
   transistor IM2 I, code 0 and 127    3.333, 4.708 mV      3.400, 4.732 mV      3.400, 4.732 mV
   transistor IM2 I floor              0.924 mV             0.936 mV             0.936 mV
   transistor IM2 Q, code 0 and 127    0.276, 0.266 mV      0.438, 0.266 mV      0.438, 0.266 mV
   transistor IM2 Q floor              0.299 mV             0.299 mV             0.299 mV
   transistor null I                   52.18                52.71                52.71
   im2_error                           1.02 to 26.25 dB     0.97 to 25.99 dB     0.97 to 25.99 dB
   im2_above_floor                     -1.00 to 14.14 dB    -1.01 to 14.08 dB    -1.01 to 14.08 dB
   ==================================  ===================  ===================  ===================

   Every figure of the final decks stays within 0.2 dB (2% where the unit is not dB) of 939c0bc's
   but three that measure a floor or a settling residual. The sideband ratio of the matched chain
   measures what is left of the DC settling in the window, and moves by up to 10 dB with the window's
   place in one run (R47). The DC offsets of the old deck were still settling (a 2 us run of the old
   deck reads -0.31 and 0.24 mV at its end), and device bypass had added about 2.6 mV; no row holds
   them, and the datasheet's offset over mismatch comes from ``match``. The Q channel's IM2 at code 0
   lies at that channel's own floor (0.30 mV at code 64), which the still-charging 200 kohm port sets
   (R35), so it moves with any change of the numerics (here KLU and the merged ladder, which the IM2
   bench has without bypass), and the rows on it keep their figures within 0.2 dB.

   The clean ``.ci/run`` of 1bf86b6, with device bypass, took 88.6 CPU minutes on six cores with
   eight runs side by side, and 42.8 minutes pinned to two cores, while other runs shared the
   machine. The clean run of 6c816b0, without bypass, took 72.2 CPU minutes and 37.3 minutes pinned
   to two cores (the README's CPU table).

   At ss the final ``whole`` of 6c816b0 reads 0.19 to 0.33 dB less gain and 0.4 to 0.5 dB more
   rejection than the old deck (39.69 against 39.89 dB at 958 MHz), and ``desense`` 0.39 and 0.35 dB
   against 0.42 and 0.45 dB (0.51 and 0.53 dB while bypass was in). The new figures lie nearer the
   settled ones: the old deck with KLU run for 2.5 us at ss
   reads 39.89, 39.82, 39.75 and 39.71 dB in windows ending at 1, 1.5, 2 and 2.5 us, and the new deck
   run for 1.5 us holds 39.69 to 39.74 dB in every window from 0.75 us on, with and without bypass.
   The presets are not the chain's end state, though (R45). Run for 1.75 us, the RF nodes rise from
   the preset 0.500 V to 0.513 V at tt and are still rising, and out minus mid of each ladder moves
   from 7.2 to 9.4 mV (I) at tt and from 5.9 to 4.5 mV at ss between the window and 1 us later. Between
   those windows gain moves by at most 0.03 dB, S11 by 0.14 dB and rejection at ss by 0.08 to 0.13 dB.

Power up from 23.8 to 27.8 mW at tt
   The buffers' larger last stages, which hold the gate edges under 60 ps at ss, added about 1.5 mW,
   and the drawn quad's gate wiring (about 100 fF on each of the eight gate nets, charged at the LO
   rate) about 2.5 mW. The row's 30 mW limit holds with 2.2 mW to spare, over the 25 mW budget of the
   plan. ``whole`` at tt with the extracted core, from ``make whole_mismatch``.

Recorded run of the whole chain over mismatch
   ``make whole_mismatch`` runs ``whole`` at tt on the extracted core for the nominal chain and three
   seeded mismatch draws (the draws at 958 MHz only). Its figures, against the short benches:

   ====================================  ==================  ======================
   Figure                                Nominal             Three draws
   ====================================  ==================  ======================
   sideband_db                           55.2, 56.6 dB       41.2 to 47.1 dB
   gain_db                               40.30 to 40.41 dB   40.26 to 40.36 dB
   tx_rejection_db                       41.7 to 41.9 dB     41.5 to 41.8 dB
   dc_offset_i_mv (differential)         -11.0, -10.5        -14.3 to 4.4
   dc_offset_q_mv (differential)         4.8, 3.3            11.9 to 19.3
   lna_current_ma                        3.005               2.73 to 3.13
   power_mw                              27.4, 27.8          26.7 to 28.3
   ====================================  ==================  ======================

   The window still holds part of the I channel's DC settling, about 0.36 mV against an image of
   0.9 to 1.8 mV in these draws, so the sideband figures are uncertain by about 3 dB, and the DC
   offsets (the mean of each differential output over the window) carry about -10 mV of it on the
   nominal chain. The chain's sideband ratio lies below the 51.8 dB of image rejection that
   ``lo_phase`` gives from the LO errors alone in the worst of its 20 draws at tt, but with that
   uncertainty the run does not show how much of the image the quads and the TIAs add. They were not compared draw by draw
   with the offsets that ``match`` prints, because the two benches draw their mismatch on different
   netlists.

Desense up from 0.14 to 0.45 dB at ss
   With the extracted core and the larger LO buffers, ``desense`` reads 0.19 dB at tt, 0.45 dB at
   ss and 0.13 dB at ff in the CI run of 1372008, against 0.08, 0.14 and 0.07 dB on the schematic
   before. The 1 dB row holds, and ss sits just under the 0.5 dB budget of the plan. The cause has not been traced yet. Transmit rejection
   rose at the same time (41.7 dB at tt against 39.9 dB), so more of the blocker is turned away, and
   the blocker's DC shift, which settles with a time constant near 0.3 us, is a candidate.

Model and trim
--------------

Trim deck ten times slower beside the LNA
   The first trim deck held the LNA (with its coils and tank into a resistive load) beside the match
   deck's circuit, and each of the 128 operating points of the ladder sweep then took about 0.5 s at
   ss, 150 s a draw. The LNA is now a small deck of its own, run after the match deck's. No figure of
   the model depends on the LNA's mismatch. A draw takes about 20 s for both conditions.

Model IM2 four to five times the transistors' at codes 0 and 127
   The first model took the a-node as a ground at 2 MHz, so a set-A switch's conductance imbalance
   turned the whole common square-law current into a differential one. Set B drains the a-node into
   the TIA for only a quarter of the period, so at 2 MHz the a-node sits behind about 370 ohm beside
   Rm and Cm, against about 100 ohm for the switch. The model now solves each RF node with every
   switch into its own a-node impedance, which lowered its IM2 at the old codes 0 and 127 from 19 to
   3.5 mV.

Windows of 25% in the model
   Each gate is above its switch's threshold for 22.8% of the period at tt, not 25%, and the model
   first took 25%. It now takes every window, conversion coefficient and on-resistance from the
   gate's own waveform (the ``gates.dat`` of the trim deck). Gain rose by 0.23 dB and rejection by
   0.43 dB at tt, which narrowed the model's rejection error from 2.3 to about 1.9 dB.

Code-64 IM2 run at 9.6 mV in I
   The two-tone transient started every switch gate at its bias return, and the gates' coupling
   capacitors and bias resistors settle with about 0.2 us, so the 0.5 to 1 us window held several mV
   of 2 MHz content from the settling, more than the IM2 at codes 0 and 127. With the gates started
   near their settled low level, as ``lo_phase`` does, the code-64 run reads 0.25 mV in I and 0.05 mV
   in Q at -28 dBm a tone, and its I and Q differential outputs move by less than 0.3 mV over the
   window. The tones were then raised to -22 dBm each, because the finer trim step puts codes 0 and
   127 three times closer to the null.

Trim span four times the null
   Over 20 draws at each corner the model's full null (switch thresholds, Rm, set B, the TIA offsets
   and the drawn core's own asymmetry) has a sigma of about 1.35 mV at 27 C and 1.8 V at every
   process corner, which grows to about 1.55 mV at 85 C and 1.9 V (ff), so the 45 mV span covered
   14 sigma each way, and its 0.35 mV step left up to 0.17 mV of residual. The half-span resistors of the string were shortened to 1.65 um, which gives 14.2 mV (LSB 0.111 mV).
   The kit's poly resistors carry a contact head of about 59 ohm that does not shrink with length, so
   the length came from a sweep and not from the ratio of lengths.

Trimmed IIP2 short at ss
   The trim bench finds each code at 27 C and 1.8 V and holds it. At ss_1v70_m30c the model's full
   null of a draw is about 0.8 of its 27 C value, so a null of 3 mV leaves 0.6 mV after trim, and
   13 of 20 draws reach 55 dBm (worst 48.9 dBm). At ff the null grows by about 1.15 and every draw
   passes. Splitting the null into its terms over eight draws at ss, the switch thresholds and Rm each
   move by about 0.17 mV rms between the two conditions, and the TIA offset term (about 1 mV rms)
   holds. A finer step only removes the quantization part. The fix that the figures point to is a
   ladder reference that follows the switches' gate overdrive over temperature and supply, in place
   of a fixed ratio of vg. It is not built, and the row stays open.

Q channel deaf to its own trim in the transistors
   On the extracted chain with no mismatch, at -22 dBm a tone, the I channel's IM2 followed its code
   (3.3, 0.92 and 4.7 mV at codes 0, 64 and 127), and Q's did not (0.28, 0.30 and 0.27 mV), because
   both codes were moved together. Runs with the two codes set apart showed that the I output follows
   the sum of the codes and Q their difference, with equal weight, because the quads share the RF
   nodes and each switch's IM2 current also appears on its node at f_lo plus and minus 2 MHz, where
   the next switch on the node takes it back to baseband. The trim is now joint (both codes from the
   signed IM2 of both outputs at (64, 64), (127, 127) and (127, 0), ``devrix/joint.py``), and the
   model carries each window's IM2 current through the node's admittance at f_lo plus and minus
   2 MHz into every path on the node.

Systematic null of I at code 52 in the transistors
   The signed IM2 of codes 0 and 127 put the transistors' I null at code 52.2 (1.3 mV from code 64),
   while the model's null of the matched chain lay at 63.8. The set-A gates of the bbp half were
   biased from the R-2R output at about 200 kohm and those of the bbn half from a string tap at about
   0.5 kohm, so each gate's 2 MHz current under the blocker put 1.0 mV (I) and 1.37 mV (Q) on out
   minus mid in phase with the beat, and the two-tone bench read that port while it still charged.
   Each trim DAC now carries an 84 pF stacked MIM bypass on out and on mid (943 and 442 ohm at 2 MHz),
   and the two-tone bench presets both ports from an operating point of its own codes and draw. The
   beat's term on out minus mid fell to 0.006 mV and its drift over the window to 0.004 mV
   (rows ``bias_port_beat`` and ``bias_port_drift``), and the transistors' null pair of the matched
   chain now lies at (64.24, 64.32), from ``signoff sim signoff/devrix.toml model --corner
   tt_1v80_27c`` on the extracted core.

Transistor lever 2.6 times the earlier reading
   With both ports bypassed and preset, the I output moves 11.67 mV from (64, 64) to (127, 127),
   about 5.9 mV per 64 codes for its own code and the same for the other code, against 2.0 mV read
   before. The earlier runs took their operating point with the gates held at their preset low level,
   which drew current from the 200 kohm port, and read out while it still charged, which is the most
   likely reason that the split pairs carried less than the trim step of their codes. The model's own-code
   lever before the cross term was added (5.53 mV per 64 codes) had been close to the settled
   transistors' own lever.

Model levers 3.2 against 5.9 mV per 64 codes
   The first model with the carried term gave an own-code lever of 3.2 mV per 64 codes and a cross
   lever of 1.4 mV, against 5.9 and 6.0 mV from the settled transistors at tt, so its IM2 at the
   driving pairs read about 8 dB low. Two things were wrong. The direct term counted Rm twice, once
   in the shunt through Cm and once in the drain into the TIA, although set B sits on the a-node and
   Rm runs from there to Cm; the drain is now set B in series with the shared TIA input. And the
   carried voltage at f_lo plus and minus 2 MHz was taken across the LNA output, the node capacitance
   and both quads' admittance. It is now taken across the LNA output and the node capacitance alone,
   because the windows do not overlap (25 ps apart at tt), so each window's current is drawn while
   only its own switch conducts, and the other paths' response is counted once, as the current they
   take back to baseband. That load lies near 72 degrees against about 30 degrees with the quads in,
   so about a quarter of the direct term comes off the own lever and about three quarters appears as
   the cross term. With both changes the four levers lie within 0.4 dB and 6.5 degrees of the
   transistors' at tt, and gain and rejection do not move. The second change was chosen among
   several variants of the node's load because it reproduces the transistors, and a strict
   first-harmonic balance at the node would keep both quads in the load. It predicts that the ratio
   of cross to own lever follows the angle of the LNA output with the node capacitance. As a check
   away from the figures that it was chosen on, the two-tone bench was run at ss_1v70_m30c at
   (127, 127) and (127, 0) on the block figures and netlist of ``signoff sim signoff/devrix.toml trim
   --corner ss_1v70_m30c --samples 0`` (its mixer and RF presets are the tt levels). The transistors
   gave 20.15 mV in I at (127, 127) and 19.91 mV in Q at (127, 0) against the model's 20.62 and
   21.47 mV (0.2 and 0.65 dB), and 2.24 mV in I at (127, 0) against 1.16 mV, so the cross lever
   again nearly equals the own lever. The model's phase lies about 18 degrees from the transistors'
   there, against 6.5 degrees at tt.

Floor of the two-tone bench moves between windows
   In the recorded run (``make im2_windows``, 1.5 us, windows 0.5 to 1 us and 1 to 1.5 us) the driven
   channels agree within 0.29 dB, and out minus mid drifts 0.004 mV, but the (64, 64) floor of I
   moves by 0.674 mV between the windows, and the undriven channel of each split pair by 0.08 to
   0.38 mV. Nothing in the circuit is still settling. The change follows the simulator's settings
   (0.109 mV with reltol 1e-4 at 2.7 times the CPU time, 0.96 mV with gear integration), and its
   error lies near 1 and 3 MHz, where part of it leaks into the 2 MHz fit of a 0.5 us window. The
   model bench now runs the (64, 64) floor for 1.5 us and reads it over 1 us with 1 and 3 MHz in
   the fit, which holds whole periods of all three. On the recorded run's data that reads I
   0.028 mV and Q 0.086 mV, and moves the transistors' null pair from (64.24, 64.32) to
   (63.43, 64.35), against the model's (63.76, 63.76). It costs about 2.6 CPU minutes. The split
   pairs keep their 0.5 us windows. The recorded run with two 0.5 us windows stays a listed miss.

Ports slow after power-up, after a code write and after the LO starts
   The bypass gives the R-2R output an 18 us time constant (200 kohm and 84 pF). Out minus mid
   reaches 0.1 LSB 196 us after vg comes up and about 0.13 ms after a full-scale code step, so the
   production trim waits 0.2 ms after each code write (datasheet, IIP2 and trim). The set-A gates
   are AC coupled from the LO buffers and biased from out and mid, so the LO's start charges the
   coupling capacitors through both ports and out minus mid settles again with the same time
   constant. The datasheet had asked for no wait after the LO starts; it now sets the 0.25 ms of
   power-up there too (Bias and references). No transient of the LO's start was run for this note.

Model's pick leaves about 1 mV on the transistors of a draw
   ``make trim_draws`` trims three seeded draws at tt by the model and runs each as a two-tone
   transient at the model's pair, on the same draw (the TIA offsets of the block deck and the chain
   agree within 0.0001 mV). Read over 1 us of a 1.5 us run, as the model bench reads its floor, the
   transistors give 46.4 to 61.3 dBm in I and Q against the model's 71.8 to 93.1 dBm, that is 0.5 to
   1.5 mV of IM2 at -22 dBm a tone where the matched chain's floor reads 0.03 to 0.09 mV. At about
   0.09 mV a code, the transistors' null of each draw lies some 5 to 15 codes from the model's, while
   the matched chain's null pairs agree within 0.6 code. A mismatch term of the transistors is
   therefore missing from the model or misplaced in it. It has not been found, and the open item
   ``im2_draws`` keeps both recorded attempts.

Control logic
-------------

Write lost after a frame of no bits
   sen falling flipped the frame-start toggle, and only an sclk edge copied it to the sclk side and
   restarted the count. A frame with no sclk edge left the two toggles apart, the next sen fall
   flipped them back into agreement, and the full frame that followed ran its count on from the
   last frame to the overlong state and was dropped at sen rising, so after an odd number of empty
   frames the next write was lost without any sign. The logic bench wrote only frames that must
   change nothing after its empty frames, so it passed. It now writes and reads back each channel
   right after an empty frame and writes after two empty frames, and counted 22 failures in 3138
   checks on that RTL. sen falling now sets the toggle to the inverse of the sclk side's copy, so
   every frame restarts its count at its first sclk edge. The bench and the routed block's slack
   are in the datasheet (Control interface).
