# Model agreement: presets from the free-running lock code

The loop bench compares the updates that the transistor loop and the model need to recover a 60 ps offset. The transistor presets lie 15 codes either side of the code that the deck's calibration finds, where the held windows' length error is zero. The model's presets lay 15 codes either side of its free-running lock code, where 20 free-running periods last exactly 20 ns.

The two references differ. A held window is longer than 20 free-running periods by the gate's delay at the error the window reaches, about 8 ps near lock at tt, so the detector flips about two codes above the free-running lock code in the model and about one code below the calibrated code in the deck. The model's early preset therefore sat three codes nearer its flip than the deck's. With the redesigned ring at tt (loop bench, schematic), the early start needed 17 updates against the model's 14, and agreement_pct read 21.4 % against the limit of 20. The late start needed 10 in both, because its overruns send both logics back to ACQUIRE.

The model now finds its own calibrated code with the same held-window measure (`calibrated_code` in `model/loop.py`: the plant held at a code, the length error e[k+1] - max(e[k], 0) averaged over the windows after the first, solved for zero), and takes its presets from there. Replayed on the tt run's plant (its ring rebuilt from the logged free-running frequencies), the model's counts became 16 and 10.
