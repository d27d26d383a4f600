# ilotxclock

ilotxclock is transistor-level clocking IP on SKY130. Its first product is the 3.2 GHz transmit clock of a 6.4 Gb/s half-rate serializer at 1.8 V: a bang-bang digital PLL around an LC DCO. A 100 MHz reference is compared with the DCO divided by 32 in one sampling flop, a gear-shifted PI filter turns the early/late bits into a tuning word, and a third-order delta-sigma modulator dithers the word's 7-bit fraction onto a 16-unit fine capacitor bank, shuffled by data weighted averaging. A 9-bit binary coarse bank sets the band, chosen by band search at start-up. The analog blocks are hand-written SPICE, and the logic is SystemVerilog co-simulated in ngspice through d_cosim and Verilator.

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

The figures of the PLL come from the clean-clone run of `.ci/run` at commit 9ec324a (the design committed here; only documents and `signoff/pending` changed after it). Every bench that holds the DCO core simulates the drawn core from its extraction, and the other analog blocks from their schematics. The run passed 695 tests, and the drawn core's configuration ended in `SIGNOFF PASS`. The PLL's ended in an error, because the loop bench stopped at ff_cold before its figures, so rows lock_phase and loop_deck_time had no value there and were not yet listed. They are listed now with every other miss in `signoff/pending`. The clean-clone run at commit 664eadd, whose circuits, benches and logic are those of 9ec324a, gave the same figures at every row and ended in `SIGNOFF OPEN`, with every miss listed. The drawn core alone (`signoff/dco_core.toml`) passes DRC, LVS and row core_range at every corner (260.3, 65.5, 97.8 and 84.7 MHz of margin at tt, ss_hot, ff_cold and ss_cold; datasheet, Layout).

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | From |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.12 | 2.744 | 2.493 | 3.022 | 2.496 | extracted |
| range_high (GHz) | at least 3.28 | 3.540 | 3.345 | 3.740 | 3.365 | extracted |
| band_overlap (MHz) | at least 0.5 | 0.706 | 0.460 (missed) | 0.756 | 0.564 | extracted |
| fine_step (MHz) | at most 0.5 | 0.397 | 0.462 | 0.327 | 0.472 | extracted |
| device_voltage (V) | at most 1.95 | 1.808 | 1.725 | 1.896 | 1.716 | extracted |
| ref_spur (dBc) | at most -45 | -101.3 | -104.2 | -95.9 | -93.9 | extracted |
| duty_cycle (%), 5 mismatch samples | 47 to 53 | 50.19 to 50.55 | 50.66 to 51.11 | 49.87 to 50.27 | 50.31 to 50.67 | schematic |
| power (mW) | at most 90 (stretch 15) | 14.0 | | | | extracted core |
| bias_settle (ns) | at most 80 | 50.8 | 55.7 | 46.2 | 62.7 | extracted core |
| lock_corners (lock_typical at tt) | 1 | 0 (missed) | 0 (missed) | none (missed) | 0 (missed) | extracted core and model |
| lock_phase (ps peak to peak) | at most 10 | 2.39 | 4.08 | none (missed) | 7.64 | extracted core |
| agreement (%) | at most 20 | 11.93 | 77.97 (missed) | none (missed) | 83.40 (missed) | extracted core and model |
| loop_deck_time (ns) | at most 1000 | 995 | 996 | none (missed) | 991 | extracted core |
| mismatch_spur (dBc), 4 samples | at most -45 | -66.15 to -66.09 | -64.84 to -64.76 | -67.82 to -67.64 | -64.66 to -64.59 | model |
| jitter (ps rms, 10 kHz to 50 MHz, an estimate from sensitivities and device noise) | at most 1.5 (stretch 1.2) | 0.458 | 0.530 | 0.384 | 0.590 | model |
| lock_time (us), worst of 40 starts | at most 10 | none (missed) | 10.12 (missed) | 9.20 | 10.07 (missed) | model, RTL in cocotb |
| bandwidth (MHz), fine-gear records at 0.3, 1 and 3 ps | 1 to 4 | 1.11 | 3.75 | none (missed) | none (missed) | model |
| peaking (dB) | at most 1 | 0.59 | 0.52 | none (missed) | none (missed) | model |
| lock_drops | 0 | 0 | 0 | none (missed) | none (missed) | model |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | | RTL |

The drawn core moved several loop figures that held on the schematic. In the model, 2 of the 40 lock starts at tt (landing at mean code 4.6) did not lock within 45 us, lock time at ss_hot and ss_cold went just over 10 us, and at ff_cold and ss_cold both 3 ps transfer records at 0.708 MHz left the fine gear, so bandwidth, peaking and lock drops have no figure there. The closed loop on transistors at tt held 2.39 ps peak to peak with 0.16 ps of drift, but its start check read no correction, at ss_hot and ss_cold it drifted -1.29 and -3.58 ps over its judged window, and at ff_cold the bench stopped before its figures. Band overlap at ss_hot is 0.46 MHz, since the carry into bit 6 steps 1.09 LSB there. Each miss stands in `signoff/pending` with its attempts.

The block rows of the project's own hold at every corner but one. The snapshot's summed count is off by at most 1 cycle, the phase detector flips at -1.45 to -7.9 ps with its hysteresis within 0.18 ps, the retime keeps 197 ps or more of hold margin while `f_sel` changes 0.5 ns or more after ckv32, which the logic's flow must hold, and the bias settles within 63 ns of enable against the sequencer's 160 ns wait. The divider's first stage divides by 3 at 3.6 GHz at ss_cold, so the divider bench stops there and its four rows are listed. The logic's flow is not built yet.

The closed loop runs every analog block on transistors with the logic in d_cosim, in two runs. A settling run on the model fitted at the corner takes the loop from 25 ps off into lock. The loop deck then reads its own word and flip point with the logic held, starts in the fine gear close to lock, and is judged over 20 cycles before a 4 ps REF step that row agreement compares with the model started from the same logic state. Lock needs every count right, the phase within 10 ps peak to peak, under 1 ps of drift, a correction of the right sign in the first 10 cycles and a mean fine code of 4 to 11. The design notes give the loop's figures and history (sections Loop gains, Loop bench in two runs, Drawn core).

![Lock transient at tt](doc/plots/lock_transient.png)

`python3 -m txpll.plots RUN_FOLDER doc/plots` draws the lock transient from a loop folder and the phase noise by source (`doc/plots/jitter_spectra.png`) from a model folder. The committed plots come from CI's run at commit 6fb8ffd, before the two-run form.

## Getting started

On a fresh machine of the project's kind, from a clone:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the Verilator library for d_cosim, and runs the closed loop on transistors at the typical corner |
| `make test` | installs the same, builds the library, and runs the tests (`pytest`) |

`make blocks` runs every block bench at tt and `make signoff` the whole sign-off. `make layout` builds the drawn DCO core from its Magic scripts, with its LVS schematic and the merged extraction that the core bench simulates. `make loop_top` runs the whole logic from its register block in the closed loop at tt, and `make crossings` and `make crossings_blocks` run the block benches at the crossings of supply, temperature and passives, all outside CI (design notes, Whole logic on transistors and Crossings).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. `signoff run signoff/txpll.toml` judges every row of the specification at every corner, and only `SIGNOFF PASS` on its last line is signed off. Until the whole specification is built the verdict is `SIGNOFF OPEN`: each row that is unmet or not built stands in `signoff/pending` with its reason, and CI prints that list. `signoff run signoff/dco_core.toml` judges the drawn core, after `make layout` has built its cells from their Magic scripts. `signoff/txpll.limits.toml` and `signoff/dco_core.limits.toml` are copies of the locked limits and are never edited here.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `layout/` | Magic scripts of the drawn cells and the layout plot |
| `rtl/` | the loop, start-up, band-search, lock and register logic, and the d_cosim wrappers |
| `benches/` | command benches that signoff runs at each corner |
| `txpll/` | the Python package behind the benches: ngspice runner, measurements, the edge-by-edge model and the noise estimate |
| `tests/` | pytest tests, Icarus test benches, the cocotb logic bench and deliberate faults |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design notes, design review and failure log |

## Run time

CI installs, builds and tests in about 2 minutes, builds the drawn core in under a minute, and then signs off every configuration, each bench at every corner in parallel. The table gives each bench's wall time summed over its runs, from the run folders' file times of the clean-clone run at commit 9ec324a on eight cores, where the sign-off of the PLL's rows took 29 minutes. Every deck runs one ngspice thread, and the loop and model benches run their block decks in a second process beside the main run.

| Bench | Runs | Wall minutes, all runs |
|---|---|---|
| loop | 4 corners (ff_cold stopped after 7 minutes, see `signoff/pending`) | 77.9 |
| model | 4 corners | 40.9 |
| spur | 4 corners | 9.6 |
| dco_range | 4 corners | 8.6 |
| bias | 4 corners | 8.3 |
| snapshot | 4 corners | 6.9 |
| buffer | 4 corners, 5 samples each | 6.6 |
| mismatch | 4 corners, 4 samples each | 6.1 |
| bbpd | 4 corners | 4.0 |
| divider | 4 corners | 3.3 |
| retime | 4 corners | 1.9 |
| logic | 1 | 0.7 |
| in all, without the faults | | 174.8 |

The whole of CI took 37 minutes and 199 minutes of CPU time (user 192.4, system 6.5, from `time`), with all four of the PLL's faults caught in 5.7 minutes. A whole loop corner on the drawn core takes about 24 minutes against about 17 on the schematic, so with ff_cold run to its end the CPU time would come to about 215 minutes, over the 200 that let a 2-core machine land within CI's 120 minutes. That is not mended yet. The clean-clone run at commit 664eadd, on the same design and on eight cores, took 64 minutes and 349 minutes of CPU time (user 342.5, system 6.4, from `time`): each bench took 1.3 to 2.7 times its wall time in the table, 313 minutes in all without the faults, and a loop corner took 42 to 43 minutes (ff_cold stopped after 17), so that machine ran slower than the one of the table.

The design notes (section Run time) hold the history of CI's time and what was tried to shorten it.
