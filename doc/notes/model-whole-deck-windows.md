# Whole-deck windows of the model bench

The first version of the model bench placed the lock code with one 130 ns fixed-code run of the whole deck, then ran two staircases that lowered the code by one a window (trim 16 from 12 codes above lock, trim 8 from 20 above) and held it 20 and 17 codes below lock to reach an overrun. At tt (`signoff sim signoff/pll.toml model --corner tt`, schematic, window jitter given by hand) it failed with "no window overran; the latest reached 109 ps". The windows showed three things that the plan of the model did not hold.

## The ring speeds up through the run

The fixed-code run at code 216 gave restart errors of 18.7, 19.9, 9.4, −5.7 and −17.1 ps, so its window-length error (−12.8 ps) placed the lock at code 213. In the staircases the error barely moved while the code fell one a window (−46.5 ps at code 221, −35.8 ps at code 211, from 110 to 330 ns), and the ring ran about 10 ps a window faster with every window at first and about 1.5 ps a window faster near 400 ns. By 350 ns the lock code was near 196, so the windows held 20 codes below the early estimate were only about 10 ps too long and never overran.

The DAC's unit gates sit behind 550 kΩ and 0.98 pF (290 kHz), and the band plates float, so both can take hundreds of ns to settle after the deck starts from its operating point. Which of them moves the ring was not separated: a run that probed the filtered gate nodes was stopped to free the processor for the bench. The bench now fits the code step with a quadratic drift in time for each run, and its staircase reaches 50 codes below the free-running lock code.

## The restart gate's delay depends on the skew

The g fall that opens a window came 155 ps after en for a ring that had waited more than 70 ps, 160 ps for one 45 ps early, 180.5 ps after en for one 6 ps late, and 150 ps after r for one 109 ps late. A late ring therefore does not carry its whole lateness: held 20 codes below lock its error rose 6, 53, 77, 92, 101, 106 and 109 ps and settled where the gate's faster response from r took up the window's excess. The plant now holds this as the gate term c(x) of the window equation.

## The detector flips on the late side

At trim 16 the detector called a window 6 ps late early, and the first late decision came at 53 ps. The detector bench's threshold (−7.4 ps at trim 16) is measured at the detector's own pins with its own drivers, not as the restart error x that the loop bench reads. The bench now takes the threshold in x from the whole deck alone, with one staircase at trim 16, and no longer measures the trim step.

## A moving code slows the ring

The second version fitted the code step from a staircase and from a run that swung the code between 12 codes apart every window (codes 232 and 244, free-running lock near 216) before holding it 50 codes below lock. At tt (`signoff sim signoff/pll.toml model --corner tt`, schematic) it failed with "a window 101 ps late ran clean and one −102 ps late overran". The swinging run never came early: its errors rose from 38.5 to 96.8 ps, and its ring ran at 1000 to 1003 ps a period at codes where the staircase run's ring ran at 996 to 999 ps. The ring's DC current at these codes rises by 0.18 µA a code with no step out of line (ring deck, `.op` every second code from 160 to 258), so the swing itself slows the ring. A likely cause is that switching unit cells in and out every window moves the DAC's filtered gate nodes (550 kΩ and 0.98 pF), which would take about 550 ns to recover. The gate nodes were not probed in this run. The code step of a loop that dithers is therefore smaller than that of the static tuning, which may explain part of the 27 updates that the transistor loop's early start needs for 60 ps.

The second failure was the bench's own: once a window overruns, en stays high, every g fall follows the previous cycle, and the errors measured after it wrap around the ring period. The table of windows now ends at the first overrun of each run. The window-end step is taken from the free-running tuning, and the two staircases of the third version run at trim 16 alone.

## The far-early windows were left out

The third version held the code 40 above the free-running lock code for two windows and then stepped it down from 10 and from 2 above lock, by 3 and by 2 a window. At tt (`signoff sim signoff/pll.toml model --corner tt`, schematic) it failed with "no window came more than 70 ps early". The restarts that the bench reads already start after the start-up window, but the table of windows left out the first of them as well, and that was the only window run wholly at the far-early code (−168 ps). The table now keeps it, and the far-early code is held for three windows.

The same run showed that the detector's decision depends a little on the windows before it. The coarse staircase called a window 10.8 ps late early, and the fine one called a window 7.3 ps late late. The threshold is now the middle of the range of cuts that miscall the fewest windows of both runs (8.7 ps in that run), and its width (17.5 ps) is printed with it. The overrun threshold from both runs was 130 ps, between a clean window 109 ps late and an overrun at 150 ps.
