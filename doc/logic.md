# Loop control logic

The logic (`rtl/`, top module `pll_ctrl`) runs on the 100 MHz reference. After reset it keeps the restart, prescaler and counter in a known state while the bias settles, finds the band that holds the target frequency by counting the ring in freerun, trims the detector's offset in cal mode, and then closes the loop: a saturating accumulator moves the 10-bit DAC on every window's decision, in large steps while it acquires and in single steps once it tracks, with a gear for long runs of early windows. It reports lock, and it leaves lock, hops a band or searches again when the ring drifts or the ratio changes. You control and read it through a small synchronous register bus.

| File | Block |
|---|---|
| `rtl/pll_ctrl.sv` | Top level, count synchroniser, reset values of the outputs |
| `rtl/pll_regs.sv` | Register block |
| `rtl/pll_seq.sv` | Sequencer, band search, trim, presets and hops |
| `rtl/pll_loop.sv` | Accumulator, gears, lock, loss of lock and hop requests |

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| ref_clk | 1 | in | Reference, 100 MHz. Every flop runs on its rising edge. |
| rst_n | 1 | in | Chip reset, active low, asynchronous. |
| early | 1 | in | Detector decision of the last window. |
| overrun | 1 | in | The last window overran. The logic counts it, and the window after it, as late. |
| phase | 1 | in | Restart phase, high from a restart edge to the next mid-window edge. |
| count | 1 | in | Counter's terminal count divided by four, asynchronous. |
| addr | 4 | in | Register address. |
| wdata | 16 | in | Write data. |
| we | 1 | in | Write enable, taken on the rising edge of ref_clk. |
| rdata | 16 | out | Read data of addr, combinational. |
| dac | 10 | out | Starving-current code. |
| band | 5 | out | Band bank code. |
| trim | 5 | out | Detector trim code. |
| cal | 1 | out | Calibration mode of restart and detector. |
| freerun | 1 | out | Freerun mode of restart and counter. |
| ratio | 5 | out | M, from 10 to 20. |
| enb | 1 | out | Power-down of iref and DAC. |
| rst | 1 | out | Known state of restart, prescaler and counter. |

While rst_n is low every output shows its reset value at once (dac 512, band 16, trim 16, ratio 20, rst high, the rest low), before any reference edge has reached the flops. The bias stays on in reset, so the reference and DAC settle while the chip is held.

## Windows

A window is the 20 ns from one restart edge of the reference to the next. The logic reads phase on every rising edge, and the edge at which phase reads high is the mid-window edge. The detector decides shortly after a restart edge, so early and overrun are sampled 10 ns later, on the mid-window edge, and dac, band, trim and ratio change only on that edge once windows run. No code changes at a restart. The first decision after the loop starts, after a hop or after a ratio write is dropped, because its window did not run wholly at the new codes.

count crosses from the ring's clock domain and passes through two flops before its rising edges are counted.

## States

| Code | State | rst | freerun | cal | Leaves |
|---|---|---|---|---|---|
| 0 | RESET | 1 | 0 | 0 | to START when CONTROL is written with enable set |
| 1 | START | 1 | 0 | 0 | after 16 × settle reference periods (one period when settle is 0), to BAND, HOLD or TRACK by mode |
| 2 | BAND | 0 | 1 | 0 | to TRIM after the first search and to ACQUIRE after later ones, or to FAIL |
| 3 | TRIM | 0 | 0 | 1 | to ACQUIRE, to BAND if the ratio was written meanwhile, or to FAIL |
| 4 | ACQUIRE | 0 | 0 | 0 | to TRACK at the third sign change, to BAND on a rail, or to FAIL |
| 5 | TRACK | 0 | 0 | 0 | to ACQUIRE on loss of lock, a ratio write or a hop, to BAND on a ratio outside the band or a hop into an unmeasured band, or to FAIL |
| 6 | FAIL | 0 | 0 | 0 | to BAND on a ratio write, to START or RESET on a CONTROL write |
| 7 | HOLD | 0 | 0 | 0 | on a CONTROL write |

enb is high only in RESET with power_down set. After a power-down, or when reset ends as the supply comes up, the bias settles more slowly than START lasts at the default settle, so the first band counts are taken at a low current. Hold reset longer or raise settle where that matters. A write to CONTROL always restarts the sequence from START (or RESET when enable is clear) and clears the FAIL cause, the trim-done flag and the band measurements.

In RESET and START the outputs follow the override registers (dac, band and trim from CODE and TRIM, ratio from RATIO), so a transistor deck that writes them sees the right codes before rst falls.

## Band search

The search holds dac at 512 in freerun and counts rising edges of count over 1024 reference periods after 64 periods for the ring to settle. At the target frequency the count is exactly 128 for every M, because count toggles every second terminal count, so one count is 0.8 %. A band code with more capacitors is slower, so the search keeps each band bit, from band4 down, while the count stays at 128 or more. It then measures the band it found and the next slower band at codes 102 and 921 (10 % and 90 % of the span), and keeps one whose two counts bracket 128. If neither does, it enters FAIL with cause 1. When both do, it keeps the one whose counts also bracket the targets of more of the neighbouring ratios M − 1 and M + 1 (those within 10 to 20), so that a ratio step of one relocks within the band, and between equals the one with the wider margin around 128. A band kept for that room can hold the target near one end of its span, and a drift toward that end then leaves the band sooner. Last it measures the outer neighbour of the chosen band, so that both neighbours are known for a hop.

The six counts and the ratio at which they were taken are kept (registers MEASURED, BELOW, BASE and ABOVE). The starting code in the chosen band is interpolated linearly between its two counts and aimed 1/64 (1.6 %) faster than the target, because a late ring carries its error into the next window while an early one only waits.

A search takes 11 measurements of 1088 periods, about 120 µs.

## Trim

In cal mode both detector inputs come from the reference, so the decision shows the detector's offset. The trim code is found bit by bit from trim4 down, over 64 decisions a bit after one dropped decision. A larger code delays the detector's clock and moves its threshold later, so a bit is kept while 32 or more of its decisions read late. The result is the last code that reads late, and the logic uses it plus the signed trim offset of register TRIM, limited to 0 to 31. Each code of offset lets the ring arrive about one trim step (3.5 ps) later, and the default offset of 0 leaves a mean wait of 0 to one step at the gate. When the search ends at code 0 or 31 the detector cannot be balanced within the trim range, and the logic enters FAIL with cause 2.

Trim runs once after power-up, in about 330 windows (6.6 µs).

## Acquisition and tracking

Every window steps dac by the gear in force, up when the window was late or overran and down when it was early, saturating at 0 and 1023. ACQUIRE starts in the fast gear (16) and shifts to the medium gear (4) at the first sign change and to the slow gear (1) at the third, where it hands over to TRACK. A step that would pass a rail in ACQUIRE searches the bands again.

The restart edge of an overrun reloads the counter, so the next window counts two ring cycles fewer than M from the running ring and halts early whatever the code. That window counts as late too, whatever the detector reports. The logic keeps overrun as sampled on the last mid-window edge for this, and only reset clears it.

In TRACK the step is the slow gear (gain_slow) except on long early runs, where the run is the number of equal decisions in a row, this one included. No step is larger than 16, or than gain_slow if it is larger.

| Decision in TRACK | Step |
|---|---|
| Early, run 1 to 8 | gain_slow |
| Early, run 9, 10 and 11 | 2, 4 and 8 × gain_slow |
| Early, run 12 and longer | 16 × gain_slow |
| First late decision after an early step larger than gain_slow | that step and the one before it |
| Any other late decision | gain_slow |

A one-sided early error, as after a supply step, then drains in about 35 windows instead of one code a window. The step back returns the code to where it stood two decisions before, which read early. A decision reads its code a window and a half late, so when the first late decision comes the loop has passed the lock by up to two steps, and a smaller step back would leave it on the late side. Late runs never gear up, because a late ring carries its lateness into the next window. The gear starts only past a run of 8, the longest run that the lock allows at the default max_run, because the lock's own early runs at the trimmed threshold would set off a gear that rose sooner (Reload window and TRACK gear, section Lock at the trimmed threshold). That run of 8 is fixed in the logic and does not follow a max_run written to LOCK.

| Event in TRACK | Rule | Action |
|---|---|---|
| Lock | The last 32 windows hold at least min_changes sign changes, none in a run longer than max_run | lock bit set, hop count cleared |
| Loss by run | loss_run equal decisions in a row, counted from the 33rd window of TRACK | lock cleared, ACQUIRE from the present code in the fast gear |
| Loss by overrun | 4 overruns in the last 32 windows | as above |
| Hop | dac above 921 (faster band) or below 102 (slower band) for 32 windows | one band toward the target, see below |

A hop goes only into a band whose counts were measured. The new code is interpolated in that band so that the ring runs 1.6 % faster than it runs now, which holds the target whatever the bank has drifted since it was measured. The new band and code are set together on a mid-window edge, and ACQUIRE then steps by 4 until the first sign change and hands over in gear 1. A hop into a band that was not measured runs the band search instead. A band found at one end of the supply and temperature range does not hold the target at the other end. A drift past the measured neighbour bands runs a new band search, and out is not locked while it runs.

A second hop or rail exit before lock is reached again enters FAIL with cause 3.

## Ratio writes

A written ratio reaches the ratio output on the next mid-window edge, so the counter loads it at the following restart. If the new target lies within the measured counts of the band in use (count at 102 × measured ratio ≤ 128 × new ratio ≤ count at 921 × measured ratio), the logic reacquires in place from the present code. Otherwise it runs the band search first. Because the search keeps a band that holds a step of one wherever either of its two bands does, a step of one from the ratio of the search then reacquires in place. With no measurement, as after track mode, it reacquires in place. A write in BAND restarts the search, and a write in FAIL searches again.

## Registers

Writes to an unused or read-only address, and values outside the ranges below, are refused. A refused write changes nothing and sets the refused bit, and the next write clears it again if it is accepted.

| Address | Name | Access | Reset |
|---|---|---|---|
| 0 | CONTROL | read, write | 0x2000 |
| 1 | RATIO | read, write | 20 |
| 2 | CODE | read, write | 0x4200 (band 16, dac 512) |
| 3 | TRIM | read, write | 0x0010 (trim 16, offset 0) |
| 4 | GAINS | read, write | 0x0490 (16, 4, 1) |
| 5 | LOCK | read, write | 0x2888 (8, 8, 40) |
| 8 | STATUS | read | |
| 9 | OUTPUTS | read | |
| 10 | SETTINGS | read | |
| 11 | MEASURED | read | |
| 12 | BELOW | read | |
| 13 | BASE | read | |
| 14 | ABOVE | read | |
| 15 | COUNT | read | |

| Register | Bits | Field | Legal values |
|---|---|---|---|
| CONTROL | 0 | enable | |
| CONTROL | 1 | power_down (enb in RESET) | |
| CONTROL | 3:2 | mode: 0 normal, 1 hold, 2 track | 0 to 2 |
| CONTROL | 7:4 | unused | 0 |
| CONTROL | 15:8 | settle, START length in units of 16 reference periods | |
| RATIO | 15:0 | M | 10 to 20 |
| CODE | 9:0 | dac override | |
| CODE | 14:10 | band override | bit 15 clear |
| TRIM | 4:0 | trim override (hold and track modes) | |
| TRIM | 12:8 | trim offset, signed, added to the balanced code | bits 7:5 and 15:13 clear |
| GAINS | 4:0, 9:5, 14:10 | fast, medium and slow gear in DAC steps | bit 15 clear |
| LOCK | 3:0 | min_changes | |
| LOCK | 7:4 | max_run | |
| LOCK | 15:8 | loss_run | |

| Register | Bits | Field |
|---|---|---|
| STATUS | 2:0 | state, coded as in the state table |
| STATUS | 3 | lock |
| STATUS | 5:4 | cause of FAIL: 0 none, 1 no band holds the target, 2 trim cannot balance, 3 two hops or rail exits without lock |
| STATUS | 6 | last write refused |
| STATUS | 7 | trim done |
| STATUS | 8 | one hop or rail exit since the last lock |
| OUTPUTS | 9:0, 14:10 | dac and band in use |
| SETTINGS | 4:0, 12:8 | trim and ratio in use |
| MEASURED | 4:0 | band chosen by the search |
| MEASURED | 7:5 | bands measured: bit 5 the faster neighbour, bit 6 the chosen band, bit 7 the slower neighbour |
| MEASURED | 12:8 | ratio at which the counts were taken |
| BELOW, BASE, ABOVE | 7:0, 15:8 | counts at codes 102 and 921 of the faster neighbour, the chosen band and the slower neighbour, limited to 255 |
| COUNT | 9:0 | the last count of the search |

## Override modes

Transistor decks use two modes, set in CONTROL after CODE, TRIM and RATIO have been written. In hold mode (1) dac, band, trim and ratio follow the override registers on each mid-window edge and the accumulator does not move. In track mode (2) the logic enters TRACK straight from START with the override codes in the slow gear, and then behaves as in normal operation.

`benches/ctrl_preset.sv` wraps pll_ctrl for d_cosim. After rst_n rises it writes CODE, TRIM, RATIO and CONTROL (with settle 0) on four successive reference edges from its preset inputs, so rst falls and windows begin about 60 ns after rst_n rises. `cells/ctrl_io.spice` runs it in Icarus with the parameters mode, dac_preset, band_preset, trim_preset and ratio_set, and ends its port list with rst. `make rtl` compiles both `build/rtl/pll_ctrl.vvp` (the logic alone) and `build/rtl/ctrl_preset.vvp` (the one that decks load).

## Verification

`make logic` runs the logic bench (`benches/logic.py`) through signoff. It runs two simulations on Icarus 13.

The reset test (`tb/pll_ctrl_reset_tb.sv`) holds rst_n low from time 0, samples every output before the first reference edge and over 8 periods in reset, reads every address after release, and runs 64 periods idle and 64 enabled. It prints `unknown_outputs`, the number of unknown outputs found over its 153 samples.

The cocotb bench (`tb/test_pll_ctrl.py`, run by `tb/run_cocotb.py`) closes the logic's loops around the window plant of `model/plant.py`. The plant gives the decision and overrun of each window from the codes that the logic held at its end, the cal decisions, and count toggles in freerun. Variants of the typical plant are built in the bench with every band scaled or the detector offset changed. It counts every failed check and prints `failures`.

| Case | Plant | What is checked |
|---|---|---|
| cold_start_20, cold_start_10 | typical | States in order, START length, a chosen band that brackets and holds the target, trim on the waiting side within one step (at M = 10 with overrun held high through trim), status and counts, lock within 1 MHz and its restart error |
| fastest_band, slowest_band | 0.76 and 1.6 × typical | Band 0 for 1 GHz and band 31 for 500 MHz with one neighbour measured, then a ratio beyond the end band through BAND |
| ratio_step_within_band | 0.97 × typical | 20 to 19 without a band search, relock within 2 µs |
| ratio_step_up_within_band | 0.97 × typical | 20 to 19 and back to 20 without a band search, relock within 2 µs |
| ratio_step_after_start | 1.01 × typical | A start-up at 20 that keeps the band holding 950 MHz too (band 4, not band 3, whose span ends 0.6 % above 950 MHz), then 20 to 19 without a band search, relock within 2 µs |
| ratio_step_across_bands | typical | 10 to 20 through BAND and no second trim, lock |
| drift_hop, drift_hop_mid_band | typical and 0.97 × typical, bank slowed by 12 % over 20 µs | one hop to the faster neighbour without a search, first window after it early, steps of 4 until the first sign change, lock |
| loss_and_relock | 3 % slower, then back | loss by overruns after an early window, then by a run of 40, relock without a search |
| loss_at_rail_and_relock | 1.2 × typical from lock, then back at the loss | code held at 0, loss by a run of 40 early windows without an overrun, relock without a search |
| bad_writes | typical | reset values, 12 refused writes that change nothing, refused ratios in TRACK |
| override_modes | typical | hold keeps the override codes, track starts at once with 8 steps of 1, then falls by the gear's powers of 2 up to 16 and steps back by the last two falls |
| loss_blanking | typical | a run of early windows from the start of TRACK loses lock only after the dropped decision, the 32 uncounted windows and 40 more |
| loss_blanking_at_rail | 1.2 × typical | as loss_blanking, with the code held at 0 before the loss |
| rails | typical | saturation at 1023 and at 0 |
| track_gear | typical, TRACK 400 ps early at trim 16 | eight steps of 1, then 2, 4, 8 and 16 to the first late window and the last two steps back there, no overrun, error within 30 ps over the 100 windows from the 36th after the first step |
| reload_counts_late | typical, TRACK 400 ps late at trim 16 | an overrun followed by a halted reload window that reads early, and the code raised on both |
| fail_no_band | 0.5 × typical | FAIL with cause 1, then lock after a reachable ratio |
| fail_trim | 80 ps offset | FAIL with cause 2 |
| fail_rail_exits | slowed at each acquisition | FAIL with cause 3 after a second band search |

Every case also checks that no output moved on a restart edge once windows ran, that each step follows its decision, and that the code never falls after an overrun or a reload window.

Five cases are listed misses: drift_hop, loss_and_relock, loss_at_rail_and_relock, loss_blanking and track_gear. The typical plant's band 3 ends within a count of 950 MHz, so the search keeps band 4, where 1 GHz lies near code 800. From there a 12 % slower ring needs band 2, which was not measured, so drift_hop searches again, and the gear of loss_at_rail_and_relock does not reach code 0 within its run of 40. drift_hop_mid_band checks the hop from band 3, where the search keeps 1 GHz near mid code. The gear follows the faster ring of loss_and_relock and the early start of loss_blanking, so neither run of 40 early decisions comes. loss_blanking_at_rail checks the same loss with a ring that code 0 cannot slow enough. In track_gear the step back leaves the code early, and it drains from there at one code a window, so the error is still 33.2 ps early at the 37th window after the first step. Reload window and TRACK gear, section Logic bench, and A ratio step from 1000 to 950 MHz that leaves the band give their failed checks.

The figures below come from `make logic` (`signoff sim signoff/pll.toml logic --corner tt`), with the plant of the model, not a circuit.

| Figure | Value |
|---|---|
| logic.failures | 0 of 318 checks in 22 cases, the listed cases' apart |
| logic.listed_misses | 12 in the 5 listed cases |
| logic.unknown_outputs | 0 in 153 samples |
| logic.logic_seconds | 25 |
| Relock after the ratio step from 20 to 19, to lock | 1.55 µs |
| Relock after the ratio step from 19 to 20, to lock | 1.35 µs |
| Relock after the ratio step from 20 to 19 after a start-up at 1.01 × typical, to lock | 1.47 µs |

The fault `tests/faults/logic_overrun_early.patch` makes the accumulator take the stale detector output in an overrun window. Run with `tb/run_cocotb.py --rtl` on a patched copy of `rtl/`, the bench reported failures = 13, in ratio_step_up_within_band, rails and reload_counts_late, and 34 failed checks in the listed cases.
