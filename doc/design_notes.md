# Design notes

The PLL follows the DCO study cited in the specification, "Analysis on Influence of Capacitor Switching in Digitally-Controlled Oscillator Using Behavior-Level Simulation" (IEICE Transactions A, 2011), in its modulator, its unit bank with DWA and its retimed bank switching. This note lists where we depart from that study and why.

## Changes from the study

| Study (sections 2 to 5) | This design | Reason |
|---|---|---|
| Behavioural negative resistance with a current limit | nMOS cross-coupled pair with a mirrored tail of about 3 mA, the coil's centre tap at vdd | a transistor core that starts at the slow corner and keeps every device under 1.95 V at the fast one |
| Ideal unit capacitors of 10 fF, mismatch drawn from a distribution | kit MIM units with nMOS switches. Fine units sit behind a MIM divider | a fine unit must move the tank by about 0.6 fF per side, which is below the smallest MIM |
| 2.4 GHz from a divide-by-4 clock | 3.2 GHz from 100 MHz by 32 | the transmitter's half-rate clock |
| Modulator clocked at DCO/4 | modulator, LFSR and DWA clocked by ckv32 (DCO/32) | synthesised sky130hd logic stops near 125 MHz |
| Fine unit of any size | at most 0.5 MHz a unit at every corner over 3.12 to 3.28 GHz | the slower modulator clock leaves more quantisation noise in band |
| Integer code alone sets the coarse frequency | a 9-bit binary coarse bank, set by band search and then held | the fine range is only about 3.5 MHz, and the corners move the tank by hundreds of megahertz |
| Thermometer encoder from a 4-bit code, then DWA or CLA | DWA only, over 16 units, counts 0 to 16 | the study found DWA spreads the mismatch spur into the shaped noise, where CLA does not |
| Third-order modulator of the cited form | the same NTF, realised as three integrators with coefficients 2, 1.5 and 0.4 in integer arithmetic scaled by ten | the NTF is then exactly the stated one, with no rounded coefficient |
| Period-31 LFSR on the fraction LSB | the same, added one LSB below the 7-bit fraction | it removes the eight-cycle tone at code 0.5, at a mean offset of half an LSB |
| Bank switched on a delayed divided clock | retime block of 16 TSPC flops on a delayed ckv32 | the bank then moves at a fixed point of the tank swing |

## Device voltage

The coil's centre tap sits at vdd, so the tank swings about vdd and each drain of the pair rises above the supply by its single-ended peak. The kit models its 1.8 V devices for gate-source, drain-source and bulk-source voltages up to 1.95 V, and we hold gate-drain to the same value because it stresses the same oxide at the other end of the channel. Drain-bulk is not held to 1.95 V. A drain above vdd against the grounded p-well reverse-biases the n-diffusion to p-well junction, which the kit models with its 5.5 V diode (`diode_pw2nd_05v5`).

The dco_range bench prints the largest of these four voltages as `device_stress_v` (row device_voltage). It covers every MOSFET with a terminal on the tank: the cross-coupled pair, its tail, both switches of each coarse bit and each fine unit, and the input pair of cml2cmos. The devices are listed once, by instance path, in `tank_devices()`, and the bench reads their nodes from the subcircuits, so a change of wiring in circuits/ is followed without editing the bench. Every oscillator run of the bench counts (both ends of the range, code 256 and the preset band, each at fine codes 4 and 11). In these runs the tank drives the real cml2cmos, whose ck_ser goes into two sky130_fd_sc_hd__clkinv_4 inputs and 30 fF of wire and whose ck_div goes into the divider.

Each run is read from 5 ns on. The bench starts the tank from an `.ic`, which puts tens of milliamperes through the coil, and for the first few nanoseconds the tank swings far past anything the oscillator does in use (3.4 V differential at tt). The bench also prints `drain_junction_v`, the largest drain-to-bulk voltage of the same devices. No row reads it, and it is given only for comparison with the 5.5 V junction.

The figures below come from `signoff sim signoff/txpll.toml dco_range --corner C` at commit 4c01391, on the schematic.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Gate-source (V) | 1.800 | 1.710 | 1.890 | |
| Gate-drain (V) | 1.805 | 1.718 | 1.893 | |
| Drain-source (V) | 1.199 | 1.225 | 1.245 | |
| Bulk-source (V) | 1.108 | 0.937 | 1.245 | |
| `device_stress_v` (V) | 1.805 | 1.718 | 1.893 | at most 1.95 |
| `drain_junction_v` (V) | 2.304 | 2.148 | 2.465 | not held |
| Lowest frequency (GHz) | 2.774 | 2.489 | 3.109 | at most 3.12 |
| Highest frequency (GHz) | 3.619 | 3.358 | 3.916 | at least 3.28 |
| Least band overlap (MHz) | 0.982 | 0.709 | 1.027 | at least 0.5 |
| Largest fine step (MHz) | 0.435 | 0.494 | 0.369 | at most 0.5 |

At all three corners the worst is the gate-drain voltage of an on fine switch. Its gate sits at vdd and the tank current pulls its drain a few millivolts below ground, so the 57 mV of margin at ff_cold is set by the supply rather than by the swing. The pair's drains set `drain_junction_v`, at coarse code 0 where the swing is largest. The real buffer loads the tank less than the 30 fF a side that stood in for it before, so every band moved up by 0.3 to 0.8 % from CI's run at commit 8e983de. The low end at ff_cold rose from 3.094 GHz to 3.109 GHz, which leaves 11 MHz under the 3.12 GHz limit.

## Divider restart

The plan held the divider in a forced state during restart. A state forced at an arbitrary phase shortens whichever level it interrupts, so a runt on ckv32 cannot be ruled out that way. Instead, while `restart` is high the chain keeps counting and parks at state 28 (q4 to q0 = 11100) with q0 held low, which only stretches levels. The snapshot drops `restart` for the one DCO cycle after the third ck_div edge that follows REF, and q4 rises on the 29th DCO edge after that, one ripple delay after the next REF edge. While `arm` is high the divider is held 0 to 31 cycles the first time and 0 to 1 cycles at each later REF edge, so the sequencer must hold `arm` for at least two reference cycles and drop it just after a REF edge, and it must ignore the snapshot word while the chain is parked.

## Loop gains

The loop is a bang-bang PI loop in three gears. One fine unit (0.39 MHz at tt, 0.45 MHz at ss_hot) moves the ckv32 phase by 1.2 to 1.4 ps per reference cycle, and a decision reaches the bank two ckv32 cycles later, one in the logic and one in the retime flops.

| Gear | Proportional step | Integral step | Entered |
|---|---|---|---|
| Acquisition | 4 units | 1/32 unit | at release, and after a run of 32 equal decisions in the middle gear |
| Middle | 1/4 unit | 1/64 unit | on a swing of the detector (three decisions one way, then three the other) once the sequencer allows it, and after a run of 32 equal decisions in the fine gear |
| Fine | 1/16 unit | 1/2048 unit | on the first sign change after 24 cycles in the middle gear, with 7 to 9 of the last 16 decisions early and five or more sign changes among them |

The fine gains come from the edge-by-edge model, where they give 1.77, 1.98 and 1.59 MHz of bandwidth and 0.59, 0.53 and 0.52 dB of peaking at tt, ss_hot and ff_cold (CI's run at commit 1c399bb, model). The first-cut fine gains (1/4 and 1/64 unit, now the middle gear) gave 7 to 9 MHz and 3 to 3.7 dB, because at that step the proportional path alone sets the bandwidth and the two cycles of latency take most of the phase margin.

We shift on a swing because, with two cycles of latency, the acquisition gear's limit cycle has runs of three decisions, so a run of three each way is the first sign that the phase has come round the detector's flip point. A count of cycles (16 in the first cut) handed over while the phase still slewed at 2.6 ps a cycle. The swing alone is not enough for the fine gear, though. After a long phase slew the acquisition integrator can sit 0.4 unit from the word that the loop needs, and the fine gear's integral step would take some 800 cycles to walk that off while the phase drifts by several picoseconds. The middle gear's integral step absorbs it, and the fine gear follows only once the middle gear's decisions are balanced (7 to 9 early of the last 16), since an imbalance is the proportional step making up a frequency error. Without that condition the transistor loop at ff_cold (24 cycles in the middle gear, then the next sign change) reached the fine gear with a residual error, drifted at 0.25 ps a cycle and fell back to acquisition after 32 late decisions. In the model, runs from presets that start 25 ps early, 25 ps late and 10 ps early all stay within 1.5 ps of the flip point from about the 17th cycle on and reach the fine gear between cycles 32 and 50. Balance alone still let the fine gear start badly in two ways. A window of two long runs (eight early, eight late) is balanced while the phase swings through the detector, and the middle gear's integrator, which swings by about 0.06 unit, can hand over 1/16 unit or more from the word the loop needs. Then the fine gear's KP just cancels the error, the phase sits a picosecond or two to one side of the flip point, and after 32 equal decisions the filter falls back to acquisition. The model's start from the ss_hot presets 5 ps later than the loop bench's did so, and so did lock-sweep starts at ff_cold. So the window must also change sign five times or more, and the fine gear starts from the mean tuning word of the window, which the filter works out from the integrator and the window's decisions. With both, the model's starts from the presets of every corner, 10 ps either side of the bench's own, reach the fine gear between cycles 37 and 57 and stay there.

In `txpll_top` the sequencer allows the shift only once the band is confirmed, and the loop monitor only after a 64-cycle window with no run over 8 decisions and 24 to 40 early decisions, so that the phase was not slewing through it. On the swing the integrator takes that window's mean word, which in the logic bench lies within 0.04 unit of the needed one. A run of 32 equal decisions in the middle gear means that the loop has lost the frequency, and the filter drops back to acquisition. In the fine gear the same run only says that the fine gear's step is too small for what happened: its proportional step slews the phase 0.078 ps a reference cycle, so 32 decisions correct 2.5 ps, and a REF phase step of 5 ps or a drift faster than its integral can follow (about 0.05 unit a microsecond) ends it. The fine gear therefore falls back to the middle gear, which counts 32 decisions of its own before acquisition (design review, R7). In `txpll_top` the loop monitor still ends lock whenever the filter leaves the fine gear; the loss rules that R7 asks for are not built yet.

The acquisition step of 4 units halves the phase slew after a divider restart, which starts ckv32 77 to 555 ps from REF (divider bench, tt and ss_hot). In hand runs of the model's lock sweep on the tt tank it took the slowest of the 40 cold starts from 11.0 to 9.8 us, and the balance condition then brought it to 8.6 us (CI's run at commit 401828f, model). At ss_hot the slowest start in that run took 11.35 us, over the 10 us of row lock_time, because the search ended one or two bands off and each band move costs a divider restart, the phase slew after it and two or three monitor windows. The search had rounded its last error at a fixed four counts a coarse LSB, while an LSB is 5.9 counts at ss_hot and 3.1 at ff_cold (256-cycle counts, from the fitted tanks of that run), so a residual of two LSBs at ss_hot became three. The search now reads the error twice, over 64 and then 256 cycles, and takes the counts per LSB from the drop that the first move made. With the fine-gear entry described above, the slowest of the 40 starts took 8.23, 8.62 and 9.08 us at tt, ss_hot and ff_cold (CI's run at commit 1c399bb, model), and 8.23, 8.66 and 9.41 us in hand runs with 16 phases instead of 8 on that run's fitted tanks (`lock.run_sweep`, model). An intermediate version that read over two windows of 128 cycles was not kept. Its last read resolved only about half an LSB, so the logic bench's band-edge case landed a band off, and at ff_cold one start fell back from the fine gear four times and took 14.1 us.

The phase detector now has an inverter pair between each sense-amplifier output and its set-reset latch. Without them the latch loaded the sense amplifier according to its own state, the flip point moved by 4 to 5 ps with the last decision, and no corner settled under a gear shift on a swing. The bench now sweeps both ways, and the flip points lie 0.18, -0.09 and -0.05 ps apart at tt, ss_hot and ff_cold (CI's run at commit 401828f, schematic), against 1 ps for row bbpd_hysteresis.

On transistors, in CI's run at commit 1c399bb (schematic), the loop started 29 to 34 ps from where it settles and locked at all three corners with 1.98, 2.43 and 1.97 ps of phase peak to peak and 0.26, 0.07 and 0.20 ps of drift over the judged window, at tt, ss_hot and ff_cold. Its start agreed with the model's start from the same presets to within 19.1, 16.4 and 5.8 % (row agreement). Most of the difference at tt and ss_hot lies in the first few cycles, where the transistor DCO still runs 1 to 2 units slow after the deck starts from its operating point. The first cut had been judged with 3 to 4 ps of drift and 7 to 9 ps peak to peak.

## Whole logic on transistors

The loop bench in CI runs `txpll_loop` alone, from presets, with the divider restarted by the bench, so the sequencer, the snapshot's count into the frequency monitor, lock detection and the register block meet transistors nowhere in CI (design review R12). Running `txpll_top` there would lengthen every corner several times over: its preset path restarts the divider from arm, whose park leaves ckv32 up to 555 ps from REF for the acquisition gear, the gear waits for a settled 64-cycle window, and the lock flag for a clean 64-cycle window in the fine gear.

`make loop_top` runs that whole path once, outside CI, at tt (`benches/loop_top.py`, configuration `benches/loop_top.toml`). The deck is the loop deck with `txpll_top` in d_cosim (`rtl/txpll_top_cosim.sv`): REF also clocks the logic through two kit inverters, the snapshot's five bits feed the frequency monitor, and arm goes through a kit inverter into the snapshot, whose restart edge restarts the divider. The bench writes the band and the integrator preset through the bus and sets enable and preset mode. The sequencer then runs its shipping waits (16 cycles of bias and 32 of start) and its restart, and the loop acquires from wherever the park leaves it. The bench reads the status register at every REF edge, and the coarse code, mean fine code and summed count at the end, beside its own lock judgement of the last 20 cycles. The bias and the DCO run from the start, since the deck starts the tank from its operating point, so `bias_en` and `dco_en` are read, not wired.

The first run, at commit ca9f44f, found that d_cosim's Verilator shim takes no port wider than 32 bits, which put the DCO at the bottom of its range (failure log, Closed loop). In that run the sequencer still went from bias through start and restart to acquisition at the REF edges its waits give (edges 8, 24, 57 and 64 after the writes at edges 4 to 6), and the bus read back coarse code 204, as written. The run with the mended wrapper (`make loop_top` at commit a7fd14b, schematic, about 110 minutes beside CI) locked. The sequencer reached LOCKED at REF edge 378 and the lock output rose at 3.77 us. After the writes at edges 4 to 6 it had passed through bias, start and restart at edges 8, 24 and 57, and reached acquisition at edge 64. The park restart put the first ckv32 edge 254 ps late of REF, and the phase came within 10 ps of its settled value about 70 cycles later. At the end the bus read coarse code 204, a mean fine code of 958/128 = 7.48 and a summed count of 2048 over 64 cycles, which is 32 a cycle. Over the last 20 cycles the bench's own judgement gave 1.88 ps peak to peak, 0.10 ps of drift, a settled phase of -5.95 ps, a mean fine code of 7.55, every count 32 and 12.4 mW. The bench stopped before printing these, because it judged the whole run, including the cycles before the restart, where ckv32 slips against REF. It now judges from one REF period after arm falls. The figures above come from its saved waveforms, read by hand with the same functions and that window; the mended bench has not been run whole.

## Crossings

Each block's shortest bench also runs once, outside CI, at the crossings of the supply, temperature and passive ranges. For the DCO and the output buffer these corners are in `benches/crossings.toml`, which holds the same cells and benches as `signoff/txpll.toml` and no rows. It sits outside signoff/ because CI signs off every configuration there. `make crossings` runs dco_range and buffer at each crossing, the buffer with two fixed-seed mismatch samples, since `signoff sim` takes no single sample. These corners are not limits of the specification's rows, which hold at the three sign-off corners. A block that stops working at a crossing is recorded here as a finding.

| Crossing | Process | vdd (V) | Temperature (C) | res and cap | coil_q |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | 10 |
| ff_hot_low_supply | ff | 1.71 | 125 | low | 12 |
| ss_hot_cap_low | ss | 1.71 | 125 | low | 10 |
| ff_cold_cap_high | ff | 1.89 | -40 | high | 12 |

The figures come from `make crossings` at commit 4c01391, on the schematic. A dash marks a figure that the bench did not print because it stopped.

| Figure | ss_cold | ff_hot_low_supply | ss_hot_cap_low | ff_cold_cap_high |
|---|---|---|---|---|
| dco_range | stopped at coarse 511, fine 11 | completed | completed | stopped at coarse 511, fine 11 |
| Lowest frequency (GHz) | - | 3.102 | 3.096 | - |
| Highest frequency (GHz) | - | 3.842 | 3.782 | - |
| Least band overlap (MHz) | - | 0.970 | 0.933 | - |
| Largest fine step (MHz) | - | 0.347 | 0.330 | - |
| DCO tail at the preset band (mA) | - | 4.38 | 4.86 | - |
| Swing at the preset band, differential peak (V) | - | 1.14 | 1.05 | - |
| `device_stress_v` (V) | - | 1.894 | 1.955 | - |
| `drain_junction_v` (V) | - | 2.587 | 2.511 | - |
| buffer, ck_ser duty cycle of two samples (%) | no clock in either | 50.42 to 50.76 | 50.77, and one sample unsettled | 50.40 to 50.66 |

Four findings stand. None of the blocks was changed for them.

- At ss_cold and ff_cold_cap_high the DCO barely oscillates at the bottom of its range. At coarse 511 and fine 11 the swing fell from 0.223 to 0.197 V (ss_cold) and from 0.275 to 0.241 V (ff_cold_cap_high) between the two halves of the bench's window, and the bench stops on a decaying oscillation. The same decks, run by hand in ngspice to 40 ns instead of 9 ns, settle at 0.181 V and 0.229 V, so the oscillation holds but is weak. The tail current at these crossings is 1.8 and 1.6 mA, against 2.8 mA at tt, from the waveforms that the stopped runs left. We think the constant-gm reference is the cause, since its current falls as mobility rises in the cold and as the resistors rise at res high. Code 511, with every coarse switch on, is the lossiest tank. The top runs at coarse 0 completed first, at 3.371 GHz with 0.50 V of swing (ss_cold) and 3.465 GHz with 0.56 V (ff_cold_cap_high), read from their waveforms.
- At ss_cold the buffer gives no clock at the bench's small swing (0.25 V single-ended at 3.28 GHz) in either sample, so the bench finds too few edges for a duty cycle. A nominal run of the same deck with the inner nodes saved shows the second CML stage swinging 0.6 V (1.11 to 1.71 V) and the first inverter's output a1 swinging no more (0.4 to 1.05 V), so the inverter chain has no gain left at 3.28 GHz. ck_ser then toggles only while the duty-cycle loop holds a2 near the last inverter's threshold. The loop hunts, and ck_ser sits at one rail for tens of nanoseconds at a time.
- At ss_hot_cap_low `device_stress_v` is 1.955 V, over 1.95 V. It is the gate-source voltage of the buffer's input device xinn at coarse 0 and fine 4 (3.78 GHz), where the tank swings from 0.91 to 2.51 V while the CML tail node stays between 0.45 and 0.60 V. At the preset band (coarse 415) the same device reaches 1.727 V, read from that run's waveforms. At ff_hot_low_supply the same device sets 1.894 V.
- At ss_hot_cap_low one buffer sample stops on the bench's settling check, with the small-swing duty cycle at 51.35 % and then 50.85 % in the last two 10 ns windows. Both values lie within 47 to 53 %, but the duty-cycle loop has not settled by the end of the run.

The divider, snapshot, phase detector and retime benches ran at the same crossings with `make crossings_blocks` at commit 7abf26e (schematic). That commit held a snapshot with a stronger REF retiming stage and bit 0 flop, made for the ss_cold crossing, which was taken out again because the closed-loop deck then found no operating point at ff_cold (see the failure log). The divider and snapshot rows of the table below are therefore those of that snapshot. With the snapshot kept here, the ss_cold crossing reads counts of 32 and 34 in turn, and these two benches have not run again at the crossings. Slow and cold and fast and hot at low supply are the sign-off corners moved with `--at`, and the passive swaps come from `benches/crossings_blocks.toml`. The phase detector at the first two crossings stopped on the sweep's direction check, which then allowed no measured step back at all, and ran again by hand with `signoff sim` at commit 3c5d95e after the check was widened to 0.3 ps.

| Figure | ss_cold | ff_hot_low_supply | ss_hot_cap_low | ff_cold_cap_high |
|---|---|---|---|---|
| divider: wrong divisions, restart cycles | stopped, no ck_div from the buffer | 0, 29 | 0, 29 | 0, 29 |
| divider: first q4 edge after REF (ps), shortest level (%) | - | 64, 86.3 | 238, 80.8 | -40, 87.0 |
| snapshot: summed-count error (cycles), word stable after strobe (ns) | 1, 9.60 | 0, 9.66 | 1, 9.60 | 1, 9.66 |
| bbpd: flip point (ps), hysteresis (ps), wrong decisions | -7.90, -0.02, 0 | -1.73, 0.04, 0 | -2.65, -0.09, 0 | -1.45, -0.05, 0 |
| retime: capture errors, hold margin (ps) | 0, 198 | 0, 283 | 0, 201 | 0, 320 |

With that snapshot every block row held at these crossings except the divider at ss_cold, which has no clock to divide, since the buffer gives none there (the second finding above). The detector's flip point moves to -7.9 ps at ss_cold, inside the 10 ps of row bbpd_offset. The phase detector holds no kit resistor or capacitor, so its passive swaps give the figures of its sign-off corners.

A variant of the DCO core, bias and buffer was built against these findings and not merged. It put the pair at 72 um on a fixed 36-unit tail with a start-up boost that a peak detector and comparator turn off above about 0.6 V of swing, blended the DCO bias from the constant-gm core and a threshold-referenced core, fed the buffer from the threshold-referenced core alone, raised the second CML load to 2 k and added a zero to the duty-cycle loop. It met dco_range and the buffer's duty cycle at the three sign-off corners and ran at all four crossings, with the largest fine step at 0.512 MHz (ss_cold) and 0.532 MHz (ff_cold_cap_high) and 1.724 V of stress at ss_hot_cap_low. The closed loop locked with it at tt and ss_hot. At ff_cold, though, the model's noise runs of that core put the DCO's flicker corner near 97 MHz and the integrated jitter at 1.77 ps, over the 1.5 ps of row jitter, and its drift at a fixed code rose to -0.14 MHz a degree, which leaves about 1 degree of drift hold (`signoff sim signoff/txpll.toml model --corner ff_cold` on that variant, model). We do not trade a met jitter row for the crossings, so the findings above stand and the crossing repair is still open.

## Rules for parts not built yet

These rules come from the design review and must hold when the parts are built.

- The sequencer asserts the ckv32-domain reset before it arms a divider restart and releases it only after the restart, so a short ckv32 pulse can never reach a running flop. The logic bench must include this sequence.
- Lock clears when the PD run length exceeds the fine gear's limit, or when the tuning word sits at a clamp for 64 cycles, as well as on a summed count off by more than 2.
- A unit-weighted tracking bank is stepped before the mean fine code nears 4 or 11, so that lock holds through self-heating after power-up. Band confirmation alone cannot give that margin.
- During acquisition the band is judged only once the PD output has begun to alternate, so that slewing after a restart is not taken for a wrong band.
