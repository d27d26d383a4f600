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

Every figure comes from the schematic, since no block is drawn yet. The run is CI's `signoff run signoff/txpll.toml` at commit 8e983de, whose design is the one committed here (later commits change only the pending list, the `dco_range` bench's handling of a bank that misses the range, and documents).

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| range_low (`dco_range.f_low_ghz`) | at most 3.12 GHz | 2.764 | 2.482 | 3.094 |
| range_high (`dco_range.f_high_ghz`) | at least 3.28 GHz | 3.596 | 3.339 | 3.887 |
| band_overlap (`dco_range.overlap_mhz`) | at least 0.5 MHz | 0.980 | 0.732 | 1.028 |
| fine_step (`dco_range.fine_step_mhz`) | at most 0.5 MHz | 0.435 | 0.494 | 0.369 |
| duty_cycle (`buffer.duty_pct`), 5 mismatch samples | 47 to 53 % | 50.32 to 50.75 | 50.50 to 50.92 | 50.24 to 50.67 |
| lock_typical, lock_corners (`loop.locked`) | 1 | 1 | 1 | 1 |
| lock_phase (`loop.phase_pp_ps`) | at most 10 ps | 9.17 | 6.96 | 2.70 |
| power (`loop.power_mw`) | at most 90 mW | 12.4 | 11.9 | 13.6 |
| logic_reset (`logic.reset_unknowns`) | 0 | 0 | | |

The closed loop runs every analog block on transistors with the logic in d_cosim. It finds its band by simulation (band search is not built), presets the coarse code and the integrator, places REF so that ckv32 starts about 24 ps late, and runs 51 reference cycles. The figures of each run are below. The start error is measured from where the phase settles, and the start ratio divides it by half the settled peak-to-peak phase.

| Loop run | tt | ss_hot | ff_cold |
|---|---|---|---|
| coarse code, integrator preset (fine code) | 204, 7.79 | 62, 9.26 | 435, 8.36 |
| fine gain (MHz a unit) | 0.417 | 0.473 | 0.362 |
| start error (ps), start ratio | 35.9, 7.8 | 39.9, 11.5 | 39.5, 29.3 |
| settled phase (ps), mean fine code | -11.6, 7.76 | -15.8, 9.30 | -16.8, 8.55 |
| minutes in CI (pre-runs and loop) | 30.6 | 29.3 | 35.1 |

At tt the phase is still creeping by about 0.3 ps a cycle at the end of the run, so most of the 9.17 ps is the integrator's last approach rather than the limit cycle, and the margin to 10 ps is small. The settled phase sits 12 to 17 ps early on the 0.9 V crossings, because the sense-amplifier flop decides on the slope of the heavily loaded q4 edge.

The rows for spurs, jitter, lock time, bandwidth, peaking, model agreement, the logic bench and the flow wait for parts that are not built yet, and `signoff/pending` lists each with its reason. `doc/datasheet.md` has the block figures.

![Lock transient at tt](doc/plots/lock_transient.png)

## Getting started

On a fresh machine of the project's kind, from a clone:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the Verilator library for d_cosim, and runs the closed loop on transistors at the typical corner |
| `make test` | installs the same, builds the library, and runs the tests (`pytest`) |

`make blocks` runs every block bench at tt, and `make signoff` runs the whole sign-off with every core.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. `signoff run signoff/txpll.toml` judges every row of the specification at every corner, and only `SIGNOFF PASS` on its last line is signed off. Until the whole specification is built the verdict is `SIGNOFF OPEN`: each row that is unmet or not built yet stands in `signoff/pending` with its reason, and CI prints that list. The limits in `signoff/txpll.limits.toml` are a copy of the locked file and are never edited here.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `rtl/` | loop logic and the d_cosim wrapper |
| `benches/` | command benches that signoff runs at each corner |
| `txpll/` | the Python package behind the benches: ngspice runner, measurements, modulator reference |
| `tests/` | pytest tests, Icarus test benches and deliberate faults |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design notes, design review and failure log |

## Run time

The run time of the closed loop was projected as the design review asked. The first DCO transient of the `dco_range` bench ran at 159 steps a second with 301 devices at tt. The loop deck holds 562 MOSFETs (kit cells included) besides the bank resistors and MIMs, and runs about 50 steps a DCO cycle for 518 ns. In CI, with the three corners and the other benches sharing eight cores, it took 29 to 35 minutes a corner, at or over the 30-minute aim. The two-run form for such corners is not built yet and stands in `signoff/pending`.

| CI step | Minutes |
|---|---|
| packages and the Verilator library | about 1 |
| tests (`make test`, 138 tests) | about 1 |
| sign-off: block benches, all corners and samples in parallel | about 1 |
| sign-off: closed loop, three corners in parallel | 35 |
| sign-off: faults | under 1 |
| in all | about 38 |
