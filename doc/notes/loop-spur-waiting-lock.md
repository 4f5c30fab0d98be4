# Loop: restart spur with the ring waiting at the gate

With the detector's threshold on the waiting side (Restart: en's edge and the detector's threshold), the loop locks with the ring waiting 11 to 22 ps at the gate, and the restart spur grew. The loop bench (`signoff sim signoff/pll.toml loop`, commit 24d754c, schematic) gave -23.1 dBc at tt, -19.0 dBc at ss_hot and -23.3 dBc at ff_cold, against -25 dBc. The lock on the late side before gave -27.4 and -27.1 dBc at tt and ff_cold (CI run of fc65305), because a late ring relaunches on its own edge and its window holds no relaunch from en.

## Where the phase step comes from

The output's rising edges over the 16 held windows of the early start were fitted by one period, and the g falls around each restart were read. The edge-by-edge deviation is a sawtooth: it drops by about 3 to 4 ps a cycle through the window and jumps back at the restart. The jump is the excess of the cycle across the restart and of the first cycle after it over the ring's own period in the window (995 to 997 ps):

| Corner | cycle across the restart | first cycle | jump of the output phase |
|---|---|---|---|
| tt | +36 ps | +24 ps | about 60 ps |
| ss_hot | +54 ps | +41 ps | about 80 ps |
| ff_cold | +40 ps | +20 ps | about 70 ps |

Only the wait itself (11 to 22 ps) is in the restart error. The rest is the gate's and the ring's answer to a relaunch from en. A held staircase at tt (held code, en's rise, the g periods per window) gives the same two excesses as a function of the restart error. Far early, after a wait of 160 ps, the cycle across the restart runs 168 ps long and the first cycle 48 ps. At -12 ps they are 38 and 23 ps, at +3 ps (late) still 28 and 19 ps, and at +77 ps 6 and 7 ps. So a window relaunched near the gate's balance point costs about 45 ps of phase however the lock is placed on the waiting side.

One cause was seen in the gate. The ring's gate has both stack orders in parallel, and in the stack with r next to g the middle node charges to about g less a threshold while the ring waits with r high. en's rise then dumps that charge into the gate's footer, which stood at 0.467 V at the relaunch against 0.323 V at every other g fall (held code 304, tt). The relaunching g fall is therefore slow, and so is the stage after it. The first cycle's length also falls as en's low time falls, in late windows too, which the footer alone does not explain. It was not traced further.

## Attempts

1. The cells of commit b9a1040 (en rising in 57 to 82 ps, lock on the waiting side): -23.1, -19.0 and -23.3 dBc.
2. A gate with en next to g in both stacks, so that no middle node charges while the ring waits, was run in held staircases at tt (schematic, outside the repository, the other cells of commit b9a1040). The free-running ring slowed by about 4 %, so the lock moved from band 7 to band 6 near code 220. Near the balance point the relaunch cost less: a window 31.8 ps early ran its cycle across the restart 40.5 ps and its first cycle 25.9 ps long (53.1 and 27.9 ps with the present gate at 31.5 ps early), and a window 4.1 ps late 14.4 and 15.3 ps (28.1 and 18.7 ps at 3.3 ps late). Far early the relaunch from en came 12 ps sooner than the ring's own r edge would have. The first cycle's stretch hardly moved, and the loop, the ring's rows and the model were not run with this gate, which would move every band. It is a candidate for the repair, not a change of the cells.

The repair belongs to design review items F7 and F11: null the relaunch's phase step in the gate or the ring (for example keep the starved and stacked nodes from charging while the ring waits), or set the trim target from the measured output step. The spur row stays in `signoff/pending` with these figures.
