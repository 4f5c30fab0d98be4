# Window-length error with mixed restart errors

In a run of `.ci/run` on a clean clone the loop bench exited with code 1 at tt after its first calibration run (code 381, window length error −653.6 ps), so lock_typical, frequency_typical and power gave no value and the sign-off failed. The record keeps only the bench's last line of progress, so the exception itself was not read.

One way the second calibration run could stop is its estimator. It took the mean restart error when every window was early and the mean growth of the error when every window was late, and it raised an error on anything else. Near the lock code a fixed-code run is often neither, because a ring that comes in a few ps late carries its lateness into the next window, and one a few ps early waits at the gate.

Both cases are one rule. A window starts at en or at the ring's arrival, whichever is later, so the length error of window k is e[k+1] − max(e[k], 0) with en edges 20 ns apart. The bench now takes the mean of that over every window after the start-up one, and fails on fewer than three windows or on an error that is not a number. Every failure of the bench now ends in one line that starts with "loop: failed:" and gives its cause.

The re-run at tt (`signoff sim signoff/pll.toml loop --corner tt`) gave −654.8 ps at code 381 and −3.6 ps at code 208 (restart errors 48.5, 67.7, 68.0 and 60.5 ps), and went on to the two loop starts.
