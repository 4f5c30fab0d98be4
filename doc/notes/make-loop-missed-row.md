# make loop: the plot after a missed row

## Symptom

In a fresh clone with an empty HOME, `make loop` ran the loop bench at tt for 29 minutes, printed every row with model_agreement missed at 30 %, and stopped with `make: *** [Makefile:59: loop] Error 1` before it drew `doc/plots/lock_transient.png`.

## Cause

`signoff sim` exits non-zero when a row misses, and the recipe ran the plot only after it succeeded.

## Fix

The recipe prints the exit status of `signoff sim` and says that a row missed or the bench failed, then draws the plot whenever the bench wrote its `loop.json`. It fails only when that file is missing, which is the case when the bench itself could not run to its end. `tests/test_make_loop.py` runs the target with a stand-in for `signoff` that writes a result and exits 1 (the plot is drawn and make exits 0), and one that writes nothing and exits 1 (make fails and no plot is written). `LOOP_OUT` and `LOCK_PLOT` name the run folder and the plot, so the test touches neither the committed plot nor the build folder.
