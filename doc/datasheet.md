# Transmit-clock PLL datasheet

The PLL makes the 3.2 GHz clock of a 6.4 Gb/s half-rate serializer from a 100 MHz reference on SKY130 at 1.8 V. It is a bang-bang digital PLL around an LC DCO with a 9-bit coarse bank and a 16-unit fine bank, whose fine code is dithered by a third-order delta-sigma modulator and shuffled by DWA. Every figure here comes from the schematic, since no block is drawn yet, and names the run that made it. CI's run is `signoff run signoff/txpll.toml` at commit 8e983de.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.8 V, plus or minus 5 % |
| Temperature | -40 to 125 C |
| Reference | 100 MHz CMOS, from a crystal oscillator of about -150 dBc/Hz above 100 kHz |
| Output | 3.2 GHz nominal (N = 32), tuned over 3.12 to 3.28 GHz |
| Output load | ck_ser: two sky130_fd_sc_hd__clkinv_4 inputs and 30 fF of wire |
| Coil | 2 nH differential, centre-tapped, Q of 10 to 12, outside the block |

## Blocks and ports

| Block | Ports | Function |
|---|---|---|
| coil | tp tn ct vss | pi model of the centre-tapped coil |
| dco_core | tp tn vdd vss ibias en c0..c8 f0..f15 | wrapper of dco_pair, coarse_bank and fine_bank |
| dco_pair | tp tn vdd vss ibias en | nMOS cross-coupled pair with a 1:30 tail mirror |
| coarse_bank | tp tn vss c0..c8 | 9 binary bits of one MIM unit geometry, high turns a bit on |
| fine_bank | tp tn vss f0..f15 | 16 units behind a MIM divider, high turns a unit on |
| bias | en vdd vss ibias_dco ibias_buf | resistor-referenced mirror, about 100 uA from each output |
| cml2cmos | tp tn ibias vdd vss ck_ser ck_div | two CML stages, CMOS chain with duty-cycle loop, divider branch |
| divider | ck_div restart q0..q4 vdd vss | five TSPC divide-by-2 stages with a park restart, ckv32 = q4 |
| snapshot | ref ck_div q0..q4 arm restart s0..s4 vdd vss | REF retimed by the DCO clock, count word on one strobe, restart edge |
| bbpd | ref ckv32 early vdd vss | sense-amplifier flop, early = 1 when REF leads ckv32 |
| retime | ckv32 d0..d15 f0..f15 vdd vss | delay cell and 16 TSPC flops driving the fine bank |

The logic (`rtl/txpll_loop.sv`) runs on ckv32 and takes `early`, the presets `coarse_preset[8:0]` and `integ_preset[10:0]` (fine code in 4.7 format) and `rst_n`. It drives `coarse[8:0]` and `f_sel[15:0]`.

| Loop parameter | Acquisition gear | Fine gear |
|---|---|---|
| Proportional step | 2 units | 1/4 unit |
| Integral step | 1/32 unit | 1/64 unit |
| Duration | 16 ckv32 cycles after reset release | from then on |

## Performance

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Lowest frequency, fine code 11 (GHz) | 2.764 | 2.482 | 3.094 | at most 3.12 |
| Highest frequency, fine code 4 (GHz) | 3.596 | 3.339 | 3.887 | at least 3.28 |
| Least band overlap (MHz) | 0.98 | 0.73 | 1.03 | at least 0.5 |
| Largest fine step over 3.12 to 3.28 GHz (MHz) | 0.435 | 0.494 | 0.369 | at most 0.5 |
| Mean fine step (MHz a unit) | 0.397 | 0.451 | 0.337 | |
| Coarse LSB (MHz) | 1.71 | 2.32 | 1.22 | |
| DCO tail (mA) | 2.83 | 3.17 | 2.58 | |
| Tank swing, differential peak (V) | 0.72 | 0.74 | 0.69 | |
| Device stress on the tank, largest gate-source, gate-drain, drain-source or bulk-source (V) | 1.805 | 1.718 | 1.893 | at most 1.95 |
| ck_ser duty cycle, 5 mismatch samples (%) | 50.32 to 50.75 | 50.50 to 50.92 | 50.24 to 50.67 | 47 to 53 |
| Buffer supply, 5 samples (mA) | 1.75 to 1.94 | 1.73 to 1.83 | 1.75 to 1.95 | |

Device stress comes from `signoff sim signoff/txpll.toml dco_range --corner C` at commit 4c01391 (schematic), in which the tank drives the real output buffer and divider. The other rows of this table come from CI's run. The design notes explain why drain-to-bulk voltage is not counted and give each part of the figure.

| Closed loop on transistors | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Locked (every cycle counts 32, phase within 10 ps, mean code 4 to 11) | 1 | 1 | 1 | 1 |
| REF-to-ckv32 phase over the last 20 cycles, peak to peak (ps) | 9.17 | 6.96 | 2.70 | at most 10 |
| Mean fine code in lock | 7.76 | 9.30 | 8.55 | 4 to 11 |
| Analog supply power in lock (mW) | 12.4 | 11.9 | 13.6 | at most 90 at tt |

The loop figures come from a noiseless transient: the phase figures are the loop's own limit cycle and settling, not random jitter.

Integrated jitter, spurs, lock time from cold start, loop bandwidth and peaking need the edge-by-edge model, which is not built yet, so no figure is given for them. No random jitter is quoted: ngspice's devices are silent in transient, and the jitter of a noiseless run is not random jitter.

## Known limits of this version

- At the crossings run outside CI, the output buffer gives no clock from the smallest tank swing at ss, 1.71 V and -40 C, the DCO swings only about 0.2 V at the bottom of its range in the cold with res and cap high, and device stress reaches 1.955 V at ss, 1.71 V and 125 C with res and cap low. The design notes list these under Crossings.
- The snapshot's summed count is off by 2 at ss_hot in its own bench (limit 1).
- Band search, the sequencer, lock detection and the register block are not built. The closed-loop bench finds the band by simulation and presets the coarse code and the integrator.
