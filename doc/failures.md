# Design failures

Each failure met while designing, with its cause and its fix.

## DCO and banks

- **Kit MIM count ignored.** The kit MIM's `mult` enters only its mismatch term, so a multi-unit bit had the capacitance of one unit. Fix: `m=` on the kit MIM carries the count, with `mult` beside it for mismatch.
- **No model for the wide switch.** The kit's nFET bins stop at 100 um of total width, so the 256-unit switch failed with "could not find a valid modelname". Fix: units repeat with `m=` on the kit device.
- **BSIM4 parameter checks.** Some geometries fail the kit's parameter check at one corner: nFET w=4 l=1 nf=2 ("Dsub is negative"), pFET w=0.42 l=20 at ss ("Pclm not positive"), an off-grid finger of 1.81 um ("negative u0"), and `m=0` aborts ngspice. Fix: other geometries (w=8 nf=2 for the mirror, l=8 for the long pFET, 2 um fingers with `m={4*units-1}`).
- **Shared bias line sagged.** A bias line shared by all coarse cells moved as bits turned on, and one bit added 95 fF instead of 2.4 fF. Fix: each cell biases its own switch nodes from the tank.
- **Slow bank resistors.** The xhigh_po poly model has a voltage-dependent expression that ngspice evaluates as a behavioural element, and it took 85 % of every DCO transient (17 s against 1.2 s for 14 ns). Fix: the linear high_po poly for the bank bias.
- **Carry error after the resistor change.** high_po has about five times more plate capacitance per ohm than xhigh_po, which added a fixed error to every bit and took the top carry from 0.27 to 0.94 LSB at tt. Fix: a 21 kohm bias and one switch finger less per bit, whose off capacitance cancels the plate.
- **Swing lost at ss_hot.** With 50 kohm fine dividers, an on unit put its upper resistor across the tank, and code 511 with fine code 11 decayed. Fix: 100 kohm fine dividers with a one-finger fine switch.
- **Too little gm at ss_hot.** A 24 um pair gave 9 mS and stopped oscillating at the low end of the range at ss_hot. Fix: a 48 um pair.
- **Bias start-up skipped.** A transient with `uic` skips the bias block's start-up, and the tail ran at 0.8 mA. Fix: `.ic` on the tank with the operating point solved.
- **ff_cold low end.** A 1.35 um coarse MIM, chosen for overlap at ss_hot, left the ff_cold low end at 3.209 GHz. Fix: 1.42 um, which leaves 25 MHz.
- **Stress read from the start-up kick.** The first device-stress figure read 3.37 V at tt, because the `.ic` that starts the tank swings it to 3.4 V differential for the first few nanoseconds. Fix: the stress is read from 5 ns on, the window of the other figures.
- `pi` is not defined inside `.param`, so the coil states the number.
- **Crossing repair raised the jitter at ff_cold.** A core variant with a start-up boost, a peak detector and a threshold-referenced bias ran at every crossing, but the model's noise runs put its flicker corner near 97 MHz and the jitter at 1.77 ps at ff_cold, over 1.5 ps. Not merged, and the crossing findings stay open (design notes, Crossings).
- **Bottom band dead at ss_cold.** The constant-gm bias gave 1.9 mA of tail at ss, 1.71 V, -40 C with res high, and coarse 511 decayed from 0.22 to 0.20 V in the range bench. Fix: a bias blended from the constant-gm core and a threshold-referenced core, 2.5 mA at ss_cold and 3.6 mA at ss_hot, where coarse 511 needs more (design notes, Bias over the corners).
- **Fine step 0.51 MHz at ss_cold.** Once the range bench ran there, the largest step was 0.510 MHz. Fix: the fine unit's MIM from 1.45 to 1.42 um, 0.484 MHz at ss_cold and 0.56 MHz of least overlap at ss_hot.

## Output buffer and bias

- **Inverter chain too slow at ss_hot.** At 1.71 V and 125 C the first inverter has about 0.1 V of overdrive and a gain near 2 at 3.3 GHz, so one CML stage with fanout-3 inverters stopped switching at 0.25 V of swing. Fix: a second CML stage with 0.8 V swing, a larger first inverter and a three-stage chain.
- **Cross-coupling latched.** Weak cross-coupled inverters between the two chains at the first stage held their state against the capacitor-coupled input. Fix: removed, with one chain left.
- **Duty loop oscillated.** Partly switched inverters amplify a DC shift far more than the clock, so the loop gain was ten times the estimate. Fix: a small trim current into the first inverter's self-biased input, a 20 kohm bias resistor, a 3 uA comparator and a 0.4 pF integrator.
- **Duty loop error of 12 mV.** The control node fed a resistor, which limited the loop's DC gain. Fix: the control node drives only a pMOS gate.
- **Reference resistor mismatch.** A mid-rail divider of 0.35 um xhigh_po gave 0.9 % duty sigma. Fix: 1.41 um wide, 50 um long.
- **False operating point.** One ff_cold mismatch sample converged with an inverter input near -26 V, where the xhigh_po resistance turns negative. Fix: plain high_po in the self-bias and filter positions.
- **No clock at ss_cold.** The self-biased first inverter has almost no overdrive with both thresholds standard at 1.71 V and -40 C, and the constant-gm current left the CML swing at 0.6 V. Fix: low-threshold nMOS in the first two inverters and a buffer current mostly from the threshold-referenced core.
- **Duty loop rang at ss_cold.** With the trim pMOS at a low threshold the loop rang for 60 ns; at 2 um long alone it settled too slowly at ss_hot. Fix: 2 um long and a 20 kohm zero in the integrator.
- **Duty loop limit cycle at 3.6 GHz.** At ss_cold and 0.25 V of tank swing the loop held ck_div's high time swinging from 24 to 168 ps at about 100 MHz, while the 10 ns means looked fine. Fix: second CML loads of 2 kohm.

- **DCO tail slow from enable.** Through the 51 kohm tail-gate filter alone, with the tail's own 1.8 pF of gate beside the 1 pF MIM (a 145 ns time constant, not the 50 ns assumed), the tail took 400 to 584 ns from enable to come within 10 % of its current (bias bench, schematic), and the constant-gm core took 80 ns at ss_hot. Fix: a start-up bypass across the filter resistor for about 85 ns after the DCO's enable edge, and a kick of about 100 uA in the constant-gm start-up. The switch's gate overlap still leaves 0.1 to 2 mV on the tail gate when it opens, which decays with the filter's time constant.
- **Loop deck creep.** The loop deck's +-0.3 V tank kick swings the tank to 5 V and pumps charge onto the tail gate, which the filter then returns over some 400 ns (189 kHz low at ss_cold 20 to 40 ns after the start). A small kick pumps the other way. The deck start that settles fastest is the bias at its DC solution with the DCO enabled by an edge, so that the bypass holds the tail gate while the oscillation grows.

## Phase detector and retime

- **Reference side lost the race.** Comparing REF with a mid-rail reference left early stuck at 1 even with REF 90 ps late. Fix: REF and its complement from two delay-matched paths.
- **Slow settling when the input moved.** When REF flipped during a decision, the losing side lost its current path and the latch took 700 ps. Fix: a small always-on nMOS between the input-pair drains.
- **Offset of -15 ps.** The sense amplifier decides about 40 ps after the clock. Fix: the REF splitter delays REF by about that much, and the offset is about -1 ps at every corner.
- **Time step too small at a source edge.** Breakpoints spaced by exact multiples of the maximum step stopped ngspice. Fix: a 9.7 ps maximum step and a first edge at 2.0037 ns in the bench.
- **Retime clock too late.** A long-channel inverter in the delay cell put the flop clock 1 ns late, past the data change. Fix: a tapered chain of minimum-length inverters.
- **pFET fingers.** A `pfet_01v8` with nf=4 at 1 to 1.5 um a finger conducts five to six times less than one finger of the same width in this kit. Fix: nf=2 or single fingers.

## Divider and snapshot

- **Forced restart gave runts on q4.** Any state forced at an arbitrary phase shortens a level. Fix: the chain parks at state 28, which only stretches levels.
- **Restart took an extra cycle.** The release went through two extra gates and finished after the clock rose. Fix: stage 0's internal node is gated directly by restart and a decode of q4 to q1.
- **Capture clocks gated with the DCO clock gave runts.** Fix: a flop on the falling edge of q0 with a delayed window as its D input.
- **Bit 0 wrong every other cycle.** Its sampling point fell on a q0 edge. Fix: bit 0 is sampled on the same clock as bits 1 to 4, from a delayed retimed REF.
- **Snapshot too large for the loop.** 217 MOSFETs made a quarter of the closed loop's devices and about 45 fF of ck_div load, which the buffer's ck_div inverter could not drive at ss_hot, where stage 0 divided by 3. Fix: an 88-device snapshot with two ck_div retiming flops and one strobe, a stronger ck_div inverter and a stronger q0 pull-down.
- **Latches dragged q1 to q3 to mid-rail.** Pass-gate latches read divider outputs that float while their stage clock is low. Fix: clocked-inverter inputs.
- **Floating low nodes at 125 C.** An off pFET leaks enough to lift a 2 fF node by about 1 V in 5 ns. Fix: an nMOS keeper on each low word bit.
- **Divider never parked at ff_cold.** Restart low for a whole REF-high half missed state 28. Fix: restart follows the capture window, low for one or two cycles.
- **Count off by 2 at ss_hot.** The summed count missed by 2 cycles at ss_hot in the snapshot bench. Fix: the snapshot repair of the design review's R3; rows snapshot_count and snapshot_word now hold it at every corner.
- **Counts of 32 and 34 at ss and -40 C.** At the ss_cold crossing the first REF retiming stage could still be half-way when the second sampled it, so the second stalled mid-rail for a cycle, and the bit 0 flop missed an edge half a cycle before q0. First tried: a stronger retiming output and evaluation stack and wider input pMOS in the bit 0 flop, which held the count within 1 at every crossing, but with it the closed-loop deck found no operating point at ff_cold (31 transient operating points over 34 minutes, then too many iterations). With ss_cold a sign-off corner the snapshot read no bit 0 change at all there. Tried next: the bit 0 flop alone (still failed), the evaluation stack with it (failed, and the restart at ff_cold took 30 cycles), and the output stack alone at 1 um (held the count, restart 30 cycles at ff_cold). Fix: the output stack alone at 0.8 um, which holds the count within 1 at the four corners with the restart at 29 cycles at tt, ss_hot and ff_cold.
- **First stage divides by 3 at 3.6 GHz, ss_cold.** With ck_div from the buffer, y0's 1 um precharge reaches only 1.05 V in the 139 ps low phase, q0 stalls at 0.47 V and the stage misses every third edge. Tried: a 2 um precharge (divides, but the restart took 30 cycles at ss_hot and ff_cold), 1.5 um (the loop deck at ff_cold lost its operating point, and the restart at ss_cold took 30 cycles), 1.25 um (restart 30 cycles at ss_cold), a 3 um output pMOS, and a 3.5 um output nMOS stack (neither divides at ss_cold). Not mended; the DCO reaches only 3.38 GHz at ss_cold.
- **Restart count flips on small delays.** In the divider bench's second release the chain, released from 28 one reference period earlier, reaches 28 again on the same ck_div edge at which the snapshot releases it, since the period is exactly 32 cycles (design notes, Divider restart: 0 to 1 cycles of park after the first REF edge). Any change in stage 0 or in the REF retiming moves that race, and the count reads 29 or 30. Not mended; each change above was judged by it.

## Logic

- **Hidden library.** ngspice's vlnggen names its output after the first `.v` argument, so `.sv` sources gave a hidden `.so`, and ngspice exits 0 when Verilator fails. Fix: the make rule renames the output and fails if no library appears.
- **Bit order.** d_cosim takes vectors most significant bit first, so ckv32 (`in_bits[0]`) is the last node of the instance.
- **Flop without reset hidden from the reset test.** An if-chain in the quantiser masked an unknown from a flop with no reset. Fix: the quantiser is a sum of threshold comparisons.
- **Long path.** The first loop logic was estimated at 14.8 ns at the slow corner. Fix: the filter word is formed a cycle ahead, the modulator feedback is registered and DWA compares per unit, about 8.6 ns, still at the 8.5 ns clock.

## Closed loop

- **Coarse code slow to settle at start.** The logic's outputs are unknown until d_cosim first answers, so the operating point put every coarse bit on, and a kit inverter needs tens of nanoseconds to move the MSB's nanofarad-scale gate load. The DCO ran 10 % slow for 30 ns and ckv32 started 3.4 ns from REF. Fix: the code lines start at the preset levels, and the timing run that places REF is the loop deck itself with its reset held.
- **Band at the edge of the fine range.** Taking the last coarse code above the target left the loop at fine code 10.4. Fix: the neighbouring band whose target code lies nearest 7.5.
- **No operating point at ff_cold.** Gmin and source stepping failed on the whole loop deck at ff_cold (singular at the retime clock node), and ngspice fell back on a transient operating point that did not finish. Fix: rshunt of 1 Tohm on every node, which gives the TSPC dynamic nodes a DC path.
- **Limit cycle twice the model's.** With a fine-gear step of 1/2 unit the transistor loop settled to 9.8 ps at tt and 13.1 ps at ss_hot. Fix: 1/4 unit, which gave 9.2, 7.0 and 2.7 ps at tt, ss_hot and ff_cold.
- **Fault run crashed the range bench.** With the coarse MSB halved no band met 3.12 to 3.28 GHz at ff_cold and dco_range raised, so the fault was a crash, not a catch. Fix: the bench prints the range ends and leaves out only the figures that need a band in the range.
- **Gear shifted while the phase still slewed.** On a count of 16 cycles the acquisition gear handed over at about 2.6 ps a cycle, overshot by about 10 ps, and the fine gear was still slewing back through the judged window. Fix: the gear leaves acquisition on a swing of the detector (three decisions one way, then three the other) and steps through a middle gear.
- **Phase detector hysteresis.** With the gear shifted on a swing, no corner settled to under 1 ps of drift. The bbpd held its last decision over a 4 to 5 ps band, because its set-reset latch loaded the sense-amplifier outputs according to its own state. Fix: an inverter pair between each sense-amplifier output and the latch. The bench now sweeps both ways and reads 0.18, -0.09 and -0.05 ps of hysteresis at tt, ss_hot and ff_cold.
- **Hysteresis sweep refused at the crossings.** The direction check allowed no measured step back, and the measured skews wobble by up to 0.09 ps about the applied 0.1 ps steps, so the bench stopped at ss_cold and ff_hot_low_supply. Fix: a step back of up to 0.3 ps is taken as noise.
- **Closed-loop operating point at ff_cold.** With the buffered detector the loop deck's transient operating point ran past 17 minutes at ff_cold, after gmin and source stepping failed. ngspice runs that transient for 10 us by default, with the tank ringing all the while. Fix: `optran` limits it to 4 ns in 20 ps steps, and the operating point takes about a minute.
- **Fine gear lost the frequency after a cold start.** With an integral step of 1/2048 unit the fine gear needs some 20 us to move a unit, and the acquisition integrator had ended 0.4 unit off after the phase slew, so the sweep's cold start did not lock in 45 us. Fix: on leaving acquisition the integrator takes the mean word of the last settled 64-cycle window.
- **Mean word taken from a slewing window.** In preset mode the loop left acquisition on the first swing and loaded a window mean of 3.4 units while 6.35 was needed, because the window held the long phase slew after the restart. Fix: the gear waits for a window with no PD run over 8 cycles. At ss_hot a window with short runs could still hold the phase slew after a band move and read 0.3 unit off, and the middle gear then fell back to acquisition twice. Fix: a settled window also needs 24 to 40 early decisions of 64.
- **No relock on a fast frequency ramp.** The drift ramp of the logic bench (half a unit a microsecond) let the fine gear lock on during the ramp and then hold a unit off for 20 us. Fix: a run of 32 equal decisions sends the filter back to acquisition.
- **Phase still drifting in the fine gear from presets.** In the model a start 25 ps early left the acquisition integrator 0.4 unit off, and the fine gear drifted by 8 ps over 40 cycles. Fix: a middle gear with the former fine gains for at least 24 cycles, which settles the frequency to within the fine gear's hold.
- **Oscillator-deck preset is fragile.** The preset's frequency window (6 to 14 ns) lies inside the start transient, so decks that differ only in stop time or an unused subcircuit moved the preset by 0.6 unit at tt and switched the band from 62 to 63 at ss_hot. The loop deck also settles about one unit above the oscillator deck, and two units above it at ff_cold on the core variant described under Crossings in the design notes. Tried: correcting the preset from the loop deck's own frequency, read in its timing run after the first ckv32 edge. That read 1.2 MHz low at ss_hot, because the REF-rate activity of the divider, snapshot and detector moves the DCO by about 1.5 MHz within a reference cycle and the window held a cycle and a half, and the repeated timing run found no operating point at ff_cold. Not kept, and not yet mended.
- **Whole logic run with a 45-bit output port.** The first `make loop_top` run at tt (commit ca9f44f) ran the DCO at 2.77 GHz from the start, the bottom of the range, while the register bus read coarse code 204, and the loop sat in acquisition for the 370 cycles after the restart with the phase slipping 1.5 ns a cycle. d_cosim's Verilator shim shifts a 32-bit int by the bit index, so the upper bits of the wrapper's 45-bit output port, the coarse code, aliased lower ones. The run also stopped at 4.378 us on a timestep too small where a bus change met the REF source's falling edge. Fix: two output ports of at most 32 bits, a smoke test that reads the reset codes through ngspice, and bus changes a quarter cycle before each REF edge. The rerun locked, but the bench then stopped on its own lock judgement, which paired edges over the whole run, including the cycles before the restart, where ckv32 runs at the search band. Fix: the judgement starts one REF period after arm falls.
- **Bench preset 0.4 unit off at ss_cold and ff_cold.** The loop bench presets the integrator from the oscillator deck's fit, which lay 0.4 unit from the word that the loop deck settles at, and the middle gear fell back to acquisition inside the run (design notes, Loop at ss_cold and ff_cold). Tried: a preset read from the loop deck's own ckv32 frequency with the presets held, over whole periods from 50 to 107 ns. The deck was still settling then (at tt the frequency rose 0.13 MHz from 40 to 100 ns), so the word read 9.36 at tt against 9.50 in lock and 8.20 at ss_hot against about 8.4; ss_hot then failed on 4.72 ps of drift and ss_cold still missed (8.24 ps peak to peak, 2.82 ps of drift). Reverted. Tried next, by hand on the loop bench: the chosen band's two oscillator runs taken to 400 ns and read over their last 100 ns, since the free-running oscillator at ss_cold creeps up by 0.18 MHz over its first 300 ns. The preset at ss_cold became 5.92 and that corner locked (2.30 ps peak to peak, -0.35 ps of drift), tt and ss_hot held (3.00 and 2.38 ps), but at ff_cold the preset fell to 8.05, 0.55 unit under the deck's word, and the loop failed there (14.98 ps, -2.78 ps of drift). At ff_cold the oscillator does not creep; the loop deck's own word lies higher. Not kept. Fix: the held loop deck run for 40 reference cycles and read from 300 to 400 ns, past its slow start, which puts the preset within 0.05 unit of the settled word at all four corners.
- **Hand reruns differ from the bench's.** A buffer sample's deck rerun by hand in its own folder reached other node voltages than the bench's run of the same deck, and an operating point of the closed-loop deck at ff_cold stopped on a kit parameter check of a low-threshold nMOS. signoff's runs read a start-up file (`SPICE_USERINIT_DIR`, which sets the kit's compatibility mode and skips model checks) that a plain `ngspice -b` does not. Fix: hand reruns set `SPICE_USERINIT_DIR` to the run's `spice` folder.
- **REF step that was never applied.** The first runs of the loop bench's REF step wrote the REF source's PWL points with six significant digits, which beyond 1 us is a resolution of 10 ps. One REF edge came 4.15 ps early, the transistor loop jumped by 4 ps eight cycles after the real step, and the agreement read 87 to 121 %. Fix: points in picoseconds to four decimals, each edge placed from its index, and a test that every edge of a 140-cycle source lies on its grid to within 0.1 fs.
- **Judged window in the middle gear.** With the gear on a probe node, the transistor loop at tt reached the fine gear only at cycle 51 to 62, so the judged window of cycles 51 to 71 held the gear shift, and a by-hand run of the same deck with only the REF source written as a PWL failed on 1.32 ps of drift. Fix: the run lasts 91 cycles to the end of the judged window.

- **Fine-gear start placed from the wrong fine count.** In the first two-run loop bench at ss_cold, the closed run started 5.5 ps later than aimed and drifted for 35 cycles with every decision the same. The held runs showed the held word's fine units (5) up to the aligned edge, and the closed run showed the deck word's (6), and one unit more holds ckv32 back by about 1.45 ps every reference cycle. The bench now moves REF by the difference times the unit-cycle gain and the cycles to the aligned edge (by-hand loop bench at ss_cold, commits b2158c4 and 3568295, schematic).
- **REF walk too coarse at ss_cold.** The walk was placed from the DCO period before ckv32's third edge, while the deck was still speeding up, so it stepped 4.5 ps an edge and not 2.1, and the flip point was known to about 2.3 ps. The placement run now goes on to the fifth edge and takes the period there, and the walk is densest from -3 to -19 ps (by-hand loop bench at ss_cold, commit 356a042 and after, schematic).

## Start-up, band search and lock logic

- **Watchdog read as stuck.** A REF watchdog that toggled every cycle looked dead when the locked edges dithered by about 1 ps about each other, and it froze the loop falsely on the drift ramp. Fix: the toggles hold for two cycles.
- **Band move without a restart.** After a band that pinned the word at a clamp, a coarse move without a divider restart left a slow oscillation of the mean code (5 to 12.8, about 9 us period) that had not decayed after 20 us. Fix: every coarse move restarts the divider.
- **Pinned band never judged.** A band that held the word at a clamp never gave a balanced window, so confirmation timed out. Fix: windows with the word held at a clamp are judged too.
- **Coarse code lost on relock.** A default assignment of code 256 in the sequencer's case statement survived the later holdover override, so relock started from band 256. Fix: a priority if/else ahead of the case.
- **Search ends a band or two off at the corners.** The last window's error was rounded at a fixed four counts a coarse LSB, but an LSB is 5.9 counts at ss_hot and 3.1 at ff_cold, so targets near a band edge at ss_hot took two band moves and 11.35 us to lock. Fix: the search reads the error over 64 and then 256 cycles and rounds the last read at the counts per LSB that the first move showed.
- **Fine gear entered off frequency.** With a search that read over two 128-cycle windows, one ff_cold start reached the fine gear with the integrator about 0.07 unit off, ran 32 decisions one way and fell back to acquisition four times (14.1 us). The model's start from the ss_hot loop bench's presets 5 ps later than the bench's own start fell back the same way: the fine gear's KP just cancelled the integrator's error, so the phase sat 1.2 ps below the flip point for 32 cycles. Starting the fine gear from the middle gear's mean word over the balanced window mended the model's start, but in the lock sweep at ff_cold a target at mean code 4.6 still entered 0.1 unit low twice, from a window of two long runs that was balanced while the phase swung, and took 10.26 us. Fix: both the mean word and a window with five or more sign changes.
- **Long timing path in band search.** The chain from the count to the decision took 10.5 ns at tt before placement, against a 10 ns ref_clk. Fix: the search accumulates the excess over 32 counts and rounds the last window in two registered steps.
- **A step in lock started a new search.** In the fine gear a REF phase step of 5 ps or a 10 ppm frequency step gave a run of 32 equal decisions, the filter fell back, the loop monitor cleared lock on the change of gear, and the sequencer searched again from coarse code 256 (design review, R7). Fix: lock is lost only on the count, the window mean, a clamp, a lost REF or a dead clock, and after a loss the divider restarts in the band held.
- **Confirmation over 10 us at the corners.** The first form of the half-LSB rule took up to 10.5 us at ss_hot and ss_cold and 11.1 us at ff_cold in the lock sweep, because a mean read from a window still settling was loaded at the gear shift, each move cost a divider restart and a window, and a return to the best band waited a whole window. Fix: a window is judged once it has settled, a move keeps the divider running, and a return loads a mean already settled in that band.
- **Balanced window read off its band.** A window with no run over 32 read 7.96 in a band that needs 10.4. Fix: confirmation waits for a settled window.
- **Bench timing slips.** The logic bench's analog model read the restart arm 1.5 ns late, and the reset test's first register write was lost to the reset synchroniser. Fix: the model reads arm at the REF edge, and the reset test writes after the synchroniser releases.
- **Lock held in the acquisition gear.** A REF phase step of 60 or 100 ps in lock ran the fine gear and then the middle gear through their 64-decision runs, and the filter acquired with the lock output high, because the loss rule had no gear term. The logic bench's 100 ps case counted cycles out of lock and so passed the fault (design review, R15). Fix: the filter brings out an acquisition flag that clears the ckv32 lock flag, and the step cases check that lock is low from the fall-back to the relock in the band held.
- **REF gap in search and confirmation unseen.** The only REF watchdog sat in the loop monitor, which is held in reset until the loop runs, and the ref_clk side cannot see its own clock stop, so the first count after a gap spanned it. A 1 us gap in the last read left the search at code 199 against 195, and a gap in confirmation went straight to acquisition in an unconfirmed band (design review, R14). Fix: a REF watchdog on ckv32 from the DCO's start, whose sticky flag restarts a search, holds a failed search's verdict for 32 cycles, and restarts confirmation in its band.
- **Short REF gap unseen.** A gap of two to six REF cycles is shorter than the ckv32 watchdog's quiet time, and REF returning at another phase left 27 of 63 hand-run starts without lock within 12 us, on the RTL before the watchdog as well (design notes, REF gaps during start-up). Fix: with the code held, a cycle count that steps by more than 3 from the one before restarts the search, confirmation in its band, or acquisition in its band.
- **Search after a jump in acquisition.** With that rule, one jump in acquisition restarted the loop and a new search followed at once, because the count block that held the jump ended on the first cycle of acquisition and read wrong. Fix: the count monitor is held clear through every divider restart.

## Model

- **Bank values garbled at ff_cold.** ngspice's notes from the operating point landed inside a printed value in the log. Fix: the bank deck prints into a file of its own.
- **Divider deck fed by the buffer hung at ff_cold.** It found no operating point (singular matrix at the buffer's reference node), and a teraohm shunt did not help. Fix: the model takes the divider delay from the deck clocked by kit inverters and started with `uic`. The buffer's delay is left out, which only moves the locked phase.
- **False mismatch under DWA.** Taking the fine steps in thermometer order as each unit's own value made DWA's rotation read the divider's curve as mismatch. Fix: the tank keeps the count curve and each unit's deviation apart.
- **Modulator slope flattened in the tank.** The square-root law of the LC frequency leaves an unshaped floor about 80 dB down, which flattens the modulator's 60 dB a decade to 44 in the DCO's frequency. Fix: the slope is tested on the code, and on the tank a decade higher.
- **No operating point with the real buffer on a mismatch sample.** With the real buffer and divider on the tank, some mismatch samples at ff_cold failed every stepping method and the transient operating point ran for many minutes; a nodeset of the divider outputs and a teraohm shunt helped some samples but not all. Fix: the model's and the mismatch bench's DCO decks take the buffer's input as 30 fF a side, and dco_range, which runs without mismatch, keeps the real buffer and divider.
- **Drift read during the bias settling.** The bias still pulls the frequency by about 0.1 MHz between 5 and 8 ns. Fix: drift is read from 8 ns in 15 ns runs.
- **Jitter parts read low by coherence.** Measuring each part by how well the output tracks its source read the buffer's known 14.8 fs as 9 to 11 fs, because the limit cycle's spectral lines bias the estimate. Fix: each part is the increase in quadrature over the noiseless run with that source alone.
- **Lock sweep and noise decks in series.** The first whole model run took 10.3 minutes at tt. Fix: the lock sweep runs beside the phase-detector, divider and drift runs, two processes at most.
- **Noise decks lost after a move.** The noise module loaded the divider and phase-detector decks from the bench scripts after the model had moved them into the package, and raised. Fix: it imports them from the package.
- **Tests that passed whatever the value.** `pytest.approx` keeps its default absolute tolerance of 1e-12 when only `rel` is given, so tests on seconds and farads accepted anything within a picosecond or a picofarad. Fix: `abs=0` on every such comparison.
- **Peaking and fine-gear exits at the corners.** With fine gains of 1/16 and 1/2048 unit, REF modulation of 3 ps gave 3.14 to 3.61 dB of peaking, and at ss_cold the record with the 1/f^3 corner tripled left the fine gear 80 times in 131072 cycles. Fix: 864/8192 and 8/8192 unit with 64-decision fall-backs (design notes, Fine gains over three amplitudes). The ff_cold bandwidth at 3 ps is then 0.96 MHz and stays listed.
- **Transfer averaged records that left the fine gear.** At ff_cold both records of the 3 ps point at 0.71 MHz left the fine gear, since the fine step there slews 0.102 ps a cycle against the 0.133 that the modulation needs, and they were still averaged into bandwidth and peaking. Fix: such records stay out of the transfer and count under lock_drops. The point then has no gain, so ff_cold has no bandwidth or peaking, which stays listed.
- **Lock records blind to a wandering REF.** A still REF from the band centre could not move the window mean far enough to fire the drop rule. Fix: the records start from the lock sweep's landing nearest a loss limit, with a 3 ps REF wander at the largest gain of the 3 ps transfer. At ss_cold the record with the 1/f^3 corner tripled then left the fine gear 5 times, which stays listed.

## Noise estimate

- **Frozen-cycle runs too slow and too large.** Each `alter` and `ac` for the sign of a device's flicker took 0.1 to 0.25 s, and plots piled up to 10 GB. Fix: `tf` gives the signed DC transfer, and `destroy all` runs between analyses.
- **Wrong plot after a swept `.noise`.** The totals plot is left current. Fix: `destroy all`, then `setplot noise1`.
- **Kicks left gaps in the cycle.** They were planned on the nominal 3.2 GHz period while the DCO ran at 3.22 GHz, which left 40 degree gaps. Fix: a short start-up run at the same step measures the period first.
- **Tail flicker overstated about threefold.** The frozen cycle's small mean depends on where it puts the pair's switching. Fix: the tail's flicker goes through the pushing measured by a run that draws 30 uA from the tail node.
- **Buffer edge traced one cycle early.** The capacitor-coupled input of the first inverter crosses 0.2 ps after the CML output, so a trace that demanded an earlier crossing skipped back a cycle. Fix: the nearest crossing within 1 ns.
- **Buffer deck read as a B source.** Inside the frozen deck the buffer deck's title line, which has no `*`, was read as an element. Fix: frozen decks drop the title line.
- **Start-up swing of several volts.** A 0.35 V tank `.ic` put about 0.2 A through the coil's series loss and swung the tank to 5 V for 2 ns. Fix: a start offset of 0.75/(2Q) a side, about 34 mV at Q of 11. The loop deck still starts from 0.3 V and is not changed yet.

## Layout of the DCO core

- **Snake resistors extracted short.** The kit generator's snake form (5 segments of 10 um, 10 of 12 um) extracted as 46.36 and 117.01 um against 50 and 120 um, so LVS failed on the pair's filter and one-shot resistors. Fix: straight segments in one guard ring, joined in series on met1; they extract exactly and merge in series.
- **Cut on top of the generator's own contacts.** The resistor heads already carry mcon and met1, and a second mcon drawn over them left cuts 5 nm apart (mcon.2). Fix: no cut of our own on a generated head.
- **First placement of each generated cell lost.** Reading a generated cell's geometry back with `load` and `save` dropped its first instance, and `save` to a path renamed the top cell. Fix: the cell's file path is set with `cellname filepath` and written with `writeall force`.
- **Minimum-area and spacing slips.** Unused gate contacts of single switch fingers fell under met1's minimum area (met1.6), and the first widening of one came 30 nm too close to the source strip (met1.2). Wide met2 needed 0.28 um of spacing (met2.3b), and via1 on the generator's 0.23 um met1 stripes needed met1 around it (via.5a). Fix: each shape widened on its free side.
- **Unequal tank loads from the pair's crossings.** With the tp line outermost in both drain crossings, tp and tn differed in wiring. Fix: the lines alternate between the two crossings, and the bias line runs under both trunks alike (14.3 and 14.0 fF to vss).
- **Tail-gate filter bypassed by coupling.** The tail-gate and ibias tracks ran side by side, 14 fF across the 51 kohm filter resistor. Fix: static nets between them and the risers apart, 6.8 fF.
- **Fine-bank shunt plates open.** The inner-node strap on met4 stopped at the inner resistor and left six of the twelve shunt columns open, and the ground strips broke around each unit's contact, floating the middle plates. Fix: the strap spans every column, and each shunt's bottom plate reaches its row's met2 ground line through via2.
- **Inner node of the fine bank loaded by its own ground.** Continuous met4 ground strips beside the inner-node strips put 186 fF on xp. Fix: the shunts grounded through via2 instead, 149 fF. That is still 30 times the schematic's estimate of 5 fF, and about 98 fF of it is the unit MIMs' own fringe and substrate capacitance (design notes, Drawn core).
- **Tank feed over the resistor heads.** The tank line over the fine units' resistor heads coupled 19.7 fF to their inner nodes. Fix: the line runs over the resistor bodies, 5.8 fF.
- **Fine bank and pair could not abut.** The pair's MIM bottom plates at its lower edge lay over the fine bank's coupling MIMs, which would have shorted vss to the inner node, and the coarse bank's top-row MIMs came 0.8 um from a met3 corner of the fine bank (capm.2b and capm.11). Fix: gaps of 1.5 and 0.6 um in the stack, bridged by the met5 trunks at full width.
- **Extracted core too slow to simulate.** Magic lists each of the coarse bank's 4070 switch fingers, and one 9 ns oscillator run of the core took 4.5 minutes against about 5 s on the schematic. Fix: parallel fingers and unit MIMs merged as the schematic writes them (`txpll/extraction.py`), 5630 of the core's devices into 42.
- **Outer fine units stepped 9 % small.** The tank line of each row of fine units stopped before the outer column, so those units' switch nodes coupled 0.013 fF to the tank against 0.155 fF for the others, and that coupling bypasses the divider. Fix: the tank line carried past the last column to a dummy end, every unit within 1.6 % of the mean.
- **Reversed extracted fingers read as stress.** Magic writes about half the fingers source first, and the first dco_range run on the drawn pair read one finger's drain junction as 2.157 V of bulk-source stress. Fix: each finger is turned the schematic way round, with its source on the bulk net or its drain on the tank or a switch node (1.718 V).
- **Control lines counted as devices.** The deck's device count took `rusage all` for a resistor (477 against 476). Fix: the count stops at `.control`.
- **Coarse off state 400 fF a side over the schematic.** The switch nodes carry about 2 fF a unit in the extraction against the schematic's 0.3 fF estimate, a third of it the MIM cell's own bottom plate to substrate, so the drawn core topped out at 3.19 GHz at tt and 2.99 GHz at ss_hot. Redrawn lines saved only 13 fF. Fix: a unit of two switch fingers and a 1.26 um MIM, 1131 fF a side.
- **Plates cut off by a smaller MIM.** In that study the met3 joins between plates stayed at the 1.42 um plate edges, so with a smaller MIM LVS saw 1000 separate plate nets. Fix: the joins follow the MIM's side in the script.
- **Fine bank slow again with the higher-resistance poly.** Legs of two 12.5 um xhigh_po segments, chosen to steady the fine step over the corners, put 128 instances of that model's behavioural body into the core, about 70 % of every DCO transient. dco_range ran at 118 steps a second against 490 to 585 on the schematic, and the closed loop at tt took 50 minutes against 17. Merging a leg's two segments in the netlist moved the frequency by 1.8 MHz, since the middle net's capacitance went with it. Fix: each leg one high_po device drawn with the generator's snake form, 64 leg instances in all (533 steps a second, loop at tt 18 minutes).
- **Notches between snake resistors.** Two six-finger snakes at the finger pitch left 0.08 um notches in their resistor marks (64 rpm.1a and 64 rpm.2 errors). Fix: snake centres 6.3 um apart.
- **Snake length in LVS.** A four-finger snake of 13 um extracts as 48.23 um, not 50 um. Fix: the schematic gives the extracted length.
- **Fine step lost to the leg model.** The kit's resistor model puts half the body's capacitance on each terminal, about 14 fF on each switch node with the snake legs, and the ss_cold step fell from 0.651 to 0.422 fF. Fix: a 1.52 um unit MIM.
- **Coarse bits not binary.** Bit 0 stepped 0.88 of a unit and bits 1 to 3 about 6 % over, so the carries into bits 1 to 3 were 1.23 to 1.29 LSB and band overlap fell to 0.065 MHz at ss_hot. Cause: the channel's plate lines of neighbouring bits coupled 1.7 to 4.7 fF, and each bit's plate carries a fixed wiring load that does not scale with its size. Fix: minimum-width channel lines spread apart, and a trim unit a bit with its own MIM side, which made every single bit binary at ss_hot.
- **Trim MIMs off their plates.** The generator centres MIMs of other sizes 0.725 um away from where it centres the 1.26 um one, and the first trims failed capm.8 and capm.11. Fix: the trims placed on their own centre.
- **A code is not the sum of its bits.** With the trims, single bits were binary, but two coupled bits that are both on short the coupling between their plates, so codes with many low bits on fell up to 5.4 fF (1.6 LSB) below the sum at ss_hot. dco_range built every code from single bits and read 0.65 MHz of band overlap where the bands had gaps of 2.7 MHz. Fix of the bench: every coarse code near the band is measured whole (superposition_error_ff prints the largest difference).
- **Fault patches left behind by the drawing.** The faults that patched the schematic banks no longer reached the benches, which read the drawn core, and the layout fault's patch no longer applied after the fine bank was redrawn. Fix: the bank faults patch the schematic and the drawing alike, and the layout fault's coordinates follow the drawing.
- **Noise estimate on a flat core.** The tail node was written as a path of the schematic's hierarchy, and the flicker device list let the schematic wrapper replace the drawn core. Fix: both are found by their nets in the deck's whole text.
- **Bank stand-ins rewritten under a running deck.** Every deck rewrote the included file of bank stand-ins, which a deck of the second process could be reading. Fix: the file is replaced whole, and only when it changes.
- **Reference spur step read from ckv32.** The spur bench's first run took the fine step from the alternating ckv32 periods and read 0.315 MHz against 0.360 MHz from the tank's own crossings, cause not found. Fix: the step is counted in tank crossings between switching instants, which agrees with the 50 MHz line.
- **Stand-ins' file lost between threads.** The staged file for the bank stand-ins was named by the process id, and the loop bench's threads share one, so one thread's rename took the file from under the other, and the loop stopped at ss_hot and ff_cold in CI's run at 02e0470. Fix: a unique staged file from mkstemp.
- **Loop at ff_cold stops on the drawn core.** In CI's run at 9ec324a the loop bench at ff_cold stopped with "a moment lies outside the simulated time", so lock_phase and loop_deck_time had no value there. Not mended yet, cause not found.
