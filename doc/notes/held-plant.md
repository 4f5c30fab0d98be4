# Plant read from held codes

The model's detector threshold, overrun threshold and gate table come from a staircase of the whole deck (logic replaced by sources). The first version changed the code 5 ns before each restart edge and kept the first two windows after rst. A row labelled with one code had therefore run its last 5 ns at the next code and its first 15 ns at the code before, and the first windows after rst run short and then long (design review item F10). Near lock at ss_hot the plant then seemed to jump 79 ps over three codes.

## Reading

The staircase now holds each code for a whole window. The code is set 1.5 ns after the restart edge that opens the window, after g has fallen there, and the row of a window is the restart error at the edge that ends it. The windows are counted from the restart edge that launches the ring after rst, and the first two are dropped (`model/windows.py`, `settled`). The run holds two dropped and two far-early windows 176 ps early of lock, early stairs 35, 26, 18 and 9 ps early of lock, and late stairs that start at lock and fall one code a window. The run ends 5 ns after the first overrun flag, once that window's decision has been read (an ngspice `stop when` breakpoint, then `resume` for the 5 ns).

The early stairs move the code by 2 codes a window because a larger move disturbs the window it opens. In the tt staircase below, the window after a move of 5 codes (320 to 315) ended 81 ps later than the one before it, where the tuning gives 22 ps, and the windows after it fell back on the smooth curve. That move also crosses the DAC's coarse carry at 320, whose kick alone is 30 to 50 ps (doc/notes/loop-agreement-waiting-lock.md). The staircase's c(x) therefore takes no point from a window whose code moved more than 2 codes or across a coarse carry. Late stairs of one code close on the overrun by steps of about 10 ps of error, because a window after a late one ends about a third of the lateness sooner.

The staircase is centred on the held lock, not on the free-running lock code. A restarted window lasts longer than 20 free-running periods, so the held lock lies 16 to 25 codes above the free-running lock code. A probe run holds the free-running lock code plus 40, where every window is early and carries nothing, and corrects that code by the mean window-length error of its windows 3 to 5. The loop bench runs the same probe and sets its presets 60 ps either side of its held lock. It used to take a calibration run of the loop deck held at the same code, which the tt row below still shows.

## Held plant at each corner

Each entry gives code, restart error in ps, the detector's decision (e early, l late, o overrun) and the time en was low before the window's en rise, in ps. The windows are in run order, and the first two of each run are the dropped ones. The runs were on the schematic: `signoff sim signoff/pll.toml loop --corner tt` and `... model --corner ss_hot` on commit 07cc776, and `... model --corner ff_cold` on commit 9b205bc. Their staircases stepped from 66 ps early of lock in larger moves and had late stairs of 2 codes.

| Corner | Probe (code: windows 1 to 5) | Held lock | Free-running lock |
|---|---|---|---|
| tt | 326: loop-deck calibration, -91.7 ps mean | 305 | 286 |
| ss_hot | 125: -245.2, -27.2, -77.7, -60.9, -67.0 | 110 | 85 |
| ff_cold | 454: -111.6, -103.3, -102.3, -102.7, -102.8 | 430 | 414 |

tt staircase: 345:-211.5e/605, 345:-179.5e/573, 345:-164.9e/559, 345:-163.1e/557, 320:-85.7e/481, 315:-4.5e/401, 311:-30.0e/426, 308:-15.9e/413, 306:-5.0e/402, 305:2.5e/395, 303:15.1e/382, 301:25.3l/373, 299:38.1l/359, 297:55.9l/342, 295:74.7l/323, 293:95.0l/303, 291:118.6l/279, 289:146.3lo/0.

ss_hot staircase: 148:-310.0e/647, 148:-179.2e/515, 148:-142.9e/479, 148:-150.6e/487, 124:-18.2e/355, 120:-61.0e/399, 116:-26.6e/365, 113:-21.4e/360, 111:-6.1e/345, 110:-4.9e/344, 108:4.6e/335, 106:16.8e/323, 104:29.2lo/0.

ff_cold staircase (late stairs of 2 codes, before they widened): 470:-163.2e/601, 470:-166.0e/603, 470:-165.9e/603, 470:-167.5e/605, 445:-85.6e/526, 440:-49.5e/490, 436:-28.7e/469, 433:-16.7e/459, 431:-3.5l/446, 430:2.5e/441, 428:11.1l/432, 426:23.5l/420, 424:35.7l/409, 422:53.1l/391, 420:70.5l/372, 418:90.8l/352, 416:115.5l/329, 414:171.0l/272, 412:198.1l/245, 410:236.8l/209. That run reached 237 ps without an overrun and stopped, so its thresholds were not read; the late stairs now widen.

## What the held plant shows

Near lock the held plant is continuous at every corner. At ss_hot the windows run -6.1, -4.9, +4.6, +16.8 and +29.2 ps over codes 111 to 104, about 5 ps a code, where the staircase of the first version jumped from 56 ps early to 23 ps late over three codes. The jump was the bench's own.

At tt the detector calls a window 15.1 ps late early and one 25.3 ps late late, so its threshold in the whole deck lies near +20 ps at trim code 16, against -9.85 ps on the detector bench and +2.6 ps from the staircase of the first version. At ff_cold it flips within a few ps of zero (a window 3.5 ps early was called late and one 2.5 ps late early). At ss_hot every window up to 16.8 ps late is called early, and the first later one, 29.2 ps late, is flagged as an overrun with en never falling. No window at ss_hot is both clean and called late, which is review item F8, and the model bench there stops with "the detector never flipped". The restart cell's repair is later work.

The overrun flag sets between 118.6 and 146.3 ps late at tt. en stays low for about 400 ps in a window at lock at tt, 345 ps at ss_hot and 440 ps at ff_cold, and for about 1 ps less with every ps of lateness.

## Memory of the halt

The windows held at one code do not settle at once after the launch. At ss_hot the probe's windows 2 to 5 ran -27.2, -77.7, -60.9 and -67.0 ps, a ringing that follows the halt before each window. With delayed restart edges at one held code (Ring: memory of the halt before a window), the time from en to the ring's arrival grows by about 0.18 ps for every ps of halt below 130 ps at ss_hot and 0.04 ps at tt, and the memory lasts one window. At ff_cold the probe's windows settle within 1 ps from the second on. The staircase's larger code moves add the DAC's settling to this, as at code 120 at ss_hot, which came 43 ps earlier than code 124 before it. The plant carries the halt's part through c(x), which is read end to end, as a function of the error before, whose halt is -x. The DAC's part is kept out of c(x) by taking no point after a move of more than 2 codes, because the loop moves the code by one a window.
