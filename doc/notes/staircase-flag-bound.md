# Staircase: a flag beyond its last window

## Symptom

At the fast hot low-supply crossing (ff, 1.71 V, 125 °C, low R and C) the model stage stopped with "no window overran; the latest reached 253 ps", and so it did at M = 10 and 13. The staircase then gave no threshold, no plant and no figure at all, although a flag that sets later than the staircase reaches is a better design, not a worse one.

## Fix

The staircase steps on until its first overrun or until its 33 windows after the far-early ones have run, whichever comes first. When no window overran, the flag's onset lies beyond the latest clean window, and the bench takes that window's lateness as a lower bound (`overrun_onset` in `model/windows.py`). It prints flag_margin_ps as that bound less the threshold, with flag_beyond = 1, and logs it. The model's plant takes the bound as its overrun threshold, which can only flag a window sooner than the circuit does.

The late stairs are one code apart over the first 52.8 ps below the lock (12 codes at 4.4 ps a code), which covers the loop's late start, and two codes apart beyond. A late window carries its lateness into the next, so past that point each stair already moves the error by 10 to 50 ps, and the wider stairs reach the flag in fewer windows. At tt (`signoff sim signoff/pll.toml model --corner tt`, schematic, this commit) the staircase flagged its 30th window at 374.4 ps, after a clean one at 288.4 ps, where the staircase of commit 4aa586f flagged its 31st window at 322.0 ps after a clean one at 275.0 ps.

## Status

The crossing itself was not run again. The bench no longer stops there by construction, and the unit tests give the bound in both orders of the windows.
