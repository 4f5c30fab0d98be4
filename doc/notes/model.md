# Loop model

The loop model steps once per 20 ns window. Its plant is `model/plant.py` and its logic `model/loop.py`, both plain Python with numpy. The model bench (`benches/model.py`) measures every parameter of the plant in block runs at its own corner, then runs the model for the relock time and the trim target. With `--loop` the same script goes on to the transistor loop and compares the update counts of both.

## Plant

The restart error x of a window is the time at which r reaches the restart gate less the time at which en rises, positive when the ring is late. An early ring waits at the gate, and a late ring relaunches itself on its own edge, so

    x(k+1) = max(0, x(k)) + c(x(k)) + M · T(band, code) − 20 ns + j(k)

where T is the ring period, j the window-end jitter (a seeded normal) and c the restart gate's extra delay. The logic moves the code at the mid-window reference edge, so the first half of a window runs at the previous code and T is the mean of the two periods.

The gate term c(x) is the delay from en to the g fall that opens the window, less that delay for a ring that waited long, less max(0, x). The gate is slower when r and en arrive close together, and its delay from a late r falls back towards its delay from en as the ring comes later. A late ring therefore carries less than its whole lateness, and a ring up to about 20 ps too fast can still come in late. Without a gate table c is zero, which is the plant of the design review.

A window whose x passes the overrun threshold is an overrun. The detector is not clocked in it, its output keeps the previous decision, and the logic counts the window as late. Otherwise the detector reports early when

    x + offset + trim_step · (trim − 16) < 0

so the detector flips at x = −offset at the centre trim code. A larger trim code delays the detector's clock and moves the threshold later, so trim_step is negative in this circuit. In cal mode both detector inputs come from en and the decision is the sign of offset + trim_step · (trim − 16) with a small seeded noise. In freerun the count output toggles every 2M/f.

`Plant.typical()` holds tt figures typed in from the ring and detector benches (`tests/cases/plant_typical.json`), with no gate table. The logic's testbench uses it.

## Logic

`model/loop.py` has the accumulator, the gears and the lock detector of the architecture. ACQUIRE moves 16 codes a window, 4 from the first sign change and 1 from the third, which enters TRACK. Lock is reported once the last 32 TRACK decisions hold at least 8 sign changes and no run longer than 8. A run of 40 equal decisions after the first 32 TRACK windows, or 4 overruns in 32 windows, re-enters ACQUIRE. The accumulator saturates at 0 and 1023.

| Function | Result |
|---|---|
| `relock` | Time from a ratio write (20 to 19) to a lock that then holds 32 windows. The write takes effect at the next restart, which counts as window 0. |
| `updates_to_recover` | Updates from a preset 60 ps early or late to the first move against the preset's direction, counted by `measure.updates_to_turn` exactly as the loop bench counts them. |
| `choose_wait` | The target wait at the gate, from 0 to 4 ps in 0.5 ps steps, that gives the least rms restart error in lock with the window jitter. `trim_for` gives the trim code nearest to it for a plant whose trim step is known. |
| `agreement_pct` | The worse of the early and late starts of abs(n_transistor − n_model) / n_model · 100. |

A plant of 5 ps a code started 60 ps early needs 13 updates, one more than the 12 codes, because the window that runs half at the lock code still ends 2.5 ps early. Started 60 ps late with no overrun, the error climbs to 420 ps and the loop needs 25 updates. With a 300 ps overrun threshold the fourth overrun loses lock, ACQUIRE takes over, and the count falls to 14.

## Parameters

Every parameter is simulated by the model bench at its own corner. Nothing is cached or shared with another bench.

| Parameter | Run |
|---|---|
| Band and code for 1 GHz, DC currents | `common.operating_point` on the ring deck (iref, dac, ring) |
| Ring tuning T(band, code) | The whole deck (every block from `cells/pll.spice`, code bits through kit buffers, no logic) in freerun at codes 0, 341, 682 and 1023 of the 1 GHz band and the next slower one. ln f is fitted against ln I of the ring's DC current, as the ring bench does. |
| Window-end step per code | The free-running tuning at the code that gives 1 GHz. |
| Detector offset | Two staircase runs of the whole deck, which hold the code 176 ps of window end above the free-running lock code for three windows and then lower it by 13.2 ps a window from 44 ps above, and by 8.8 ps a window from 8.8 ps above, until a window overruns. The times become codes through the window-end step at the lock code (40, 3, 10, 2 and 2 codes at tt). The threshold is the middle of the range of cuts in restart error that miscall the fewest windows of both runs. |
| Gate term c(x) | The start delay of every clean window of both runs, less the median start delay of the windows more than 70 ps early. |
| Overrun threshold | Simulated, in the same two runs: the midpoint of the latest clean window and the earliest window whose overrun pin was set. |
| Window-end jitter | `estimate()` of `benches/noise.py`, which also gives the random jitter. |

The bench fails when `benches/noise.py` is missing. While it is not built, `--stand-in-jitter-ps` gives the window jitter by hand, and the bench then prints no random jitter figure. CI never uses that option.

The trim step is not measured, so the model sets the detector's threshold directly to the wait that it chooses, and the loop bench's comparison runs at trim 16 as the transistor deck does. The window-end step is not taken from the whole deck's windows, because a moving code there does not give the step of the static tuning (model-whole-deck-windows.md).

## Relock

The relock runs in the measured band that holds both 1000 and 950 MHz with its codes nearest the middle of the DAC span. It starts from the 1000 MHz lock code after 64 windows of TRACK, with the detector's threshold at the chosen wait, and model.relock_us is the worst of 20 seeds.

## Comparison with the transistor loop

The transistor deck is noiseless, so the loop bench runs the model without jitter and at trim 16. The model starts from its own lock code offset by the same number of codes as the transistor presets, so both see the same code step. The logic in the transistor deck must be the logic of this model for the counts to compare: a logic in TRACK alone, with no loss of lock, lets a late start carry its error much further (34 updates against 14 in the typical plant, without jitter).

## Results at tt

The figures below come from `signoff sim signoff/pll.toml model --corner tt` (schematic, every block), run with the window jitter given as 6 ps rms by `--stand-in-jitter-ps`, because the jitter estimate is not built yet. The bench took 955 s on a shared 8-core machine.

| Figure | Value | Source |
|---|---|---|
| 1 GHz band and free-running lock code | band 3, code 216 | whole deck in freerun |
| Window-end step at the lock code | 4.18 ps | whole deck in freerun |
| Relock band, start code | band 4, code 664 | whole deck in freerun (band 3 reaches 950 MHz only at code 0) |
| Detector threshold, trim 16 | +14.0 ps (uncertain by 6.6 ps) | staircases: early at +6.0 and +10.7 ps, late at +17.3 and +20.6 ps |
| Gate term c(x) | 0 at −157 ps, +7 at −64 ps, +26.3 at −1.7 ps, +17.6 at +26.5 ps, +4.4 at +80 ps, +1.1 at +102 ps | staircases |
| Overrun threshold | 122 ps (uncertain by 40 ps) | staircases: clean at 101.7 ps, overrun at 141.6 ps |
| Chosen wait | 1.5 ps (rms restart error 10.5 ps) | model |
| Relock 1000 to 950 MHz | 1.26 to 1.62 µs over 20 seeds, 1.46 µs without jitter | model |

The detector's threshold in the whole deck lies on the late side, where the detector bench finds −7.4 ps at its own pins. The overrun threshold is well below the 300 ps assumed by the typical plant.

With the plant of that run, presets 16 codes from its lock code give 14 updates from the early start and 9 from the late one, where the late start's fourth overrun (past 122 ps) sends the logic back to ACQUIRE. The loop bench has not been run with the model yet. Its last transistor run at tt, with the logic in TRACK alone, needed 27 and 17 updates.

The loop bench was then run at tt with the logic in d_cosim (`signoff sim signoff/pll.toml loop --corner tt`, schematic): from presets 16 codes either side of the calibrated code 226, the transistor loop needed 26 updates from the early start and 9 from the late one, the model 7 and 10, so loop.agreement_pct read 271 %. The late start overran, lost lock and reacquired in the fast gear in both. The early start's count is still set by the band plates' drift in the whole deck.

With the band bank without floating plates in the cells (binary DAC, restart and counter as before the terminal-count change), the loop bench at tt gave updates of 17 (early) and 10 (late) against the model's 14 and 10, so agreement_pct read 21.4 %. The model's presets then started from its free-running lock code, which leaves out the gate's delay near lock (model-agreement-reference.md). From its own calibrated code (288, against the free-running 286) the model gave 16 and 10 against the transistors' 16 and 11, and agreement_pct read 10 % (`signoff sim signoff/pll.toml loop --corner tt`, schematic, 2120 s). The same run gave lock_error_ps 22.6, f_out_mhz 1000.0, retime_margin_ps 394, spur_dbc -27.2 and power_mw 4.47.
