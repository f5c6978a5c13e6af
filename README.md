# Devrix

Devrix is a receive front-end macro for a SAW-less band 8 transceiver on SKY130, receiving at 925 to
960 MHz. It takes the antenna signal on a 100 ohm differential port and delivers I and Q baseband
voltages for a zero-IF receiver. The transmitter leaks in 45 MHz below the wanted channel, so the mixer
filters that blocker at RF before it reaches the TIAs. Each mixer quad has two switch sets on opposite
LO phases with a series Rm-Cm between them (embedded filtering), and a 7-bit trim of the set-A gate
bias sets the gate-bias difference between the two halves of each quad, which cancels the second-order
distortion that mismatch leaves. A control block holds both codes behind a 3-wire serial port, and a
Python model of errors and noise, fed by block simulations of the extracted core, runs the production
trim and gives IIP2 before and after it.

```
 rf_p/rf_n    Lg (Q 30)   DC block   LNA cascode        tank (Q 8)   Cc
 --2x50R--+---coil-----+---||-----+--M1/M2--M3/M4--+----LC-----+---||---+--> rfp/rfn
                                  |  Ls (Q 15)                          |
                                                                        +--EFP quad I --> TIA I --> bb_ip/bb_in
                                                                        +--EFP quad Q --> TIA Q --> bb_qp/bb_qn
 lo0 lo90 lo180 lo270 --> 4 inverter-chain LO buffers --> quad I (lo0, lo180), quad Q (lo270, lo90)
 sclk sdata sen rst_n --> devrix_ctrl --> trim_i[6:0], trim_q[6:0] (sdo reads them back)
 trim_i[6:0], trim_q[6:0] --> 2 R-2R trim DACs (references from vg) --> set-A gate bias of each quad
```

## Results

Every figure below comes from `.ci/run` on a clean clone (CI=true, an empty HOME), which runs
`signoff run` on each configuration in `signoff/`, worst case over both LO frequencies (927 and
958 MHz) at each corner: tt_1v80_27c (tt, 1.8 V, 27 C), ss_1v70_m30c (ss, 1.7 V, -30 C, resistors and
capacitors high) and ff_1v90_85c (ff, 1.9 V, 85 C, resistors and capacitors low). The view column says
what was simulated. "extracted core" means both quads and both trim ladders from their drawn layout,
extracted with capacitance (the quad with its fingers merged, the ladder with its wiring capacitance
merged to ground on each net), and every other block from its
schematic with junction areas and estimated wire loads. "extracted" means the drawn cell alone. Note
that signoff's own table (`spec/table.md` and `values.csv` of a run) labels every row of
`signoff/devrix.toml` "on the schematic", although each run's `cells.spice` holds the extracted quad
and ladder, so this column and not signoff's label gives the view. The
model's rows come from the Python model on block simulations of the extracted core at the same
corner. A blank cell is a corner that the row does not hold, and a row with both limits gives the
range of its values. The table between the markers is written by
`python3 scripts/results_table.py build/signoff/devrix build/signoff/core`. The crossed corners are
in `doc/corners.rst`.

<!-- results -->
| Row | Limit | tt_1v80_27c | ss_1v70_m30c | ff_1v90_85c | View |
|---|---|---|---|---|---|
| Wanted sideband over its image in I + jQ at 2 MHz, typical (`function_tt`) | at least 30 dB | 57.43 dB |  |  | extracted core |
| Wanted sideband over its image in I + jQ at 2 MHz (`function`) | at least 25 dB | 57.43 dB | 50.93 dB | 56.86 dB | extracted core |
| Transmit rejection at 45 MHz offset relative to gain at 2 MHz, core extracted (`tx_rejection`) | at least 25 dB | 41.7 dB | 44.18 dB | 39.46 dB | extracted core |
| Voltage gain at 2 MHz baseband (`gain`) | at least 30 dB | 40.3 dB | 39.68 dB | 39.64 dB | extracted core |
| Input S11 across 925 to 960 MHz (`s11`) | at most -10 dB | -23.07 dB | -15.21 dB | -15.5 dB | extracted core |
| Gain drop at 2 MHz with a -25 dBm CW blocker at 45 MHz offset (`desense`) | at most 1 dB | 0.1999 dB | 0.3843 dB | 0.1326 dB | extracted core |
| Share of mismatch draws with IIP2 at 45 MHz offset of at least +55 dBm after trim, model (`iip2_trimmed`) | at least 0.95, 20 mismatch samples | 1 | 0.05 | 1 | model of the extracted core |
| Total power at the typical corner (`power`) | at most 30 mW | 27.79 mW |  |  | extracted core |
| Model against transistors, transmit rejection (`model_agreement`) | at most 1.5 dB | 1.796 dB | 1.813 dB | 1.732 dB | model against the extracted core |
| TIA differential loop phase margin (`tia_stability`) | at least 45 deg | 71.18 deg | 78.11 deg | 65.44 deg | extracted core |
| TIA common-mode feedback loop phase margin (`tia_cm_stability`) | at least 45 deg | 54.45 deg | 53.38 deg | 53.58 deg | extracted core |
| TIA output common mode settled after a supply ramp (`tia_startup`) | at most 5 us | 2.189 us | 2.099 us | 2.234 us | extracted core |
| Self-checking bench of the control logic, failures (`logic_bench`) | at most 0 | 0 |  |  | RTL in Icarus |
| Outputs unknown after reset in Icarus (`logic_reset`) | at most 0 | 0 |  |  | RTL in Icarus |
| Routing violations of the control logic (`logic_route`) | at most 0 | 0 |  |  | routed logic |
| Worst setup slack at slow and fast corners with 5% derate (`logic_setup_slack`) | at least 0 ns | 3.262 ns |  |  | routed logic |
| Worst hold slack at slow and fast corners with 5% derate (`logic_hold_slack`) | at least 0 ns | 0.2343 ns |  |  | routed logic |
| DSB noise figure, an estimate from .noise (`nf_dsb`) | at most 5 dB (stretch) | 3.747 dB |  |  | estimate, extracted core |
| IIP2 at 45 MHz offset before trim, model, lowest and highest draw (`iip2_untrimmed`) | printed (stretch), 20 mismatch samples | 36.72 to 57.5 dBm | 33.14 to 52.45 dBm | 40.06 to 62.83 dBm | model of the extracted core |
| IIP2 at 45 MHz offset after trim, model, worst draw (`iip2_trimmed_dbm`, `iip2_every_draw`) | at least 55 dBm (stretch), 20 mismatch samples (`iip2_trimmed_dbm`); at least 55 dBm, 20 mismatch samples (`iip2_every_draw`) | 69.52 dBm | 47.06 dBm | 58 dBm | model of the extracted core |
| Full IM2 null of each quad in trim codes from code 64 at 27 C and 1.8 V, model, mean plus and minus 3 sigma (`trim_null`) | at least -63 codes, at most 62 codes, 20 mismatch samples | -57.02 to 54.08 codes | -54.54 to 51.5 codes | -59.17 to 56.8 codes | model of the extracted core |
| IM2 null of the matched chain in trim codes from code 64, extracted core, model (`trim_centre`) | at least -2 codes, at most 2 codes | -0.2376 codes |  |  | model of the extracted core |
| Model IM2 against two-tone transients on the extracted core in the channel that each split pair drives, (127, 127) for I and (127, 0) for Q, magnitude of the difference (`im2_error`) | at most 3 dB | 0.3427 dB |  |  | model against the extracted core |
| Transistor IM2 at (127, 127) in I and at (127, 0) in Q over that channel's IM2 at (64, 64) (`im2_above_floor`) | at least 20 dB | 42.8 dB |  |  | model against the extracted core |
| Model's IM2 null pair against the transistors', each the joint least-squares null of the (64, 64), (127, 127) and (127, 0) runs, in codes of each quad (`null_code`) | at most 1 codes | 0.5846 codes |  |  | model against the extracted core |
| 2 MHz term of out minus mid, magnitude, both ladders, two-tone transients at -22 dBm a tone, extracted core (`bias_port_beat`) | at most 0.1 mV | 0.0136 mV |  |  | model against the extracted core |
| Drift of out minus mid over the fit window of the two-tone transients, both ladders (`bias_port_drift`) | at least -0.02 mV, at most 0.02 mV | 0.0039 to 0.011 mV |  |  | model against the extracted core |
| TIA input pair tail headroom over the tail's saturation voltage plus 0.1 V (`tia_tail_headroom`) | at least 0 V | 0.4229 V | 0.1833 V | 0.6729 V | extracted core |
| TIA output common modes settled after a supply ramp, chain slice with the LO running (`tia_startup_lo_running`) | at most 5 us | 1.181 us | 1.402 us | 0.9922 us | extracted core |
| Larger distance of a TIA output common mode from vcm, chain slice with the LO running, over mismatch (`tia_output_cm`) | at most 50 mV, 3 mismatch samples | 20.06 mV |  |  | extracted core |
| Set-A switch imbalance of the I quad in trim codes from code 64, mean plus and minus 3 sigma (`switch_imbalance_i`) | at least -63 codes, at most 62 codes, 20 mismatch samples | -40.52 to 40.97 codes | -31.56 to 30.53 codes | -47.48 to 48.97 codes | extracted core |
| Set-A switch imbalance of the Q quad in trim codes from code 64, mean plus and minus 3 sigma (`switch_imbalance_q`) | at least -63 codes, at most 62 codes, 20 mismatch samples | -34.73 to 32.53 codes | -23.29 to 23.4 codes | -44.66 to 40.99 codes | extracted core |
| DNL of both trim ladders, lowest and highest step of every draw (`trim_dnl`) | at least -1 LSB, at most 0.5 LSB, 20 mismatch samples | -0.329 to 0.0855 LSB | -0.3555 to 0.0751 LSB | -0.3294 to 0.0849 LSB | extracted core |
| Image rejection that the I/Q phase and duty errors of the LO at the switch gates imply, over mismatch (`lo_image_rejection`) | at least 30 dB, 20 mismatch samples | 51.81 dB | 47.93 dB | 53.64 dB | extracted core |
| Attenuation at 45 MHz offset against 2 MHz of the quad alone, from a 2 x 50 ohm source into a low-ohmic load (`quad_rejection`) | at least 10.4 dB | 15.53 dB | 17.56 dB | 13.72 dB | extracted |
| Trim ladder span, out minus mid from code 0 to code 127 plus one LSB, block alone, 14.2 mV nominal (`ladder_span`) | at least 13.25 mV, at most 15.15 mV | 14.17 mV | 14.22 mV | 14.15 mV | extracted |
| Trim ladder DNL, lowest and highest step of every draw, block alone (`ladder_dnl`) | at least -1 LSB, at most 0.5 LSB, 20 mismatch samples | -0.1896 to 0.0961 LSB | -0.2147 to 0.0696 LSB | -0.1902 to 0.0957 LSB | extracted |
| Area of the drawn efp_quad | | 0.1738 mm2 | | | layout |
| Area of the drawn trim_dac | | 0.0710 mm2 | | | layout |
<!-- end of results -->

These figures are from commit a5994a3. The locked configuration ended `SIGNOFF OPEN`: 29 of its 32
specification items passed, the three open rows stand in `signoff/pending` with their figures and the
attempts made, and the three planted faults of the configuration were caught. Trimmed IIP2 misses at
ss_1v70_m30c (1 of 20 draws at 55 dBm against 95%, worst 47.1 dBm), and so does the margin row on
every draw. Both codes are trimmed together at 27 C and 1.8 V and held, and at -30 C and 1.7 V the
null pair of a draw moves by up to 4.6 codes, while the model, now confirmed by the transistors, puts
twice the earlier IM2 on each code. The model's transmit rejection reads 1.72 to 1.81 dB below the
transistors' against 1.5 dB at every corner. The model's IM2 agrees with the two-tone transients at
tt within 0.34 dB in the channel that each split pair drives, and its null pair lies within 0.58
code of the transistors'. The trim ladders' outputs are now bypassed, which keeps the beat's term on
out minus mid at 0.014 mV. `signoff/core.toml` (DRC, LVS, extraction and the drawn cells' own rows)
and `signoff/crossed.toml` ended `SIGNOFF PASS`, and the layout fault of the core was caught, so all
four planted faults (the op-amp's Miller capacitor, a one-sided bleed width in the op-amp, the quad's
bias return in the layout, and an overlong frame accepted by the control logic) are caught.

The whole-chain benches of this run start from preset slow nodes, so their figures at ss lie nearer
the settled ones: against the run of 1372008, gain at ss reads 39.69 dB against 39.89 dB, rejection
44.2 dB against 43.7 dB and desense 0.39 dB against 0.45 dB. The old figures were read while the
ladder outputs and the mixer common mode still settled, and the new ones still hold some of that
settling, with gain moving by at most 0.03 dB and rejection at ss by up to 0.13 dB in a window 1 us
later (`doc/design_notes.rst`, Clean run over two hours on two cores, and R45).

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the `noise` bench joins two `.noise` runs by the model's conversion and the folding of
the LO harmonics. Its own chain gain, the model's, reads 39.31 dB at tt against the whole chain's
40.31 dB (I) and 40.30 dB (Q) at 958 MHz, 1.001 and 0.990 dB apart, so I lies just outside the 1 dB
that the estimate is held to (an open item). The
crossed corners are recorded in `doc/corners.rst`, and both TIA stability rows are held at them in
`signoff/crossed.toml`. The LNA draws 3.0 mA per side at tt from a 0 V DC source (`whole`,
`lna_current_ma`).

## Set-up and use

Two commands, from the repository's root on a fresh machine, do all the set-up and the main work:

```
make whole    # set-up, netlists, layout and extraction, then the whole chain at tt_1v80_27c and its figures
make test     # the same set-up and build, the unit tests, then `signoff run` on every configuration in signoff/
```

`make whole` prints each step as it starts, and before the whole-chain transients it prints their
number and the minutes that each is expected to take. `make whole CORNER=ss_1v70_m30c` runs another
corner of the lock, any `[[corner]]` name of `signoff/devrix.limits.toml`, and `make whole_mismatch`
takes the same variable. An unknown name stops make at once with one line that lists the known
corners.

`scripts/setup.sh` is the first step of both commands. It installs make and Icarus Verilog with
apt-get and the packages of `requirements.txt` with pip where they are missing, and creates
`$HOME/.xschem`, which xschem needs. It then checks the items below, prints one line for each one
that is missing and fails.

| Item | Checked |
|---|---|
| Tools on PATH | python3, ngspice, xschem, magic, klayout, netgen, iverilog, vvp, yosys, openroad, signoff |
| PDK | `$PDK_ROOT/sky130A` (`/opt/pdk` by default) with `libs.tech/combined`, the xschemrc, the Magic rc file, `libs.tech/klayout` and `libs.tech/netgen` |
| Flow scripts | `$FLOW_HOME`, the `flow` folder of OpenROAD-flow-scripts, with its Makefile and `platforms/sky130hd` |
| Python packages | every line of `requirements.txt` |

The project needs ngspice 45, and the set-up checks that ngspice is present but not its version. The
netlist, layout and extraction steps build in `build/staging` and move their outputs into
`build/xschem`, `build/layout`, `build/extracted` and `build/merged` only when they succeed. A step
that fails prints the last 30 lines of its log and leaves the outputs of the last good build in
place.

`signoff` is the project's sign-off. It runs the benches at every corner, checks the drawn core (DRC,
LVS, extraction) and holds each figure to the specification. Only a last line of `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`, which `make test`
prints. `.ci/run` installs make with apt-get and calls `make test`.

While designing, one bench runs at one corner with
`signoff sim signoff/devrix.toml BENCH --corner tt_1v80_27c`. Other targets: `make blocks` runs the
block decks at the three corners, `make crossed` each block's shortest bench at the six crossed
corners, `make whole_mismatch` the whole chain at tt for three seeded mismatch draws, `make logic`
the control logic's bench and flow, `make model_rc_low` and `make rejection_offsets` the model's
recorded runs (every R and C 20% low, and rejection at other blocker offsets), `make trim_draws`
three seeded draws trimmed by the model and run as two-tone transients at the model's code pair,
`make im2_windows` the two-tone bench's two consecutive windows at its three code pairs, `make datasheet_runs`
the datasheet's bias, supply, LO drive and TIA response figures, and `make plots` and
`make layout_plot` the datasheet's pictures.

## Views

| View | Files |
|---|---|
| Leaf cells (xschem) | `xschem/lna.sch`, `efp_quad.sch`, `trim_dac.sch`, `lo_buffer.sch`, `opamp.sch` |
| Control logic (SystemVerilog) | `rtl/devrix_ctrl.sv`, its self-checking Icarus bench in `tests/logic/`, and the stock OpenROAD flow on sky130hd in `flow/` run by `scripts/logic_flow.sh` |
| Model and trim | `devrix/model.py` (gain, rejection, IM2 and IIP2), `devrix/quad.py` (the quad's paths), `devrix/blocks.py` with its deck `benches/model_blocks.sp` (the block simulations it reads, on the chain's top level with the quads' pins apart, derived from `spice/devrix.spice` by `devrix/match.py`), `devrix/joint.py` (the joint solve of both codes), `devrix/trim.py` (the trim bench), `devrix/model_bench.py` (against the transistors), `benches/im2.sp` (two-tone transient), `benches/noise_lna.sp` and `noise_tia.sp` (the noise estimate) |
| Levels above (SPICE) | `spice/coils.spice`, `spice/tia.spice`, `spice/devrix.spice` |
| Drawn core (Magic) | `layout/core.tcl` draws `efp_quad` and `trim_dac` into `build/layout` (`make layout`); `scripts/merge_fingers.py` merges the quad's extracted fingers and the ladder's wiring capacitance (`make merged`) |
| Sign-off benches | `benches/whole.sp`, `desense.sp` (both on `chain_fixture.spice` with the slow nodes preset by `chain_preset.spice`), `tia_loop.sp`, `tia_startup.sp`, `tia_startup_lo.sp`, `tia_cm.sp`, `match.sp` (on `match_fixture.spice` and `match_steps.spice`), `lo_phase.sp`, with the levels that they share in `levels.spice`, the commands `python3 -m devrix.noise`, `devrix.trim`, `devrix.model_bench`, `devrix.logic_sim` and `devrix.logic_flow`, and the block benches of the drawn core `quad_filter.sp` and `ladder.sp` |
| Block decks | `benches/blocks/` |
| Datasheet decks | `benches/supply.sp` (block supply currents, bias pins, LO drive) and `benches/tia_response.sp` (TIA transimpedance), run with the LNA and TIA bias steps by `make datasheet_runs` |
| Measurements | `devrix/` (tone fits, desense, settling, match, ladder, LO phase, quad filter, noise combination), tested in `tests/` |
| Sign-off configurations | `signoff/devrix.toml` (the whole chain, with the locked limits in `signoff/devrix.limits.toml`), `signoff/core.toml` (the drawn core), `signoff/crossed.toml` (TIA stability at the crossed corners) |
| Planted faults | `tests/faults/` |
| Open items | `signoff/pending` |
| Datasheet | `doc/datasheet.rst`, with plots in `doc/plots` written by `scripts/plots.py` and `scripts/layout_plot.py` |
| Design review, notes and corners | `doc/design_review.rst`, `doc/design_notes.rst`, `doc/corners.rst` |

## Ports

The analog macro is `devrix` (`spice/devrix.spice`), and the control block `devrix_ctrl`
(`rtl/devrix_ctrl.sv`) is placed beside it and drives its trim pins.

| Port | Block | Direction | Domain | Description |
|---|---|---|---|---|
| rf_p, rf_n | devrix | in | RF | antenna port, 100 ohm differential, 0 V DC from the board |
| lo0, lo90, lo180, lo270 | devrix | in | vdd | 25% LO phases, lo90 a quarter period after lo0 |
| trim_i[6:0], trim_q[6:0] | devrix | in | vdd | static trim codes for the I and Q quads |
| bb_ip, bb_in, bb_qp, bb_qn | devrix | out | vdd | baseband outputs at vcm, for 2 pF and 20 kohm differential |
| ib_lna | devrix | in | vdd | 100 uA bias current, sunk |
| ib_tia | devrix | in | vdd | 40 uA bias current for both op-amps, sunk |
| vcm | devrix | in | vdd | 0.5 V common mode of the TIAs and the mixer |
| vg | devrix | in | vdd | 0.7 V set-A gate bias centre, reference of the trim DACs |
| vgb | devrix | in | vdd | 0.7 V set-B gate bias |
| vdd, vss | devrix | supply | | 1.7 to 1.9 V |
| sclk, sdata, sen, rst_n | devrix_ctrl | in | vdd | serial port (9-bit frames, see the datasheet) |
| sdo | devrix_ctrl | out | vdd | read-back data |
| trim_i[6:0], trim_q[6:0] | devrix_ctrl | out | vdd | the held codes, to the macro's trim pins |

## CPU time

CI may have two cores and machines differ by up to four times in speed, so the run time is measured
as a ratio against an earlier commit, both clean runs side by side on one machine. Each ngspice run
uses one thread, and the model bench runs two of its transients at a time.

| Clean `.ci/run`, side by side on one eight-core machine | Wall | CPU (user and system time of the run, from `/usr/bin/time`) |
|---|---|---|
| 980233a | 63.1 minutes | 218.5 minutes |
| e9c6d7e | 61.2 minutes | 211.3 minutes |
| Ratio | | 0.967 |
| 9f507ee, alone on the same machine afterwards (not side by side) | 31.2 minutes | 189.0 minutes |
| 980233a, second pair | 55.2 minutes | 208.5 minutes |
| 2a661ea | 57.0 minutes | 210.2 minutes |
| Ratio | | 1.008 |
| 980233a, third pair | 52.8 minutes | 197.9 minutes |
| ffdf970 | 55.6 minutes | 200.6 minutes |
| Ratio | | 1.014 |
| 980233a, fourth pair | 54.0 minutes | 200.4 minutes |
| 3ad7c4a | 55.8 minutes | 203.5 minutes |
| Ratio | | 1.015 |

Both runs ran at once, each in its own clone with an empty HOME and CI=true, and both include
set-up, netlists, layout, extraction, DRC, LVS, the unit tests and the planted faults. Other work
shared the machine for part of the time, so the absolute figures are not those of an idle machine,
but both runs saw the same load. The same run of 980233a took 72.2 CPU minutes on the machine where
it was first made, so this machine is about three times slower. The commits after e9c6d7e lengthen
the model bench's (64, 64) floor run from 1 to 1.5 us (about 2.6 CPU minutes on this machine, 1.2% of
the run) and otherwise change only documents, the open list and the plot script. The run of 9f507ee
had the machine to itself, so its CPU time is not comparable with the pair above. The second to
fourth pairs each ran with nothing else on an eight-core machine (in the fourth, 980233a started 45 s
ahead so that the two package installs did not collide), and all three read above the 1.0 that holds
until the LO buffers and op-amps are drawn; this stands on the open list as `cpu_time`.
Against 980233a, the trim's two split pairs take the place of the runs at codes 0 and 127, the match
and trim benches sweep the ladder's codes in one DC sweep, and the model's block decks run the LNA in
the same process. A run pinned to two cores was not made for this commit.
