# ilotxclock

ilotxclock is transistor-level clocking IP on SKY130. Its first product is the 3.2 GHz transmit clock of a 6.4 Gb/s half-rate serializer at 1.8 V: a bang-bang digital PLL around an LC DCO. A 100 MHz reference is compared with the DCO divided by 32 in one sampling flop, a gear-shifted PI filter turns the early/late bits into a tuning word, and a third-order delta-sigma modulator dithers the word's 7-bit fraction onto a 16-unit fine capacitor bank, shuffled by data weighted averaging. A 9-bit binary coarse bank sets the band. The analog blocks are hand-written SPICE, the logic is SystemVerilog co-simulated in ngspice through d_cosim and Verilator.

```
 ref ──┬──────────────────────────► bbpd (REF sampled by ckv32) ── early ──┐
       └─► snapshot ◄── q[4:0]                                            │
                                              ckv32 domain:  PI filter ─► dsm3 + LFSR ─► DWA
                                                                                  │ f_sel[15:0]
  bias ─► dco_core (pair, coarse bank, fine bank) ◄── f[15:0] ◄── retime (delayed ckv32)
              │ tp/tn (coil: pi model)
              ▼
          cml2cmos ──► ck_ser (serializer) and ck_div ──► divider (5 TSPC /2) ──► q[4:0], ckv32 = q4
```

## Results

Every figure comes from the schematic or from the model fitted to schematic block runs, since no block is drawn yet. The run is the clean-clone run of `.ci/run` at commit c63d807, whose design is the one committed here. It ended in `SIGNOFF OPEN` with 358 tests passed, 25 of the 35 specification items met and 4 of 4 faults caught; every failure stands in `signoff/pending`. ss_cold (ss, 1.71 V, -40 C, res and cap high, coil Q 10) is the fourth sign-off corner of the locked limits. The bias, the buffer and the fine unit changed for it (commit 4b137e6; design notes, Bias over the corners), and the loop bench now presets the loop deck's own word (commit 5d4b093), so every column moved from the earlier runs.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | From |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.12 | 2.776 | 2.490 | 3.112 | 2.491 | schematic |
| range_high (GHz) | at least 3.28 | 3.613 | 3.358 | 3.893 | 3.377 | schematic |
| band_overlap (MHz) | at least 0.5 | 0.832 | 0.561 | 0.873 | 0.680 | schematic |
| fine_step (MHz) | at most 0.5 | 0.408 | 0.468 | 0.338 | 0.483 | schematic |
| device_voltage (V) | at most 1.95 | 1.806 | 1.719 | 1.895 | 1.713 | schematic |
| duty_cycle (%), 5 mismatch samples | 47 to 53 | 50.19 to 50.55 | 50.66 to 51.11 | 49.87 to 50.27 | 50.31 to 50.67 | schematic |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | 1 | schematic |
| lock_phase (ps peak to peak) | at most 10 | 2.07 | 2.58 | 1.80 | 3.19 | schematic |
| power (mW) | at most 90 at tt (stretch 15) | 14.07 | | | | schematic |
| mismatch_spur (dBc), 4 samples | at most -45 | -65.96 to -65.85 | -64.78 to -64.73 | -67.59 to -67.42 | -64.51 to -64.45 | model |
| jitter (ps rms, 10 kHz to 50 MHz, an estimate) | at most 1.5 (stretch 1.2) | 0.440 | 0.498 | 0.371 | 0.578 | model |
| lock_time (us), worst of 40 starts | at most 10 | 9.10 | 8.70 | 8.78 | 8.93 | model, RTL in cocotb |
| bandwidth (MHz) | 1 to 4 | 1.74 | 1.90 | 1.49 | 1.92 | model |
| peaking (dB) | at most 1 | 0.57 | 0.52 | 0.47 | 0.57 | model |
| agreement (%), model against transistors | at most 20 | 13.46 | 13.23 | 6.61 | 13.63 | model and schematic |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | | RTL |
| bbpd_hysteresis (ps), the project's own | -1 to 1 | 0.18 | -0.09 | -0.05 | -0.02 | schematic |

The project's own block rows held at tt, ss_hot and ff_cold in the same run: the divider divides from 2.6 to 3.6 GHz and restarts in 29 cycles with its first q4 edge 77, 236 and -42 ps from REF, the snapshot's summed count is off by at most 1 cycle with the word stable 9.6 ns after its strobe, the phase detector flips at -2.65, -2.65 and -1.45 ps with no wrong decision and its two sweep directions within 0.2 ps, and the retime flops capture every word with 200 ps or more of hold margin. At ss_cold the snapshot, the phase detector (flip point -7.9 ps) and the retime (197.1 ps of hold margin) hold their rows. The divider's first stage divides by 3 at 3.6 GHz there, so the divider bench stops and its four rows are listed; the DCO itself reaches only 3.38 GHz at ss_cold.

The loop bench presets the integrator at the word at which the loop deck itself runs at 3.2 GHz. In CI's run at commit 4b137e6 it still took the oscillator deck's fit, which lay about 0.4 unit off at ss_cold and ff_cold: there the middle gear fell back to acquisition inside the run, ss_cold did not lock (14.28 ps peak to peak) and ff_cold locked with 9.87 ps (design notes, Loop at ss_cold and ff_cold).

The loop filter has three gears. It leaves acquisition on a swing of the phase detector, settles the frequency in a middle gear, and takes the fine gains of 1/16 and 1/2048 unit, from the middle gear's mean word, once the middle gear's decisions balance and change sign often (see `doc/design_notes.md`, "Loop gains"). Bandwidth and peaking are met with them at every corner. Band search reads its last error at the corner's own counts per coarse LSB, so targets near a band edge need at most one band move after it. The loop bench also runs the model from the transistor loop's presets and start error and prints the agreement of the two starts (defined in `doc/datasheet.md`, "Loop model"). The reference spur and the flow are not built.

The closed loop runs every analog block on transistors with the logic in d_cosim. It finds its band by simulation and presets the coarse code. It presets the integrator at the word at which the loop deck itself runs at 3.2 GHz, read from the deck's ckv32 frequency from 300 to 400 ns in a run with the presets held, since the deck's DCO creeps for some 300 ns after its start. It then places REF so that ckv32 starts about 24 ps late and runs 71 reference cycles, so that the last 20 lie in the fine gear. Lock needs every count right, the phase within 10 ps peak to peak, under 1 ps of drift and a mean fine code of 4 to 11. The start error is measured from where the phase settles, and the start ratio divides it by half the settled peak-to-peak phase. The drift is the mean phase of the judged window's second half less its first half's.

| Loop run | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| coarse code, integrator preset (fine code) | 205, 9.45 | 63, 8.42 | 437, 8.64 | 69, 5.98 |
| preset from the oscillator deck's fit, not used (fine code) | 9.45 | 8.43 | 8.19 | 5.61 |
| fine gain (MHz a unit) | 0.391 | 0.446 | 0.331 | 0.465 |
| start error (ps), start ratio | 31.7, 30.7 | 29.8, 23.2 | 33.0, 36.6 | 63.8, 40.0 |
| settled phase (ps), mean fine code | -9.67, 9.50 | -10.38, 8.40 | -6.52, 8.70 | -15.83, 5.95 |
| drift over the judged window (ps) | 0.31 | -0.33 | -0.14 | -0.31 |
| minutes in CI | 19 | 18 | 22 | 19 |

Every corner has settled when it is judged, with 1.8 to 3.2 ps of phase peak to peak in the fine gear. The settled phase sits 7 to 10 ps early on the 0.9 V crossings at the first three corners and 16 ps early at ss_cold, because the sense-amplifier flop decides on the slope of the heavily loaded q4 edge, which is slowest there.

![Lock transient at tt](doc/plots/lock_transient.png)

The lock transient is generated by `python3 -m txpll.plots RUN_FOLDER doc/plots` from the tt loop folder of CI's run at commit c63d807, with the model's start from the same presets drawn beside it. The phase noise by source (`doc/plots/jitter_spectra.png`, from the tt model folder of the same run) comes from the same command on a model folder.

## Getting started

On a fresh machine of the project's kind, from a clone:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the Verilator library for d_cosim, and runs the closed loop on transistors at the typical corner |
| `make test` | installs the same, builds the library, and runs the tests (`pytest`) |

`make blocks` runs every block bench at tt, and `make signoff` runs the whole sign-off with every core. `make loop_top` runs the whole logic, `txpll_top` from its register block in preset mode, in the closed loop on transistors at tt for 4.4 us, outside CI (`benches/loop_top.py`; design notes, section Whole logic on transistors). `make crossings` runs the DCO and buffer benches at the four crossings of the supply, temperature and passive ranges, and `make crossings_blocks` the divider, snapshot, phase detector and retime benches, both outside CI (design notes, section Crossings).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. `signoff run signoff/txpll.toml` judges every row of the specification at every corner, and only `SIGNOFF PASS` on its last line is signed off. Until the whole specification is built the verdict is `SIGNOFF OPEN`: each row that is unmet or not built yet stands in `signoff/pending` with its reason, and CI prints that list. The limits in `signoff/txpll.limits.toml` are a copy of the locked file and are never edited here.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `rtl/` | the loop, the start-up, band-search, lock and register logic, and the d_cosim wrappers of `txpll_loop` and `txpll_top` |
| `benches/` | command benches that signoff runs at each corner |
| `txpll/` | the Python package behind the benches: ngspice runner, measurements, the edge-by-edge model and the noise estimate |
| `tests/` | pytest tests, Icarus test benches, the cocotb logic bench and deliberate faults |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design notes, design review and failure log |

## Run time

The closed loop on transistors is the longest run. The loop deck holds about 570 MOSFETs (kit cells included) besides the bank resistors and MIMs and runs about 50 steps a DCO cycle for 718 ns, almost all of it device evaluation. The loop bench is listed first in `signoff/txpll.toml`, so its corners start at once. In the clean-clone run of `.ci/run` at commit ca9f44f on the eight cores of the machine of this work, the whole of CI took 25 minutes, with the loop corners at 17 (tt), 16 (ss_hot) and 19 (ff_cold) minutes and every other bench done by the 12th minute of sign-off. That machine ran the loop deck at about 1.2 s of CPU a nanosecond. The same work took 56 minutes in the clean-clone run at commit 1c399bb, on a machine that ran the deck at about 3 s a nanosecond, and the landing of that work took 61 minutes in the project's CI. The 30-minute aim therefore holds on the machine of this work and not on the slower one, with the loop unchanged. The two-run form, which would hold it on either, is not built and stands in `signoff/pending`.

Three things stand in the way of its transistor run, which would start in lock in the fine gear from a settling run on fitted models. The logic can now start there (`start_fine`), and a fine gear that loses the phase falls back to the middle gear rather than to acquisition. But in the model on the tt test tank (`tests/cases/tank_tt.json`, 100-cycle runs with `start_fine`, by hand with the logic of commit 22cc9e6) such a start stays in the fine gear only with the word within about 0.05 unit and the start error inside a window about 4 ps wide, -1 to +3 ps late at the exact word. The loop deck's DCO settles 0.03 to 0.41 unit from where the oscillator deck's fit puts it (preset against mean fine code in the table above), so the word would have to be measured in the loop deck itself. The loop deck's flip point is 7 to 9 ps from the phase detector bench's (the settled phase in the table above against the detector offset in the datasheet), since the detector decides on the slope of the loaded q4 edge, so the phase would need a REF sweep in that deck too. And for its first 40 ns or so the deck's DCO runs 1 to 2 units slow (the transistor start against the model's in `doc/plots/lock_transient.png`), so the release would wait for it.

Simulator settings gain little. ngspice's device bypass took 12 % off a 60 ns run of the tt loop deck, but in a whole run with it the divider missed its start after the restart (the first ckv32 edge came at 36 ns instead of 7.7 ns), so it is not used. Gear integration made the run slower. Device evaluation is three quarters of the time (`rusage all` on a 24 ns run: 45 s of 60 s in matrix loads, 3428 equations). The retime block is 184 of the deck's MOSFETs; a 108 ns run of the tt loop deck of commit d468c23 without it (schematic, by hand, 16 resistors in its place, measured only) took 56.5 s against 87.6 s. The step rate also depends on the machine: on the machine of this work a 308 ns run of the tt loop deck of commit d468c23 (schematic, by hand) took 374 s (1.2 s a nanosecond), and eight 48 ns runs side by side took 50 to 59 s each against 46 s alone, so the 3 s a nanosecond of the CI machine comes from a slower machine, not from sharing it.

| CI step, clean-clone run at c63d807 on eight cores, nothing else running | Minutes |
|---|---|
| packages, the Verilator libraries and the tests (`make test`, 358 tests) | 1 |
| sign-off: every bench at every corner and sample, in parallel, the closed loop last to finish | 24 |
| sign-off: faults (four) | 2 |
| in all | 26.5 |
| sum of the bench runs of sign-off on one core each (loop 19, 18, 22 and 19; model 6, 5, 6 and 6; every other bench 26) | 126 |

The loop runs at four corners, and each loop corner now holds a 400 ns timing run with the presets held before its 718 ns closed-loop run, which adds about 6 minutes a corner. The clean-clone run at commit c877b1f, with the short timing run, took 19 minutes (loop corners 11 to 14 minutes, sum of bench runs 96 minutes), and the run at commit 4b137e6 took 35 minutes with a by-hand loop run and `make crossings` beside it, so the machine's load moves CI's time by as much as the design does.
