# Supply steps at lock

## Run

`make supply` (benches/supply.toml, `python3 benches/model.py --supply`, kept out of CI) runs the transistor loop at tt from the probe's held lock (code 301, band 7), the logic in d_cosim tracking from it with gear 1, and steps the IP's supply by -50 and +50 mV in 1 ns at 780 ns, after the logic has locked (its lock flag sets at window 33). The run ends 2 µs after the step. For each step the bench prints the windows after the step until the first window that halts again after an overrun (0 when none overran), until the lock flag sets again and holds to the end of the run (regained), and until it holds for 32 windows (lock); a count that the run does not reach is printed as the windows that the run holds after the step (101), with its _beyond flag set. The lock flag is the logic's rule applied by the model of the logic to the deck's own decisions and overrun flags, since the lock and its loss depend on the decisions alone; the logic in the deck has no lock output to probe. The first window that ends after the step is window 1. Schematic, cells of commit 302ea71, this machine otherwise running one model and one loop bench for part of the time; the two decks took 2471 s of wall time between them in parallel.

## Result

| Step | Overruns | Halted again | Lock regained | Lock held 32 windows |
|---|---|---|---|---|
| -50 mV | 22 (windows 1 to 22) | window 23 | window 101 (2.02 µs), the run's last | not within the run (beyond 101) |
| +50 mV | 0 | (no overrun) | window 91 (1.82 µs) | not within the run (beyond 101) |

The issue's bars are a halt within 4 windows of an overrun and a lock held again within 2 µs; both steps miss them.

- -50 mV: the window that ends at 792 ns overruns and 21 more follow, each carrying its lateness into the next (design review item F12). The logic counts them late, falls to ACQUIRE at the fourth overrun and climbs in steps of 16 from code 306 to 578, far past what the slower ring needs. Halted windows come back at window 23, the ring then far early, and the code comes down 4 a window from 594 to 426, then dithers at 432 to 440 and locks at the run's last window.
- +50 mV: no window overruns, but the ring is faster and every window waits at the gate; the logic stays in TRACK and steps one code a window from 302 to 264 for 40 windows, until the run of 40 equal decisions loses lock. ACQUIRE then steps 16 a window to 183, past the lock, and 4 a window back, and the loop locks at 200 to 204, 91 windows after the step.

These are the failing cases of F12 as the design review gives them, now with a bench that reads them. The fixes the model points to are in doc/notes/upward-relock.md: a restart request that reloads the counter after an overrun, and a gear that does not rise on the lock's own runs.

## With the counter reload and the TRACK gear

The restart request now reloads the counter when it finds the ring running, so the window after an overrun counts one prescaler cycle fewer and halts (Restart: the request reloads the counter), and the logic counts an overrun and the window after it as late and gears up on early runs longer than 8 (Reload window and TRACK gear). `make supply` on the cells and logic of commit 661e90a (schematic; the two decks took 2220 s, this machine also running single benches at tt) gave:

| Step | Overruns | Halted again | Lock regained | Lock held 32 windows |
|---|---|---|---|---|
| -50 mV | 7 | window 2 | window 57 (1.14 µs) | window 57 |
| +50 mV | 0 | (no overrun) | never lost | never lost |

Both bars are met. At -50 mV the window ending after the step overran, and from then on every overrun was followed by a reloaded window that halted. Four overruns in 32 windows lost lock, ACQUIRE climbed in steps of 16 from code 317 to 445, 13 codes past the new lock near 432, came back in steps of 4 and tracked from window 57. The code then drifted up by 16 codes over the next 80 windows as the bias settled at the lower supply. At +50 mV the gear took the code from 302 to 208 in the 8 windows after the first 8 single steps, stepped back by 32 to 240 at the first late window, geared down again to 219 and back to 231, and tracked at 223 and 224 from the 34th window after the step. The lock flag stayed set throughout, because no run reached 40 and no window overran.

An earlier run of the same cells, with the logic's first step back at half the last geared step, gave the same counts (2487 s). At +50 mV it stepped back by 8 to 216 and came up from the late side, one code a window, to 223 and 224 by the 30th window after the step.
