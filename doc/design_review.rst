Design review
=============

The plan was reviewed before any design work, and a second reading of the plan
and the specification added four cases later. Each entry below is a failing case
that was shown by arithmetic or simulation, with the fix that the design carries
and the test or run that covers it. Where the part that carries a fix is not
built yet, the entry says so and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An 8-bit coarse bank cannot hold the fine step under 0.5 MHz, the band
       overlap over 0.5 MHz and the whole range at every corner, because a fixed
       capacitance step grows as f cubed and a small MIM moves by up to 25 % with
       the cap corner.
     - high
     - Coarse bank of 9 binary bits with an LSB of four fine steps (about
       1.55 MHz), fine step 0.38 to 0.40 MHz at tt, one MIM unit geometry for both
       banks.
     - ``dco_range`` bench at every corner (rows ``fine_step``,
       ``band_overlap``, ``range_low``, ``range_high``). The crossing runs (ss with
       cap low, ff with cap high) are not run yet.
   * - 2
     - A coarse step while locked throws the phase by hundreds of picoseconds,
       because the coarse and fine paths reach the tank cycles apart and a code
       pair's step differs from the mean ratio by up to its DNL.
     - high
     - The coarse code is held once lock is declared. Drift beyond the fine range
       ends in loss of lock and a new search.
     - Model case with a frequency ramp past the fine range. Not built yet: the
       lock detector and the model come with the sequencer.
   * - 3
     - Lock and gear decisions read every-cycle ckv32 data from the ref_clk
       domain, where the sampling point can sit in a flop's aperture every cycle.
     - high
     - Run length, balance, gear and mean-code decisions live in the ckv32
       domain. Only sticky flags cross, through two-flop synchronisers, and the
       coarse code and presets cross by handshake.
     - Logic bench case with equal clock frequencies and a swept phase. Not built
       yet. The gear shift already lives in the ckv32 domain (``loop_filter``).
   * - 4
     - A stopped reference, DCO or divider leaves lock asserted, because a frozen
       snapshot word counts exactly 32.
     - high
     - Each domain watches the other's clock. A lost REF freezes the integrator
       and clears lock, a lost DCO returns to band search, and the lock output is
       the AND of both domains' flags.
     - Logic bench cases with a stopped reference and a stopped divider. Not
       built yet.
   * - 5
     - With a free-running divider, ckv32 starts up to 16 DCO cycles from REF at
       release, and the fine bank needs 4 to 9 us to pull that in.
     - high
     - The divider restarts on REF retimed by the DCO clock. It parks at a
       fixed state and leaves it a fixed count of DCO cycles after the retimed
       REF edge, so ckv32 starts within two DCO cycles of REF (376 ps after REF
       at tt in the divider bench).
     - ``divider`` bench (``restart_ok``, ``restart_cycles``) and the model's
       cold-start sweep (row ``lock_time``), met at every corner in CI's run
       at commit 1c399bb.
   * - 6
     - Band search with re-measured windows overruns its time budget, and its
       last window resolves 0.78 MHz where 0.28 to 0.48 MHz is needed.
     - high
     - A redundant search with windows from 8 to 256 reference cycles (420 in
       all), then band confirmation in closed loop with at most two single-LSB
       moves. The last error is rounded at the corner's own counts per LSB,
       which the search reads from a 64-cycle and a 256-cycle window.
     - The model's cold-start sweep (row ``lock_time``) and the logic bench's
       search cases near band edges (row ``logic_bench``).
   * - 7
     - The closed loop on transistors has over 600 devices and must run 1.2 to
       2 us, which may not fit a 30-minute run.
     - medium
     - Each bank bit is one scaled switch and MIM multiple. The step rate is
       measured on a block bench and the loop's time is projected for each
       corner, with a two-run form for a corner over 30 minutes.
     - Run-time table in the README, from the ``dco_range`` step rate and the
       ``loop`` run.
   * - 8
     - With every tank capacitance moving with the corner, an 8-bit bank leaves a
       6 fF window for the fixed capacitance.
     - medium
     - A 9-bit span of about 1.2 pF switched per side, with the tank listed item
       by item per side at ss_hot and ff_cold.
     - ``dco_range`` at ss_hot and ff_cold.
   * - 9
     - Where the locked REF edge lands on the snapshot's retiming edge, the
       per-cycle count reads 31, 32 or 33 at random, so a lock rule that needs
       exactly 32 every cycle never fires.
     - high
     - Lock and loss of lock judge the count summed over 64 reference cycles,
       within 2 of 2048.
     - ``snapshot`` bench with REF stepped across one DCO period
       (``count_error_max``). The logic bench case with alternating 31 and 33
       is not built yet.
   * - 10
     - The snapshot bits are captured over 0.2 to 2.9 ns after REF, so a
       half-updated carry can be read as a count off by 7 or a wrap off by 32.
     - high
     - All five bits are re-registered on one strobe inside the snapshot block,
       and the logic's analog inputs and outputs get delays in the flow's
       constraints.
     - ``snapshot`` bench (``word_stable_ns`` at least 5). The flow rows are not
       built yet.
   * - 11
     - Duty-cycle and power rows were missing, and the buffer budget of 45 to
       55 % was looser than the specification.
     - high
     - Rows ``duty_cycle`` and ``power``. The buffer is designed to 48 to 52 %
       under mismatch.
     - ``buffer`` bench (``duty_pct``, five fixed-seed samples a corner) and the
       ``loop`` bench (``power_mw``).

Second review
-------------

These cases came from reading the plan and were checked here by arithmetic and
by the shortest run that shows each one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The loop may settle at a mean fine code of 10.5, which band confirmation
       accepts, and the loss test trips above 11. Half a unit (0.2 MHz) of drift,
       a few degrees of self-heating, then drops lock and a new search moves the
       live clock by megahertz.
     - high
     - A unit-weighted tracking bank, stepped before the mean code nears 4 or
       11, so that lock holds through ordinary warming. Acceptance alone is not
       enough.
     - Not built yet. The rule is part of the sequencer's description in the
       design notes, and the case is listed in ``signoff/pending``.
   * - A2
     - The divider restart can leave a runt pulse on ckv32 while the ckv32
       logic is running, and a runt can push the LFSR into its all-zero state,
       which ends the dither.
     - high
     - The divider restart never forces a state. While restart is high the
       chain keeps counting and parks at state 28 with q0 held, which only
       stretches levels, so no output can carry a runt at any phase. Every ckv32
       flop also sits in asynchronous reset until two clean ckv32 cycles after
       reset is released, and the sequencer must assert that reset before each
       restart.
     - ``divider`` bench (``restart_ok`` checks every output for runts). The
       reset synchroniser is in ``txpll_loop``. The sequence of reset and restart
       is not built yet and is listed.
   * - A3
     - If the filter limits the tuning word to the range that the loss test
       watches, the word can sit at its limit while the DCO is 1 MHz off, and the
       64-cycle count stays within its tolerance, so lock stays high while the
       serializer slips.
     - high
     - Lock also clears when the PD run length exceeds the fine gear's limit, or
       when the tuning word sits at either limit for 64 cycles. The filter's
       clamp (2 to 14 units) lies outside the loss test's range (4 to 11).
     - Not built yet (lock detection). Listed, with a drift case for the logic
       bench.
   * - A4
     - After a restart the fine bank slews the phase by at most 4.3 ps a
       reference cycle, so pulling in two DCO cycles (625 ps) takes longer than
       the 1 us budget, and a band left half a coarse step slow takes 3.4 us.
     - medium
     - A divider preload that cancels the retiming delay, leaving half a DCO
       cycle, acquisition with the whole fine bank and the modulator bypassed,
       and the band judged only once the PD output alternates.
     - Partly built. The band is judged only once the PD output alternates,
       and the acquisition step of 4 units slews about 5 ps a cycle, so the
       park restart's 77 to 555 ps (divider bench) takes up to about 110
       cycles. Row ``lock_time`` is met at every corner in CI's run at commit
       1c399bb. The preload and the acquisition mode without the modulator
       are listed.

Review of the first closed loop
-------------------------------

These cases came from the netlists, benches and waveforms of the first loop that
locked on transistors at all three corners, and from a few short runs of the
project's own decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The DCO bench took the largest voltage between any two terminals, bulk
       included, so the drains against the grounded p-well read 2.25 V at
       ff_cold, while the kit models its 1.8 V devices for gate-source,
       drain-source and bulk-source voltages up to 1.95 V.
     - medium
     - The tank stays centred on vdd. The bench prints ``device_stress_v``,
       the largest gate-source, gate-drain, drain-source or bulk-source voltage
       of every device on the tank (pair, tail, bank switches, buffer input
       pair) with the real buffer and divider as the load. Drain to p-well is
       the junction of the kit's 5.5 V diode and is printed apart.
     - ``dco_range`` at every corner (row ``device_voltage``).
   * - R2
     - The DCO moves by about -0.06 MHz a degree at a fixed code, so a band
       accepted at a mean fine code of 4.6 loses lock after a few degrees of
       warming and starts a new search.
     - medium
     - Of the bands tried in confirmation the loop keeps the one whose mean
       lies nearest 7.5. The model reports the hold in degrees from the worst
       accepted landing. The tracking bank stays the first mode beyond the
       specification.
     - ``model`` bench (``hold_warming_c``, ``hold_cooling_c``) and the logic
       bench's drift case.
   * - R3
     - The divider, snapshot, phase-detector and retime benches printed
       figures that no row judged, so CI never ran them at the corners, and the
       snapshot's summed count was off by 2 at ss_hot.
     - high
     - The snapshot is mended, and rows of the project's own in
       ``signoff/txpll.toml`` run those benches at every corner.
     - ``divider``, ``snapshot``, ``bbpd`` and ``retime`` benches at every
       corner (rows ``divider_division``, ``divider_restart_cycles``,
       ``divider_restart_phase``, ``divider_levels``, ``snapshot_count``,
       ``snapshot_word``, ``bbpd_offset``, ``bbpd_sign``, ``retime_capture``,
       ``retime_hold``).
   * - R4
     - At tt and ss_hot the loop was judged before it had settled. The gear
       shifted on a count of 16 cycles while the phase still slewed at about
       2.6 ps a cycle, overshot by about 10 ps, and the fine gear slewed back
       through the judged window.
     - high
     - The gear leaves acquisition on a swing of the detector, three
       decisions one way and three the other, and reaches the model's fine
       gains through a middle gear once the middle gear's decisions balance.
       An inverter pair between the detector's sense amplifier and its latch
       removes the 4 to 5 ps of hysteresis that kept the swing rule from
       settling. Lock needs under 1 ps of drift between the halves of the
       judged window. The loop ran 71 reference cycles until the gear probe
       of R8 showed the fine gear starting at cycle 51 to 62 at tt, inside
       the judged window; it now runs 91 to the window's end.
     - ``loop`` bench at every corner (rows ``lock_typical``,
       ``lock_corners``, ``lock_phase``), ``bbpd`` bench (row
       ``bbpd_hysteresis``) and the filter's Icarus tests.
   * - R5
     - CI took 34 minutes against a 30-minute aim before the model and logic
       benches existed, with the loop at 29 to 35 minutes a corner.
     - medium
     - Still open, and carried on as R11. The loop costs about 3 s of CPU a
       nanosecond on the CI machine, almost all device evaluation, and runs
       71 cycles so that the judged window lies in the fine gear. It is
       listed first, so its corners start at once, and took 42 to 48 minutes
       a corner in the clean-clone run at commit 1c399bb, which took 56
       minutes in all. The two-run form is not built and is listed, with the
       reasons that stand in its way in the README's run-time section.
     - The CI time table in the README.
   * - R6
     - Where the transistor loop had settled, its noiseless limit cycle was
       0.69 ps rms about its mean, inside the 10 kHz to 50 MHz band, against
       the 0.5 ps that the jitter budget gave the phase detector.
     - high
     - The model counts the loop's own limit cycle and the modulator's
       quantisation as deterministic jitter beside the random sources, and the
       fine-gear gains are chosen with it inside the 1 to 4 MHz bandwidth.
     - ``model`` bench (rows ``jitter``, ``bandwidth``, ``peaking``).

Review of the logic, model and corners
--------------------------------------

These cases came from a clean clone's CI run at commit d468c23, the netlists
of the bias, the buffer and the phase detector, the sequencer, the loop filter
and the model, and short runs of the model on the test tank. Each row says how
far its fix is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7
     - In the fine gear a run of 32 equal decisions corrects only 2.5 ps, so a
       REF phase step of 5 ps or a 10 ppm frequency step sent the filter back
       to acquisition, ``txpll_top`` cleared lock, and the sequencer searched
       again from coarse code 256.
     - high
     - The fine gear falls back to the middle gear after 64 equal
       decisions, and the middle gear to acquisition after 64 of its own. A
       change of gear or a long run no longer clears lock. Lock is lost on a
       summed count off by more than 2, a window mean outside 4 to 11, a word
       held at a clamp, a lost REF or a dead clock. After a loss the divider
       restarts in the band held with the last window mean as preset, and a
       new search follows only on a wrong count, a clamp, a settled mean
       outside 4 to 11 or the time-out during that reacquisition. The fine
       gains moved to 864/8192 and 8/8192 unit, since with 512 and 4 the
       tripled-corner record left the fine gear 80 times at ss_cold. A jitter
       record that leaves the fine gear is dropped from the jitter figure.
     - Logic bench: REF phase steps of 5, 20 and 100 ps, a 1 ns jump and a
       20 ppm frequency step in lock, each ending in lock in its band with no
       search. Model bench: row ``lock_drops`` over two records of 131072
       cycles at every corner.
   * - R8
     - Row ``agreement`` compares acquisition starts that the fine gear hardly
       enters, on a model without divider delay or detector offset, and
       cannot see a wrong fine-gear model; bandwidth and peaking come from one
       REF modulation amplitude.
     - high
     - The transistor loop takes a REF step of 4 ps after its judged window,
       with the filter's gear on a probe node, and row ``agreement`` compares
       the response over 40 cycles with the model fitted at that corner (its
       tank, divider delay and detector offset from the block decks). Both
       must hold the fine gear from the judged window to the end. Bandwidth
       and peaking are the worst over REF modulations of 0.3, 1 and 3 ps with
       every random source in. At 3 ps the ff_cold bandwidth is 0.96 MHz,
       under the 1 MHz floor, after three recorded settings of the fine
       proportional gain (design notes, Fine gains over three amplitudes).
     - Loop bench (row ``agreement``); model bench (rows ``bandwidth``,
       ``peaking``).
   * - R9
     - The constant-gm bias follows 1/(mu R^2), so at ss, 1.71 V, -40 C with
       res high the DCO swings 0.18 V at coarse 511 and the buffer gives no
       clock.
     - high
     - In part. The bias blends a constant-gm core and a threshold-referenced
       core per output, with the tail mirror's gate behind a 3 MHz filter;
       the buffer, the fine unit and the snapshot's REF retiming were sized
       for ss_cold (design notes, Bias over the corners). The DCO, buffer,
       snapshot, model and loop rows now hold at ss_cold, the loop once the
       bench presets the deck's own word. The divider's first stage still
       divides by 3 at 3.6 GHz there, which is listed with its attempts.
     - Every bench at ss_cold in CI; ``make crossings`` and
       ``make crossings_blocks``.
   * - R10
     - Band confirmation keeps the first band whose mean lies in 4.5 to 10.5,
       so a landing at 4.6 keeps 0.6 unit to the loss limit.
     - medium
     - Confirmation moves while the settled mean lies more than half a coarse
       LSB from 7.5, at the counts per LSB that band search measures, taken as
       fine units, at most twice, and keeps the band nearest 7.5. A move keeps
       the divider running. The count is not quite a fine unit (5.9 counts
       against 5.4 units an LSB at ss_hot) and the measured rate is good to
       about 5 counts over the span of the search's move, so at ss_hot one
       sweep case still keeps a band 3.2 units from 7.5.
     - Logic bench: landings at 4.6 and 10.4 each move one band. Model bench:
       the drift hold from the worst landings of the lock sweep.
   * - R11
     - CI took 50 minutes at commit d468c23 against the 30-minute aim; the
       loop spends 30 of its 71 cycles waiting for the gear.
     - medium
     - Open. In the clean-clone run at commit c63d807 the whole of CI took
       26.5 minutes with the loop at four corners, each with a 400 ns timing
       run for its preset. In the clean-clone run at commit ca9f44f the whole
       of CI took 25 minutes on the machine of this work, with the loop
       unchanged, since
       that machine runs the loop deck at about 1.2 s of CPU a nanosecond
       against about 3 s on the machine of the earlier runs; the aim holds
       there but rests on the machine. The two-run form would start the
       transistor run in the fine gear
       (``start_fine``), but in the model on the tt tank a fine-gear start
       stays in the fine gear only with the word within about 0.05 unit and
       the start error inside a window about 4 ps wide (-1 to +3 ps late at
       the exact word), and the loop deck settles 7 to 11 ps early, 5 to 8 ps
       from the phase detector bench's flip point, so the bench would first
       need that deck's own flip point (README, Run time).
     - The CI time table in the README.
   * - R12
     - The transistor loop runs ``txpll_loop`` from presets, so the snapshot
       word, the summed count, lock detection and the ref_clk domain never
       meet transistors.
     - medium
     - Not built: ``txpll_top``'s preset path restarts the divider, whose
       park leaves up to 555 ps for acquisition, and its lock flag needs a
       64-cycle fine-gear window, so the run grows past today's 132 cycles.
       The difference showed: ``txpll_loop`` keeps its acquisition
       integrator at the gear shift, where ``txpll_top`` loads the loop
       monitor's mean word, and at ss_cold and ff_cold the bench's preset
       lay 0.4 unit off the deck's own word, which the middle gear did not
       absorb within the run. The bench now presets the deck's own word,
       read in its timing run (design notes, Loop at ss_cold and ff_cold).
     - Listed in ``signoff/pending``.

Review of the lock that holds
-----------------------------

These cases came from the repairs of R7 to R12 and the fourth corner at commit
23d812c: a clean clone's CI run, the loop monitor and sequencer, and short runs
of the model on the test tank. Each row says how far its fix is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - Row agreement compared two dither paths, not two loops. A fit of
       each cycle's phase change on the fine count of that cycle and of the
       one before showed the transistor DCO answering its bank as the
       fitted model does (1.476 ps a unit-cycle at ss_cold against 1.45),
       so the 35.12 % at ss_cold was the count sequence that the logic
       sent. How fast one step is answered depends on where the
       integrator's limit cycle, the modulator, the LFSR and the DWA
       pointer stand when it comes, and the bench's model started from its
       own state.
     - high
     - The bench saves the transistor loop's detector decisions and
       replays them through the cycle-exact Python reference from the same
       presets (``txpll/model/replay.py``), which gives the integrator,
       modulator, LFSR and DWA state at the step. The model's step starts
       from that state, centred on the balance and gain of the in-loop fit,
       with ckv32 placed at the detector's flip point at that edge. The
       limit stays 20 %. The loop bench prints the in-loop gain of the
       two-count fit beside the oscillator deck's.
     - Loop bench at the four corners (clean-clone CI run at commit
       265bf6c, schematic and model): agreement 6.88 and 7.14 % at tt and
       ff_cold, 93.96 % at ss_hot, where the closed run had not settled
       (-1.86 ps of drift, and an in-loop fit of 1.105 ps a unit-cycle with
       a 0.39 ps residual against the deck's 1.393), and 33.33 % at
       ss_cold, where the in-loop gain (1.455) matches the deck's (1.452)
       and the cause is not found. In-loop gain 1.115, 1.105, 1.165 and
       1.455 ps a unit-cycle at tt, ss_hot, ff_cold and ss_cold. Both
       misses stand in ``signoff/pending``. Tests of the replay against
       the model's own logic and of the fit on known sequences.
   * - R14
     - A reference that drops out during band search or confirmation is not
       seen. The REF watchdog sat in the loop monitor, held in reset while
       the loop is not running, and the ref_clk logic is clocked by REF
       itself, so the first count after REF returns spans the gap. A gap in
       the last read landed the search at coarse code 199 against 195, and
       the loop did not lock within 10 us of REF's return. A gap in
       confirmation sent the loop straight to acquisition, so a landing at
       4.6 kept its band with no move (this row's logic bench cases on the
       logic of commit 23d812c, model).
     - high
     - A second REF watchdog runs on the DCO clock whenever the DCO runs. A
       gap raises a sticky flag while REF is still away, which crosses
       through a two-flop synchroniser and is answered back the same way, so
       the sequencer sees it on the second REF edge after the return, before
       the count that spans the gap is used. A gap in search restarts the
       search at once. A failed search waits 32 cycles for such a flag before
       calibration failure is declared. A gap in confirmation restarts
       confirmation in the same band with a divider restart, keeping its
       moves and best band. A gap of two to six reference cycles is too
       short for the watchdog, so with the code held a cycle count that
       steps by more than 3 from the one before is taken as a gap in search
       and confirmation, and restarts the loop in its band in acquisition
       (design notes, REF gaps during start-up).
     - Logic bench: REF stopped for 1 us during the first read of the
       search, during its last read, and during confirmation before and
       after a band move, each locking in the band nearest 7.5 within 10 us
       of REF's return (6.71, 6.61, 4.02 and 3.24 us) with no calibration
       failure; gaps of 0.12 and 1 us at 11 moments through start-up, the
       slowest locking 7.0 us after the return; gaps of 30 ns and REF
       phase jumps of 3 ns at the same moments, the slowest locking 6.94 us
       after the return (logic bench at commit 4487ec5, model).
   * - R15
     - Lock stayed high while the filter ran in the acquisition gear, since
       the loss rule had no gear term. On the test tank a REF phase step of
       60 or 100 ps in lock sends the fine gear back to the middle gear and
       then to acquisition, 1.85 and 1.29 us after the step, and the logic
       bench's 100 ps case counted no cycle out of lock, so it passed the
       fault. On the logic of commit 23d812c both new cases below hold lock
       high through the acquisition gear.
     - high
     - The filter brings out an acquisition flag, and a fall-back from the
       middle gear to acquisition clears the ckv32 lock flag. The sequencer
       then restarts the loop in the band held, as after any loss. A change
       between the fine and middle gears is still not a loss of lock.
     - Logic bench: REF phase steps of 60 and 100 ps, each with lock low
       from the fall-back until the relock in the same band with no search
       (1.75 and 2.54 us out of lock); steps of 5 and 20 ps and of 20 ppm
       keep lock with no fall-back to acquisition (logic bench at commit
       4487ec5, model).
   * - R16
     - The figures that judge the loop never saw a wandering REF. The jitter
       transfer averaged the records that had left the fine gear into
       bandwidth and peaking (both records of one point at 3 ps at ff_cold),
       so the 0.96 MHz there was not a fine-gear figure. The lock records ran
       a still REF from the band centre, which moves the window mean by
       hundredths of a unit, so the drop half of ``lock_drops`` could not
       fire.
     - medium
     - A transfer record that leaves the fine gear is left out of bandwidth
       and peaking and counted under ``lock_drops``, and a point where no
       record held the fine gear gives no bandwidth or peaking at all. The
       lock records start from the lock sweep's landing nearest a loss limit,
       with REF wandering by 3 ps at the frequency of the largest gain of the
       corner's own 3 ps transfer. With these definitions ff_cold has no
       bandwidth, peaking or ``lock_drops`` (its 3 ps point at 0.71 MHz
       leaves the fine gear), and at ss_cold the record with the 1/f^3
       corner tripled leaves the fine gear 5 times. Both stand in
       ``signoff/pending``. A fine proportional step scaled by the DCO gain
       answers ff_cold in the model but not ss_cold (datasheet, Fine step
       scaled by the DCO gain); the logic keeps its gains.
     - Model bench at commit 5c2fa5a at the four corners (rows
       ``bandwidth``, ``peaking`` and ``lock_drops``), with tests of the
       fine-gear transfer, the worst landing and the wander records that
       include a drop from a landing near a loss limit.
   * - R17
     - The bias's two start-up circuits never ran in CI. Every deck tied
       the bias enable high and started from the operating point, and the
       by-hand enable runs settled within 160 ns, exactly the sequencer's
       16-cycle bias wait. The first bias bench from enable found the DCO
       tail 400 to 584 ns from its current, since the tail-gate filter
       with the tail's own gate has a time constant near 145 ns, and the
       constant-gm core 80 ns from its current at ss_hot.
     - medium
     - A start-up bypass of the tail-gate filter: an RC one-shot of about
       85 ns from the DCO's enable edge closes a transmission gate across
       the filter resistor, which opens slowly so that its channel charge
       drains to the diode's side. The constant-gm start-up kicks about
       100 uA. The bias bench enables from zero at every corner in CI, with
       the DCO tail and the buffer as loads, under row ``bias_settle`` (at
       most 80 ns, half the sequencer's wait). ``BIAS_CYCLES`` stays 16.
     - Bias bench, row ``bias_settle``: 52.4, 52.9, 45.9 and 62.6 ns at tt,
       ss_hot, ff_cold and ss_cold (clean-clone CI run at commit 265bf6c,
       schematic); 41.3 ns at ff, 125 C and 1.71 V (by hand, outside CI,
       working tree of commit 3b35d55, schematic). Every other deck still
       starts with the enable high (``signoff/pending``, crossings).
   * - R18
     - CI needed a large, fast machine. The clean-clone run at commit
       23d812c took 87 minutes against CI's 120, with 398 single-core
       minutes of bench runs, the loop 67 to 77 minutes a corner for
       1742 ns of loop deck (a 400 ns timing run that waited out the
       deck's creep and a 1338 ns closed run that reached the fine gear
       only at cycles 51 to 65). A 2-core machine would not land.
     - high
     - The loop bench takes the two-run form. A settling run of 150 cycles
       on the model fitted at the corner judges the way into lock. The
       loop deck then runs held up to ckv32's fifth edge (placement), held
       for 172 ns to read its own word from its frequency after 80 ns and
       its own flip point from a REF walk (timing), and closed from
       ``start_fine`` at that word 2.5 ps late of that flip point for 10
       start cycles, the 20-cycle judged window and 40 cycles after the
       REF step. The DCO's start-up bypass (R17) ends the creep that the
       old timing run waited out. Row ``loop_deck_time`` holds the deck to
       1000 ns a corner.
     - Clean-clone CI run at commit 265bf6c on eight cores: loop deck 991
       to 996 ns a corner, the loop 16 to 20 minutes a corner, about 138
       single-core minutes of bench and fault runs in all, and 25 minutes
       for the whole of CI (README, Run time). The closed run misses lock
       at ss_hot (``signoff/pending``).
   * - R19
     - ``f_sel`` from a kit flop on ckv32 with no clock tree: at ff_cold
       the retime takes the new word a cycle early.
     - medium
     - ``f_sel`` changes 0.5 ns or more after ckv32.
     - No project bench; listed under flow in ``signoff/pending``.
