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

Figures from the schematic (no layout is drawn yet), run by `signoff sim signoff/txpll.toml BENCH --corner CORNER` on the commit named in the last column, or by CI where that is said. The closed-loop figures come from `benches/loop.py` at tt with the corner header and the committed netlists, run by hand before CI ran it.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low (`dco_range.f_low_ghz`) | at most 3.12 GHz | 2.764 | 2.482 | 3.095 | dco_range, c3abd14 |
| range_high (`dco_range.f_high_ghz`) | at least 3.28 GHz | 3.596 | 3.339 | 3.887 | dco_range, c3abd14 |
| band_overlap (`dco_range.overlap_mhz`) | at least 0.5 MHz | 0.980 | 0.732 | 1.028 | dco_range, c3abd14 |
| fine_step (`dco_range.fine_step_mhz`) | at most 0.5 MHz | 0.435 | 0.494 | 0.369 | dco_range, c3abd14 |
| duty_cycle (`buffer.duty_pct`), 5 mismatch samples | 47 to 53 % | 50.32 to 50.77 | 50.38 to 50.86 | 50.30 to 50.73 | buffer, 425dd25 |
| power (`loop.power_mw`) | at most 90 mW | 13.1 | | | loop by hand, 84e71c1 |
| lock_typical (`loop.locked`) | 1 | 1 | | | loop by hand, 84e71c1 |
| lock_phase (`loop.phase_pp_ps`) | at most 10 ps | 8.75 | | | loop by hand, 84e71c1 |
| logic_reset (`logic.reset_unknowns`) | 0 | 0 | | | logic, fe5afa9 |

The lock run at tt started 26.5 ps from REF, 36 ps from where the loop settled (about 8 times the settled limit cycle's amplitude), found coarse code 204 with the integrator preset at fine code 7.21, and settled at a mean fine code of 7.35 with every reference cycle counting 32 DCO cycles. The rows for spurs, jitter, lock time, bandwidth, peaking, model agreement, the logic bench and the flow wait for parts that are not built yet, and `lock_corners` for the runs at ss_hot and ff_cold. `signoff/pending` lists each with its reason.

![Lock transient at tt](doc/plots/lock_transient.png)

Block figures that no row judges, from the same benches:

| Block | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| DCO | fine step per unit (MHz) | 0.397 | 0.451 | 0.337 |
| DCO | coarse LSB (MHz) | 1.71 | 2.32 | 1.22 |
| DCO | tail current (mA) | 2.83 | 3.17 | 2.58 |
| DCO | differential swing, peak (V) | 0.72 | 0.74 | 0.69 |
| DCO | largest voltage across a device (V), budget 1.95 at ff_cold | 2.17 | 2.09 | 2.25 |
| Buffer | supply (mA) | 1.70 to 1.88 | 1.69 to 1.79 | 1.69 to 1.88 |
| Buffer | input capacitance per side (fF) | 6.1 to 6.4 | 6.2 to 6.4 | 5.8 to 6.2 |
| Phase detector | offset (ps) | -1.13 | -1.15 | -0.39 |
| Phase detector | clock to output, rising (ps) | 189 | 276 | 143 |
| Retime | ckv32 to fine line (ps) | 369 | 490 | 286 |
| Retime | skew of the 16 lines (ps) | 3.3 | 7.8 | 0.6 |

The phase-detector figures at ss_hot and ff_cold and the retime figures there were run by hand with the same header and netlist, before the divider existed for signoff's netlist.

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

RUNTIME_TABLE
