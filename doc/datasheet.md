# Transmit-clock PLL datasheet

The PLL makes the 3.2 GHz clock of a 6.4 Gb/s half-rate serializer from a 100 MHz reference on SKY130 at 1.8 V. It is a bang-bang digital PLL around an LC DCO with a 9-bit coarse bank and a 16-unit fine bank, whose fine code is dithered by a third-order delta-sigma modulator and shuffled by DWA. Every figure here comes from the schematic, since no block is drawn yet, and names the run that made it. CI's run is the clean-clone run of `.ci/run` at commit c63d807, whose circuits are those of commit 4b137e6 and whose loop bench presets the loop deck's own word.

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

The logic (`rtl/txpll_loop.sv`) runs on ckv32 and takes `early`, the presets `coarse_preset[8:0]` and `integ_preset[10:0]` (fine code in 4.7 format) and `rst_n`. It drives `coarse[8:0]` and `f_sel[15:0]`, and shows the filter's gear on `fine_gear` and `acquiring`.

| Loop parameter | Acquisition gear | Middle gear | Fine gear |
|---|---|---|---|
| Proportional step | 4 units | 1/4 unit | 864/8192 unit |
| Integral step | 1/32 unit | 1/64 unit | 8/8192 unit |
| Entered | at reset release, or after a run of 64 equal decisions in the middle gear | on a swing of the detector (three decisions one way, then three the other) while `gear_enable` is high, or after a run of 64 equal decisions in the fine gear | on the first sign change after 24 cycles in the middle gear, with 7 to 9 of the last 16 decisions early and five or more sign changes among them; at reset release with `start_fine` high |

Leaving acquisition, the integrator takes `shift_word` when `shift_load` is high. Entering the fine gear, it takes the mean tuning word of those 16 cycles. Falling back from the fine gear, the middle gear counts a run of its own from the next decision, so a disturbance that the fine gear's step cannot follow is taken up by the middle gear without a new acquisition. `start_fine` starts the filter in the fine gear at the integrator preset, for a loop restored at a word it has locked at. In the co-simulation wrapper `gear_enable` is tied high and `shift_load` low, and the fine gear comes out beside the codes for the loop bench's probe, while `acquiring` is left open. The loop bench ties `start_fine` low, and `txpll_top` drives `gear_enable`, `shift_load` and `shift_word` and ties `start_fine` low (see below).

## Logic top

`rtl/txpll_top.sv` holds the whole logic in its two clock domains. The ref_clk side starts the PLL, runs the band search and confirmation, watches the cycle count and the DCO clock, and carries the registers. The ckv32 side is `txpll_loop` with a monitor that judges the loop every cycle. Only slow flags, toggles and handshaken words cross between the two, and the coarse code and the integrator preset are loaded by the loop while its reset is held.

| Port | Direction | Clock | Function |
|---|---|---|---|
| ref_clk | in | | 100 MHz reference |
| ckv32 | in | | divider output q4 |
| rst_n | in | asynchronous | reset, low active |
| early | in | ckv32 | phase detector output |
| snap[4:0] | in | ref_clk | snapshot word s[4:0], read on the REF edge after its strobe |
| bias_en, dco_en | out | ref_clk | bias and DCO enables |
| arm | out | ref_clk | restart arm of the snapshot and divider |
| coarse[8:0] | out | ref_clk | coarse bank code |
| f_sel[15:0] | out | ckv32 | fine units to the retime flops. Each line must change no earlier than 0.5 ns after ckv32 at the retime's inputs, so that the retime takes the word held before the edge |
| lock | out | both | AND of the lock flags of the two domains |
| bus_addr[2:0], bus_write, bus_wdata[15:0] | in | ref_clk | register bus, sampled on the rising edge |
| bus_rdata[15:0] | out | ref_clk | addressed register, one cycle after its address |

### Start-up

After enable the sequencer turns the bias on for 16 reference cycles, then the DCO at coarse code 256 with the fine bank at code 8 and the modulator held in reset for 32 cycles. Band search then runs a redundant successive approximation on the summed count: six sign decisions on windows of 8, 8, 8, 8, 16 and 32 cycles with steps of 144, 76, 40, 22, 12 and 7 codes. A window of 64 cycles then reads the error in counts and moves the code by it at the nominal four counts an LSB (in 256-cycle counts). A last window of 256 cycles reads the error again. The drop in error over that move gives the corner's own counts per LSB, which run from about 3 at ff_cold to 6 at ss_hot, and the last error is rounded to whole LSBs at that rate. A rate outside 2 to 8 counts, or a move of none, falls back to the nominal four. Each window starts two cycles after the code moves, and the end takes three more, so the search takes 420 reference cycles. If the residual at the end lies outside -4 to +3 counts, which the fine bank cannot take up, the sequencer waits 32 reference cycles, sets the calibration failure bit and stops. A REF watchdog on ckv32 runs from the DCO's start, and a REF gap of more than about eight cycles restarts a search at once, including during that wait, since the first count after a gap spans it. A shorter gap or a REF phase jump shows as a cycle count that steps by more than 3 from the one before while the code is held, which restarts the search too.

The divider restart follows with the ckv32 logic in reset. The sequencer raises arm for three reference cycles, drops it just after a REF edge, and releases the loop three cycles later, once the first ckv32 edge after the restart has passed. The loop starts in the acquisition gear at a mean fine code of 7.5.

Band confirmation judges a 64-cycle window once it has settled, or at once if the word has sat at a clamp for 64 cycles. A window is settled when no PD run is longer than 8 cycles and 24 to 40 of its decisions are early, or when no run is longer than 32 cycles and its mean lies within a quarter unit of the window before (the two means are then averaged). While the settled mean fine code lies more than half a coarse LSB from 7.5, the coarse code moves by one LSB in the direction that brings it back towards 7.5 and the integrator preset moves one LSB the other way. The LSB is the counts per LSB that band search measured, read as fine units. A move keeps the divider running, except after a window at a clamp, where the divider restarts. Confirmation makes at most two moves, never moves back towards the band it came from, and keeps the band whose mean lay nearest 7.5. A REF gap or count step in confirmation restarts the divider and confirmation in the same band, with the moves made and the best band kept, and in acquisition a count step restarts the divider in the band held as after a loss of lock.

The gear may leave acquisition only once the sequencer has confirmed the band (or, with presets, released the loop) and the last 64-cycle window was settled, with no PD run over 8 cycles and 24 to 40 early decisions. On the swing that moves it to the middle gear the integrator takes that window's mean word. The acquisition integrator can end a long phase slew far from the frequency that the loop needs, while a settled window's mean word is that frequency to within a few hundredths of a unit. A phase still slewing through the window would bias its mean, which the split of early and late decisions rules out.

### Lock

Lock is the AND of a flag in each domain.

| Domain | Sets when | Clears when |
|---|---|---|
| ref_clk | a block of 64 reference cycles counts 2048 plus or minus 2 DCO cycles | a block is off by more than 2, or no ckv32 edge for 16 reference cycles |
| ckv32 | a 64-cycle window in the fine gear has no PD run over 32 cycles, a mean fine code of 4 to 11 and no word held at a clamp | a window mean outside 4 to 11, the word at a clamp (2 or 14 units) for 64 cycles, a fall-back of the filter to the acquisition gear, or REF lost for 8 ckv32 cycles |

A change between the fine and middle gears is not a loss of lock. The fine gear falls back to the middle gear after 64 equal decisions, and lock stays high while the middle gear recovers. A fall-back on to the acquisition gear clears lock. After a loss the sequencer restarts the divider in the band it holds, with the integrator preset at the last window mean. A new band search follows only if, during that reacquisition, a block counts wrong, the word sits at a clamp, a settled mean lies outside 4 to 11 or the acquire time-out of 4000 cycles runs out. A dead ckv32 always returns to start-up and band search. The coarse code never moves while locked. When REF stops, the ckv32 domain freezes the fine code at the mean of an earlier window (holdover), and when REF returns the sequencer restarts the divider and releases the loop from that code without a new search.

| State | Code |
|---|---|
| idle | 0 |
| bias on | 1 |
| DCO start | 2 |
| band search | 3 |
| calibration failed | 4 |
| divider restart | 5 |
| band confirmation | 6 |
| acquisition | 7 |
| locked | 8 |

## Registers

The registers are 16 bits wide. Bits not listed read 0, and writes to the status registers are ignored. The registers leave reset on the second rising ref_clk edge after rst_n rises, since their reset is synchronised to ref_clk in two flops. A write on that edge or before it is lost, so the first write that takes effect is on the third rising edge.

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | CONTROL | 0 enable | 0 | starts the sequence. Clearing it turns the bias and DCO off and returns to idle |
| 0 | CONTROL | 1 preset_mode | 0 | skips band search and confirmation and starts from the two presets below |
| 1 | COARSE_PRESET | 8:0 | 256 | coarse code in preset mode |
| 2 | INTEG_PRESET | 10:0 | 960 | mean fine code in preset mode, 4.7 format (960 is 7.5) |
| 3 | STATUS | 0 lock | 0 | lock, as on the lock output |
| 3 | STATUS | 1 cal_fail | 0 | band search found no code within the fine bank's reach |
| 3 | STATUS | 2 clock_dead | 0 | no ckv32 edge for 16 reference cycles. It reads 1 while the DCO is off |
| 3 | STATUS | 3 holdover | 0 | REF was lost and the fine code is frozen |
| 3 | STATUS | 7:4 state | 0 | sequencer state, from the table above |
| 3 | STATUS | 9:8 moves | 0 | band moves made by the last confirmation |
| 3 | STATUS | 12:10 searches | 0 | band searches since enable, held at 7 |
| 4 | COARSE_CODE | 8:0 | 256 | coarse code outside band search |
| 5 | MEAN_CODE | 10:0 | 960 | mean fine code of the last 64-cycle window, 4.7 format |
| 6 | SUMMED_COUNT | 11:0 | 0 | DCO cycles in the last block of 64 reference cycles |
| 7 | SEARCH_TIME | 9:0 | 0 | reference cycles taken by the last band search |

## Performance

The DCO figures below come from CI's clean-clone run at commit 02e0470, with the drawn core simulated from its extraction, and the buffer's from the schematic in the same run. The closed-loop table further down still gives the schematic's run at commit 6fb8ffd. At ss_cold the divider's first stage divides by 3 at 3.6 GHz, so the divider's rows are not measured there; they stand in `signoff/pending`.

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Lowest frequency, fine code 11 (GHz) | 2.744 | 2.493 | 3.022 | 2.496 | at most 3.12 |
| Highest frequency, fine code 4 (GHz) | 3.540 | 3.345 | 3.740 | 3.365 | at least 3.28 |
| Least band overlap, every code in the band simulated whole (MHz) | 0.71 | 0.46 | 0.76 | 0.56 | at least 0.5 |
| Largest fine step over 3.12 to 3.28 GHz (MHz) | 0.397 | 0.462 | 0.327 | 0.472 | at most 0.5 |
| Mean fine step (MHz a unit) | 0.363 | 0.423 | 0.300 | 0.432 |  |
| Coarse LSB (MHz) | 1.69 | 2.28 | 1.21 | 2.31 |  |
| DCO tail (mA) | 3.50 | 3.65 | 3.48 | 2.47 |  |
| Tank swing, differential peak (V) | 0.90 | 0.86 | 0.96 | 0.60 |  |
| Device stress on the tank, largest gate-source, gate-drain, drain-source or bulk-source (V) | 1.808 | 1.725 | 1.896 | 1.716 | at most 1.95 |
| Reference spur, one fine unit toggled every reference cycle (dBc) | -101.3 | -104.2 | -95.9 | -93.9 | at most -45 |
| ck_ser duty cycle, 5 mismatch samples (%) | 50.19 to 50.55 | 50.66 to 51.11 | 49.87 to 50.27 | 50.31 to 50.67 | 47 to 53 |
| Buffer supply, 5 samples (mA) | 1.97 to 2.01 | 1.73 to 1.76 | 2.22 to 2.27 | 1.71 to 1.74 |  |

Every row of this table comes from CI's run, in which the tank drives the real output buffer and divider. The design notes explain why drain-to-bulk voltage is not counted and give each part of the figure.

The closed-loop figures below are from CI's run at commit 6fb8ffd on the schematic. The README gives the closed loop's rows on the drawn core.

| Closed loop on transistors | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Locked (every cycle counts 32, phase within 10 ps with under 1 ps of drift, mean code 4 to 11) | 1 | 1 | 1 | 1 | 1 |
| REF-to-ckv32 phase over the last 20 cycles, peak to peak (ps) | 1.97 | 2.28 | 1.57 | 2.43 | at most 10 |
| Drift of the mean phase between the halves of those cycles (ps) | 0.17 | -0.19 | -0.03 | 0.06 | under 1 |
| Mean fine code in lock | 9.50 | 8.50 | 8.70 | 6.10 | 4 to 11 |
| Start error from the settled phase (ps) | 31.5 | 30.3 | 32.9 | 64.2 |  |
| Fine gear from (ns after the restart at 2 ns) | 517 | 638 | 566 | 653 |  |
| Agreement with the fitted model on a 4 ps REF step (%) | 7.56 | 4.10 | 9.93 | 35.12 | at most 20 |
| Agreement of the start with the model's start (%, not a row) | 12.11 | 11.16 | 5.64 | 11.16 |  |
| Analog supply power in lock (mW) | 14.1 | 12.8 | 16.1 | 10.3 | at most 90 at tt |

At ss_cold the transistor loop slews about 0.09 ps a cycle after the step, while the fitted model slews 0.16 ps a cycle and reaches the full 4 ps by cycle 25. Both loops held the fine gear throughout. A by-hand rerun of the same deck with the detector output saved (commit 625354c, schematic, the same 35.12 %) shows the detector giving the same decision at each of the 40 cycles after the step, so the detector is not the cause. The mean fine code applied rose by only about 0.05 unit over those cycles, against the 0.125 unit that the fine gear's proportional and integral steps give in the model. The cause is not found, and the row is listed in `signoff/pending`.

The loop figures come from a noiseless transient: the phase figures are the loop's own limit cycle and settling, not random jitter.

No random jitter is taken from the transistor loop, since ngspice's devices are silent in transient. Integrated jitter and lock time from cold start come from the model (section Loop model).

## Loop model

The edge-by-edge model (`txpll/model`) runs the loop one DCO edge at a time. Each DCO period is 2 pi sqrt(L C) of the tank's summed capacitance: the fixed part, the coarse bits that are on, the fine bank's curve at the number of units on, and the own deviation of each unit that is on. The fine bank sits behind a MIM divider, so its n-th unit adds a little less than the one before it. We keep that curve apart from the units' mismatch so that DWA's rotation does not read the curve as mismatch. ckv32 follows every 32nd DCO edge after the divider's delay, and the phase detector decides early when ckv32 minus REF exceeds its offset. The logic is a Python reference (`txpll/loop_reference.py`) that an Icarus test holds cycle-exact to `txpll_loop`. A decision reaches the bank two ckv32 cycles later, one cycle in the logic and one in the retime flops, and the bank switches at the retime point, 353 ps after the ckv32 edge.

`benches/model.py` fits the model at each corner from block runs of that corner. The bank deck gives the capacitance of each coarse bit, of each thermometer fine code and of each lone fine unit, on one instance of each bank. Six DCO transients give the inductance and the fixed capacitance, the phase detector's sweep gives its offset, and the divider deck gives the ck_div-to-ckv32 delay. The retime delay comes from the retime bench at tt. The detector is taken as ideal apart from its offset, since the sweep only bounds its resolution from above. The same bench also runs the noise decks of `txpll/noise.py` at the corner and the RTL's cold starts around the fitted tank.

### Definitions

| Figure | Definition |
|---|---|
| Jitter transfer | ckv32 phase over REF phase at the modulation frequency, in the fine gear, with every measured random source in. REF carries a sinusoidal phase modulation of 0.3, 1 or 3 ps peak. Each point runs 1500 reference cycles to settle and 65536, 8192 or 4096 cycles to measure at the three amplitudes, and two seeds are averaged. A record that leaves the fine gear is not a fine-gear figure, so its point averages only the seeds that held the fine gear, and the record counts under row lock_drops. The sweep has 13 points from 0.1 to 16 MHz. |
| Bandwidth, peaking | Bandwidth is the first -3 dB crossing above the frequency of the largest gain, interpolated in log frequency. Peaking is that largest gain, or 0 dB if it stays below 0 dB. The rows take the worst over the three amplitudes: the bandwidth farthest from 2 MHz in ratio, and the largest peaking. A point at which no record held the fine gear has no gain, and then neither row is given, so both fail at that corner. The bench prints the number of transfer records that left the fine gear beside them (`transfer_records_left`). |
| Limit cycle, modulator | Rms jitter of the DCO edges from 10 kHz to 50 MHz in a noiseless run of 65536 reference cycles after 1500 to settle. The limit-cycle part is the jitter that the DCO would have if the bank followed the tuning word exactly, and the modulator part is what the whole-unit steps add to it. Both are deterministic. |
| Drift hold | Degrees of warming and of cooling that the fine bank absorbs from the worst landings of the lock sweep (the lowest and highest mean fine code at which a case locked, in the band that it kept) to the loss-of-lock limit (4 or 11). The drift is measured at the corner by two DCO runs at the band and fine code 8, at the corner's temperature and 20 degrees away (20 degrees below at ss_hot). |
| Phase step | REF is stepped by 10 ps in the fine gear after lock, in the model alone. The response is the ckv32 phase at the 40 reference edges from the step on, measured from its mean over the 20 cycles before the step. |
| Start response | The loop bench starts the transistor loop from reset with preset codes and ckv32 about 30 ps late of the detector's flip point, in the acquisition gear. The integrator's preset is the fine code at which the loop deck runs at 3.2 GHz, from its mean ckv32 frequency over the whole periods from 300 to 400 ns of a run with the presets held, and the oscillator deck's fine gain. The response is the ckv32-minus-REF phase at each ckv32 edge from the first after the divider restart, less its mean over the last 21 edges before the judged window's end. The model runs the same start on a tank of equal units through the loop bench's two oscillator runs of the band (fine codes 8 and 11). It is plotted and printed (`start_agreement_pct`), and is not a row. |
| Agreement | After the judged window the loop bench steps REF 4 ps later and records the ckv32 phase at the 40 reference edges from the step on, against where REF would have been, less its mean over the 20 cycles before the step. How fast one step is answered depends on where the integrator's limit cycle, the modulator, the LFSR and the DWA pointer stand when it comes, so the model fitted at that corner (its tank, the divider's ripple delay and the detector's flip point, from the block decks) takes the step from the transistor loop's own state, noiseless. The bench reads the detector's decision and the fine count half a ckv32 period after every edge from the logic's release, and replays the decisions through the Python reference of the logic from the same presets. The replay must give the measured fine count in every cycle, or no agreement is given. The model starts 20 edges ahead of the step from the replayed state, its logic takes the transistor loop's decisions up to the step, and from the step on its own detector decides. Its ckv32 meets the step as far from its flip point as the transistor's stands from the flip point that the run's own decisions give, and its band is moved, keeping its fine gain, to run at 3.2 GHz at the balance of the in-loop fit. Both the flip point and the balance come from the fine gear's cycles before the step. Agreement is the rms difference of the two responses after a running mean over 8 edges, divided by the step, in percent. It is given only if both loops held the fine gear from the judged window's start to the step's end. |
| In-loop gain | A fit over the transistor loop's cycles in the fine gear of each cycle's change of ckv32 phase to the fine count of that cycle after the bank's switching point and of the cycle before ahead of it, less a balance. It gives the gain in ps for one unit held over one reference cycle, the share of the cycle before the switch, the balance (the fine count at which the phase holds still) and the rms residual. At 3.2 GHz and a 10 ns reference cycle a fine gain of 1 MHz a unit is 3.125 ps a unit-cycle. |
| Integrated jitter | Rms jitter of the ck_ser edges from 10 kHz to 50 MHz with every random source in, over 65536 reference cycles after 1500 to settle, its density averaged over seeds 1, 2 and 3. A record that leaves the fine gear is not a lock figure and is dropped, and the bench prints how many records it used and dropped. |
| Part of a random source | What the source adds in quadrature to the noiseless run when it runs alone, with the same seeds and record. A negative part means that the source left the loop quieter than the noiseless run. |
| Lock records | Two runs of 131072 reference cycles after 1500 to settle, with every random source in, the second with the DCO's 1/f^3 corner tripled. Both start from the landing of the lock sweep nearest its loss limit (4 or 11), with the tank's fixed capacitance moved so that 3.2 GHz needs that mean fine code in the band. Over the judged cycles REF wanders sinusoidally by 3 ps at the frequency of the largest gain of the corner's own 3 ps jitter transfer. If that transfer has a point with no fine-gear record, the frequency is unknown, the records are not run and row lock_drops is not given. An exit is a step from the fine gear to the middle gear. A drop is a 64-cycle window whose mean fine code lies outside 4 to 11, whose summed count lies more than 2 from 2048, or in which a run of 64 words at a clamp ends. Row lock_drops is the sum of exits and drops over both records and of the jitter-transfer records that left the fine gear. |
| Lock time | Time from the write of the enable bit to the rise of the lock output, band search included, in `txpll_top` around the analog model. The figure is the slowest of the cases below. |

### Results

The model's figures below come from the model bench at commit 5c2fa5a (`signoff sim signoff/txpll.toml model --corner C`, one corner at a time), with the schematic's block runs. Every figure that the bench had before, jitter and lock time included, repeats CI's run at commit 6fb8ffd to the digits given here, apart from those that the new definitions change.

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Fine-gear bandwidth at 0.3 ps (MHz) | 3.44 | 3.84 | 3.00 | 3.86 |  |
| Fine-gear bandwidth at 1 ps (MHz) | 2.58 | 2.86 | 2.17 | 2.90 |  |
| Fine-gear bandwidth at 3 ps (MHz) | 1.14 | 1.29 | none | 1.29 |  |
| Bandwidth, worst of the three (MHz) | 1.14 | 3.84 | none (missed) | 3.86 | 1 to 4 |
| Jitter peaking at 0.3, 1 and 3 ps (dB) | 0.53, 0.57, 0.54 | 0.55, 0.47, 0.52 | 0.43, 0.50, none | 0.46, 0.59, 0.55 |  |
| Jitter peaking, worst of the three (dB) | 0.57 | 0.55 | none (missed) | 0.59 | at most 1 |
| Transfer records that left the fine gear, of 26 at each amplitude (0.3, 1, 3 ps) | 0, 0, 0 | 0, 0, 0 | 0, 0, 2 | 0, 0, 0 |  |
| REF wander of the lock records (MHz) | 0.39 | 0.39 | none | 0.39 |  |
| Landing that the lock records start from (mean fine code) | 9.18 | 10.60 | 5.74 | 9.93 |  |
| Fine-gear exits and lock drops, record as measured | 0, 0 | 0, 0 | not run | 0, 0 |  |
| Fine-gear exits and lock drops, 1/f^3 corner tripled | 0, 0 | 0, 0 | not run | 5, 0 |  |
| lock_drops (both records and the transfer records) | 0 | 0 | none (missed) | 5 (missed) | at most 0 |
| DCO drift at a fixed code (MHz per degree) | -0.0697 | -0.0719 | -0.0757 | -0.0900 |  |
| Worst landings of the lock sweep (mean fine code) | 5.86, 9.18 | 4.60, 10.60 | 5.74, 8.55 | 5.11, 9.93 |  |
| Warming held from the low landing (degrees) | 10.03 | 3.61 | 7.13 | 5.51 |  |
| Cooling held from the high landing (degrees) | 9.66 | 2.37 | 9.98 | 5.23 |  |
| Band, centre fine code | 195, 8.67 | 56, 9.58 | 425, 5.74 | 62, 8.42 |  |
| Fine unit step at the centre code (MHz) | 0.372 | 0.427 | 0.311 | 0.441 |  |
| Detector offset (ps) | -2.64 | -2.65 | -1.45 | -7.90 |  |
| Divider delay, ck_div to ckv32 (ps) | 474 | 612 | 367 | 597 |  |
| Phase error in lock, noiseless (ps rms) | 0.47 | 0.55 | 0.41 | 0.56 |  |

The fine gains are 864/8192 unit proportional and 8/8192 unit integral, and the fine gear falls back to the middle gear after 64 equal decisions. At 3 ps the proportional step slews, so the bandwidth there follows KP times the fine unit step, while at 0.3 ps the loop runs about three times higher. At ff_cold the step slews 0.102 ps a reference cycle, and a 3 ps modulation at 0.71 MHz needs 0.133, so both records of that point left the fine gear. In CI's run at commit 6fb8ffd they were still averaged in, which gave the 0.96 MHz listed then. Under the present definition ff_cold has no bandwidth and no peaking, and no wander frequency either, so its lock records do not run. Run by hand on the bench's fitted loop at ff_cold (model), the records at 0.39 MHz, the next largest gain, gave no exit and no drop, and at 0.71 MHz they left the fine gear 521 and 366 times. At ss_cold the record with the 1/f^3 corner tripled left the fine gear 5 times. At every corner the wander asks the integrator for a frequency slope of 0.0013 to 0.0019 unit a cycle against its step of 0.001, so the proportional path carries the rest. Only at ss_cold, whose tripled 1/f^3 corner lies at 13.5 MHz, does the DCO's noise then complete runs of 64. The same record with REF still gave no exit, from the landing and from the centre code, and with the wander seeds 2, 3 and 4 gave 12, 3 and 8 exits (by hand, model). At ss_hot band confirmation kept the sweep's targets at mean codes 4.6 and 10.6 in their own band, because the counts per LSB that band search measures there run above the LSB in fine units, so the drift hold is shortest there. The fine proportional step scaled by the DCO gain was tried in the model (section Fine step scaled by the DCO gain below).

### Fine step scaled by the DCO gain

The fine gear's slew at 3 ps follows KP times the fine unit step, and that step runs from 0.311 MHz at ff_cold to 0.441 MHz at ss_cold. One design option is a fine proportional step that band search scales by the DCO gain that it measures, KP = 864 times a reference gain over the corner's gain, rounded. We tried it in the model only, by `python3 -m txpll.model.scaled_gain REFERENCE FOLDER ...` on the folders of the model bench runs at commit 5c2fa5a, with the fine unit step at the band's centre code standing in for the gain that band search measures. At ss_hot band search's counts per LSB run about 9 % above the LSB in fine units (design review, R10), which these runs leave out. The script repeats the bench's transfers, wander records and lock_drops with the scaled step, and with the logic's gains it gives the bench's figures exactly at tt and ss_cold. The logic and its default gains are unchanged.

With tt's gain as the reference (0.372 MHz a unit):

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| KP (1/8192 unit), KI 8 | 864 | 754 | 1034 | 730 |  |
| Bandwidth at 0.3, 1 and 3 ps (MHz) | 3.44, 2.58, 1.14 | 3.10, 2.46, 1.14 | 3.85, 2.67, 1.14 | 3.01, 2.27, none |  |
| Bandwidth, worst (MHz) | 1.14 | 1.14 | 3.85 | none (missed) | 1 to 4 |
| Peaking, worst (dB) | 0.57 | 0.69 | 0.47 | none (missed; 0.73 at 0.3 and 1 ps) | at most 1 |
| Transfer records that left the fine gear | 0 | 0 | 0 | 2, at 0.71 MHz and 3 ps |  |
| Exits and drops, as measured and tripled | 0, 0 and 0, 0 | 0, 0 and 0, 0 | 0, 0 and 0, 0 | not run |  |
| lock_drops | 0 | 0 | 0 | none (missed) | at most 0 |

This answers ff_cold, where every loop row is met with KP 1034. It moves the failure to ss_cold, where KP 730 slews as slowly as tt's 864 does and the larger DCO noise there (a 1/f^3 corner of 4.5 MHz) takes the 3 ps point at 0.71 MHz out of the fine gear. A higher reference does not help. With ss_cold's gain as the reference (KP 1023, 892, 1224 and 864) the worst bandwidths are 4.35, 4.01, 4.90 and 3.86 MHz, so the 0.3 ps bandwidth leaves its window at the first three corners, while ss_cold keeps its lock_drops of 5. At ss_cold alone we also tried KP 1000 with KI 8, which gave 4.72 MHz at 0.3 ps and lock_drops of 2 (the tripled record), and KP 864 with KI 16, which gave 3.98 MHz and 0.99 dB with the transfer's peak at 0.71 MHz, where the wander records then left the fine gear 2 and 56 times. At ss_cold no step tried meets the 0.3 ps bandwidth and the wander records together, since the records need a faster step there than the bandwidth allows. A step scaled by the gain alone does not close R16, and the option is not built.

### Integrated jitter

The random sources are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient. `txpll/noise.py` takes the free-running DCO's phase noise from charge kicks in one transient (the impulse sensitivity function) and `.noise` at frozen points of the cycle, and its 1/f^3 corner from the flicker of the pair and of the tail. The edges of REF, ckv32, the detector's decision and ck_ser get white jitter from `.noise` along each edge's path, and REF adds the crystal oscillator's floor of -150 dBc/Hz. The model bench runs these decks at its own corner, which takes about two thirds of its time. The table comes from the model bench of CI's run at commit 6fb8ffd (model).

| Random source | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| DCO phase noise at 1 MHz, 1/f^2 region (dBc/Hz) | -119.66 | -118.35 | -120.77 | -117.18 |
| DCO 1/f^3 corner (kHz) | 324 | 219 | 19 | 4493 |
| REF edge, with the crystal floor (fs rms) | 503.5 | 504.0 | 503.4 | 503.8 |
| ckv32 edge, divider (fs rms) | 115.5 | 177.3 | 96.1 | 127.2 |
| Detector decision (fs rms) | 71.3 | 118.7 | 60.7 | 73.9 |
| ck_ser edge, output buffer (fs rms) | 69.5 | 88.9 | 60.5 | 77.8 |

In the model each DCO period gets white jitter that gives the measured level at 1 MHz, plus a seeded 1/f frequency noise that equals it at the flicker corner, so the 1/f^3 region below the corner is in. A test checks both regions against a known level. REF, ckv32 and the detector get one Gaussian draw per reference cycle and ck_ser one per edge. Every stream has its own fixed seed.

| Jitter at ck_ser, 10 kHz to 50 MHz (ps rms) | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Total, every source (`jitter_ps`) | 0.467 | 0.531 | 0.393 | 0.570 | at most 1.5, stretch 1.2 |
| DCO, random | 0.105 | 0.084 | 0.071 | 0.184 |  |
| Reference, random | 0.204 | 0.210 | 0.183 | 0.228 |  |
| Divider, random | 0.100 | 0.118 | 0.063 | 0.117 |  |
| Phase detector, random | 0.082 | 0.093 | 0.054 | 0.072 |  |
| Output buffer, random | 0.013 | 0.015 | 0.009 | 0.014 |  |
| Limit cycle with detector quantisation, deterministic | 0.142 | 0.161 | 0.109 | 0.164 |  |
| Modulator quantisation, deterministic | 0.379 | 0.441 | 0.323 | 0.451 |  |
| All parts summed in quadrature | 0.483 | 0.543 | 0.402 | 0.579 |  |
| Records used, records dropped for leaving the fine gear | 18, 0 | 18, 0 | 18, 0 | 18, 0 |  |

The figures come from the model bench of CI's run at commit 6fb8ffd, with the schematic's block runs. Both jitter rows are met at every corner, and every record held the fine gear. With the wider fine gains of this version the loop's limit cycle is about 0.15 ps, the loop passes more of the reference's jitter than the narrower gains did (0.13 to 0.16 ps before), and the modulator's quantisation is still the largest part.

The parts need not add in quadrature to the total. A bang-bang detector's gain falls as the jitter at its input rises, so every source changes the loop that carries the others, and noise at the detector breaks up the noiseless limit cycle. The small parts are differences of two nearly equal figures, so they are less certain than the total.

![Output phase noise by source at tt](plots/jitter_spectra.png)

The plot comes from the tt model run of CI's run at commit 6fb8ffd, made by `python3 -m txpll.plots RUN_FOLDER doc/plots` on the run's folder (`build/signoff/txpll/spec/model/tt`). A random part is drawn only where it is above zero.

### Lock time

The model bench builds `txpll_top` in Verilator once a run and drives it through the logic bench's cocotb driver and analog model (`tests/logic`), with the corner's fitted tank in place of the typical one. Each case resets the logic, writes the enable bit and waits up to 45 us for lock. Band search, band confirmation, the gear and lock detection are all the RTL's own.

The sweep has 40 cases. There are five targets, each as a mean fine code that 3.2 GHz needs in the corner's band. One is the corner's own tank, and the other four move its fixed capacitance so that the target needs 4.4, 4.6, 10.4 or 10.6, just inside and just outside the 4.5 to 10.5 that band confirmation accepts. Each target runs at eight phases of REF against ckv32, in steps of an eighth of a reference period. The analog model starts the DCO on a REF edge, so we set the phase through the divider's state at that moment.

| Lock time from enable (us) | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Corner's own tank (mean code 8.67, 9.58, 5.74, 8.42) | 7.84 to 8.07 | 7.25 to 8.03 | 8.52 to 9.39 | 7.08 to 7.29 |  |
| Target at mean code 4.4 | 7.25 to 8.04 | 7.99 to 8.65 | 9.12 to 9.35 | 7.71 to 8.53 |  |
| Target at mean code 4.6 | 7.75 to 8.14 | 7.71 to 7.74 | 7.30 to 7.93 | 7.95 to 8.72 |  |
| Target at mean code 10.4 | 8.43 to 9.16 | 8.38 to 8.88 | 6.50 to 6.71 | 8.47 to 9.04 |  |
| Target at mean code 10.6 | 7.32 to 7.79 | 7.51 to 9.09 | 7.29 to 7.42 | 7.83 to 8.04 |  |
| Cases with no band move, one move | 32, 8 | 28, 12 | 24, 16 | 24, 16 |  |
| Slowest case (`lock_time_us`) | 9.17 | 9.09 | 9.40 | 9.05 | at most 10 |

The figures come from the same runs as the jitter. Every case locks at every corner, and band confirmation moved the band at most once. A move keeps the divider running and costs about one 64-cycle window. At ff_cold the measured counts per LSB put the half-LSB threshold low, so targets 1.4 to 1.9 units from 7.5 move and come back, which is where its slowest cases lie.

### Mismatch spur

`benches/mismatch.py` takes the fine bank's unit values from the bank deck of its own sample (signoff switches the kit's mismatch on with `MC_MM_SWITCH`, and the kit's MIM model carries 0.47 % over the square root of its area in um2). It then runs the model open loop at the band's integer code plus each of the fractions 25, 51, 76 and 102 /128, with dither and DWA, for 32768 reference cycles. The spur is the largest line from 1 MHz to 1.6 GHz off the carrier in a flat-top spectrum of the DCO edges. Below 1 MHz the closed loop removes what the open-loop model shows. A bin of noise is read as a tone too, so the figure bounds the spur from above.

The figures below come from the mismatch bench of CI's run at commit 4b137e6, four mismatch samples a corner, with the schematic's bank.

| Mismatch spur, 4 samples | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| Largest spur (dBc) | -65.96 to -65.85 | -64.78 to -64.73 | -67.59 to -67.42 | -64.51 to -64.45 | at most -45 |
| Offset of the largest spur (MHz) | 19.5 | 19.5 | 19.5 | 19.5 |  |
| Unit mismatch, sigma over the 16 units (% of a step) | 0.29 to 0.36 | 0.27 to 0.34 | 0.31 to 0.39 | 0.27 to 0.33 |  |

The largest line sits at 19.5 MHz at the fraction 51 in every sample and barely moves with the draw, so it belongs to the modulator's sequence rather than to mismatch. With a unit drawn as the other fifteen, DWA moves its error to the pointer's rotation frequency, 26 to 50 MHz off the carrier for mean codes 4 to 11, where it lies far below that line.

## Layout

The DCO core is drawn in Magic from the kit's device generators (`layout/`), and `make layout` builds it. Three cells are stacked on the tank trunks, which run on met5 at x = -6 and +6 um: the coarse bank at the bottom, the fine bank above it, and the pair at the top, where the coil connects. Each cell is mirrored about the line between the trunks. The pair is a cross-quad of four 12-finger units with the diode at the centre of a 3 by 13 array of tail units and dummies. The fine bank's sixteen units sit in a 4 by 4 array on each side in an order that keeps every run of consecutive units near the array's centre, and each bias leg is one snake resistor. The coarse bank builds each bit from one unit cell of a MIM and two switch fingers, with a trim unit a bit, in one block of columns a bit with grounded lines between the blocks and between the small bits' plate lines. Every control and supply port is on the left.

![Drawn DCO core](plots/dco_core_layout.png)

| Cell | Width (um) | Height (um) | Bounding box (um2) |
|---|---|---|---|
| dco_core | 193.6 | 283.2 | 54835 |
| dco_pair | 126.2 | 46.0 | 5805 |
| fine_bank | 131.0 | 111.5 | 14606 |
| coarse_bank | 185.2 | 123.6 | 22898 |

In CI's run at commit 02e0470 the core's area is 54835 um2 and its C-only extraction holds 5119 fF of wiring, and the core passes DRC in the kit's KLayout deck and Magic's full rules, LVS, and row core_range at every corner: 260.3, 65.5, 97.8 and 84.7 MHz of margin at tt, ss_hot, ff_cold and ss_cold (core bench, extracted, with the coil model). The cells' sizes come from `layout/plot.py` on the GDS of that commit.

The PLL's benches simulate this extraction wherever they hold the core, so the DCO figures of this sheet that name CI's run at 02e0470 are extracted. The plot comes from `layout/plot.py` on the GDS of the same drawing.

## Known limits of this version

- At ss_cold (ss, 1.71 V, -40 C, res and cap high) the divider's first stage divides by 3 at 3.6 GHz with ck_div from the buffer, although the DCO there reaches only 3.38 GHz. Outside the sign-off corners, device stress reaches 1.995 V at ff, 1.71 V and 125 C with res and cap low, and the largest fine step is 0.505 MHz at ff, 1.89 V, -40 C with res and cap high (design notes, Crossings).
- Drift hold is 2.4 to 10.0 degrees from the worst landings that band confirmation kept in the lock sweep, shortest at ss_hot, where targets at mean codes 4.6 and 10.6 kept their band. The tracking bank that holds lock through warming is not built.
- The fine-gear bandwidth at a REF modulation of 3 ps is 0.96 MHz at ff_cold, under the 1 MHz of the row, and one transfer record there leaves the fine gear (lock_drops 1; 5 at ss_cold from the wander record with the 1/f^3 corner tripled). The closed loop on transistors drifts -1.86 ps over its judged window at ss_hot, so lock is missed there, and the loop's answer to a 4 ps REF step differs from the model's by 93.96 % at ss_hot and 33.33 % at ss_cold (clean-clone CI run at commit 265bf6c).
- Figures of this sheet that name a run before commit 02e0470 come from the schematic with its estimated wire loads, which were far from the drawing (design notes, Drawn core). The DCO's flicker corner on the drawn core is about three times the schematic's.
- The margin on lock time is thinnest at ff_cold (9.40 us against 10 us).
- The logic's flow is not built, so nothing yet holds `f_sel`'s earliest change to 0.5 ns after ckv32. With `f_sel` taken straight from a kit flop on ckv32 and no clock tree, the retime fails at ff_cold: it takes the new word, one cycle early, so the bank moves when the logic's output arrives rather than at the delayed clock. The retime bench drives `f_sel` 0.5 ns after ckv32, so it does not show this case.
- The closed-loop bench on transistors still runs `txpll_loop` alone from presets and finds its band by simulation. The sequencer, band search, lock detection and registers of `txpll_top` have run in CI only in the logic bench and the model's lock sweep, around a Python model of the analog blocks. `make loop_top` runs `txpll_top` whole on transistors at tt outside CI. In its run at commit a7fd14b the logic locked at 3.77 us with a summed count of 2048 and a mean fine code of 7.48, and the last 20 cycles held 1.88 ps of phase peak to peak (design notes, Whole logic on transistors).
