# Loop model

The loop model steps once per 20 ns window. Its plant is `model/plant.py` and its logic `model/loop.py`, both plain Python with numpy. The model bench (`benches/model.py`) measures every parameter of the plant in block runs at its own corner, then runs the model for the relock time and the trim target. With `--loop` the same script goes on to the transistor loop and compares the update counts of both.

## Plant

The restart error x of a window is the time at which r reaches the restart gate less the time at which en rises, positive when the ring is late. An early ring waits at the gate, and a late ring relaunches itself on its own edge, so

    x(k+1) = max(0, x(k)) + c(x(k)) + M · T(band, code) + L − 20 ns + j(k)

where T is the free-running ring period, L how much longer a restarted window that waited long runs than M free-running periods (the gate's start delay and the long first cycle, 92 ps at tt), j the window-end jitter (a seeded normal) and c the carry. The logic moves the code at the mid-window reference edge, so the first half of a window runs at the previous code and T is the mean of the two periods. With L in the plant, the model's codes are the deck's own. A window whose code moves across a coarse carry of the DAC (a multiple of 32) runs longer by a kick, one for a move down and one for a move up, because every fine switch and at least one unit group turn at once, and what their gates and cascode drains leave on ictl moves the ring for a few cycles (`doc/notes/dac-carry-kick.md`).

The carry c(x) is how much later a window ends after one that ended at error x than after one that waited long, beyond max(0, x). It is read end to end from held windows, so it holds the gate's slower start when r and en arrive close together, the longer first cycle after a halt of -x (Ring: memory of the halt before a window), and the shorter window after a late one, which ends about a third of the lateness sooner at tt. It is held at its early end and extended along its last slope past its late end. Without a table c is zero, which is the plant of the design review.

A window whose x passes the overrun threshold is an overrun. The detector is not clocked in it, its output keeps the previous decision, and the logic counts the window as late. Otherwise the detector reports early when

    x + offset + trim_step · (trim − 16) < 0

so the detector flips at x = −offset at the centre trim code. A larger trim code delays the detector's clock and moves the threshold later, so trim_step is negative in this circuit. In cal mode both detector inputs come from en and the decision is the sign of offset + trim_step · (trim − 16) with a small seeded noise. In freerun the count output toggles every 2M/f.

`Plant.typical()` holds tt figures typed in from the ring and detector benches (`tests/cases/plant_typical.json`), with no gate table. The logic's testbench uses it.

## Logic

`model/loop.py` has the accumulator, the gears and the lock detector of the architecture. ACQUIRE moves 16 codes a window, 4 from the first sign change and 1 from the third, which enters TRACK. Lock is reported once the last 32 TRACK decisions hold at least 8 sign changes and no run longer than 8. A run of 40 equal decisions after the first 32 TRACK windows, or 4 overruns in 32 windows, re-enters ACQUIRE. The accumulator saturates at 0 and 1023.

| Function | Result |
|---|---|
| `relock` | Time from a ratio write (20 to 19) to a lock that then holds 32 windows. The write takes effect at the next restart, which counts as window 0. |
| `band_search` | The band that the logic's search keeps for a ratio, from the counts at codes 512, 102 and 921 that a count function gives (`search_count` gives the count of a ring at a frequency), as `rtl/pll_seq.sv` chooses it. The outer neighbour is not measured. |
| `updates_to_recover` | Updates from a preset 60 ps early or late to the first move against the preset's direction, counted by `measure.updates_to_turn` exactly as the loop bench counts them. |
| `choose_wait` | The target wait at the gate, from 0 to 4 ps in 0.5 ps steps, that gives the least rms restart error in lock with the window jitter. `trim_for` gives the trim code nearest to it for a plant whose trim step is known. |
| `agreement_pct` | The worse of the early and late starts of abs(n_transistor − n_model) / n_model · 100. |

A plant of 5 ps a code started 60 ps early needs 13 updates, one more than the 12 codes, because the window that runs half at the lock code still ends 2.5 ps early. Started 60 ps late with no overrun, the error climbs to 420 ps and the loop needs 25 updates. With a 300 ps overrun threshold the fourth overrun loses lock, ACQUIRE takes over, and the count falls to 14.

## Parameters

Every parameter is simulated by the model bench at its own corner. Nothing is cached or shared with another bench.

| Parameter | Run |
|---|---|
| Band and code for 1 GHz, DC currents | `common.operating_point` on the ring deck (iref, dac, ring) |
| Ring tuning T(band, code) | The whole deck (every block from `cells/pll.spice`, code bits through kit buffers, no logic) in freerun at codes 0, 341, 682 and 1023 of the 1 GHz band and the next slower one (the lock band alone in the loop bench). ln f is fitted against ln I of the ring's DC current, as the ring bench does. |
| Held lock | A probe run of the whole deck holding the free-running lock code plus 40, where every window comes early, corrected by the mean window-length error of its windows 3 to 5. The loop bench sets its presets from the same probe. |
| Carry kicks | The same probe run goes on to the next coarse carry above its code and holds 3 windows at the carry, 3 below it and 2 at it again, all far early. Each kick is the error of the window that the move opens less that of the window before it, less the tuning's move between the two codes. |
| Detector offset | One held staircase of the whole deck about the held lock (Plant read from held codes): two dropped and two far-early windows 176 ps early, early stairs of 2 codes from 35 ps early, then late stairs of one code until a window overruns, each code set just after the restart edge that opens its window. The threshold is the middle of the range of cuts in restart error that miscall the fewest held windows. |
| Carry c(x) and L | The same staircase: x(k+1) − max(0, x(k)) − M · T + 20 ns for successive held windows whose code moved by 2 codes or less and crossed no coarse carry, less its mean over the windows that followed one more than 70 ps early, which is L. The start delays of the same windows are kept beside it. |
| Overrun threshold | The same staircase: the midpoint of the latest clean window and the earliest window whose overrun pin was set. |
| Window-end jitter | `estimate()` of `benches/noise.py`, which also gives the random jitter. |

The bench fails when `benches/noise.py` is missing. While it is not built, `--stand-in-jitter-ps` gives the window jitter by hand, and the bench then prints no random jitter figure. CI never uses that option.

The trim step is not measured, so the model sets the detector's threshold directly to the wait that it chooses, and the loop bench's comparison runs at trim 16 as the transistor deck does.

## Relock

The relock runs in the measured band that holds both 1000 and 950 MHz with its codes nearest the middle of the DAC span. It starts from the 1000 MHz lock code after 64 windows of TRACK, with the detector's threshold at the chosen wait, and model.relock_us is the worst of 20 seeds.

model.relock_start_us runs the same step in the band that the logic's own search keeps at start-up. The bench runs that search on the ring free-running in the whole deck, at the codes that the logic reads, with each band that the tuning holds taken from its fit (within 0.01 % of a run at the code at tt) and every other band run at that code. When the kept band's counts do not hold 950 MHz, the ratio write runs the whole search again, and the figure is the search's 119.68 µs alone, a lower bound, with relock_start_searched = 1.

## Comparison with the transistor loop

The transistor deck is noiseless, so the loop bench runs the model without jitter and at trim 16. The logic in the deck enters TRACK before the ring's first window after rst and moves the code on two decisions from before it, and that first window runs short after the halt under rst. Both sides therefore start from the deck's state at the end of that window: its restart error, and the code of the next window, in the deck's own codes. The logic in the transistor deck must be the logic of this model for the counts to compare: a logic in TRACK alone, with no loss of lock, lets a late start carry its error much further (34 updates against 14 in the typical plant, without jitter).
