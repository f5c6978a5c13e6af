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

Figures from the schematic (no part is drawn yet), on the sign-off benches, worst case over both LO
frequencies (927 and 958 MHz) and, where the row holds at every corner, over tt_1v80_27c,
ss_1v70_m30c and ff_1v90_85c. Each was printed by `signoff sim signoff/devrix.toml BENCH --corner C`.

| Row | Limit | tt | ss_1v70_m30c | ff_1v90_85c | Bench | View |
|---|---|---|---|---|---|---|
| Wanted over image in I + jQ (`function`) | >= 25 dB (30 at tt) | 78.5 dB | 77.0 dB | 90.4 dB | whole | schematic |
| Voltage gain at 2 MHz (`gain`) | >= 30 dB | 40.4 dB | 39.8 dB | 39.6 dB | whole | schematic |
| Transmit rejection at 45 MHz (`tx_rejection`) | >= 25 dB, core extracted | 39.9 dB | 42.0 dB | 38.0 dB | whole | schematic only |
| Input S11, 925 to 960 MHz (`s11`) | <= -10 dB | -23.1 dB | -15.3 dB | -15.5 dB | whole | schematic |
| Gain drop with a -25 dBm blocker (`desense`) | <= 1 dB | 0.08 dB | 0.16 dB | 0.07 dB | desense | schematic |
| Total power (`power`) | <= 30 mW at tt | 23.8 mW | (21.7 mW) | (26.5 mW) | whole | schematic |
| TIA loop phase margin, set B off and on | >= 45 deg | TT_PM | 78.6 deg | 65.6 deg | tia_loop | schematic |
| TIA CM loop phase margin, set B off and on | >= 45 deg | 60.1 deg | 62.9 deg | 57.9 deg | tia_loop | schematic |
| TIA start-up, three LO-stopped cases | <= 5 us | 3.49 us | 3.51 us | 3.35 us | tia_startup | schematic |
| TIA start-up, LO running | <= 5 us | 1.39 us | 1.48 us | 1.23 us | tia_startup_lo | schematic |
| TIA tail headroom over vdsat + 0.1 V | >= 0 V | 0.43 V | 0.18 V | 0.67 V | tia_loop | schematic |
| DSB noise figure, an estimate from .noise (stretch) | <= 5 dB at tt | 2.8 dB | (3.2 dB) | (2.5 dB) | noise | schematic |
| IIP2 at 45 MHz after trim, 95% of draws | >= +55 dBm | not built | | | trim | model |
| Model against transistors, rejection | <= 1.5 dB | not built | | | model | model |

The transmit rejection row asks for the core extracted. The core is not drawn yet, so the figure above
is the schematic's and the row stays open with the layout in `signoff/pending`. The noise figure is an
estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the
`noise` bench joins two `.noise` runs by the mixer's conversion and folding factors. Its own chain gain
reads 43.1 dB at tt against the whole chain's 40.4 dB (the model leaves out the charge that the
second switch set shares back into the RF node), so the back-end share of the estimate is low by
about 2.7 dB.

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

CPU_TABLE
