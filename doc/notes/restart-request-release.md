# Restart: releasing the request at the first g fall

The restart request is set by ref high in the first half of the window. It used to mask tc and clear the retime flop for the whole high phase of ref, so a terminal count that came before ref fell was lost (M = 10 at ff_cold, see Counter: terminal count missed at M = 10, ff_cold). It still does. The second version below was in the cells for one CI run and was withdrawn, because the whole deck then lost windows after a late window (see Divider: terminal count too late for the faster ring, Withdrawn). A first version is described at the end.

In the second version the request latch was still set by start, the ref level, but the effective request (reqeff), which holds en, masks tc and clears the retime flop, ended at the first g fall after the restart edge. A latch (done) is set once g is low while the request is set, and cleared once start and the request are both low. done also cuts the request's hold on g, so the request ends with start and cannot relaunch a halted ring when ref falls. The request kept its old length, the whole high phase of ref, in two cases:

| Case | Effective request | Reason |
|---|---|---|
| after a halt (overrun flop clear) | restart edge to the first g fall | a terminal count that comes while ref is high is retimed |
| after an overrun (overrun flop set) | while ref is high | the late window's terminal count is masked, so it cannot halt the relaunched ring |
| cal | while ref is high | calphase takes over the hold soon after the restart edge, and the request covers the gap |

The overrun flop samples the retime flop on the start edge and settles before the request can have seen a g fall, so the case is known before the request could end. The change added 34 devices to the restart cell (105 to 139). en rose 463 ps after a restart edge of ref at tt against 427 ps before, from the added load on the request nodes, which the set nfet of the request latch (0.84 µm) partly recovers.

## Checks

The divider bench at ff_cold held every window at exactly M cycles for M = 10 to 20 (see Divider: terminal count too late for the faster ring). At M = 10 en falls 4.20 ns after it rises, while ref is still high. Short transients of the divider bench deck at tt (schematic, outside the repository, band 0, code 960) checked the modes, with one setting changed:

| Case | Result |
|---|---|
| cal, M = 10 | en rose 411 ps after each restart edge and fell 470 ps after each mid-window edge, overrun low |
| freerun, M = 10 | en above 1.73 V, 10 g cycles between terminal counts, count toggling 200 to 230 ps after every second tc fall |

For the overrun sweep (M = 20) the reference period was shortened so that the r fall that samples tc in cycle 20 came at a chosen time after the restart edge of ref, and in the longer shifts the lateness grew from window to window. The table gives the sampling r fall against that edge.

| Sampling r fall | en | overrun | g cycles between terminal counts |
|---|---|---|---|
| -248 to -235 ps | fell just before the edge, rose with the request | low | 20 |
| -146 to -74 ps | fell 40 to 115 ps after the edge, rose with the request | low | 20 |
| -23 to +8 ps | fell 160 to 195 ps after the edge, rose with the request | low | 20 |
| +96 ps | fell 280 ps after the edge, rose with the request | low | 20 |
| +128 to +183 ps | fell for 30 to 220 ps and rose with the request | set | 20 |
| +205 to +1490 ps | stayed high | set | 20 |

The overrun flop is clocked by start, which lags ref by a few gate delays, so a window whose tc is retimed within that time is a halt and a relaunch, not an overrun. In the dips of the +128 to +183 ps row the request had not yet risen when the late retime dropped en, and where en rose after r the ring waited up to about 115 ps for it, as after a halt. No case lost or added a cycle, and no relaunched ring was halted by the late window's terminal count.

The same sweep at the other corners (M = 20, band 0, code 960, schematic, with the reference's operating point set by `.nodeset` at ss_hot, see Divider bench: reference operating point at ss_hot) gave:

| Corner | Sampling r fall | en | overrun | g cycles between terminal counts |
|---|---|---|---|---|
| ff_cold | +132 to +139 ps | fell for 35 to 75 ps, ending near the r rise | set | 20 |
| ff_cold | +280 to +1126 ps | stayed high | set | 20 |
| ss_hot | -99 to +16 ps | fell 140 to 250 ps after the edge, rose with the request | low | 20 |
| ss_hot | +152 to +244 ps | fell for 150 to 330 ps and rose with the request | set | 20 |
| ss_hot | +288 to +603 ps | stayed high | set | 20 |

At ss_hot the dips are longer because the request rises later, and the ring waited up to about 210 ps for en after r rose. That window then starts close to where a relaunch from a halt would start it, so it carries less lateness than the plant model assumes, while the logic counts it as late.

## The pulse-set version

A version of the cell that set the request from a pulse on the restart edge was tried first and withdrawn.

In that version the set pulse was ref high, phasefall low and a delayed phase low, so it lasted from the restart edge until phase rose plus two long-channel inverters (l = 0.8 um). The request held while g was high or until a TSPC flop clocked by g rising had seen the request, so it released at the first g fall that followed a g rise. An overrun therefore still swallowed the terminal count of the late window. The cell grew from 87 to 108 devices.

A pulse ending at phase alone was too short. At ff_cold (divider bench deck, M = 10, schematic) it peaked at 1.10 V for about 80 ps and never set the request, so en stayed low. With the two slow inverters the set pulse reached the rail, and the divider bench passed at every corner on the schematic.

| Corner | count_errors | retime_min_ps |
|---|---|---|
| ff_cold | 0 | 188.0 |
| tt | 0 | 244.8 |
| ss_hot | 0 | 298.3 |

Cal and freerun still behaved as in restart-modes.md at tt. In cal, en rose 450 ps after each restart edge and fell 490 ps after each mid-window edge. In freerun, en stayed above 1.76 V, every interval between terminal counts held 10 g cycles, and count toggled on every second terminal count.

The overrun check failed. In the divider bench deck at tt with M = 20, band 0, code 960 and the reference period shortened to 7.55 ns (ring period 752 ps), the windows overran with tc rising 240, 226, 181 and 118 ps after the restart edge and each kept 20 cycles. With tc rising 43 ps after the restart edge, the window held 19 cycles. A second run at a 7.475 ns reference period held 20 cycles in every window for tc from 389 to 972 ps after the restart edge.

The failing case comes from the slow set. The set pulse crossed mid-supply 210 ps after the restart edge and the request 160 ps later, after the r fall that sampled tc (248 ps after the restart edge). The retime flop set and dropped en, and the request clear then fought the wide output pfet of the retime flop, so the flop output sat near 1.2 V and en stayed low for about 200 ps while r rose. The window that followed held 19 cycles. A working version will likely need the request set as fast as in the level-set cell, with only the end of the set pulse delayed. That version was not kept.

## Failure in the whole deck

The second version lost windows after a late window in the model bench's staircases at tt (see Divider: terminal count too late for the faster ring, First version, withdrawn). The loss was reproduced with the model bench's whole-deck staircase deck (tt, band 7, trim 16, schematic, outside the repository) with the restart and counter cells of commit 3cfcf86, holding the DAC code after the three far-early windows. At codes 321 and 324 the windows came later by about 30 to 60 ps each until one was lost:

| Deck | Restart (ns) | Ring after en (ps) | tcq rises | start rises | late | Request ends | en falls again | g cycles between en falls |
|---|---|---|---|---|---|---|---|---|
| code 321 | 92.138 | 128 | +206 ps | +171 ps | 0.0 V | +733 ps | +972 ps | 1, then 19 |
| code 324 | 112.138 | 145 | +221 ps | +171 ps | 0.26 V | +676 ps | +911 ps | 1, then 19 |

Times are from the restart edge of ref. In both windows the terminal count was retimed just after start had risen, so the late flop stayed clear (or stopped at 0.26 V) and the window was handled as a halt. en fell and the request raised it again before r rose. The request clears the retime flop, but the flop's wide output pfet holds tcq against the clear while rb is high, and tcq sat near 1.1 V. The ring came about 130 ps after en, so its first g fall followed the r rise at once, and the request ended there while tcq still sat at 1.0 to 1.1 V. tcq then rose back to the rail and dropped en again 235 ps later, which halted the relaunched ring after one cycle. At code 321 the next r fall sampled tc low and en rose after about 650 ps. At code 324 the ring halted with r high, so no r fall came to clear the flop, and the ring waited until the next restart edge 19 ns later. That is the -19776 ps window of the model bench.

The same deck with the cells of commit 9c231c2 (counter and sample gate as in 3cfcf86, request unchanged), held at codes 289, 290 and 291, ran windows whose tcq rose 129 to 226 ps after the restart edge, with the late flop reading anywhere from 0.01 to 1.76 V. Every interval between en falls held exactly 20 g cycles, because the request clears the flop for the whole high phase of ref, long after rb has fallen. The extra inverter on g slows the ring by about 0.9 %, so the two cell sets reach the same lateness at different codes.

A request that ends at the first g fall must therefore make sure that a retime flop which set before the request took hold is cleared before the request ends, for example by holding the clear until the flop has sampled a low tc on an r fall, or by reloading the counter as design review item F4 proposes. The deciding flop must also not be left half way, as the late flop was at 0.26 V.

## Mended

The restart cell that ends the request at the first g fall and reloads the counter when the ring is still running is described in Restart: the request reloads the counter. The case is taken from tcq at refi's restart edge, so a terminal count retimed with that edge either halts the ring before the request or is cleared at the counter, and the overrun flag follows the reload.
