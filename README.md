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

Every figure comes from the schematic or from the model fitted to schematic block runs, since no block is drawn yet. The run is the clean-clone run of `.ci/run` at commit 6fb8ffd, whose design is the one committed here (only the documents and `signoff/pending` changed after it). It ended with 435 tests passed, 24 of the 36 specification items met and 4 of 4 faults caught. Two rows failed that were not yet listed, bandwidth at ff_cold and agreement at ss_cold, and now stand in `signoff/pending` with every other failure. The clean-clone run at commit 625354c, with both listed, repeated every figure and ended in `SIGNOFF OPEN` (62 minutes, with a by-hand loop run at ss_cold beside it). ss_cold (ss, 1.71 V, -40 C, res and cap high, coil Q 10) is the fourth sign-off corner of the locked limits. The bias, the buffer and the fine unit changed for it (commit 4b137e6; design notes, Bias over the corners), and the loop bench presets the loop deck's own word (commit 5d4b093). The loss-of-lock rules, band confirmation, the fine gains, the model's bandwidth and peaking and the loop bench's agreement changed since the run at commit c63d807 (design notes, Fine gains over three amplitudes, Loss of lock, Band confirmation and REF step on transistors).

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | From |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.12 | 2.776 | 2.490 | 3.112 | 2.491 | schematic |
| range_high (GHz) | at least 3.28 | 3.613 | 3.358 | 3.893 | 3.377 | schematic |
| band_overlap (MHz) | at least 0.5 | 0.832 | 0.561 | 0.873 | 0.680 | schematic |
| fine_step (MHz) | at most 0.5 | 0.408 | 0.468 | 0.338 | 0.483 | schematic |
| device_voltage (V) | at most 1.95 | 1.806 | 1.719 | 1.895 | 1.713 | schematic |
| duty_cycle (%), 5 mismatch samples | 47 to 53 | 50.19 to 50.55 | 50.66 to 51.11 | 49.87 to 50.27 | 50.31 to 50.67 | schematic |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | 1 | schematic |
| lock_phase (ps peak to peak) | at most 10 | 1.97 | 2.28 | 1.57 | 2.43 | schematic |
| power (mW) | at most 90 at tt (stretch 15) | 14.07 | | | | schematic |
| mismatch_spur (dBc), 4 samples | at most -45 | -65.96 to -65.85 | -64.78 to -64.73 | -67.59 to -67.42 | -64.51 to -64.45 | model |
| jitter (ps rms, 10 kHz to 50 MHz, an estimate) | at most 1.5 (stretch 1.2) | 0.467 | 0.531 | 0.393 | 0.570 | model |
| lock_time (us), worst of 40 starts | at most 10 | 9.17 | 9.09 | 9.40 | 9.05 | model, RTL in cocotb |
| bandwidth (MHz), worst of REF modulations of 0.3, 1 and 3 ps, fine-gear records only (model bench at 5c2fa5a) | 1 to 4 | 1.14 | 3.84 | none (missed) | 3.86 | model |
| peaking (dB), worst of the same (model bench at 5c2fa5a) | at most 1 | 0.57 | 0.55 | none (missed) | 0.59 | model |
| lock_drops, the project's own (exits and drops in two records of 131072 cycles under a 3 ps REF wander from the worst landing, and transfer records that left the fine gear; model bench at 5c2fa5a) | 0 | 0 | 0 | none (missed) | 5 (missed) | model |
| agreement (%), 4 ps REF step in the fine gear, fitted model against transistors | at most 20 | 7.56 | 4.10 | 9.93 | 35.12 (missed) | model and schematic |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | | RTL |
| bbpd_hysteresis (ps), the project's own | -1 to 1 | 0.18 | -0.09 | -0.05 | -0.02 | schematic |

The project's own block rows held at tt, ss_hot and ff_cold in the same run: the divider divides from 2.6 to 3.6 GHz and restarts in 29 cycles with its first q4 edge 77, 236 and -42 ps from REF, the snapshot's summed count is off by at most 1 cycle with the word stable 9.6 ns after its strobe, the phase detector flips at -2.65, -2.65 and -1.45 ps with no wrong decision and its two sweep directions within 0.2 ps, and the retime flops capture every word with 200 ps or more of hold margin. At ss_cold the snapshot, the phase detector (flip point -7.9 ps) and the retime (197.1 ps of hold margin) hold their rows. The divider's first stage divides by 3 at 3.6 GHz there, so the divider bench stops and its four rows are listed; the DCO itself reaches only 3.38 GHz at ss_cold.

The loop bench presets the integrator at the word at which the loop deck itself runs at 3.2 GHz. In CI's run at commit 4b137e6 it still took the oscillator deck's fit, which lay about 0.4 unit off at ss_cold and ff_cold: there the middle gear fell back to acquisition inside the run, ss_cold did not lock (14.28 ps peak to peak) and ff_cold locked with 9.87 ps (design notes, Loop at ss_cold and ff_cold).

The loop filter has three gears. It leaves acquisition on a swing of the phase detector, settles the frequency in a middle gear, and takes the fine gains of 864/8192 and 8/8192 unit, from the middle gear's mean word, once the middle gear's decisions balance and change sign often (see `doc/design_notes.md`, "Loop gains"). The fine gear falls back to the middle gear after 64 equal decisions, and a change of gear is not a loss of lock. Bandwidth and peaking are the worst over REF modulations of 0.3, 1 and 3 ps with every random source in. A transfer record that leaves the fine gear stays out of bandwidth and peaking and counts under lock_drops. At ff_cold both records of the 3 ps point at 0.71 MHz leave it, since the proportional step slews too slowly there, so ff_cold has no bandwidth, peaking or lock_drops, and at ss_cold the wander record with the 1/f^3 corner tripled leaves the fine gear 5 times (design notes, Wander records). Band confirmation moves while the mean lies more than half a coarse LSB from 7.5, at the counts per LSB that band search measures. The loop bench steps REF by 4 ps once the transistor loop has settled in the fine gear and compares the response with the model fitted at that corner (row agreement, defined in `doc/datasheet.md`, "Loop model"). At ss_cold the transistor loop answers the step at half the model's rate, which is listed. The reference spur and the flow are not built.

The closed loop runs every analog block on transistors with the logic in d_cosim, in the two-run form: a settling run on the model fitted at the corner from the presets 25 ps late, then the loop deck, held to read its own word and flip point, and started in lock in the fine gear 2.5 ps late of that flip point for 10 start cycles, the 20-cycle judged window and the 4 ps REF step. It simulates at most 1000 ns of loop deck a corner (row loop_deck_time). The loop table below and the CI time table come from the single-run bench of commit 23d812c and its runs; the two-run bench's own figures, from by-hand runs at commit 3568295, are in the design notes (section Loop bench in two runs), and no CI run of it has finished yet. Lock needs every count right, the phase within 10 ps peak to peak, under 1 ps of drift and a mean fine code of 4 to 11.

| Loop run | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| coarse code, integrator preset (fine code) | 205, 9.45 | 63, 8.42 | 437, 8.64 | 69, 5.98 |
| preset from the oscillator deck's fit, not used (fine code) | 9.45 | 8.43 | 8.19 | 5.61 |
| fine gain (MHz a unit) | 0.391 | 0.446 | 0.331 | 0.465 |
| start error (ps), start ratio | 31.5, 31.9 | 30.3, 26.6 | 32.9, 42.1 | 64.2, 52.9 |
| settled phase (ps), mean fine code | -9.46, 9.50 | -10.85, 8.50 | -6.43, 8.70 | -16.26, 6.10 |
| drift over the judged window (ps) | 0.17 | -0.19 | -0.03 | 0.06 |
| fine gear from (ns, from the restart at 2 ns) | 517 | 638 | 566 | 653 |
| start against the model's start (%, plotted, not a row) | 12.11 | 11.16 | 5.64 | 11.16 |
| minutes in CI | 40 | 39 | 45 | 39 |

Every corner has settled in the fine gear when it is judged, with 1.6 to 2.4 ps of phase peak to peak. The settled phase sits 6 to 11 ps early on the 0.9 V crossings at the first three corners and 16 ps early at ss_cold, because the sense-amplifier flop decides on the slope of the heavily loaded q4 edge, which is slowest there.

![Lock transient at tt](doc/plots/lock_transient.png)

The lock transient is generated by `python3 -m txpll.plots RUN_FOLDER doc/plots` from the tt loop folder of CI's run at commit 6fb8ffd, with the model's start from the same presets and the fitted model's REF step drawn beside it. The phase noise by source (`doc/plots/jitter_spectra.png`, from the tt model folder of the same run) comes from the same command on a model folder.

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

The closed loop on transistors is the longest run. The loop deck holds about 570 MOSFETs (kit cells included) besides the bank resistors and MIMs and runs about 50 steps a DCO cycle for 1342 ns, almost all of it device evaluation. The loop bench is listed first in `signoff/txpll.toml`, so its corners start at once. In the clean-clone run of `.ci/run` at commit ca9f44f on the eight cores of the machine of this work, the whole of CI took 25 minutes, with the loop corners at 17 (tt), 16 (ss_hot) and 19 (ff_cold) minutes and every other bench done by the 12th minute of sign-off. That machine ran the loop deck at about 1.2 s of CPU a nanosecond. The same work took 56 minutes in the clean-clone run at commit 1c399bb, on a machine that ran the deck at about 3 s a nanosecond, and the landing of that work took 61 minutes in the project's CI. The 30-minute aim held on the machine of this work and not on the slower one, with the loop of 71 cycles. The REF step of row agreement now doubles the loop's run (table below), so it no longer holds on either. The two-run form, which would hold it, is not built and stands in `signoff/pending`.

Three things stand in the way of its transistor run, which would start in lock in the fine gear from a settling run on fitted models. The logic can now start there (`start_fine`), and a fine gear that loses the phase falls back to the middle gear rather than to acquisition. But in the model on the tt test tank (`tests/cases/tank_tt.json`, 100-cycle runs with `start_fine`, by hand with the logic of commit 22cc9e6) such a start stays in the fine gear only with the word within about 0.05 unit and the start error inside a window about 4 ps wide, -1 to +3 ps late at the exact word. The loop deck's DCO settles 0.03 to 0.41 unit from where the oscillator deck's fit puts it (preset against mean fine code in the table above), so the word would have to be measured in the loop deck itself. The loop deck's flip point is 7 to 9 ps from the phase detector bench's (the settled phase in the table above against the detector offset in the datasheet), since the detector decides on the slope of the loaded q4 edge, so the phase would need a REF sweep in that deck too. And for its first 40 ns or so the deck's DCO runs 1 to 2 units slow (the transistor start against the model's in `doc/plots/lock_transient.png`), so the release would wait for it.

Simulator settings gain little. ngspice's device bypass took 12 % off a 60 ns run of the tt loop deck, but in a whole run with it the divider missed its start after the restart (the first ckv32 edge came at 36 ns instead of 7.7 ns), so it is not used. Gear integration made the run slower. Device evaluation is three quarters of the time (`rusage all` on a 24 ns run: 45 s of 60 s in matrix loads, 3428 equations). The retime block is 184 of the deck's MOSFETs; a 108 ns run of the tt loop deck of commit d468c23 without it (schematic, by hand, 16 resistors in its place, measured only) took 56.5 s against 87.6 s. The step rate also depends on the machine: on the machine of this work a 308 ns run of the tt loop deck of commit d468c23 (schematic, by hand) took 374 s (1.2 s a nanosecond), and eight 48 ns runs side by side took 50 to 59 s each against 46 s alone, so the 3 s a nanosecond of the CI machine comes from a slower machine, not from sharing it.

| CI step, clean-clone run at 6fb8ffd on eight cores, nothing else running | Minutes |
|---|---|
| packages, the Verilator libraries and the tests (`make test`, 435 tests) | 2 |
| sign-off: every bench at every corner and sample, in parallel, the closed loop last to finish | 48 |
| sign-off: faults (four) | 2.5 |
| in all | 52 |
| sum of the bench runs of sign-off on one core each (loop 40, 39, 45 and 39; model 8, 8, 8 and 8; every other bench 30) | 226 |

Each loop corner holds a 400 ns timing run with the presets held, the block decks of the fitted model beside its closed-loop run, and the closed-loop run itself, which now lasts 1342 ns: 91 reference cycles to the end of the judged window, since the transistor loop reached the fine gear only at cycles 51 to 65, and 40 after the REF step. That doubles the loop's time against the run at commit c63d807 (26.5 minutes in all, loop 18 to 22 minutes a corner, 71 cycles and no step), and CI is now well over the 30-minute aim. The clean-clone run at commit c877b1f, with the short timing run, took 19 minutes, and the run at commit 4b137e6 took 35 minutes with a by-hand loop run and `make crossings` beside it, so the machine's load moves CI's time by as much as the design does.
