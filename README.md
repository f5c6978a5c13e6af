# Devrix

Devrix is a receive front-end macro for a SAW-less band 8 transceiver on SKY130, receiving at 925 to
960 MHz. It takes the antenna signal on a 100 ohm differential port and delivers I and Q baseband
voltages for a zero-IF receiver. The transmitter leaks in 45 MHz below the wanted channel, so the mixer
filters that blocker at RF before it reaches the TIAs. Each mixer quad has two switch sets on opposite
LO phases with a series Rm-Cm between them (embedded filtering), and a 7-bit trim of the set-A gate
bias sets the gate-bias difference between the two halves of each quad, which cancels the second-order
distortion that mismatch leaves.

```
 rf_p/rf_n    Lg (Q 30)   DC block   LNA cascode        tank (Q 8)   Cc
 --2x50R--+---coil-----+---||-----+--M1/M2--M3/M4--+----LC-----+---||---+--> rfp/rfn
                                  |  Ls (Q 15)                          |
                                                                        +--EFP quad I --> TIA I --> bb_ip/bb_in
                                                                        +--EFP quad Q --> TIA Q --> bb_qp/bb_qn
 lo0 lo90 lo180 lo270 --> 4 inverter-chain LO buffers --> quad I (lo0, lo180), quad Q (lo270, lo90)
 trim_i[6:0], trim_q[6:0] --> 2 R-2R trim DACs (references from vg) --> set-A gate bias of each quad
```

## Results

Every figure below comes from the schematic (no part is drawn yet), from one run of
`taskset -c 0,1 signoff run signoff/devrix.toml`, worst case over both LO frequencies (927 and
958 MHz) at each corner: tt_1v80_27c (tt, 1.8 V, 27 C), ss_1v70_m30c (ss, 1.7 V, -30 C, resistors and
capacitors high) and ff_1v90_85c (ff, 1.9 V, 85 C, resistors and capacitors low). A blank cell is a
corner that the row does not hold. The table between the markers is written by
`python3 scripts/results_table.py build/signoff/devrix/spec/values.csv`.

<!-- results -->
| Row | Limit | tt_1v80_27c | ss_1v70_m30c | ff_1v90_85c | View |
|---|---|---|---|---|---|
| Wanted sideband over its image in I + jQ at 2 MHz, typical (`function_tt`) | at least 30 dB | 75.36 dB |  |  | schematic |
| Wanted sideband over its image in I + jQ at 2 MHz (`function`) | at least 25 dB | 75.36 dB | 68.64 dB | 89.19 dB | schematic |
| Transmit rejection at 45 MHz offset relative to gain at 2 MHz, core extracted (`tx_rejection`) | at least 25 dB | 39.92 dB | 41.96 dB | 38.02 dB | schematic |
| Voltage gain at 2 MHz baseband (`gain`) | at least 30 dB | 40.35 dB | 39.87 dB | 39.6 dB | schematic |
| Input S11 across 925 to 960 MHz (`s11`) | at most -10 dB | -23.09 dB | -15.34 dB | -15.46 dB | schematic |
| Gain drop at 2 MHz with a -25 dBm CW blocker at 45 MHz offset (`desense`) | at most 1 dB | 0.081 dB | 0.1426 dB | 0.0688 dB | schematic |
| Total power at the typical corner (`power`) | at most 30 mW | 23.79 mW |  |  | schematic |
| TIA differential loop phase margin (`tia_stability`) | at least 45 deg | 71.59 deg | 78.61 deg | 65.75 deg | schematic |
| TIA common-mode feedback loop phase margin (`tia_cm_stability`) | at least 45 deg | 54.43 deg | 53.34 deg | 53.65 deg | schematic |
| TIA output common mode settled after a supply ramp (`tia_startup`) | at most 5 us | 2.179 us | 2.099 us | 2.216 us | schematic |
| DSB noise figure, an estimate from .noise (`nf_dsb`) | at most 5 dB (stretch) | 2.789 dB |  |  | schematic |
| TIA input pair tail headroom over the tail's saturation voltage plus 0.1 V (`tia_tail_headroom`) | at least 0 V | 0.4229 V | 0.1833 V | 0.6729 V | schematic |
| TIA output common modes settled after a supply ramp, chain slice with the LO running (`tia_startup_lo_running`) | at most 5 us | 1.157 us | 1.335 us | 0.9909 us | schematic |
| Larger distance of a TIA output common mode from vcm, chain slice with the LO running, over mismatch (`tia_output_cm`) | at most 50 mV, 3 mismatch samples | 40.22 mV |  |  | schematic |
<!-- end of results -->

The run ended `SIGNOFF OPEN`: 13 of the 20 items of its spec check passed, and the seven open items (IIP2 after trim, model
agreement and the five logic rows) belong to parts that are not built yet. They stand in
`signoff/pending` with the model, the trim bench, the control logic, the drawn core and the planted
faults. The transmit rejection row asks for the core extracted, so until the core is drawn its figure
is the schematic's and the drawn core stays open in `signoff/pending`.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the `noise` bench joins two `.noise` runs by the mixer's conversion and folding factors.
Its own chain gain reads 43.1 dB at tt against the whole chain's 40.4 dB (the model leaves out the
charge that the second switch set shares back into the RF node), so the back-end share of the
estimate is low by about 2.7 dB. The LNA draws 3.0 mA per side at tt from a 0 V DC source (`whole`,
`lna_current_ma`).

## Set-up and use

Two commands, from the repository's root on a fresh machine:

```
make whole    # installs what it needs, netlists the cells, runs the whole chain at typical and prints its figures
make test     # installs what it needs, runs the unit tests and `signoff run` on every configuration in signoff/
```

The project needs the machine's `signoff` command, ngspice 45, xschem and sky130A under `$PDK_ROOT`.
`signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`, which `make test` prints. `.ci/run` calls `make test`.

While designing, one bench runs at one corner with
`signoff sim signoff/devrix.toml BENCH --corner tt_1v80_27c`, and the block decks run at every corner
with `make blocks`.

## Views

| View | Files |
|---|---|
| Leaf cells (xschem) | `xschem/lna.sch`, `efp_quad.sch`, `trim_dac.sch`, `lo_buffer.sch`, `opamp.sch` |
| Levels above (SPICE) | `spice/coils.spice`, `spice/tia.spice`, `spice/devrix.spice` |
| Sign-off benches | `benches/whole.sp`, `desense.sp`, `tia_loop.sp`, `tia_startup.sp`, `tia_startup_lo.sp`, and the command `python3 -m devrix.noise` |
| Block decks | `benches/blocks/` |
| Measurements | `devrix/` (tone phasors, desense, settling, noise combination), tested in `tests/` |
| Sign-off configuration | `signoff/devrix.toml`, with the locked limits in `signoff/devrix.limits.toml` |
| Open items | `signoff/pending` |
| Datasheet | `doc/datasheet.rst`, with plots in `doc/plots` written by `scripts/plots.py` |
| Design review and notes | `doc/design_review.rst`, `doc/design_notes.rst` |

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| rf_p, rf_n | in | RF | antenna port, 100 ohm differential, 0 V DC from the board |
| lo0, lo90, lo180, lo270 | in | vdd | 25% LO phases, lo90 a quarter period after lo0 |
| trim_i[6:0], trim_q[6:0] | in | vdd | static trim codes for the I and Q quads |
| bb_ip, bb_in, bb_qp, bb_qn | out | vdd | baseband outputs at vcm, for 2 pF and 20 kohm differential |
| ib_lna | in | vdd | 100 uA bias current, sunk |
| ib_tia | in | vdd | 40 uA bias current for both op-amps, sunk |
| vcm | in | vdd | 0.5 V common mode of the TIAs and the mixer |
| vg | in | vdd | 0.7 V set-A gate bias centre, reference of the trim DACs |
| vgb | in | vdd | 0.7 V set-B gate bias |
| vdd, vss | supply | | 1.7 to 1.9 V |

## CPU time

The run above, pinned to two cores with `taskset -c 0,1`, took 40.2 minutes and 77.6 CPU minutes
(user time, from `time`). Each ngspice run uses one thread, so the wall time of one run, two at a
time on two cores, is its CPU time.

| Bench | Runs | CPU minutes each | CPU minutes in all |
|---|---|---|---|
| whole (2 us full-chain transient) | 6 | 3.7 to 4.2 (4.2 at ss) | 24.0 |
| desense (two full-chain transients) | 3 | 7.5 to 8.0 | 23.3 |
| tia_startup_lo (5.5 us chain slice with the LO running) | 6 | 4.6 to 5.8 | 30.6 |
| tia_loop, tia_startup, noise | 7 | under 0.1 | 0.3 |

On eight cores, `.ci/run` on a clean clone (set-up, netlists, unit tests and the same `signoff run`)
took 13.6 minutes and 81.9 CPU minutes.
