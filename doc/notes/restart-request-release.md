# Restart: releasing the request at the first g fall

The restart request is set by ref high in the first half of the window, so it holds for the whole high phase of ref and misses an early terminal count at M = 10, ff_cold (see counter-missed-terminal-count.md). A version of the cell that set the request from a pulse on the restart edge was tried and then withdrawn, and this note records what it showed.

In that version the set pulse was ref high, phasefall low and a delayed phase low, so it lasted from the restart edge until phase rose plus two long-channel inverters (l = 0.8 um). The request held while g was high or until a TSPC flop clocked by g rising had seen the request, so it released at the first g fall that followed a g rise. An overrun therefore still swallowed the terminal count of the late window. The cell grew from 87 to 108 devices.

A pulse ending at phase alone was too short. At ff_cold (divider bench deck, M = 10, schematic) it peaked at 1.10 V for about 80 ps and never set the request, so en stayed low. With the two slow inverters the set pulse reached the rail, and the divider bench passed at every corner on the schematic.

| Corner | count_errors | retime_min_ps |
|---|---|---|
| ff_cold | 0 | 188.0 |
| tt | 0 | 244.8 |
| ss_hot | 0 | 298.3 |

Cal and freerun still behaved as in restart-modes.md at tt. In cal, en rose 450 ps after each restart edge and fell 490 ps after each mid-window edge. In freerun, en stayed above 1.76 V, every interval between terminal counts held 10 g cycles, and count toggled on every second terminal count.

The overrun check failed. In the divider bench deck at tt with M = 20, band 0, code 960 and the reference period shortened to 7.55 ns (ring period 752 ps), the windows overran with tc rising 240, 226, 181 and 118 ps after the restart edge and each kept 20 cycles. With tc rising 43 ps after the restart edge, the window held 19 cycles. A second run at a 7.475 ns reference period held 20 cycles in every window for tc from 389 to 972 ps after the restart edge.

The failing case comes from the slow set. The set pulse crossed mid-supply 210 ps after the restart edge and the request 160 ps later, after the r fall that sampled tc (248 ps after the restart edge). The retime flop set and dropped en, and the request clear then fought the wide output pfet of the retime flop, so the flop output sat near 1.2 V and en stayed low for about 200 ps while r rose. The window that followed held 19 cycles. A working version will likely need the request set as fast as in the level-set cell, with only the end of the set pulse delayed. The cell is left as it was until a version passes both the divider bench and the overrun sweep.
