# Restart: counter reload from the request, a trial outside the cells

Design review items F4 and F12 both ask the restart request to reload the counter, so that a terminal count left in flight by a late window is cleared at its source and the request can end at the first g fall. A version of the restart cell, counter and prescaler wiring that does this was built and run on a branch, request-reload, whose commits are not in this repository. It is not in the cells, because it does not yet repair F12 and it has not been run in the model and loop benches or in a whole sign-off.

## Design of the trial

The restart cell drives two new outputs. load is low while en is low and while the request is set outside freerun, and it replaces en at the counter's load input. preset is high under rst and while the request finds the ring running, and it replaces rst at the prescaler. The request ends at the first g fall after a whole g high phase under it, and never while tc or tcq is high. The restart cell grows from 132 to 178 devices.

## Results

All figures come from the schematic, with `signoff sim` of each bench at the branch's commit 26c60ba, against commit 3e2a382 where run:

| Bench | Corner | count_errors | retime_min_ps | Before |
|---|---|---|---|---|
| divider | ff_cold | 0 | 111.2 | 12, 113.3 |
| divider | tt | 0 | 145.0 | not run |
| divider | ss_hot | 0 | 170.9 | not run |
| startup | ff_cold | 0 | 111.2 | not run |
| startup | ss_hot | 0 | 170.9 | not run |

Both cases of F4 hold there. M = 10 to 12 at ff_cold hold exactly M cycles, and in a whole-deck sweep at tt no count carried from one window into the next and no relaunched ring was halted by a late window's terminal count (lost windows 1 before, 0 after).

F12 is not repaired. After five windows with the ring 5 % slow, the windows at the lock code never halted again in the six windows read, because a window launched from a running ring starts its count at the first g fall after a whole g high phase, about one ring period later than a window launched from a halt. The same code launched from a halt left 150 to 180 ps of slack. The repair that the plan names, the reload alone, therefore does not bring halted windows back at a held code. Counting one cycle less after a running launch, or arming on a node that does not load g and ending the request in the first g low phase, are the next candidates.

The trial also costs speed. The request rose 290 to 313 ps after the restart edge against 235 to 241 ps before, and the free-running whole deck ran about 0.4 % slower (967.7 against 971.8 MHz at code 161), most likely from the arming gate on g.

A model plant in which a window after an overrun carries no error gave an upward relock of 1.14 µs on the typical plant, against 2.90 µs with the carry, and was withdrawn with the circuit.

## Not run

The model, loop, detector and band benches were not run on the trial, nor cal and freerun with the new request, nor the supply step of F12 in the transistor loop.

## Built

The reload is now in the cells, with the counter preset to state 2 after a running launch, so the reloaded window counts one prescaler cycle fewer and halts (Restart: the request reloads the counter).
