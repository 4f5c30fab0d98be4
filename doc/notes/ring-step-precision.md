# Resolution of the code step

One DAC code changes the ring's supply current by about 1e-4 of itself, so the bench must read that current to better than 1e-6. The first bench read it from ngspice's echo, which prints six digits, and the smallest and largest steps at tt came out 1 % off (2.599 and 5.433 ps against 2.625 and 5.414 ps with full precision, ring bench, tt, schematic). The direct window-end check read its edge time from meas, which keeps seven digits, or 0.01 ps at 20 ns, and returned a step of exactly 0 when a later meas line overwrote the printed value.

The bench now prints every figure it computes from with print at twelve digits, rejects a value printed twice under one key, and takes the window-end edge from the waveform through model/measure.py.
