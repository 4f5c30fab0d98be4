# Restart: the request reloads the counter

## Design

The restart request is start itself. start passes the restart edge of ref and ends at the first g fall after a whole g high phase under it, so the request no longer masks a terminal count for the whole high phase of ref (design review item F4). Three latches step on the g phases under the request: low once g has been low, armed once g has then been high, and done at the g fall that follows. done blocks start until ref falls. g drives one inverter, as it drove the request latch before.

A request that finds the ring still running reloads the counter. The case is taken from tcq at the restart edge of refi, by a flop that the mid-window edge clears: tcq low there means that the window's terminal count has not been retimed. While the reload is high the prescaler is preset, as under rst, and the counter presets state 2 instead of state 1. Both are released at done, 245 ps after the g fall and 365 ps before the next g rise at tt and 1 GHz, so the prescaler counts that rise first. The reloaded window therefore counts one prescaler cycle fewer (M - 2 g cycles, M - 3 for odd M) from a launch that lies 0.5 to 1.5 periods after a launch from a halt, and it halts before the next restart edge however late the window before it ran. An in-flight terminal count is cleared at its source, so it can no longer halt the relaunched ring.

| Case at the restart edge | tcq | Request | Counter and prescaler | Overrun flag |
|---|---|---|---|---|
| ring halted | high | raises en, clears tcq, ends at the second g fall after the ring starts | loaded by en low (state 1) | low |
| ring running, window late | low | holds en, masks tc, ends at the g fall after a whole g high phase | reloaded (state 2) and preset | high |
| cal, freerun | either | as before | no reload | low |

The overrun flag is high when the window did not halt long enough for the detector's precharge, or when the restart reloaded the counter. The logic counts both that window and the reloaded window after it as late, because the reloaded window ends early whatever the ring's speed (doc/logic.md).

The restart cell grows from 134 to 211 devices, the counter from 237 to 246 and the prescaler from 28 to 30. ref rises to start in 150 ps at tt as before, and en rises 246 ps after ref against 250 ps before.

## Results

All figures come from the schematic. The divider and start-up benches ran with `signoff sim signoff/pll.toml divider startup` at each corner on a scratch worktree with these cells:

| Corner | count_errors | retime_min_ps | en_delay_max_ps | Start-up errors | Before (count_errors, retime_min_ps) |
|---|---|---|---|---|---|
| tt | 0 | 150.1 | 179.2 | 0 | 4, 141.8 |
| ss_hot | 0 | 178.2 | 225.5 | 0 | 0, 184.4 |
| ff_cold | 0 | 115.1 | 141.5 | 0 | 16, 99.2 |

The whole deck with the logic replaced by sources (scratch decks built with benches/common.py's whole_deck, not kept; tt, band 7, trim code 16, M = 20, 14 windows from the first restart) held codes below the lock at about 301, so that every window ran late:

| Code | Windows launched from a halt, ps late at the next restart edge | Overrun flagged and reloaded | Reloaded window, ps before the next restart edge |
|---|---|---|---|
| 285 | 94, 159, then 219 to 233 | every third window | 713 to 727 |
| 280 | 116, 201, then 282 | every third window | 636 to 711 |
| 265 | 182, then no halt | every third window | 508 to 521 |
| 250 | 248 | every second window | 532 to 547 |

Every reloaded window halted, and every reload was flagged on the window before it. No window was lost, and every interval between en falls held 20 g cycles, or 19 around a reload.

The same decks at ss_hot (band 4, 1.71 V, 125 °C, the ring's period 1.00 to 1.01 ns) gave the same pattern. At code 90 the windows from a halt ended 287 ps late and were reloaded, and the reloaded windows halted 642 to 674 ps early. At code 60 every window from a halt overran, and the reloaded windows halted 401 ps early. The reload ended 289 ps after the g fall and 277 ps before the next g rise.

## Failures on the way

1. The first version took the case from the detector replica's halted. A window that ended 302 ps after the restart edge's source dropped en for 142 ps, halted rose 200 ps after en had come back up, and the reload pulsed for 100 ps in between. The partly loaded counter then lost a window (39 g cycles between en falls, code 280).
2. The second version took tcq on start. The start gate then had four series pfets (rst, done, phasefall and refb), and start rose in 362 ps (10 to 90 %) against 222 ps before, so en came 65 ps later after ref, and a terminal count retimed up to 54 ps after start escaped the mask and read as a halt. The windows then carried their lateness again (code 280). The static blocks are now gathered by one gate (a NAND3 of their complements) ahead of a two-input start gate, and the case is taken at refi.
3. With tcq rising together with refi, the flop settled about 500 ps late. The reload ran for 230 ps and took, but running had fallen by the time overrun was read, so the shortened window would have read early. The reload now latches once set, and the overrun flag reads a latch that holds the reload until the mid-window edge.
4. The release first came 358 ps after the g fall at tt, 140 ps before the next g rise, because g's starved fall is slow and the release passed five minimum gates. A p-skewed g inverter, a wider set pair in the done latch, a wide doneb pfet in the reload gate, a reload driver, and reload presets of its own in the prescaler stages brought it to 245 ps.

## Not run

Held-code decks ran at tt and ss_hot, not at ff_cold, where the gates are faster. The restart bench's tc sweep of design review item F4 waits for that bench.
