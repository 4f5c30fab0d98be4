Design review
=============

The plan was reviewed twice before design work, by reading and arithmetic, with no circuit simulated. Each row gives the failing case that was shown, its severity, the fix taken into the design, and the test or run that covers it. A row marked *not covered yet* has its fix in the design description but no test or run that exercises it; those parts are listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The NAND gate cannot advance a late ring, so a late window's error carries into the next. From a 60 ps late preset at 1 GHz the window ends run 60, 118, 174 and 218 ps before an overrun, and a model without that memory needs about 6 times fewer updates to recover.
     - high
     - The plant is modelled as x(k+1) = max(0, x(k)) + ΔL(k) + j(k) with the overrun threshold, and the loop bench runs the transistor loop from both an early and a late preset.
     - Loop bench (``updates_early``, ``updates_late``, ``model_agreement`` from both presets), and the model's unit tests of the carry. ``model_agreement`` is not met yet (listed in ``signoff/pending``).
   * - R2
     - With tc retimed on g rising, en must fall within 2d − 70 ps (263 ps at 1 GHz), which a TSPC retime and the en load miss at ss, 1.71 V, 125 °C, so g runs a runt and the count fails.
     - high
     - tc is retimed on r falling, which allows 3d − 70 ps. The detector has its own clock buffer, so en loads only the gate.
     - ``retime_margin`` in the loop bench; ``divider_retime`` in the divider bench at every corner.
   * - R3
     - An overrun cannot relaunch a NAND-gated ring, and a tc retimed after the restart edge drops en for a whole window, so a 950 to 1000 MHz step can deadlock.
     - high
     - A set-dominant restart request holds en high until g falls and clears the tc retime flop. An overrun counts as a late window and no window is lost.
     - The restart overrun case in ``doc/notes/restart-modes.md`` (schematic, scratch run), the late-start loop run, and the logic bench, where an overrun counts as late (the planted fault ``logic_overrun_early`` breaks it). A restart bench with tc swept 0 to 430 ps is not covered yet.
   * - R4
     - The band search decided at mid code with a 3.1 % count step, so at ss_hot near 1000 MHz it kept a band whose DAC then railed, and repeated forever.
     - high
     - Count over 1024 reference periods, test the two bracketing bands at codes 102 and 921, hop one band on a rail exit and enter FAIL after two.
     - Logic bench cases through the model plant: cold start at M = 20 and M = 10, the target at band 0 and at band 31, and a bank that cannot reach the target (FAIL with its cause).
   * - R5
     - TRIM ran the ring open loop at mid code, so a band 1 % slow overran in half the trim windows and trim ran to a rail.
     - high
     - In cal mode en follows the reference alone, falling mid-window and rising at the restart edge, and overrun is ignored.
     - Restart cal mode in ``doc/notes/restart-modes.md`` (schematic, scratch run), and the trim of every cold start in the logic bench, which must leave the detector's threshold within one step on the waiting side.
   * - R6
     - With the DAC moving at mid-window, ACQUIRE settled into a three-level cycle and handed over 8 to 24 codes off, and relock took 2.1 to 4.1 µs.
     - high
     - A ratio write enters ACQUIRE, gears step 16, 4 and 1 at the first and third sign change, loss of lock is a run of 40 not counted in the first 32 TRACK windows, and relock is measured to a lock held 32 windows.
     - ``relock`` in the model bench, and the logic bench's ratio step and loss-of-lock cases.
   * - R7
     - A high-po resistor rises 6.2 % from 27 to 125 °C, so a loop calibrated near code 800 rails the DAC when hot.
     - high
     - The reference mixes resistor types to cancel the first-order coefficient, and TRACK hops one band near a rail.
     - The reference's mixed resistors are in ``cells/iref.spice``. The drift at fixed code and the temperature ramp are not covered yet.
   * - R8
     - A 5 + 5 segmented DAC with a plain scaled mirror moves its ratio by 3 to 6 % as ictl moves, so the step at a carry is negative or 10 to 15 ps.
     - high
     - The fine bits divide one coarse unit cell, so every carry is monotonic by construction.
     - ``dac_step_min`` and ``dac_step_max`` over every coarse carry in the ring bench.
   * - R9
     - The static error terms were added in quadrature although the row holds on every sample, and the detector's threshold on the slow r edge was not budgeted.
     - medium
     - A gate symmetric in its two inputs, a trim step of 4 ps or less, and a detector input that replicates the gate's.
     - ``detector_threshold`` and ``detector_trim_step`` in the detector bench at every corner, with the ring's own r edge. ``phase_error`` over 12 samples needs the restart bench and is not covered yet.
   * - R10
     - CI time did not count planted faults rerunning their rows nor a drawn block's configuration.
     - medium
     - At most 200 CPU-minutes in all, the loop at 50 steps a cycle for at most 1.2 µs a run, faults aimed at short benches, and every bench sets minutes.
     - Not met after three recorded attempts. CI prints each bench's time and the CPU-minutes of its ngspice runs at each corner, and the CPU-minutes of the whole run, and the band-order fault reruns a short bench. Runs on commits 4a95822, 12bb706 and cf9c8f5, with the same benches, took 2214 s and 272.2 CPU-minutes, 2655 s and 327.2, and 2872 s and 351.6, and the run on fc65305 took 2823 s and 337.4, of which the loop bench's ngspice runs took 142.7 (doc/notes/ci-run-time.md).
   * - R11
     - The 20 µA bias chain adds 5 to 8 ps of window-end jitter unless its gate node is filtered, and the buffer's power line was below what the 0.5 pF load alone takes.
     - medium
     - The DAC bias is filtered below 1 MHz and the buffer is budgeted at 3.5 mW.
     - ``power`` in the loop bench, and ``jitter`` in the model bench with phase noise by source (``doc/plots/phase_noise.png``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A ratio write from 10 to 20 enters ACQUIRE, which moves only dac, so the DAC rails at about 625 MHz, no sign change ever comes and two rail exits give FAIL. One band cannot follow a rate change larger than itself.
     - high
     - A ratio write whose target lies outside the measured range of the current band runs BAND before ACQUIRE, and so does a rail reached in ACQUIRE. Steps within a band keep the direct path.
     - The logic bench's ratio step from 10 to 20, which must pass through BAND and lock.
   * - S2
     - At ss_hot with a band step of 1.18, the 10 % to 90 % code ranges of adjacent bands leave a gap near 1000 MHz, so BAND finds no band for a frequency that both bands can make.
     - high
     - The band step is held to at most 1.13 at every corner, high capacitors included, so adjacent 10 % to 90 % ranges overlap by more than the count error.
     - ``band_step`` in the ring bench at every corner.
   * - S3
     - A band hop in TRACK presets dac from a ratio measured to 0.8 %, so the ring may start 160 ps slow a window, and the late-side carry passes 5d, so a window loses a cycle. BAND also measures only the two bands bracketing the target.
     - high
     - BAND measures both neighbours of the chosen band, each hop is preset faster than the target by more than the measurement error, and TRACK uses 4-step moves until the first sign change.
     - The logic bench's drift case, which must hop one band in TRACK and lock again.
   * - S4
     - No transistor run exercised the divider at any ratio but 20, so a missed swallow at ss_hot would lock every odd ratio one cycle short with every row met.
     - high
     - A transistor run of ring, restart, prescaler and counter at every corner for M = 10 to 20 fails unless every window holds exactly M cycles.
     - ``divider_count`` in the divider bench at every corner. With the faster ring the bench's band 0 at code 960 runs at 1.77 GHz at tt and 2.38 GHz at ff_cold. A counter that registers its terminal flag one cycle ahead holds every ratio at tt and ss_hot; at ff_cold M = 10 to 12 still hold 2M cycles (F4, listed in ``signoff/pending``, ``doc/notes/divider-terminal-count-setup.md``).

Review of the first transistor loop
-----------------------------------

The landed loop (schematic, every block as transistors, locked at tt) was read block by block, and two short decks were run: the DAC alone at DC on the kit's mismatch models, and the ring with the prescaler at ff, -40 °C, 1.89 V.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The coarse bits were binary groups of separate units and the fine array divided a unit of its own, so no carry was monotonic by construction. Over 10 mismatch samples the step from 511 to 512 ran from -28 to +30 LSB.
     - high
     - Coarse cells in thermometer code, with the fine array dividing the next cell to be switched in.
     - Not covered yet. A two-level thermometer DAC met ``dac_carry_positive``, ``dac_carry_min`` and ``dac_carry_max`` over 12 mismatch samples at tt (0.83 LSB, 2.96 ps and 5.66 ps at worst, commit 3601485). Its first version stopped the loop's calibration deck, because a change of column took hundreds of ns to reach ictl through oversized level holders, which shorter holders that never run empty fixed (``doc/notes/dac-level-holder-settling.md``). With it the loop bench at tt runs through but misses ``lock_typical`` (41.5 ps) and ``model_agreement`` (50 %), which the binary DAC meets, so the binary DAC is in the cells (``doc/notes/dac-thermometer.md``).
   * - F2
     - The off band capacitors' plates floated, dipped below ground and were pumped by their switches, so the ring sped up by about 90 ps a window over microseconds and the early start needed 27 updates instead of about 16.
     - high
     - The switch between the stage and a capacitor on vss, the switched plate held at vss while off, and the bank resized.
     - ``ring_drift`` in the ring bench at every corner (0.18 ps at tt, ring bench on the cells), and ``model_agreement`` in the loop bench (``doc/notes/ring-bank-drift.md``).
   * - F3
     - Restart, prescaler and counter had no reset, so at ff_cold the calibration deck started with en high and never saw a terminal count, and a window after power-up could hold M + 1 cycles.
     - high
     - rst from the logic into restart, prescaler and counter halts the ring armed, presets the prescaler and loads the counter.
     - ``divider_startup`` and ``divider_reset_hold`` in the start-up bench from adverse initial states, and ``divider_count`` from the first window after rst, at every corner. The start-up bench on commit 4f897d2 counted no wrong window and no en rise under rst at tt, ss_hot and ff_cold.
   * - F4
     - A terminal count within the reference's high phase is lost (M = 10 at 1.86 GHz, ff_cold), and releasing the request at the first g fall lets an overrun's in-flight terminal count halt the relaunched ring.
     - medium
     - The restart request reloads the counter, so the request can release at the first g fall.
     - ``divider_count`` in the divider bench at every corner: 0 at tt, ss_hot and ff_cold (CI run of commit 661e90a, schematic; before, 4, 0 and 16). The request now ends at the first g fall after a whole g high phase under it, and a request that finds the ring running reloads the counter, one prescaler cycle short, and presets the prescaler, so an in-flight terminal count is cleared at its source (``doc/notes/restart-counter-reload.md``). Held-code whole decks at tt and ss_hot with every window late lost no window, and every reloaded window halted. The restart bench's tc sweep is not built.
   * - F5
     - Trim balances the detector's en path while operation uses its r path, which leaves about 20 ps at 3 sigma at 500 MHz.
     - high
     - Replica input devices with at least 8 times the area, with the threshold checked at the trimmed code at 500 and 1000 MHz.
     - Not covered yet (restart bench, ``phase_error``).
   * - F6
     - The buffer's first stage was centred for an ideal 50 % input, while g swings 0.12 to 1.51 V at ff, and the present ring and buffer give a duty below 44 % before mismatch.
     - medium
     - Bench the buffer from the ring's own g and put its trip point at the middle of g's swing at every corner.
     - Not covered yet (duty bench).
   * - F7
     - The restart spur at tt is -29.3 dBc while the restart error is at most 12.7 ps, which would give -37.9 dBc, so about 20 ps a window of output phase step is not seen by the r-to-en measure.
     - medium
     - Measure the output phase step of each window in the loop bench and set the trim target to null it.
     - Not covered yet. ``spur`` (loop bench, at most -25 dBc) reads -25.6, -23.3 and -24.4 dBc at tt, ss_hot and ff_cold (CI run of commit f9316f7), met at tt only. With the lock on the waiting side every window is relaunched by en, and the relaunch costs 49 ps of output phase at 12 ps early at tt after the gate's en pfet went to 1 µm (63 ps before, ``doc/notes/loop-spur-waiting-lock.md``).

Review of the logic and model landing
-------------------------------------

The landed design (schematic, logic in d_cosim) was read against the design description, with the whole deck run at ss_hot, tt and ff_cold with each DAC code held for five windows, and the loop bench's early start run with a supply step.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F8
     - At ss_hot the overrun flag's onset and the detector's threshold fall at the same restart error: held windows are early and clean up to about +18 ps and flagged from about +21 ps, so no window is both clean and called late, and the model and loop benches stop there.
     - high
     - The flag's onset lies at least 20 ps of restart error beyond the detector's threshold at every corner: a shorter flag need, a faster en fall, or a detector whose precharge does not depend on the halt.
     - ``flag_margin`` (model bench, at least 20 ps): 309.4, 215.3 and 407.9 ps at tt, ss_hot and ff_cold (CI run of commit f9316f7). The threshold moved to the waiting side (F13), the detector and the flag's replica precharge through wider pfets, and the detector's clock falls fast enough that its threshold no longer follows en's low time. At the slow cold crossing (ss, 1.71 V, -40 °C, high R and C) a held staircase of the cells of commit 2e5da83, with the whole deck stepping finely at the gate, reads early down to -17.0 ps and late from -4.9 ps, and the last clean window ran 180.8 ps late and the first flagged one 231.3 ps, so the flag sets at least 186 ps beyond the threshold there (run outside signoff with the model bench's deck functions, ``doc/notes/whole-deck-gate-step.md``; 102 ps with the cells of commit 24d754c, ``doc/notes/restart-en-edge.md``). The model and loop benches run at ss_hot.
   * - F9
     - While r is low, the request's clear fights the retime flop's output pfet, so en rises through the hold pfet alone, 632 ps after the restart edge at ss_hot, and the whole deck's threshold (+18.5 ps) lies far from the detector bench's (-11.4 ps).
     - medium
     - The request's clear overpowers the retime flop, so the restart edge to en rise is at most 530 ps at ss_hot.
     - ``en_delay`` (divider bench, at most 530 ps): 185.5, 216.9 and 150.8 ps at tt, ss_hot and ff_cold (CI run of commit f9316f7), and 334 ps at ss_hot in the whole deck at lock (commit 24d754c). start now lowers the hold gate itself and en rises through an 8 µm holdb pfet, so its edge no longer depends on the clear's fight, which still runs in a late window and is left as it was. ``phase_error`` (restart bench) is not covered yet.
   * - F10
     - The model bench's staircases changed the code 5 ns before each restart edge and kept the first two windows after rst, so a row labelled with one code ran 15 ns at the code before, and near lock at ss_hot the plant seemed to jump 79 ps over three codes.
     - high
     - Every run that reads the plant holds a code for whole windows, set just after the restart edge that opens the window, and drops the first two windows after the launch.
     - The model and loop benches read the plant this way (``model/windows.py``, ``doc/notes/held-plant.md``). Held, the plant is continuous near lock at every corner (about 5 ps a code at ss_hot over codes 111 to 104).
   * - F11
     - A long halt changes the window after it, and the halt varies with the restart error, so a window's length may depend on the last error, which the model did not carry.
     - medium
     - Measure the window length against the preceding halt, and carry the dependence in the model until the starved nodes are kept from charging during a halt.
     - Measured by ``make halt`` at tt and ss_hot (``doc/notes/ring-halt-memory.md``): the first cycle after a halt grows by up to 33 ps (tt) and 65 ps (ss_hot), and the time from en to the ring's arrival by up to 12 and 39 ps. The model's carry c(x) is now read end to end from held windows, so it holds that change as a function of the error before, whose halt is -x. The circuit repair is not covered yet.
   * - F12
     - A supply step of -50 mV at lock in the early-start deck at tt left a window 622 ps late, after which every terminal count fell inside the restart request, en never fell again and the logic stepped blind. A ratio step up takes the same path.
     - high
     - After an overrun the loop regains halted windows within a few windows, and relock in the late direction is measured as the early one is.
     - Met in ``make supply`` (transistor loop at tt, locked at code 309, steps of 1 ns at 780 ns, schematic, cells and logic of commit 661e90a; ``doc/notes/supply-steps.md``): at -50 mV the ring halts again at the second window after the step, 7 windows overrun, each followed by a reloaded window that halts, and lock is held again from window 57 (1.14 µs); at +50 mV nothing overruns and lock is never lost. A restart request that finds the ring running reloads the counter one prescaler cycle short and presets the prescaler, so the window after an overrun halts and carries nothing, and the overrun flag marks it (``doc/notes/restart-counter-reload.md``). The logic counts an overrun and the window after it as late, and in TRACK gears up on early runs longer than 8 and steps back by its last two steps at the first late decision (``doc/notes/track-gear.md``); a one-sided early error of 400 ps then clears in about 35 windows in the model, not the ten aimed at, because a gear that rises sooner is set off by the lock's own runs. ``relock_up`` (model bench, project row, at most 2 µs) reads 1.26, 1.46 and 1.22 µs at tt, ss_hot and ff_cold (CI run of commit 661e90a), against 2.90, 2.70 and 2.66 µs before.
   * - F13
     - The loop locks on the late side of the gate: at tt the held windows run 0 to +28.4 ps late and the code swings over 5 codes, because the whole deck's detector threshold lies +13 to +20 ps late at trim code 16 (about +5 ps at ff_cold) against -9.85 to -12.0 ps on the detector bench, whose en rose in 62.5 ps where the restart cell's en rose in 150 to 205 ps.
     - high
     - The detector bench drives en from the restart cell's own en driver with the ring gate's load, en's threshold no longer depends on its edge rate, and the threshold lies on the waiting side by more than one code step at every corner.
     - ``deck_threshold`` (model bench, at most -6 ps): -10.90, -13.86 and -12.69 ps at tt, ss_hot and ff_cold, and ``detector_threshold`` (detector bench, -15 to -3 ps): -10.63, -12.24 and -12.44 ps (CI run of commit f9316f7), so the two agree within one code step (4.4, 3.9 and 3.0 ps) at every corner and lie on the waiting side. The detector bench replays r at the loop's band and code with the gate's load on g, drives en through the restart cell's start, hold and driver gates with the ring and the flag's replica on en, and holds en low for 350 ps before its edge as the terminal count does at lock. The whole deck had read -2.28 ps at tt, with windows 11 to 14 ps early read late and windows 7 ps early read early, because at 50 steps a cycle the detector's decision did not follow the deck's own restart error; every whole deck now steps finely through the gate, and its held windows read early and late in order of restart error (``doc/notes/whole-deck-gate-step.md``). The detector's clock falls fast and its tail is precharged, which leaves 0.1 to 0.3 ps between 350 and 700 ps of en low (``doc/notes/detector-precharge-en-low.md``), and a 0.85 µm first clock nfet with lighter data units brings the corners within 2 ps of each other (``doc/notes/detector-corner-spread.md``). The loop bench's 16 held windows come 2.2 to 13.7, 5.0 to 22.2 and 6.1 to 17.1 ps early at tt, ss_hot and ff_cold, every one on the waiting side, and the code dithers over 4, 5 and 4 codes (at tt with a period of 6 windows), not one or two, because each decision moves the code only at the next mid-window edge. The lock on the waiting side shows the relaunch's phase step in the spur (F7, ``doc/notes/loop-spur-waiting-lock.md``).

Review of the waiting-lock landing
----------------------------------

The landed loop, which locks with the ring waiting at the gate, was run whole from a clean clone and read window by window, and the loop was run at tt with supply steps. The rows below are those taken up so far; F17 waits for the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F14
     - CI took 344.4 CPU-minutes in a quiet clean-clone run, against 200, with the loop and model benches at 1.8 times the work of an earlier landing.
     - high
     - Fewer time points in every whole deck without changing a reading, CI within 200 CPU-minutes, and the loop bench within 0.6 times its CPU, side by side.
     - Partly met (``ci-budget`` in ``signoff/pending``). ``.ci/run`` on clean clones of commits e72eda5 and cc4eb1f took 1243 s and 150.3 CPU-minutes and 1272 s and 156.4 CPU-minutes on 8 cores, within the budget, because a deck that the loop and model benches both run (the ring's sweeps and free-running tuning, the probe, the staircase) is simulated once and copied into the other bench's folder; at the pace of the machine of commit f9316f7's run they would take about 200 and 210 CPU-minutes. Side by side at tt the loop bench alone took 79.1 CPU-minutes against 69.5 for commit 4aa586f (1.14 times, not 0.6), because the plant's decks now step as the loop deck does (F15), which costs about 30 % in them. The late stairs past the lock's first 52.8 ps are two codes apart and the late start ends sooner after its turn. The fine steps through the gate take a tenth of a whole deck's CPU, not the half their time points suggest, so narrowing them was not taken (``doc/notes/ci-run-time.md``).
   * - F15
     - The model's plant was read from whole decks with sources in place of the logic and compared with the loop deck, whose ring ran 0.4 to 0.5 ps a cycle faster at the same code, so model_agreement missed at tt and ff_cold.
     - high
     - The plant's decks step as the loop deck does, and a row holds the two decks' windows within 2 ps at the same held code.
     - ``deck_match`` (model bench, ±2 ps): -1.09, -0.92 and -0.71 ps at tt, ss_hot and ff_cold (CI run of commit e72eda5). Any XSPICE instance makes ngspice take a third more time points throughout a run, and the whole decks had none. Their code bits now pass through the logic's output bridges (``doc/notes/plant-deck-stepping.md``). ``model_agreement``: see the README.
   * - F16
     - ``make loop`` stopped on a missed row before it drew the lock transient.
     - medium
     - The target prints every row, says that a row missed, draws the plot, and fails only when the bench wrote no result.
     - ``tests/test_make_loop.py`` runs the target with a stand-in for ``signoff`` in both cases (``doc/notes/make-loop-missed-row.md``).
   * - F18
     - At the fast hot low-supply crossing no stair overran by 253 ps, and the model and loop benches stopped with no figure.
     - medium
     - The staircase steps on until the flag sets, within a stated bound, and a flag beyond it is printed as a margin of at least the bound.
     - The staircase ends at its first overrun or after 33 windows, and a flag beyond that is printed as a lower bound with ``flag_beyond`` = 1 (``doc/notes/staircase-flag-bound.md``, unit tests of ``overrun_onset``). The crossing itself was not run again.

Findings after the landings
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At tt the search kept band 7, which misses 950 MHz, so a 1000 to 950 MHz step searched again for 120 µs.
     - high
     - Keep the bracketing band holding more neighbouring ratios.
     - ``relock_start``; ``ratio_step_after_start``
   * - L2
     - tcq rose to 2.47 V at ff_cold at each restart edge, coupled from en through restart_drive's nfet, and counter stack nodes fell to -0.52 V.
     - medium
     - tcq's nfet at vss; counter stacks reordered or given capacitance.
     - ``node_high`` (pending); ``node_low``
   * - L3
     - At tt the loop in band 8 stayed on the coarse carry at 736, its windows ending -12 and +24 ps in turn, because a move across a carry moved the window's end by up to 86 ps.
     - medium
     - Dummies on ictl, 0.5 µm switches, the same padded drivers for every bit.
     - ``carry_lock``; ``carry_spur``
