# First decision after a band hop

In the first run of the drift case of the logic bench (`python3 tb/run_cocotb.py build/logic/cocotb`, model plant, typical ring slowed by 12 % over 20 µs), the hop from band 3 to band 2 went to gear 1 at once, where it should have stepped by 4 until the first sign change. The band and code change on a mid-window edge, so the window that ends at the next restart ran half at the old band near its top code. It read late, the first full window in band 2 read early, and that sign change counted as the one that ends the hop's acquisition.

The same stale decision follows every start: the first decision after the band search belongs to a window that never ran in normal mode, and the first after a ratio write to a window that the counter ran at the old ratio. The accumulator now drops the first decision after every start. The drift case then stepped by 4 for its first windows in band 2 and locked, and the other cases were unchanged.
