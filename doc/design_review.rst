Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
specification, the locked limits and the plan. Each finding below was worked as a concrete failing case,
and the plan was changed as stated. No limit was eased. A second reading of the plan added R12 and R13.
The first cut departed from the plan in six places (CMFB sensing, the start-up benches, the LNA
cascode bias, the embedded pole, the noise estimate and the whole-chain benches), and those changes
were reviewed in the same way by a reviewer who had no part in them, which added R14 to R16. When the
plan gained its mismatch, layout, model, logic and CPU sections, one more reviewer with no part in them
read them against the as-built design and added R17 to R21. The changes made while the core was
drawn and the long transients were halved (the tone fit, the one-transient desense, the shorter
chain slice and its settling rule, the finger-merged extraction, the match and LO phase benches) were
reviewed in the same way, with short seeded runs at tt, which added R22 to R27, and a check of the
desense window at ss added R28. The error model, the trim search, the model bench and the control
logic were read in the same way by one more reviewer with no part in them, against existing run data
and one operating point of the ladder, which added R29 to R32. Eleven two-tone transients of the
extracted chain with the two quads' codes set apart, and the run times of the last clean run, added
R33 to R38, and one more reviewer with no part in the changed trim plan added R39 to R43, with a probe
of the bias bypass that added R44. The run-time changes of R38 (the presets, the solver options, the
ladder's merged extraction and the short common-mode bench) were read by one more reviewer with no
part in them, with four runs of ``whole`` of up to 1.75 us at tt, ss and ff and the clean run's data,
which added R45 to R48. The stiff trim bias, the settled two-tone bench, the joint trim, the model's
carried term and the block decks on the chain's top level were read by one more reviewer with no
part in them, with four short runs at tt and one at ss (a seeded match and chain pair, a 1.5 us
two-tone run, and the ladder alone after a code step and after vg comes up), which added R59 to R63. The last column names the bench, row or test that covers the finding in this repository, or says that it is not
covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 0 V DC of the bench source reaches the LNA gates through the gate coil, so the LNA draws no
       current and S11 is near -2 dB.
     - high
     - A MIM DC block (70 x 70 um, about 9.8 pF) in series at each gate, absorbed into the match.
     - ``whole`` at tt with a 0 V DC RF source: row ``s11`` and the printed LNA current per side
       (``lna_current_ma``).
   * - R2
     - A standard PMOS input pair at ss, 1.7 V, -30 C leaves 0.18 V to -0.06 V across the TIA tail.
     - high
     - ``pfet_01v8_lvt`` input and CMFB sense pairs, L of 1 um or less, n-well tied to the common source.
     - Project row ``tia_tail_headroom`` on ``tia_loop.tail_margin_v`` (headroom less the tail's
       saturation voltage and 0.1 V) at every corner, and row ``gain`` at ``ss_1v70_m30c``.
   * - R3
     - With no DC path at the TIA inputs but Rf, outputs and inputs near vdd with the pair cut off is a
       second stable state, and a failed operating point hides it.
     - high
     - CMFB on the first-stage loads, a small fixed PMOS current into each first-stage output, and no
       small-signal bench that trusts an unsettled operating point.
     - ``tia_startup`` (LO stopped and running, bias before and 1 us after vdd, latched start), and the
       pair's common-source voltage printed by ``tia_loop``.
   * - R4
     - Full-chain transients, trim draws and planted faults add up to more than CI's time on two cores.
     - high
     - A CPU table with a cap of 160 CPU minutes, full-chain transients under 5 CPU minutes at ss,
       faults on short benches.
     - The CPU times of each bench and of a whole ``signoff run`` pinned to two cores, in the README.
   * - R5
     - The rejection budget took tank credit, and with R and C 20% low it fell to 23 to 24 dB.
     - high
     - TIA pole near 3.5 MHz, embedded pole near 9 MHz, no tank credit, Rf in ``res_high_po``.
     - Row ``tx_rejection`` at every corner and both LO frequencies, and the recorded model run
       ``make model_rc_low`` (Rm, Cm, Rf and Cf at 0.8 of nominal), whose result is in the datasheet.
   * - R6
     - With the Q quad on lo90 and lo270 the other way round, the wanted tone lands in the image bin of
       I + jQ and the function row fails on a correct chain.
     - medium
     - The Q quad takes lo270 on its first phase input and lo90 on its second.
     - Rows ``function_tt`` and ``function``, and ``tests/test_whole.py`` (fails when Q is negated).
   * - R7
     - Second switch set, tank division and Rf's corner were left out of the gain budget, which then
       gave 29 to 30 dB at ``ff_1v90_85c``.
     - medium
     - Book these losses, Rf in ``res_high_po``, tank parallel resistance of at least 1 kohm.
     - Row ``gain`` at every corner and both LO frequencies. The model's gain terms beside it are not
       covered yet.
   * - R8
     - No frozen mixer state connects an RF node to a TIA, so a ``.noise`` of the chain has no gain.
     - medium
     - The noise figure is an estimate from two ``.noise`` runs joined by the conversion and folding
       factors, as a command bench.
     - ``noise`` (stretch row ``nf_dsb``), its printed chain gain beside ``whole.gain_db``, and
       ``tests/test_noise.py``.
   * - R9
     - Every switch gate is AC-coupled, so in ``.op``, ``.ac`` and ``.noise`` no bias setting gives a
       single phase.
     - medium
     - One bias return per LO phase and switch set on each quad, joined in the top netlist.
     - ``tia_loop`` prints both margins for set B held on and held off.
   * - R10
     - A trim span set by a bias current times a string resistance shrinks at ``ff_1v90_85c`` while the
       imbalance grows.
     - medium
     - Ladder references from vg by a resistor ratio, span sized for 4 sigma at ``ff_1v90_85c``.
     - Row ``ladder_span`` in ``signoff/core.toml`` at the three corners (within 0.5% of each other),
       and row ``trim_null`` on the trim bench, whose null in codes already holds the span of its own
       corner.
   * - R11
     - A model compared with a matched schematic at code 64 measures the simulator's floor.
     - medium
     - Compare at codes 0 and 127 at tt, with a code-64 run kept to show the floor.
     - Rows ``im2_error`` and ``im2_above_floor`` on ``model`` at tt.
   * - R12
     - The trim bench searches a new code at every corner, but a die is trimmed once. A draw trimmed at
       27 C whose imbalance grows 10% at 85 C lands near 49 dBm while the bench reports a pass.
     - high
     - For each draw, pick the code at 27 C and 1.8 V with the corner's process and seed, and hold it
       while IIP2 is computed at the corner's supply and temperature.
     - The trim bench runs both conditions on one draw, in two ngspice processes with the same seed and
       netlist (one process at tt, where the conditions are equal), and holds the code found
       at 27 C and 1.8 V (``tests/test_trim.py``: a null that moves at the corner leaves its residual).
   * - R13
     - The model's IM2, which alone sets the binding IIP2 row, is compared with the transistors but held
       to no limit, so a 12 dB model error passes every row.
     - high
     - A project row on the magnitude of ``model.im2_error_db`` of at most 3 dB.
     - Row ``im2_error`` on ``model`` at tt.
   * - R14
     - With the CMFB sensing the op-amp inputs, the LO joins the I and Q TIA inputs at DC through the
       shared RF nodes (about 380 ohm), and each CMFB holds its own input level. An input offset
       difference of 5 mV moved the outputs by -25 and +30 mV, and one mismatch draw left the outputs
       at 622 and 350 mV.
     - high
     - The CMFB senses the TIA outputs through two sense ports of the op-amp, tied behind the Tian
       probes so that the in-phase probes still open the CMFB loop. The current between the TIAs is
       then set by the output offsets over Rf.
     - Project row ``tia_output_cm`` (output common modes within 50 mV of vcm, three mismatch
       samples) on ``tia_startup_lo``, and rows ``tia_cm_stability`` and ``tia_startup``.
   * - R15
     - The LO-running start-up bench held one quad and one TIA with the RF nodes tied to ground by
       100 kohm, so it could not show R14.
     - medium
     - The bench is the chain slice: both quads, both TIAs and the four LO buffers on the shared RF
       nodes, reached through the tank coils and coupling capacitors of the top level.
     - ``tia_startup_lo`` with rows ``tia_startup_lo_running`` and ``tia_output_cm``.
   * - R16
     - The noise estimate's own chain gain read 2 dB above the whole-chain transient at tt, against
       the 1 dB that R8 asks for, so the back-end share of the noise figure is understated.
     - low
     - The noise estimate now converts by the model, which carries the charge that set B shares back
       into the RF node. Its chain gain reads 39.31 dB at tt against 40.30 dB (I) and 40.32 dB (Q)
       from the transient at 958 MHz, 0.99 and 1.01 dB apart, so the estimate sits at the edge of the
       1 dB and stays open.
     - ``noise`` prints ``noise_chain_gain_db``. The open item stands in ``signoff/pending``
       (``noise_chain_gain``).
   * - R17
     - The model takes IM2 from DC figures only, so a capacitance asymmetry of the drawn quad never
       reaches it. 1.7 fF of extra routing on one set-A gate lowers that gate's on-level by about 2 mV
       (5.7 LSB), the model bench at codes 0 and 127 still agrees within 1 dB, and every trimmed draw
       reads about 21 dB optimistic.
     - high
     - The model bench finds the transistors' null code from the signed IM2 of the code-0 and
       code-127 transients on the extracted core, the model adds it as a systematic term, and a project
       row holds the model's null within 1 code of the transistors'.
     - The model takes every switch gate's LO waveform from the extracted quads, so a routing
       asymmetry of a gate reaches its window and on-level, and row ``null_code`` at tt holds the
       model's null of the matched chain within 1 code of the transistors' null from the code-0 and
       code-127 transients. The transistors' null is not fed back into the model, because the trim
       bench cannot take a figure from another bench.
   * - R18
     - The CPU budget was taken from runs two at a time. Eight side by side, the long transients cost
       11 (whole), 16 (desense) and 10 (chain slice) CPU minutes, and Magic's extraction of every
       finger as its own device would double the chain's MOS count, which puts a clean CI run over
       120 minutes on two cores.
     - high
     - Every run is budgeted at its eight-way time, the long transients are halved first, and the
       extracted chain's cost is measured, with a finger-merged extraction passed to sign-off if it
       grows by more than 20%.
     - The README's CPU table (eight runs side by side, and a clean run pinned to two cores) and the
       side-by-side figures of the halved benches in the design notes.
   * - R19
     - The kit's only mismatch on a set-A switch is a threshold shift near 1.3 mV sigma, 3.7 codes for
       the difference of the two halves, so a row on codes 1 to 126 fails only at 17 sigma, and a span
       sized for 5.6 mV sigma costs about 12 dB of trimmed IIP2 if the switch term is all there is.
     - medium
     - The match bench prints the signed switch imbalance, and its row holds mean plus and minus
       3 sigma within the span. The model then defines the full null (switch, load and systematic
       terms), prints its sigma at every corner, and the span is resized to 4 sigma of it if that is
       narrower.
     - Rows ``switch_imbalance_i`` and ``switch_imbalance_q`` on ``match`` at 20 samples and every
       (mean plus and minus 3 sigma within 36.5 codes of code 64 at tt on the extracted quad with the
       14.2 mV span, against 13.5 codes with the old 45 mV span). The trim bench prints each draw's full null, row ``trim_null`` holds its mean plus and
       minus 3 sigma within the span at every corner, and the span was resized from 45 to 14.2 mV,
       with the trimmed IIP2 before and after in the design notes.
   * - R20
     - The LO buffers' first stage (nfet 0.8/0.15 um) has a threshold sigma near 26 mV, and forty
       seeded runs gave an I/Q error of 1.19 degrees sigma, up to 3.4 degrees.
     - medium
     - The first two stages are sized for matching, and the image rejection that the I/Q errors imply
       is held to at least 30 dB for every draw.
     - Row ``lo_image_rejection`` on ``lo_phase`` at 20 samples and every corner. On that bench the
       old buffers gave 0.41 degree sigma at tt and 33.7 dB of image rejection in the worst draw at
       ss, mostly from duty spread, and the resized buffers 0.11 degree and 48.1 dB.
   * - R21
     - A DNL row at -0.5 LSB fails on about 38% of seed sets, and a negative DNL (a finer step) costs
       the trim nothing while a wide step near code 64 does.
     - low
     - The worst DNL is held between -1 LSB and +0.5 LSB, with the ladder unit sized for margin.
     - Row ``trim_dnl`` on ``match`` at 20 samples and every corner, and the drawn ladder's own row
       ``ladder_dnl`` in ``signoff/core.toml``.
   * - R22
     - The start-up rule took the mean of the run's last 0.5 us as the final level, so a tail longer
       than the 2.75 us chain slice was invisible. A common mode of vcm + 150 mV exp(-t / 2 us) read
       2.08 us and 43 mV, though it reaches 10 mV only at 5.4 us, and vcm + 60 mV - 100 mV
       exp(-t / 2 us) read 31 mV from vcm.
     - medium
     - The rule fits a level and one exponential tail over the last 1.5 us, judges the output common
       mode on the level, takes the tail's own crossing where it leaves the band at the end, and fails
       a tail slower than the run.
     - ``tests/test_settle.py`` (both cases, and a tail slower than the run), rows ``tia_startup``,
       ``tia_startup_lo_running`` and ``tia_output_cm``.
   * - R23
     - The box filter of ten LO periods has nulls at multiples of 95.8 MHz, so 100 mV of common-mode
       ringing at 95.8 MHz read settled at 0.31 us.
     - medium
     - A box of one LO period, which takes out the LO ripple alone, and a fail where the common mode
       departs from its fitted tail by more than the 10 mV band.
     - ``tests/test_settle.py`` (100 mV at 95.8 MHz must fail). No row holds the peak-to-peak common
       mode yet.
   * - R24
     - The I channel's DC settling on the extracted chain is -20.5 mV at 0.5 us with a time constant
       of 0.26 to 0.33 us, four times larger and slower than first noted, and it sets
       ``sideband_db`` (56 against 67 dB when read after 1.5 us) and ``dc_offset_*``. It can't hide a
       miss of the 25 dB row.
     - low
     - The notes and the desense docstring give the measured settling, and the three-draw sideband
       figures are recorded with their 3 dB uncertainty. Reading the DC offset from the fit's drift
       term is not done yet.
     - ``make whole_mismatch``, recorded in the design notes.
   * - R25
     - ``match`` prints set-B on-resistance with the gate at 1.5 V, 62 to 66 ohm at tt, about 2.6 times
       the 25 ohm that set B has at the LO's high level, so a model that took it as its load term
       would overstate it.
     - low
     - The model takes set B's conductance slope from the 1.5 V point and the set-A threshold of its
       quad, and evaluates it over the gate's own LO waveform (about 43 ohm in its window at tt).
       Set B is still read at one level only.
     - The trim and model benches print the model's windows and resistances through their figures.
   * - R26
     - The README's CPU table still described the benches before they were halved, with no rows for
       ``match`` and ``lo_phase`` and no extracted chain.
     - low
     - The table is measured again on the final run, eight side by side and pinned to two cores.
     - The README's CPU table.
   * - R27
     - Over 20 draws at tt the switch imbalance's 3 sigma band was 13.5 codes of the 45 mV span
       against 63 codes each way, so the row failed only if sigma grew 4.7 times. This is R19.
     - low
     - As R19: the model's full null, then a resize of the span.
     - As R19.
   * - R28
     - With the blocker read 0.3 us after it starts, ``desense`` at ss_1v70_m30c read 0.45 and 0.46 dB,
       against 0.49 and 0.51 dB read 0.5 us after, because the blocker moves DC levels that settle with
       a time constant near 0.3 us. The shorter read was optimistic.
     - medium
     - The blocked window starts 0.5 us after the blocker, and ``devrix/desense.py`` refuses a run
       that leaves less.
     - Row ``desense`` at every corner, and ``tests/test_desense.py`` (a run with 0.4 us of settling
       must fail).
   * - R29
     - The model biased both halves of each quad around 0.7 V, while the chain biases the bbn half at
       the ladder's mid (0.669 V at tt) and the bbp half at its out. The IM2 per volt of trim then read
       28% low, the nulls moved by up to 0.07 mV, and the picked code of 4 of 8 quads in four draws at
       tt moved by up to 2 codes.
     - high
     - The match deck writes mid at every code, and the model biases the bbn half at mid and the bbp
       half at mid plus the trim voltage. The null is found by secant steps, because the IM2 is no
       longer odd in the trim once one half alone moves.
     - ``tests/test_model.py`` (a raised mid must raise every set-A conductance, and a trim must move
       the bbp half alone), and the trim bench.
   * - R30
     - The model bench (a whole-chain transient at each corner and three two-tone transients at tt)
       and the trim bench (20 s a draw, 60 draws) add about 70 CPU minutes to a clean run, which then
       needs about 220 CPU minutes against the plan's 160 and about 116 minutes pinned to two cores
       against 100. Measured on the final runs: 260 CPU minutes, and 133.8 minutes pinned to two cores.
     - high
     - The two-tone transients start with the gates near their settled level and run two at a time
       within the model bench. The cuts of R38 keep every row.
     - The README's CPU table, as for R38.
   * - R31
     - The locked yield row passes at 19 of 20 draws, so a design with a true yield of 90% passes on
       39% of seed sets and one at 85% on 18%.
     - medium
     - A project row holds every one of the 20 draws at 55 dBm or more at every corner.
     - Row ``iip2_every_draw``.
   * - R32
     - With the 14.2 mV span, codes 0 and 127 lie 64 codes from mid-scale, so once the transistors'
       null is more than about 6 codes from code 64, the code-64 run reads the chain's own residual
       and not the simulator's floor, and the floor row fails on a sound chain.
     - medium
     - None in the rows. The null code row shows where the transistors' null lies, so a failing floor
       row can be read against it.
     - Rows ``im2_above_floor`` and ``null_code`` at tt.
   * - R33
     - The I output follows the sum of the two quads' codes and Q their difference (2.0 to 2.2 mV per
       64 codes each at -22 dBm a tone), so moving both codes together leaves Q flat and a search of
       one quad with the other held never settles.
     - high
     - A joint trim of both codes from (64, 64) and two split pairs, and a model that carries each
       switch's IM2 into the next path on its RF node.
     - The joint solve (``devrix/joint.py``) in the trim and model benches, rows ``im2_error`` and
       ``null_code`` at the split pairs, and the unit tests of the sum and difference pattern
       (``tests/test_model.py``, ``tests/test_joint.py``).
   * - R34
     - The bbp half is biased from the R-2R output (about 200 kohm) and the bbn half from a string
       tap (about 0.5 kohm), so the blocker puts 1.0 mV (I) and 1.37 mV (Q) at 2 MHz on out minus mid,
       most of the I channel's systematic IM2.
     - high
     - Both bias ports of each quad at 1 kohm or less at 2 MHz, by an 84 pF stacked MIM bypass on out
       and on mid of each trim DAC (943 and 442 ohm at 2 MHz).
     - Row ``bias_port_beat`` at tt (0.006 mV in the model bench's run of f929d95).
   * - R35
     - The 200 kohm port still charges in the IM2 bench's window, so the (64, 64) IM2 reads 0.92 mV
       in one window and 2.95 mV in the next.
     - high
     - Every slow node preset and two consecutive windows shown to agree.
     - Row ``bias_port_drift`` at tt (0.004 mV), and the recorded ``make im2_windows``: the driven
       channels agree within 0.29 dB, the (64, 64) floor of I moves 0.674 mV between windows from the
       simulator's own error (design notes), a listed miss on the open list.
   * - R36
     - The model's own-code lever is 2.7 times the transistors' and it has no cross term, so every
       null and the 14.2 mV span rest on an unconfirmed model.
     - high
     - The model's IM2 corrected until it meets the split-pair rows, and the span sized again.
     - Rows ``im2_error`` and ``null_code`` at tt. Once settled, the transistors' lever was 2.6 times
       the earlier reading (design notes), so the finding's figure no longer stands.
   * - R37
     - The block decks and the chain draw different mismatch for one seed, so no transistor run can
       show that the model's pick for a draw nulls that draw.
     - medium
     - Block decks that instantiate the top-level netlist in the chain's order, derived from
       ``spice/devrix.spice`` at run time (``devrix_blocks``).
     - TIA offsets of a block deck and a chain deck of the same seed agree within 0.0001 mV for
       three seeds, and ``make trim_draws`` runs three seeded draws on the transistors at the
       model's code pair (open item ``im2_draws`` while the draws miss).
   * - R38
     - The clean run of 939c0bc took 49.5 minutes on eight cores (about 340 CPU minutes under eight-way
       contention) and 133.8 minutes pinned to two cores, against CI's 120 minutes.
     - high
     - The whole-chain benches start from preset slow nodes and run 0.25 us before their windows
       (whole 0.75 us, desense 1.75 us), KLU and device bypass in the full-chain decks, the ladder's
       wiring merged to ground in its extraction, and the output common mode over mismatch on a
       0.4 us chain slice (``tia_cm``) in place of the 2.75 us start-up run. Figures old and new side
       by side in the design notes.
     - The README's CPU table: the clean ``.ci/run`` of 6c816b0 took 72.2 CPU minutes with eight runs
       side by side, and 37.3 minutes pinned to two cores.
   * - R39
     - A follower on the bias ports has 3.1 mV sigma of offset (10/1 um ``pfet_01v8_lvt``), which
       fills the trim span.
     - high
     - No driver whose offset is left out of the null; a MIM bypass of about 80 pF per port adds none.
     - The bypass was built (R34), with no driver. Row ``bias_port_beat``.
   * - R40
     - A DC check of out minus mid passes a 200 kohm port, because no DC current reaches it.
     - medium
     - A row on the 2 MHz component of out minus mid in phase with the beat, at most 0.1 mV at -22 dBm
       a tone.
     - Row ``bias_port_beat`` at tt.
   * - R41
     - The model bench at tt needs about 2.2 us of chain transient, 18.5 to 36 CPU minutes, against a
       budget of 10.
     - medium
     - The model bench budgeted at its measured cost (25 CPU minutes at tt).
     - The README's CPU table.
   * - R42
     - With the code pair held from 27 C, both quads' drift lands in one channel, so the worse channel
       carries the sum of both residuals.
     - medium
     - The held residual budgeted as that sum, and each channel's held-pair IIP2 printed.
     - The trim bench prints each channel's IIP2 at the corner with the pair held and the coupled
       levers, and how far the held pair lies from the corner's own null pair. Rows ``iip2_trimmed``
       and ``iip2_every_draw`` stay open at ss (1 of 20 draws, worst 47.1 dBm).
   * - R43
     - The transistors' null pair moves by up to 1.9 codes with the chord that it is projected on.
     - low
     - Nulls and the production solve defined as the real code pair that minimises the summed squared
       I and Q magnitudes of the linear fit through all runs.
     - ``joint.solve`` in the trim and model benches, row ``null_code``, ``tests/test_joint.py``.
   * - R44
     - With bypassed, preset ports, the (64, 64) IM2 still moves 0.5 mV between windows, because the
       gates' own settling pushes charge into ports of about 16 us time constant.
     - high
     - Ports stiff at 2 MHz by a means that also settles in the bench, and every floor and null judged
       only in a window shown to be settled.
     - The two-tone bench presets both ports from an operating point of its own codes and draw, and
       the gates relative to their port. Row ``bias_port_drift`` and the recorded
       ``make im2_windows`` (see R35).
   * - R45
     - The presets are not the chain's end state. Run for 1.75 us at tt, the RF nodes rise from the
       preset 0.500 V to 0.513 V and still rise about 1.2 mV in 0.4 us, and out minus mid moves from
       7.2 to 9.4 mV (I); at ss out minus mid moves from 5.9 to 4.5 mV. Between the sign-off window
       and one 1 us later, gain moves by at most 0.03 dB, S11 by 0.14 dB and rejection at ss by 0.08
       to 0.13 dB, so ``model_agreement`` at ss would read up to 0.13 dB worse.
     - medium
     - None yet. No row crosses its limit. The 200 kohm ladder output that drifts is the port that
       R34 and R44 make stiff, and presets read from runs of 3 us or more at each corner would take
       the rest. The notes, README and datasheet say that the new figures lie nearer the settled
       ones, not that they are settled.
     - Not covered yet.
   * - R46
     - Device bypass in ``whole`` moved the sideband ratio at ff, 927 MHz, from 57.9 to 49.8 dB and
       gain by 0.06 dB, more than the 0.05 dB first claimed. Taken out, it also proved to have moved
       ``desense`` at ss from 0.39 and 0.35 dB to 0.51 and 0.53 dB.
     - low
     - Bypass taken out of ``whole``, ``desense`` and ``quad_filter``; KLU alone is kept.
     - The README's CPU table and results, from the clean run without bypass.
   * - R47
     - The sideband ratio of the matched chain moves from 48.1 to 57.8 dB with the place of its 0.5 us
       window in one ss run (gain by about 0.03 dB), so a change of that figure between two decks
       measures this spread and not the change.
     - low
     - None in the measurement. The ``function`` row keeps about 23 dB of margin, and the notes quote
       no sideband change as a result.
     - Row ``function``.
   * - R48
     - ``tia_cm`` accepted a level when its last two windows of 96 LO periods agreed within 1 mV.
       Applied to the start-up runs after their supply ramp, that test passes while the common mode
       is still 6.2 to 8.0 mV from its end, because the slow mode moves only about a tenth of its
       remaining error in one window.
     - low
     - The two windows must agree within 0.1 mV, which keeps the level within about 1 mV of its end.
       Seeded draws moved by 0.055 mV at most, at ss and ff, in runs of the bench alone.
     - ``tests/test_common_mode.py`` (a drift of 0.2 mV a window must fail) and row ``tia_output_cm``.
   * - R59
     - The (64, 64) floor of I flips sign between consecutive 0.5 us windows (0.674 mV apart) from the
       simulator's own error near 1 and 3 MHz, which moves the transistors' null pair by up to 3.6
       codes against a 1-code row and lands in the printed quadrature residual.
     - high
     - The floor run lasts 1.5 us and is read over 1 us with 1 and 3 MHz in the fit; the split pairs
       keep their 0.5 us windows.
     - Row ``null_code`` at tt, and ``tests/test_im2.py`` (a floor beside 1 and 3 MHz tones over
       1 us). The recorded two-window run was not repeated with 1 us windows.
   * - R60
     - ``make trim_draws`` compares IIP2 at the trimmed pair, where the transistor bench reads about
       0.3 mV of floor (59 to 60 dBm) against the model's 0.04 mV (76 dBm), so a correct pick cannot
       agree within 3 dB, and a pick 3 codes off hides in the floor.
     - medium
     - The trimmed pair is now read over the 1 us floor window. Read so, the draws still keep 0.5 to
       1.5 mV of IM2 (46.4 to 61.3 dBm), far above the floor, so the misses are the model's. The
       three pairs for each draw on the transistors, to compare the draws' null pairs, are not built.
     - ``make trim_draws`` as recorded (open item ``im2_draws``).
   * - R61
     - The datasheet still gave the one-quad search, and no wait after a code write. Read 20 us after
       each write (67% settled), the joint procedure keeps a pair that leaves Q at 0.56 mV (53.6 dBm).
       The ladder settles to 0.1 LSB in 127 us (tt) and 155 us (ss, 1.7 V, -30 C) after a full-scale
       step, and in 196 and 239 us after vg comes up.
     - high
     - The datasheet's procedure rewritten for the joint trim with a 0.2 ms wait after every code
       write and 0.25 ms after vg or power-up.
     - The datasheet (IIP2 and trim). No row holds the ladder's settling time yet.
   * - R62
     - ``bias_port_beat`` held only the part in phase with the beat, while the bypassed out port sits
       near -90 degrees at 2 MHz, so 69% of the term (0.0134 mV in all) went unheld.
       ``bias_port_drift`` sees a preset offset only as its drift, and would pass 0.72 mV of it.
     - low
     - The row holds the magnitude. The preset offset is not held yet; 0.01 to 0.035 mV was read
       from 0 to 0.6 us in one run.
     - Row ``bias_port_beat`` (magnitude) at tt.
   * - R63
     - The open list still explained the IM2 rows by the runs at codes 0 and 127 and called
       ``im2_draws`` not built, and no CPU ratio against 980233a was recorded.
     - low
     - The open list rewritten and the ratio recorded in the README.
     - ``signoff/pending`` and the README's CPU table.
   * - R64
     - A frame of no bits flipped the frame-start toggle unseen, so the next write was dropped.
     - high
     - sen falling sets the toggle apart from the sclk side's copy.
     - Logic bench: writes after empty frames.
   * - R65
     - The datasheet put the TIA common mode within 10 mV at every corner, set no wait after the LO
       starts, and read as giving trimmed IIP2 per die.
     - low
     - Corners named, wait added, gap stated.
     - The datasheet.
