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

The dco_range bench prints the largest of these four voltages as `device_stress_v` (row device_voltage). It covers every MOSFET with a terminal on the tank: the cross-coupled pair, its tail, both switches of each coarse bit and each fine unit, and the input pair of cml2cmos. The bench finds the core's devices by their nets (a drain, gate or source on the tank, the tail net or a bank switch node), so that it reads a drawn core, whose extraction renumbers the devices and splits them into fingers, as it reads the schematic. It fails unless it finds the 53 devices of the schematic, and it turns each extracted finger the schematic way round before it reads the voltages. Every oscillator run of the bench counts (both ends of the range, code 256 and the preset band, each at fine codes 4 and 11). In these runs the tank drives the real cml2cmos, whose ck_ser goes into two sky130_fd_sc_hd__clkinv_4 inputs and 30 fF of wire and whose ck_div goes into the divider.

Each run is read from 5 ns on. The bench starts the tank from an `.ic`, which puts tens of milliamperes through the coil, and for the first few nanoseconds the tank swings far past anything the oscillator does in use (3.4 V differential at tt). The bench also prints `drain_junction_v`, the largest drain-to-bulk voltage of the same devices. No row reads it, and it is given only for comparison with the 5.5 V junction.

The figures below come from CI's run at commit 4b137e6, on the schematic.

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Gate-source (V) | 1.800 | 1.710 | 1.890 | 1.710 |  |
| Gate-drain (V) | 1.806 | 1.719 | 1.895 | 1.713 |  |
| Drain-source (V) | 1.334 | 1.281 | 1.502 | 1.162 |  |
| Bulk-source (V) | 1.080 | 0.935 | 1.214 | 0.909 |  |
| `device_stress_v` (V) | 1.806 | 1.719 | 1.895 | 1.713 | at most 1.95 |
| `drain_junction_v` (V) | 2.402 | 2.210 | 2.612 | 2.057 | not held |
| Lowest frequency (GHz) | 2.776 | 2.490 | 3.112 | 2.491 | at most 3.12 |
| Highest frequency (GHz) | 3.613 | 3.358 | 3.893 | 3.377 | at least 3.28 |
| Least band overlap (MHz) | 0.832 | 0.561 | 0.873 | 0.680 | at least 0.5 |
| Largest fine step (MHz) | 0.408 | 0.468 | 0.338 | 0.483 | at most 0.5 |

At every corner the worst is a gate-drain voltage 3 to 9 mV above the supply. At commit 4c01391 that was an on fine switch, whose gate sits at vdd while the tank current pulls its drain a few millivolts below ground; the bench prints the figure, not the device. The 55 mV of margin at ff_cold is therefore set by the supply rather than by the swing. The pair's drains set `drain_junction_v`, at coarse code 0 where the swing is largest. The low end at ff_cold lies at 3.112 GHz, 8 MHz under the 3.12 GHz limit, against 3.109 GHz at commit 1c399bb.

## Bias over the corners

The first bias was one constant-gm core (a beta multiplier), whose current follows 1/(mu R^2). The three first sign-off corners pair hot with res high and cold with res low, where the two terms partly cancel. At ss_cold (ss, 1.71 V, -40 C, res and cap high) both fall the same way: the core gave the DCO 1.9 mA of tail against 2.9 mA at tt (DC runs of the bias and the tail mirror, by hand, schematic), the oscillation at coarse 511 died, and the buffer gave no clock (design review, R9).

A current from one kit resistor cannot be held over that resistor's own spread. The kit moves res_high_po by 45 of its 325 ohm a square (about 14 %) each way, and every poly and diffusion resistor of the kit moves the same way at a corner, so no ratio of two of them cancels it. We therefore hold the currents over temperature and process and size the DCO for the resistor's spread. The bias (`circuits/bias.spice`) has two cores of the kinds the field uses, which move the opposite ways in temperature:

- the constant-gm core, whose current rises hot as mobility falls;
- a threshold-referenced core, one nMOS gate-source voltage over a resistor (Vgs/R), whose current falls hot as the threshold falls. Its mirror pMOS are low-threshold devices, since a standard pMOS needs about 1.3 V of gate-source voltage at 25 uA and the branch has to fit above the resistor's 0.6 V in 1.71 V.

Each output sums mirrored units of both. The DCO needs the most current hot, not cold: with the tail mirror scaled by hand, coarse 511 at ss_hot died at 2.6 mA and at 3.2 mA, while ss_cold held it at 2.1 mA (dco_range by hand, schematic). So the DCO output is four constant-gm units and a fifth as much from the threshold-referenced core, which lifts the cold end. The buffer's CML loads are the same poly as the reference resistors, so its swing I*R follows only what the current follows apart from 1/R. Its output is mostly threshold-referenced, with a third from the constant-gm core so that it does not fall hot.

Both cores have a start-up and a disable. The constant-gm core's start-up kicks about 100 uA into its diode branch until the core conducts, since the first, weaker kick left it 80 ns from its current at ss_hot.

The tail mirror multiplies the bias block's noise current by 30. Its gate sits behind 51 kohm and a 1 pF MIM, and with the tail's own 1.8 pF of gate the pole is near 1.1 MHz, so the white noise of the cores and the diode above the loop bandwidth does not reach the tail. It does nothing for flicker at 1 kHz, which the noise bench reads. Through that filter alone the tail took 400 to 600 ns from enable to come within 10 % of its current. So the DCO has a start-up bypass: an RC one-shot of about 85 ns, started by the enable edge, closes a transmission gate across the filter resistor, and the tail gate follows the diode at once. The gate opens over about 10 ns, through long devices in its drivers, so that the switches' channel charge drains to the diode's side. Its gate overlap still leaves 0.1 to 2 mV on the tail gate when it opens, which decays with the filter's time constant.

The bias bench (`benches/bias.py`) enables the bias and the DCO from zero at 20 ns, with the DCO tail and the buffer as loads, and row `bias_settle` takes the time after which the DCO tail, the buffer's bias and both cores' currents stay within 10 % of their values at the operating point. The sequencer waits 16 reference cycles (160 ns) for the bias, at least twice the slowest.

| bias bench, clean-clone CI run at commit 265bf6c, schematic | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| settle time, slowest current (ns) | 52.4 | 52.9 | 45.9 | 62.6 |
| DCO tail (ns) | 52.4 | 52.9 | 45.9 | 47.7 |
| buffer bias (ns) | 36.8 | 40.4 | 29.8 | 43.6 |
| constant-gm core (ns) | 50.0 | 46.1 | 44.3 | 62.6 |
| threshold-referenced core (ns) | 29.3 | 37.4 | 21.6 | 35.4 |
| DCO tail at the operating point (mA) | 3.44 | 3.60 | 3.40 | 2.44 |
| buffer bias at the operating point (uA) | 103.9 | 91.8 | 120.7 | 92.6 |

The fast, hot crossing at low supply (ff, 125 C, 1.71 V) ran once outside CI, by hand with the bias bench on the working tree of commit 3b35d55 (schematic), and settled in 41.3 ns.

The buffer also changed for ss_cold. With both thresholds standard, the self-biased first inverter has almost no overdrive at 1.71 V and -40 C, so the first two inverters have low-threshold nMOS. The second CML stage's loads rose from 1.5 to 2 kohm, since at 3.6 GHz and ss_cold the duty-cycle loop went into a limit cycle with the smaller swing. The duty loop's trim pMOS is low-threshold and 2 um long, which keeps its control between 0.6 and 1 V over the corners, and the integrator has a 20 kohm zero, without which the loop rang for 60 ns at ss_cold.

Two small repairs followed. The fine unit's MIM went from 1.45 to 1.42 um, since 1.45 gave a 0.51 MHz step at ss_cold. The snapshot's first REF retiming stage has a 0.8 um output stack in place of 0.6 um, so that ref_1 falls within the half cycle at ss_cold. The earlier repair of the same fault, a 1 um stack with a larger evaluation stack and bit 0 flop, made the closed-loop deck at ff_cold lose its operating point; at 1 um the output stack alone made the divider's restart at ff_cold take 30 cycles.

The figures below come from `signoff sim signoff/txpll.toml BENCH --corner C` by hand on the working tree that became commit 4b137e6, schematic; CI's figures are in the README.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| DCO tail (mA), constant-gm core alone, DC run | 2.88 | 3.23 | 2.65 | 1.94 |
| DCO tail at the preset band (mA), now | 3.44 | 3.61 | 3.39 | 2.46 |
| Differential swing at the preset band (V peak) | 0.87 | 0.84 | 0.91 | 0.58 |
| Buffer supply (mA) | 2.04 to 2.09 | 1.78 to 1.81 | 2.31 to 2.36 | 1.74 to 1.77 |
| DCO 1/f^3 corner (kHz), model's noise runs | 324 | 219 | 18 | 4499 |
| Drift at a fixed code (MHz a degree) | -0.070 | -0.072 | -0.076 | -0.090 |

The first row is the old bias, from DC runs of the bias and the tail mirror with the tail's drain held at 0.45 V. The 1/f^3 corners at tt, ss_hot and ff_cold fell from 1.2 to 4.3 MHz (CI's run at commit 1c399bb) to the figures above. We think the larger tail current puts the DCO further into its voltage-limited region, where the tail current moves the frequency less; the model bench's pushing figures were not compared to check it. At ss_cold the swing is smallest and the corner is 4.5 MHz. The noise bench holds the tank and tail nodes at their cycle means for the tail's flicker; this bias senses no swing, so that is also its operating point in the cycle. The core variant of the crossings, whose flicker corner of 97 MHz came from the same bench with a swing-sensing start-up boost held at zero swing, was not rerun.

The drift at a fixed code grew, most at ff_cold. We think the constant-gm current, which rises with temperature, had partly cancelled the tank's own drift; the bias's share of the drift was not measured apart. From the worst landing that band confirmation accepts (4.5 or 10.5), the model now gives 2.0 to 3.0 degrees of drift hold at the four corners, against 4.3 to 10.8 before. The tracking bank of the architecture (design review, A1) is the part that holds lock through warming, and it is not built.

## Divider restart

The plan held the divider in a forced state during restart. A state forced at an arbitrary phase shortens whichever level it interrupts, so a runt on ckv32 cannot be ruled out that way. Instead, while `restart` is high the chain keeps counting and parks at state 28 (q4 to q0 = 11100) with q0 held low, which only stretches levels. The snapshot drops `restart` for the one DCO cycle after the third ck_div edge that follows REF, and q4 rises on the 29th DCO edge after that, one ripple delay after the next REF edge. While `arm` is high the divider is held 0 to 31 cycles the first time and 0 to 1 cycles at each later REF edge, so the sequencer must hold `arm` for at least two reference cycles and drop it just after a REF edge, and it must ignore the snapshot word while the chain is parked.

## Loop gains

The loop is a bang-bang PI loop in three gears. One fine unit (0.39 MHz at tt, 0.45 MHz at ss_hot) moves the ckv32 phase by 1.2 to 1.4 ps per reference cycle, and a decision reaches the bank two ckv32 cycles later, one in the logic and one in the retime flops.

| Gear | Proportional step | Integral step | Entered |
|---|---|---|---|
| Acquisition | 4 units | 1/32 unit | at release, and after a run of 64 equal decisions in the middle gear |
| Middle | 1/4 unit | 1/64 unit | on a swing of the detector (three decisions one way, then three the other) once the sequencer allows it, and after a run of 64 equal decisions in the fine gear |
| Fine | 864/8192 unit | 8/8192 unit | on the first sign change after 24 cycles in the middle gear, with 7 to 9 of the last 16 decisions early and five or more sign changes among them |

The fine gains come from the edge-by-edge model (section Fine gains over three amplitudes below). The gains of 1/16 and 1/2048 unit before them gave 1.77, 1.98 and 1.59 MHz of bandwidth and 0.59, 0.53 and 0.52 dB of peaking at tt, ss_hot and ff_cold with a REF modulation of 1 ps (CI's run at commit 1c399bb, model). The first-cut fine gains (1/4 and 1/64 unit, now the middle gear) gave 7 to 9 MHz and 3 to 3.7 dB, because at that step the proportional path alone sets the bandwidth and the two cycles of latency take most of the phase margin.

We shift on a swing because, with two cycles of latency, the acquisition gear's limit cycle has runs of three decisions, so a run of three each way is the first sign that the phase has come round the detector's flip point. A count of cycles (16 in the first cut) handed over while the phase still slewed at 2.6 ps a cycle. The swing alone is not enough for the fine gear, though. After a long phase slew the acquisition integrator can sit 0.4 unit from the word that the loop needs, and the fine gear's integral step would take some 800 cycles to walk that off while the phase drifts by several picoseconds. The middle gear's integral step absorbs it, and the fine gear follows only once the middle gear's decisions are balanced (7 to 9 early of the last 16), since an imbalance is the proportional step making up a frequency error. Without that condition the transistor loop at ff_cold (24 cycles in the middle gear, then the next sign change) reached the fine gear with a residual error, drifted at 0.25 ps a cycle and fell back to acquisition after 32 late decisions. In the model, runs from presets that start 25 ps early, 25 ps late and 10 ps early all stay within 1.5 ps of the flip point from about the 17th cycle on and reach the fine gear between cycles 32 and 50. Balance alone still let the fine gear start badly in two ways. A window of two long runs (eight early, eight late) is balanced while the phase swings through the detector, and the middle gear's integrator, which swings by about 0.06 unit, can hand over 1/16 unit or more from the word the loop needs. Then the fine gear's KP just cancels the error, the phase sits a picosecond or two to one side of the flip point, and after 32 equal decisions the filter falls back to acquisition. The model's start from the ss_hot presets 5 ps later than the loop bench's did so, and so did lock-sweep starts at ff_cold. So the window must also change sign five times or more, and the fine gear starts from the mean tuning word of the window, which the filter works out from the integrator and the window's decisions. With both, the model's starts from the presets of every corner, 10 ps either side of the bench's own, reach the fine gear between cycles 37 and 57 and stay there.

In `txpll_top` the sequencer allows the shift only once the band is confirmed, and the loop monitor only after a 64-cycle window with no run over 8 decisions and 24 to 40 early decisions, so that the phase was not slewing through it. On the swing the integrator takes that window's mean word, which in the logic bench lies within 0.04 unit of the needed one. A run of 32 equal decisions in the middle gear means that the loop has lost the frequency, and the filter drops back to acquisition. In the fine gear the same run only says that the fine gear's step is too small for what happened: its proportional step slews the phase 0.078 ps a reference cycle, so 32 decisions correct 2.5 ps, and a REF phase step of 5 ps or a drift faster than its integral can follow (about 0.05 unit a microsecond) ends it. The fine gear therefore falls back to the middle gear, which counts a run of its own before acquisition (design review, R7). Both runs are now 64 decisions long (section Fine gains over three amplitudes). A change between the fine and middle gears does not end lock, but a fall-back to acquisition does (section Loss of lock).

The acquisition step of 4 units halves the phase slew after a divider restart, which starts ckv32 77 to 555 ps from REF (divider bench, tt and ss_hot). In hand runs of the model's lock sweep on the tt tank it took the slowest of the 40 cold starts from 11.0 to 9.8 us, and the balance condition then brought it to 8.6 us (CI's run at commit 401828f, model). At ss_hot the slowest start in that run took 11.35 us, over the 10 us of row lock_time, because the search ended one or two bands off and each band move costs a divider restart, the phase slew after it and two or three monitor windows. The search had rounded its last error at a fixed four counts a coarse LSB, while an LSB is 5.9 counts at ss_hot and 3.1 at ff_cold (256-cycle counts, from the fitted tanks of that run), so a residual of two LSBs at ss_hot became three. The search now reads the error twice, over 64 and then 256 cycles, and takes the counts per LSB from the drop that the first move made. With the fine-gear entry described above, the slowest of the 40 starts took 8.23, 8.62 and 9.08 us at tt, ss_hot and ff_cold (CI's run at commit 1c399bb, model), and 8.23, 8.66 and 9.41 us in hand runs with 16 phases instead of 8 on that run's fitted tanks (`lock.run_sweep`, model). An intermediate version that read over two windows of 128 cycles was not kept. Its last read resolved only about half an LSB, so the logic bench's band-edge case landed a band off, and at ff_cold one start fell back from the fine gear four times and took 14.1 us.

The phase detector now has an inverter pair between each sense-amplifier output and its set-reset latch. Without them the latch loaded the sense amplifier according to its own state, the flip point moved by 4 to 5 ps with the last decision, and no corner settled under a gear shift on a swing. The bench now sweeps both ways, and the flip points lie 0.18, -0.09 and -0.05 ps apart at tt, ss_hot and ff_cold (CI's run at commit 401828f, schematic), against 1 ps for row bbpd_hysteresis.

On transistors, in CI's run at commit 1c399bb (schematic), the loop started 29 to 34 ps from where it settles and locked at all three corners with 1.98, 2.43 and 1.97 ps of phase peak to peak and 0.26, 0.07 and 0.20 ps of drift over the judged window, at tt, ss_hot and ff_cold. Its start agreed with the model's start from the same presets to within 19.1, 16.4 and 5.8 % (row agreement). Most of the difference at tt and ss_hot lies in the first few cycles, where the transistor DCO still runs 1 to 2 units slow after the deck starts from its operating point. The first cut had been judged with 3 to 4 ps of drift and 7 to 9 ps peak to peak.

### Fine gains over three amplitudes

A bang-bang loop is not linear, so its jitter transfer depends on how large the REF modulation is next to the loop's own jitter. The model bench now measures it at 0.3, 1 and 3 ps peak with every measured random source in, and rows bandwidth and peaking take the worst (the bandwidth farthest from 2 MHz in ratio, since 1 to 4 MHz is symmetric about it in log frequency). The points run 65536, 8192 and 4096 cycles at 0.3, 1 and 3 ps, so that the tone stands about as far above the loop's jitter at each amplitude. With the gains of 1/16 and 1/2048 unit the model gave 3.14 to 3.61 dB of peaking at 3 ps, because the phase then slews through the detector for many cycles and the integral path overshoots (model bench at each corner, by hand at commit 0a756ee, model). The same gains also failed the lock records: at ss_cold, with the DCO's 1/f^3 corner tripled, the loop left the fine gear 80 times in 131072 cycles, with runs up to 69 decisions.

The fine gains are now 864/8192 unit proportional and 8/8192 unit integral, and both fall-back runs are 64 decisions. With them the model gives 3.44, 3.84, 3.00 and 3.86 MHz at 0.3 ps, 2.58, 2.86, 2.17 and 2.90 MHz at 1 ps, and 1.14, 1.29, 0.96 and 1.29 MHz at 3 ps at tt, ss_hot, ff_cold and ss_cold, with at most 0.64 dB of peaking (model bench at each corner, by hand at commit f880c69, and the same figures in CI's run at commit 6fb8ffd, model). At 3 ps the loop is limited by how fast its proportional step slews, so the bandwidth there follows KP times the fine unit step, which is smallest at ff_cold (0.31 MHz a unit) and largest at ss_cold (0.44 MHz). At 0.3 ps the loop behaves close to linearly and runs about three times higher. The two ends span about 4.1 to 1, which is wider than the window of rows bandwidth (1 to 4 MHz), so no single KP meets it at every corner. Three settings were run at an integral step of 8/8192: 864 gives 0.963 MHz at ff_cold, 3 ps (the bench), 880 gives 0.98 MHz, and 896 gives 1.00 MHz at ff_cold but 4.06 MHz at ss_cold, 0.3 ps (both by script on CI's fitted tanks at commit c06bfec, model). A larger integral step hardly moves that ratio and raises the peaking (1.5 dB at 24/8192). We keep 864, with ff_cold listed at 0.96 MHz. The way out is a KP that band search scales by the DCO gain that it measures (its counts per coarse LSB), or a fine bank whose unit step varies less over the corners. Even at 1 ps the bandwidth spans 2.17 to 2.90 MHz, so the architecture's budget of 1.5 to 2.5 MHz is not met either.

An integral step of 4/8192 was too weak for the lock records: over eight records at ss_cold with the corner tripled it left the fine gear twice, with runs up to 69 decisions, where 8/8192 gave no exit and runs of at most 46 (by script, model). A fall-back after 64 decisions keeps those runs inside the fine gear.

### Wander records

The 0.96 MHz at ff_cold at 3 ps came from averaging in both records of the 0.71 MHz point, which had left the fine gear. There the fine step slews 0.102 ps a reference cycle, and a 3 ps modulation at 0.71 MHz needs 0.133. A record that leaves the fine gear now stays out of bandwidth and peaking and counts under lock_drops, and a point with no fine-gear record gives no bandwidth or peaking at all. The lock records now start from the lock sweep's landing nearest a loss limit and carry a 3 ps REF wander at the frequency of the largest gain of the corner's own 3 ps transfer, since a still REF from the band centre never moved the window mean near a loss limit.

In the model bench at commit 5c2fa5a (model) the wander sits at 0.39 MHz at tt, ss_hot and ss_cold, and the records hold there at tt and ss_hot. At ss_cold the record with the 1/f^3 corner tripled left the fine gear 5 times. At every corner the wander asks the integrator for a frequency slope above its step, so the proportional path carries the rest, and only ss_cold's noise then completes runs of 64. At ff_cold the transfer's largest gain is unknown, so the records do not run, and bandwidth, peaking and lock_drops are not given. All three are listed. A fine step scaled by the DCO gain answers ff_cold but moves the loss of the 0.71 MHz point to ss_cold, and at ss_cold no step that we tried meets both the 0.3 ps bandwidth and the wander records (datasheet, Fine step scaled by the DCO gain).

### Loss of lock

A change between the fine and middle gears is not a loss of lock. The fine gear falls back to the middle gear on a run of 64 equal decisions, and the lock output stays high while the middle gear takes the disturbance up. A fall-back from the middle gear to acquisition is a loss of lock (design review, R15). The acquisition step of 4 units is about 1.6 MHz, which gives the serializer a limit cycle near 15 ps peak to peak, so the filter brings out an acquisition flag and the loop monitor clears its lock flag on it. Lock is also lost on a summed count off by more than 2, a 64-cycle mean fine code outside 4 to 11, a word held at a clamp, a lost REF or a dead DCO clock. After a loss the sequencer restarts the divider in the band it holds, with the integrator preset at the last window mean, and the coarse code never moves while locked. A new band search follows only if, during that reacquisition, the summed count is wrong, the word sits at a clamp, a settled mean lies outside 4 to 11, or the acquire time-out runs out.

In the logic bench on the typical tank (logic bench at commit 4487ec5, model), REF phase steps of 5 and 20 ps and a 20 ppm REF frequency step in lock each end in lock in the same band with no search, no cycle out of lock and no fall-back to acquisition. Steps of 60 and 100 ps send the filter to acquisition 1.85 and 1.29 us after the step. Lock falls there, the loop restarts in its band, and lock returns 3.61 and 3.84 us after the step, 1.75 and 2.54 us out of lock, again with no search. A 1 ns jump slips the count by 3, loses lock, and relocks in its band after 2.72 us out of lock. Before the acquisition flag, lock stayed high through the 60 and 100 ps steps while the filter acquired, and the bench's 100 ps case passed on no cycle out of lock. Before the fine gear fell back to the middle gear (R7), the steps of 5, 20 and 100 ps each started a new search, with 658 to 771 cycles unlocked (hand runs of the logic bench at commits c06bfec and cd47f9d, model).

### Band confirmation

Confirmation judges only a settled window. A window is settled when the detector alternates (no run over 8 decisions and 24 to 40 early ones), or when it is balanced (no run over 32) and its mean lies within a quarter unit of the window before, in which case the two means are averaged. The second form is needed near the bank's edges, where the acquisition gear's step is clipped on one side and its decisions never split evenly. The coarse code moves one LSB while the settled mean lies more than half an LSB from 7.5. Band search measures the LSB in counts over 256 cycles, and we read one count as one fine unit. Confirmation makes at most two moves, never moves back towards the band it came from, and keeps the band whose mean lies nearest 7.5. A move keeps the divider running, since ckv32 is still in phase with REF, so it costs about one window. After a window at a clamp the phase has run off, and the divider restarts as before.

The count is close to a fine unit but not equal to it. On the fitted tanks of CI's run at commit c06bfec an LSB is 4.34, 5.89, 3.06 and 5.99 counts against 4.54, 5.37, 3.86 and 5.30 fine units at tt, ss_hot, ff_cold and ss_cold, and the measured rate is good to about 5 counts over the span of the search's move. At ff_cold the threshold comes out small, so landings 1.4 to 1.9 units from 7.5 move and come back. At the ss corners it reaches about 3.1 units, so at ss_hot the sweep's targets at mean codes 4.6 and 10.6 keep their own band. In the lock sweep of CI's run at commit 6fb8ffd the worst landings are 5.86 and 9.18 at tt, 4.60 and 10.60 at ss_hot, 5.74 and 8.55 at ff_cold and 5.11 and 9.93 at ss_cold (model). The farthest from 7.5 had been 2.96, 3.16, 3.05 and 2.97 units before the change (hand runs of `lock.run_sweep` on the tanks of CI's run at commit c06bfec, model). Capping the rate at the nominal 4 counts would bring ss_hot to 2.71 units at the cost of one move in every ss_hot case (mean lock 8.55 us), and it was not kept.

The drift hold now starts from the worst landings of the lock sweep, not from 4.5 and 10.5.

### REF gaps during start-up

The ref_clk logic stops with REF, and when REF returns the first count spans the whole gap, so a gap in band search corrupts one count by an arbitrary amount. The loop monitor's REF watchdog cannot see it, because the monitor is held in reset until the loop runs. A second REF watchdog therefore runs on ckv32 from the DCO's start, with the same activity toggle from the ref_clk side (one change every two REF cycles) and a quiet time of 8 ckv32 cycles. A gap raises a sticky flag while REF is still away. The flag crosses through a two-flop synchroniser and is answered the same way, and it falls only once the answer has come back and REF toggles again. A gap met while the answer is still falling is held as pending. The sequencer therefore sees a gap on the second REF edge after REF returns, which is the edge where the spanning count is first used (design review, R14).

A gap in search restarts the search at once, without the DCO's start wait, since the DCO already runs. A failed search waits 32 reference cycles before the failure is declared, long enough for the flag of a gap that ended just before the last window did. A gap in confirmation restarts confirmation in the same band with a divider restart, since the phase has run off, and keeps the moves made and the best band so far. A gap during a divider restart starts the restart over. In acquisition and lock the existing holdover path still acts.

In the logic bench (commit 4487ec5, typical tank, model), REF stopped for 1 us in the first read of the search, in its last read, and in confirmation before and after a band move, led to lock in the band nearest 7.5 6.71, 6.61, 4.02 and 3.24 us after REF's return, with one new search in the first two cases and none in the others. Gaps of 0.12 and 1 us at 11 moments from the DCO's start to acquisition all locked in band 195 within 7.0 us of the return. On the logic before the change the last-read gap left the search at code 199 against 195 with no lock within 10 us, and the confirmation gap went straight to acquisition in a band at 4.6.

A gap of two to six REF cycles is too short for either watchdog. In hand runs of the logic bench's driver on the typical tank at commit c5fe687 (model), gaps of 20, 40 and 60 ns at 21 moments through start-up, each with REF returning 3.7 ns later in its phase, left 27 of 63 starts without lock within 12 us, 6 of them with a calibration failure: 20 of 36 in search and 7 of 9 in confirmation, none in acquisition. The RTL before the watchdog gives the same 27. A REF that returns at another phase is a phase jump of up to half a period, which confirmation takes as the loop slewing and acquisition slews off at about 5 ps a cycle.

The sequencer therefore also compares each cycle's count with the one before while the code is held. They differ by at most 3, one count for the DCO's own rate and two for a snapshot word read one off where REF sits on its retiming edge, while the count that spans a gap or a phase jump reads anywhere from 16 to 47. A step of more than 3 restarts the search, restarts confirmation in its band (from the fourth cycle of confirmation, after the divider restart), and in acquisition restarts the loop in its band as after a loss of lock. The two counts after a code change are not compared. The count monitor is also held clear through every divider restart, since a block that spans a jump could otherwise end on the first cycle of acquisition and start a needless search. A snapshot that misreads a word by 2 or more would now restart the loop, which the snapshot bench's summed-count row does not rule out, since such a misread cancels in the sum. In hand runs at commit 4487ec5 (model), gaps of 10 to 90 ns with REF back 0.7 or 5.1 ns later (210 starts), gaps of 0.08 to 1 us with REF back 2.2 or 8.3 ns later (168) and REF phase jumps of 0.5 to 7 ns (126), each at 21 moments through start-up, all locked in band 195 within 8.23 us of the disturbance with no calibration failure. On the logic of commit 23d812c the same jumps left 25 of 126 starts without lock within 10 us or in another band.

### REF step on transistors

The loop bench steps REF by 4 ps once the transistor loop has settled in the fine gear, and row agreement compares the response with the model fitted at that corner. The run is 91 cycles to the end of the judged window and 40 more after the step. The filter's gear comes out of d_cosim onto a probe node, and both loops must hold the fine gear from the start of the judged window to the end of the step's response. In the model a 4 ps step is taken up within the fine gear at every corner, and the transistor loop entered the fine gear at cycles 51, 63, 56 and 65 at tt, ss_hot, ff_cold and ss_cold (CI's run at commit 6fb8ffd, schematic). The bench's model is the one behind the jitter and bandwidth: the fitted tank and its band, the divider's ripple delay and the detector's flip point, from the same block decks as the model bench, run beside the loop deck. The modulator's dither moves both phases by about 0.5 ps rms, and the two loops do not place it alike, so both responses take a running mean over 8 reference cycles before the rms of their difference is taken. The dither is shaped to high frequencies and the step's response is a slow ramp, so the mean leaves the response itself nearly unchanged. In CI's run at commit 6fb8ffd the responses agreed to within 7.56, 4.10 and 9.93 % at tt, ss_hot and ff_cold (schematic and model). At ss_cold they differ by 35.12 %: the transistor loop slews about 0.09 ps a cycle after the step, while the fitted model slews 0.16 ps a cycle and reaches the full 4 ps by cycle 25. Both held the fine gear throughout. A by-hand rerun of the ss_cold deck with the detector output and the sixteen bank lines saved (the loop bench at commit 625354c with one more `wrdata`, schematic) gave the same 35.12 % and showed the detector deciding the same way at each of the 40 cycles after the step, so the detector's flip point is not the cause. The fine code applied, averaged over 10-cycle spans, read 6.10, 6.00, 6.20 and 6.10 after the step against 6.05 over the 20 cycles before. That is a rise of about 0.05 unit, where the fine gear's proportional step and integral ramp give 0.125 unit in the model. The same averages wander by about 0.07 unit in lock, so the modulator's short-term error may account for part of it. A period regression over those 100 cycles gives about 1.2 ps a cycle per unit, against 1.45 ps from the oscillator deck's 0.465 MHz a unit. The cause is not found, this is not mended, and the row is listed.

The first runs of the step found a fault in the bench. The REF source was written with six significant digits, which beyond 1 us is a resolution of 10 ps, so one REF edge came 4 ps early and the loop answered a step that was never meant (failure log, Closed loop).

### Loop at ss_cold and ff_cold

In CI's run at commit 4b137e6 (schematic), with the new bias, the loop locked at tt and ss_hot with 2.32 and 1.62 ps of phase peak to peak. At ff_cold it locked with 9.87 ps, against 1.97 ps at commit 1c399bb, and at ss_cold it did not lock (14.28 ps). Both runs show the same fault, which a by-hand run of the ss_cold deck with the detector output saved made plain (the working tree before commit 4b137e6, with the divider's precharge at 1.5 um; its phase matched CI's run to 0.1 ps in the judged window's spread):

- The bench presets the integrator from the oscillator deck's fit, 5.61 at ss_cold and 8.19 at ff_cold, while the loop deck settles at 5.90 and 8.60 (its mean fine code over the judged window); in the by-hand ss_cold run the deck's frequency against its fine code, read cycle by cycle, puts 3.2 GHz at 5.98. The preset is therefore about 0.4 unit off, against 0.03 to 0.05 unit at tt and ss_hot.
- The acquisition gear hands over on its first swing with the integrator still near the preset, so the middle gear starts with the DCO about 0.16 MHz fast. Its step of 1/4 unit about cancels that, and its integral step of 1/64 unit a cycle needs some 25 cycles to walk the rest off. Meanwhile the phase walks away from the detector's flip point: in the by-hand ss_cold run the detector gave the same decision at every one of the 35 edges from cycle 13 on.
- The 32nd equal decision sends the filter back to acquisition at cycle 46, and the judged window (the last 21 edges) still holds that reacquisition.

The edge-by-edge model gives the same result from the same start once its tank is centred on the deck's own word: with CI's presets, start errors and fine gains (by hand, `simulate` with the loop bench's band tank, model), the last 21 edges span 18.6 ps at ss_cold and 5.1 ps at ff_cold, with the fallback to acquisition between cycles 45 and 50, while tt and ss_hot give 1.8 and 2.1 ps. Over preset errors of up to 0.6 unit either way and start errors 15 ps either side of the bench's, 7 to 12 of 21 such starts end outside 10 ps or 1 ps of drift at every corner. A longer fallback run does not help within the 71 cycles (48 or 64 decisions leave 7 to 22 ps), and a middle gear with twice the integral step, twice the proportional step, or both, still leaves 0 to 9 of the 21 starts outside. In `txpll_top` the integrator leaves acquisition at the mean word of the loop monitor's last window, which in the logic bench lies within 0.04 unit of the word the loop needs; the transistor loop bench runs `txpll_loop` alone, which keeps its acquisition integrator (design review, R12). A by-hand run of the same ss_cold deck with the integrator preset at 5.98 in place of 5.61 settled: its last 21 ckv32 edges spanned 2.29 ps with -0.32 ps of drift (schematic, read by hand from its waveforms over the bench's window, not judged by the bench), so the preset is the cause. Reading the preset from the loop deck itself did not work: with the presets held, the deck's DCO was still settling from 50 to 107 ns (its frequency at tt rose 0.13 MHz over that span), so the word read 0.14 to 0.2 unit low at tt and ss_hot, and ss_hot then failed on drift (failure log). The free-running oscillator deck settles slowly at ss_cold as well: 0.23 MHz between 10 and 550 ns at a fixed code, while at tt it moves by 0.02 MHz (by hand, schematic). Reading the band's two oscillator runs after 300 ns puts the preset at 5.92 at ss_cold, and the loop then locked there with 2.30 ps peak to peak; but at ff_cold, where the oscillator does not creep, the preset fell to 8.05 against the deck's 8.60 and the loop failed (by-hand loop bench runs at all four corners, schematic). So at ss_cold the preset error is the oscillator's slow start, and at ff_cold it is the loop deck itself, whose divider, snapshot, detector and retime work on the same supply and tank. The fix is in the bench. The timing run, which holds the presets to place REF, now runs for 40 reference cycles, and the loop deck's own word comes from its mean ckv32 frequency over the whole periods from 300 to 400 ns, with the oscillator deck's fine gain (`lockcheck.deck_centre`). Read there, the word lies within 0.05 unit of where each corner settles: 9.45, 8.42, 8.64 and 5.98 against 9.50, 8.40, 8.70 and 5.95. With it the loop locked at all four corners (by-hand runs of the loop bench at commit 5d4b093, and CI's run at commit c63d807 with the same figures, schematic): 2.07, 2.58, 1.80 and 3.19 ps peak to peak with 0.31, -0.33, -0.14 and -0.31 ps of drift at tt, ss_hot, ff_cold and ss_cold. The longer timing run adds about 6 minutes to each loop corner. The logic keeps its middle gear and its fallback of 32 decisions; a start 0.4 unit off still falls back, as the model shows, and `txpll_top` avoids it by loading the monitor's mean word.

## Loop bench in two runs

The closed loop on transistors used to start 25 to 30 ps from lock in the acquisition gear and run until it had settled in the fine gear, which it reached only at cycles 51 to 65. With the 400 ns timing run in front and the REF step of row agreement behind, a corner simulated 1742 ns of the loop deck, and the clean-clone run at commit 23d812c spent 67 to 77 minutes a corner on it and 398 single-core minutes in all (design review, R18). The bench now takes the two-run form that the specification allows where the full run passes 30 minutes a corner, and simulates at most 1000 ns of the loop deck a corner (row `loop_deck_time`).

- **Settling run, fitted model.** The model fitted at the corner (the tank and band from the block decks, the divider's ripple delay and the detector's flip point) starts from reset in the acquisition gear with ckv32 25 ps late of the flip point and runs 150 reference cycles. It is judged over its last 20 cycles by the transistor loop's rules, and it must hold the fine gear over that window.
- **Placement run, transistors.** The loop deck runs with the logic held in reset up to ckv32's fifth edge after the divider restart. It gives those edges, the DCO period before the last one and the delay of the REF path.
- **Timing run, transistors.** The same deck, held again, for 172 ns. From 80 ns on its ckv32 frequency gives the fine code at which the deck runs at 3.2 GHz, with the oscillator deck's fine gain. Meanwhile REF walks across the next 12 ckv32 edges, from 6 ps late to 26 ps early and densest from -3 to -19 ps, and the detector's decisions give the deck's own flip point. The detector decides on the slope of the heavily loaded q4 edge, so in the loop it flips 4 to 9 ps from its bench's flip point, and a start in the fine gear must know it to about a picosecond.
- **Closed run, transistors.** The logic starts in the fine gear (`start_fine`) at the deck's word, with REF placed so that ckv32's fifth edge comes 2.5 ps late of the deck's flip point. Over the first 10 cycles every count must be 32 and the phase must move back against the start error. The next 20 cycles are the judged window, by the same rules as before. REF then steps 4 ps later and the run goes on for 40 more cycles for row agreement.

Row `lock_corners` is met only if the settling run locks, the closed run's first 10 cycles count right and correct with the right sign, and the judged window holds lock.

The transistor run must start close to lock. In the model on the tt test tank (`tests/cases/tank_tt.json`, noiseless, 75 cycles from `start_fine`), the fine gear holds for word errors up to 0.05 unit at start errors of -4 to +6 ps and up to 0.1 unit when the two errors pull the same way, and the judged window's drift stays under 0.3 ps for start errors within 2 ps. Both the word and the flip point are therefore read in the loop deck itself.

### Start of the loop deck

Every loop deck starts from its operating point with the tank nodes pushed 0.3 V apart. The first swings pump charge onto the tail gate through the 30-unit tail device, and the tail-gate filter (51 kohm with about 2.8 pF, counting the tail's own gate) gave it back with a time constant near 145 ns, so the deck's DCO crept for some 300 ns and the old timing run read its frequency from 300 to 400 ns. The DCO's start-up bypass (section Bias over the corners) now holds the tail gate on the diode for about 85 ns after enable and carries that charge away. The decks start with the enable high, so the bench sets the bypass's one-shot at its state just after the enable edge (`.ic` on its timing node). With it the held deck at ss_cold settles within about 10 kHz from 50 ns on, where it crept by 0.19 MHz from 20 to 400 ns before.

In by-hand runs of this bench at commit 3568295 (schematic and model) every corner stayed within 991 to 996 ns of loop deck and 18 to 21 minutes of wall time on two threads. The clean-clone CI run at commit 265bf6c gave the same figures below to the last digit, in 16 to 20 minutes a corner. The closed run locked at tt, ff_cold and ss_cold with 2.81, 1.64 and 3.21 ps peak to peak and -0.81, 0.11 and -0.07 ps of drift, and agreement was 6.88 % at tt and 7.14 % at ff_cold. At ss_hot the run drifted -1.86 ps over the judged window, since the held deck's word lies 0.06 unit above the running loop's balance, and agreement there (93.96 %) and at ss_cold (33.33 %) is missed. Both stand in `signoff/pending`. The in-loop gain from the two-count fit was 1.115, 1.105, 1.165 and 1.455 ps a unit-cycle at tt, ss_hot, ff_cold and ss_cold, against 1.221, 1.393, 1.033 and 1.452 from the oscillator deck.

## Whole logic on transistors

The loop bench in CI runs `txpll_loop` alone, from presets, with the divider restarted by the bench, so the sequencer, the snapshot's count into the frequency monitor, lock detection and the register block meet transistors nowhere in CI (design review R12). Running `txpll_top` there would lengthen every corner several times over: its preset path restarts the divider from arm, whose park leaves ckv32 up to 555 ps from REF for the acquisition gear, the gear waits for a settled 64-cycle window, and the lock flag for a clean 64-cycle window in the fine gear.

`make loop_top` runs that whole path once, outside CI, at tt (`benches/loop_top.py`, configuration `benches/loop_top.toml`). The deck is the loop deck with `txpll_top` in d_cosim (`rtl/txpll_top_cosim.sv`): REF also clocks the logic through two kit inverters, the snapshot's five bits feed the frequency monitor, and arm goes through a kit inverter into the snapshot, whose restart edge restarts the divider. The bench writes the band and the integrator preset through the bus and sets enable and preset mode. The sequencer then runs its shipping waits (16 cycles of bias and 32 of start) and its restart, and the loop acquires from wherever the park leaves it. The bench reads the status register at every REF edge, and the coarse code, mean fine code and summed count at the end, beside its own lock judgement of the last 20 cycles. The bias and the DCO run from the start, since the deck starts the tank from its operating point, so `bias_en` and `dco_en` are read, not wired.

The first run, at commit ca9f44f, found that d_cosim's Verilator shim takes no port wider than 32 bits, which put the DCO at the bottom of its range (failure log, Closed loop). In that run the sequencer still went from bias through start and restart to acquisition at the REF edges its waits give (edges 8, 24, 57 and 64 after the writes at edges 4 to 6), and the bus read back coarse code 204, as written. The run with the mended wrapper (`make loop_top` at commit a7fd14b, schematic, about 110 minutes beside CI) locked. The sequencer reached LOCKED at REF edge 378 and the lock output rose at 3.77 us. After the writes at edges 4 to 6 it had passed through bias, start and restart at edges 8, 24 and 57, and reached acquisition at edge 64. The park restart put the first ckv32 edge 254 ps late of REF, and the phase came within 10 ps of its settled value about 70 cycles later. At the end the bus read coarse code 204, a mean fine code of 958/128 = 7.48 and a summed count of 2048 over 64 cycles, which is 32 a cycle. Over the last 20 cycles the bench's own judgement gave 1.88 ps peak to peak, 0.10 ps of drift, a settled phase of -5.95 ps, a mean fine code of 7.55, every count 32 and 12.4 mW. The bench stopped before printing these, because it judged the whole run, including the cycles before the restart, where ckv32 slips against REF. It now judges from one REF period after arm falls. The figures above come from its saved waveforms, read by hand with the same functions and that window; the mended bench has not been run whole.

## Crossings

Each block's shortest bench also runs once, outside CI, at the crossings of the supply, temperature and passive ranges. For the DCO and the output buffer these corners are in `benches/crossings.toml`, which holds the same cells and benches as `signoff/txpll.toml` and no rows. It sits outside signoff/ because CI signs off every configuration there. `make crossings` runs dco_range and buffer at each crossing, the buffer with two fixed-seed mismatch samples, since `signoff sim` takes no single sample. These corners are not limits of the specification's rows, which hold at the four sign-off corners. A block that stops working at a crossing is recorded here as a finding.

| Crossing | Process | vdd (V) | Temperature (C) | res and cap | coil_q |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | 10 |
| ff_hot_low_supply | ff | 1.71 | 125 | low | 12 |
| ss_hot_cap_low | ss | 1.71 | 125 | low | 10 |
| ff_cold_cap_high | ff | 1.89 | -40 | high | 12 |

The figures come from `make crossings` and `make crossings_blocks` at commit 4b137e6, on the schematic, with the bias of the section above. ss_cold is now also a sign-off corner, and its figures here match CI's at the same commit. For the divider, snapshot, phase detector and retime, slow and cold and fast and hot at low supply are sign-off corners moved with `--at`, and the passive swaps come from `benches/crossings_blocks.toml`.

| Figure | ss_cold | ff_hot_low_supply | ss_hot_cap_low | ff_cold_cap_high |
|---|---|---|---|---|
| Lowest frequency (GHz) | 2.492 | 3.099 | 3.096 | 2.501 |
| Highest frequency (GHz) | 3.377 | 3.833 | 3.773 | 3.470 |
| Least band overlap (MHz) | 0.680 | 0.842 | 0.805 | 0.674 |
| Largest fine step (MHz) | 0.483 | 0.325 | 0.307 | 0.505 |
| DCO tail at the preset band (mA) | 2.46 | 4.96 | 5.49 | 2.21 |
| Swing at the preset band, differential peak (V) | 0.58 | 1.28 | 1.19 | 0.63 |
| `device_stress_v` (V) | 1.713 | 1.995 | 1.897 | 1.893 |
| `drain_junction_v` (V) | 2.057 | 2.674 | 2.596 | 2.295 |
| buffer, ck_ser duty cycle of two samples (%) | 50.52 to 50.67 | 50.57 to 50.77 | 50.56 to 50.75 | 49.90 to 50.18 |
| divider: wrong divisions, restart cycles | stopped at 3.6 GHz (first stage divides by 3) | 0, 29 | 0, 29 | 0, 29 |
| divider: first q4 edge after REF (ps), shortest level (%) | - | 62, 86.5 | 236, 81.1 | -42, 86.9 |
| snapshot: summed-count error (cycles), word stable after strobe (ns) | 1, 9.61 | 1, 9.67 | 1, 9.61 | 1, 9.66 |
| bbpd: flip point (ps), hysteresis (ps), wrong decisions | -7.90, -0.02, 0 | -1.73, 0.04, 0 | -2.65, -0.09, 0 | -1.45, -0.05, 0 |
| retime: capture errors, hold margin (ps) | 0, 197 | 0, 283 | 0, 200 | 0, 321 |

The DCO now oscillates over its whole range and the buffer gives a clock at every crossing, and the snapshot, the phase detector and the retime hold their rows at all four. Three findings stand:

- At ff_hot_low_supply `device_stress_v` is 1.995 V, over 1.95 V. It is the gate-source and drain-source voltage of the pair, whose tank swings 1.28 V differential at 4.96 mA while the tail node sits low. The constant-gm part of the bias gives its most current there (ff, hot, res low); with the old bias the same crossing read 1.894 V at 4.38 mA. The sign-off corners hold the row (at most 1.895 V at ff_cold).
- At ff_cold_cap_high the largest fine step is 0.505 MHz, over 0.5 MHz. The crossing pairs the high-capacitance MIMs with the fast corner's tank.
- At ss_cold (crossing and sign-off corner) the divider's first stage divides by 3 at 3.6 GHz, with ck_div from the buffer; it divides at 2.6 GHz from kit inverters. The DCO itself reaches only 3.38 GHz there. The stage's precharge attempts are in the failure log.

The core variant built against the first crossings (a 72 um pair on a fixed 36-unit tail, a start-up boost switched by a peak detector, and a blended bias) was not merged. Its model noise runs put the DCO's flicker corner near 97 MHz and the jitter at 1.77 ps at ff_cold; the noise bench held its swing-sensing boost at zero swing, so that figure may not be the variant's. It was not rerun.

## Drawn core

The DCO core is drawn as three cells (`layout/dco_pair.tcl`, `layout/fine_bank.tcl`, `layout/coarse_bank.tcl`), which `layout/dco_core.tcl` stacks on their met5 tank trunks. `signoff/dco_core.toml` signs off the whole: DRC in the kit's KLayout deck and Magic's full rules, LVS, C-only extraction, and row core_range from the core bench (`benches/core.py`), which runs the core with the coil model, the bias block and the real buffer and divider as loads at the two ends of the range. The fine bank and the pair could not abut, since the pair's MIM plates at its lower edge would have met the fine bank's coupling MIMs, so the stack leaves gaps of 0.6 and 1.5 um that the trunks bridge at full width.

Every PLL bench that holds the core simulates its extraction, with parallel fingers and unit MIMs merged as the schematic writes them (`txpll/extraction.py`, 3801 devices to 271). `signoff/txpll.toml` lists `dco_core` as a leaf cell with its layout, so dco_range, loop, model, noise, bias, retime, mismatch and spur read the drawing. The schematics in `circuits/` are the LVS reference, and `make layout` strips the few lines marked `$ wire` from them. The benches find the core's devices and nets by their nets, since a flat extraction keeps none of the schematic's hierarchy, and a deck that places a bank alone gets a stand-in made of the whole core with the pair disabled and the other bank off.

### What the extraction moved

The first drawing followed the schematic's devices, and the extraction moved the tank far more than the schematic's estimates allowed. The figures are per side (AC runs at 3.2 GHz, by hand):

| | Schematic | First drawing |
|---|---|---|
| coarse bank, every bit off (fF) | 1228.6 | 1633.1 |
| coarse switch node to ground, a unit (fF) | 0.3 estimated | about 2.0 |
| fine bank inner node to ground and tank (fF) | 5 estimated | 227 |
| pair: tail node, tail gate (fF) | 10, 2 estimated | 121, 165 |

That drawing tuned from 2.565 to 3.194 GHz at tt and reached only 2.99 GHz at ss_hot, where the oscillation with every coarse bit on decayed. About 400 fF of the 520 fF a side that it added sat in the coarse bank's off state, 0.6 fF a unit of it the MIM cell's own bottom plate to substrate.

### Re-centring

Three changes brought the drawn core back into its range, each made in the drawing and the schematic alike.

- **Coarse unit.** Two 2 um switch fingers and a 1.26 um MIM a unit took the off state to about 1130 fF a side with the bank's range kept. At ss and 125 C the on unit's Q falls from 78 to 48.
- **Fine bank.** Each bias leg is one high_po resistor of about 95 um, drawn with the generator's snake form so that it extracts as one device, and the tank line runs past the outer column to a dummy end so that every unit couples alike. A 1.52 um unit MIM holds the step against the legs' capacitance on the switch node. Every unit steps within 1.6 % of the mean, and the largest fine step is 0.458 MHz at ss_hot and 0.467 MHz at ss_cold (dco_range by hand, extracted, before the coarse bank's shields). An earlier redraw with legs of the 2 k per square poly steadied the step better over the corners, but its 128 behavioural resistor instances took about 70 % of every DCO transient, and the closed loop at tt ran 50 minutes against 17.
- **Coarse bits that add up.** The bits' plate lines in the channel beside the small bits coupled 1.7 to 4.7 fF to one another, and the m3 plates of neighbouring columns of different bits 3 to 5 fF. When two coupled bits are both on, that coupling is shorted out, so a code's capacitance fell up to 7.4 fF (2 LSB) below the sum of its bits at ss_hot, and the carry steps ran from 0.74 to 3.16 LSB, which left gaps between the bands. Grounded m2 shields now run between the channel's plate lines, each bit fills one block of columns, and an empty column with a grounded m3 line stands between blocks. A trim unit a bit, with its own MIM side, then sets the steps between codes, and unit MIMs of 1.45 down to 1.27 um for bits 1 to 6 restore what the shields took. The worst code now lies 0.87 fF under the sum of its bits, and the steps in the band are 0.93 to 1.09 LSB at ss_hot and 0.81 to 1.06 LSB at ff_cold (AC runs by hand on the extraction).

dco_range used to build every code from the single bits, which read 0.65 MHz of band overlap on a bank whose bands had gaps of 2.7 MHz. It now simulates every coarse code near the band whole, in decks of 16 stand-ins, and prints the largest difference from the sum of the bits as `superposition_error_ff`. The model and the noise estimate still build a code from its bits, which holds to within 1 fF on this drawing.

By hand on the final drawing (extracted), core_range is met at every corner: 281, 88, 88 and 108 MHz at tt, ss_hot, ff_cold and ss_cold. dco_range gave band overlap of 0.706, 0.557 and 0.640 MHz at tt, ss_hot and ff_cold, the largest fine step 0.397, 0.476 and 0.306 MHz, and the range 2.744 to 3.540, 2.503 to 3.368 and 3.032 to 3.759 GHz. The core is 193.6 by 283.2 um.

### Pair and noise

The drawn pair's DCO flicker corner is about three times the schematic's (1017 against 325 kHz at tt), because the pushing, the frequency's answer to the tail current, rose from 0.93 to 1.61 MHz a milliampere while the tail's own flicker stayed the same (noise estimate by hand on the drawn core before the banks were redrawn). The pushing is real and linear (1.59 MHz a milliampere at a push of 15 uA and 1.58 at 100 uA). It does not come from the tail's wiring: the drawn tail node's capacitance to ground lowers the pushing, and only its 37 fF to the tank nodes raises it, by about 0.15 MHz a milliampere. It comes from the smaller coarse unit, since the pushing depends strongly on the coarse code (from -16 MHz a milliampere at code 0 to +2 at 511 on the schematic), and the new unit moves where 3.2 GHz falls on that curve. Routing the tail net away from the tank would take about a fifth off the corner. The DCO's share of the jitter stays small (0.073 against 0.099 ps in the model at tt).

### Reference spur

The spur bench (`benches/spur.py`) runs the extracted core with its coil, bias, buffer, serializer load and divider, and the retime block driving the fine bank's controls from the divider's ckv32, as in the loop. A toggle flop on ckv32, through a kit delay gate, flips one fine line every reference cycle, so the fine code alternates by one unit at the band that reaches 3.2 GHz. The phase of the tank is taken from its zero crossings over 8 whole cycles after 2 to settle, and one least-squares fit removes the carrier, a slow drift and the harmonics of the 50 MHz toggle. The 100 MHz line then comes only from what repeats every reference cycle. By hand on the earlier fine bank with the higher-resistance legs it lay at -94.8 to -101.1 dBc over the four corners, about 50 dB under the row, and the 50 MHz line agreed within 0.2 dB with what the square FM of the measured step predicts. With the code held and the retime still clocked the line falls to -132 dBc, so it is the unit's on and off asymmetry rather than the clocking. One femtofarad from ckv32 onto one tank node gave -72.6 dBc at tt, so about 25 fF of such coupling would reach the row's -45 dBc.

## Run time

The closed loop on transistors is the longest run. The loop deck holds about 570 MOSFETs (kit cells included) besides the bank resistors and MIMs and runs about 50 steps a DCO cycle, and almost all of its time is device evaluation: `rusage all` on a 24 ns run of the tt deck gave 45 s of 60 s in matrix loads for 3428 equations. A `.save` of only the printed vectors took 5 % off a 60 ns run, so the lever is fewer simulated nanoseconds, and the loop bench now simulates at most 1000 ns of the deck a corner (section Loop bench in two runs). The loop bench is listed first in `signoff/txpll.toml`, so its corners start at once.

The step rate depends on the machine more than on sharing it. On one machine a 308 ns run of the tt loop deck of commit d468c23 took 374 s (1.2 s a nanosecond), and eight 48 ns runs side by side took 50 to 59 s each against 46 s alone. The clean-clone run at commit 1c399bb ran the same deck at about 3 s a nanosecond on a slower machine, and the run at commit 23d812c at about 2 s.

Simulator settings gained little. ngspice's device bypass took 12 % off a 60 ns run of the tt loop deck, but in a whole run with it the divider missed its start after the restart (the first ckv32 edge came at 36 ns instead of 7.7 ns), so it is not used. Gear integration made the run slower. The retime block is 184 of the deck's MOSFETs; a 108 ns run of the tt loop deck of commit d468c23 without it (16 resistors in its place, by hand, measured only) took 56.5 s against 87.6 s.

| Clean-clone run of `.ci/run` | Loop deck a corner (ns) | Loop a corner (min) | Bench runs on one core each (min) | CI in all (min) |
|---|---|---|---|---|
| c63d807, 71 cycles, no REF step | not recorded | 18 to 22 | not recorded | 26.5 |
| 6fb8ffd, 91 cycles and the REF step | 1742 | 39 to 45 | 226 | 52 |
| 23d812c, the same design on a slower machine | 1742 | 67 to 77 | 398 | 87 |

The single-run bench of commits c63d807 to 23d812c held a 400 ns timing run with the presets held, to wait out the deck's creep, and a closed-loop run of 1342 ns, since the transistor loop reached the fine gear only at cycles 51 to 65. The two-run form cut that to the figures of the README's time table.

## Rules for parts not built yet

These rules come from the design review and must hold when the parts are built.

- The sequencer asserts the ckv32-domain reset before it arms a divider restart and releases it only after the restart, so a short ckv32 pulse can never reach a running flop. The logic bench must include this sequence.
- Lock clears when the PD run length exceeds the fine gear's limit, or when the tuning word sits at a clamp for 64 cycles, as well as on a summed count off by more than 2.
- A unit-weighted tracking bank is stepped before the mean fine code nears 4 or 11, so that lock holds through self-heating after power-up. Band confirmation alone cannot give that margin.
- During acquisition the band is judged only once the PD output has begun to alternate, so that slewing after a restart is not taken for a wrong band.
