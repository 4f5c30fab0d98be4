# Simulation slots: benches starved by the first scheme

signoff starts a configuration's runs in the order of its rows, and the rows of the locked limits come first, so with its default of one run a core the ring and model benches started before the loop bench, and the loop at ff_cold waited about 700 s for its start (CI run of 77210ce). Letting signoff start every bench at once instead put about 20 ngspice runs on 8 cores, and 16 runs at once gave the machine less than half the throughput of 8 (Run time of CI). Every ngspice run therefore holds one of as many slots as the machine has cores.

## Failure

The first scheme gave the loop bench's runs every slot, scanned from the top, and every other bench only the lower five, each run polling once a second for a free one. In `.ci/run` on a clean clone of commit eaa7e84 (schematic) the model bench at ss_hot had run only its first deck and the one at ff_cold none, 30 minutes into the run. The likely cause is that the detector and start-up benches, which run many short decks one after another, ask again the moment they let a slot go, and so take it back before a waiting run polls. That run was stopped by hand after 30 minutes and gave no figures.

## Fix

Each waiting run now holds a ticket in one queue, named by the bench's priority (loop 0, model 1, the rest 2) and its arrival time, and takes a free slot only when fewer tickets stand ahead of it than slots are free (`simulation_slot` in `benches/common.py`). A ticket is a file locked by its run, so a ticket whose process has ended is seen and removed. The first run with this queue (commit 6a33811) was stopped after 8 minutes, because the benches at the back of the queue would wait longer than the 20 and 30 minutes that the band order and detector benches were given, and time out. Every bench now has 90 minutes or more. In the runs of commits 4a95822, 12bb706 and cf9c8f5 no bench timed out, and the benches at the back of the queue ended 1245 to 2475 s after their start (Run time of CI).
