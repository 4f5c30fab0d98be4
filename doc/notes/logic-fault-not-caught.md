# Planted overrun fault not caught at first

The planted fault `tests/faults/logic_overrun_early.patch` makes the accumulator read the detector's stale output in an overrun window. Run on a patched copy, the first logic bench still printed failures = 0. Its loss case slowed the ring after a late window, and an unclocked detector then still held late, so the stale decision was the right one.

The loss case now slows the ring just after an early window, so the first overrun comes with a stale early, and every case checks that each step follows its decision and that the code never falls after an overrun. The patched copy then failed 6 checks in the loss case.
