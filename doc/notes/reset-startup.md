# Reset of restart, prescaler and counter

Restart, prescaler and counter share one reset input, rst, from the logic through a kit buffer. It is the last port of each block and follows enb in the port list of the top level. While rst is high the ring is halted and armed, and every state that decides the first window is set, so the first restart edge after rst falls starts a window of exactly M cycles, whatever state the blocks powered up in.

| Block | State under rst | How |
|---|---|---|
| restart | en low, ring halted with g and r high | rst sets the tc retime flop on the next r fall, as a terminal count does, and a pfet holds the flop's output high while the ring is halted |
| restart | request clear | rst cuts the request latch's hold branch and blocks start |
| restart | phase high, phasefall high | the phase flop's input is forced on each ref rise, so phasefall is high from the next ref fall |
| restart | overrun low | an nfet clears the overrun flop's output, whose clock (start) stays low |
| prescaler | q1b and q2b high, the state in which every window ends | an nfet on each stage's y node, which acts with clk (g) high |
| counter | loaded (state 1), count low | loaded by en low as before; rst presets the two flops that divide tc by four |

The reset costs 18 devices in restart (87 to 105), two in the prescaler and two in the counter. The devices that rst drives are off in normal operation. The start gate and the request latch each gained a series device, sized so that the restart edge and the request release are no slower, and rst reaches the tc sample gate through a gate of its own so that tcb carries no added load. rst clears the request and holds en low only with cal and freerun low, as the logic keeps them in reset.

## Releasing rst

rst holds phase and phasefall high, which blocks the start gate whatever the level of ref, so rst can fall at any time. The first restart edge is the second ref rising edge after rst falls. A logic flop clocked by ref releases rst a clock-to-output delay after a rising edge E, so E + 10 ns is a mid-window edge and E + 20 ns the first restart. Had rst fallen just before E, E would be the mid-window edge and E + 10 ns the first restart, and the first window would be whole either way. The phase flop's state is forced on a ref rising edge and phasefall on the following ref fall, so rst must stay high for at least one whole ref period. The logic's reset synchroniser holds it for two.

Until pll_ctrl drives rst, the loop bench drives it from a source through a kit buffer, high for the first 15 ns as rst_n is low. In the calibration run the logic stays in reset, but rst is released at the same 15 ns so that the ring runs.

## Start-up bench

The divider bench's start-up mode (`make startup`, or `signoff sim signoff/pll.toml startup --corner CORNER`) runs the divider deck (ring, dac, iref, restart, prescaler, counter, with their next stages as loads) from adverse initial states set by `.ic`. rst is high from the start and falls 0.2 ns after the third ref edge, 22.2 ns at the source, and every window from the first en rise after that is counted. A flop whose clock is high at the start drives its output from its inner nodes, so the bench sets x and y with the output. Setting the output alone left the prescaler's q2b to be pulled back high at once.

| Case | Ring | Initial state |
|---|---|---|
| 0 | M = 20, band 0, code 960 (the divider bench's fastest setting) | running: en high, ring running, request flag set, retime flop clear, overrun set, counter at 5, prescaler in the M + 1 phase (q1b high, q2b low), phase flop set so that the next ref edge is a restart |
| 1 | M = 20, band with a period near 1/1.15 GHz at code 512 | running |
| 2 | M = 10, band with a period near 1/575 MHz at code 512 | running |
| 3 | as case 1 | halted: en low, ring halted and armed, counter loaded, prescaler in the M + 1 phase, phase flop as above |

The band comes from the ring bench's period estimate at the two ends of the bank. Its rows are divider_startup (windows whose count is not M) and divider_reset_hold (en rising edges while rst is high), both at most 0.

Results, schematic, run with `signoff sim signoff/pll.toml startup --corner CORNER`:

| Corner | Case 0 | Case 1 | Case 2 | Case 3 | count_errors | reset_en_rises | retime_min_ps |
|---|---|---|---|---|---|---|---|
| tt | 1398 MHz, 20 20 20 20 | band 1, 1199 MHz, 20 20 20 20 | band 14, 563 MHz, 10 10 10 10 | 20 20 20 20 | 0 | 0 | 224.4 |
| ss_hot | 1095 MHz, 20 20 20 20 | band 0, 1031 MHz, 20 20 20 20 | band 7, 581 MHz, 10 10 10 10 | 20 20 20 20 | 0 | 0 | 272.8 |
| ff_cold | 1868 MHz, 20 20 20 20 | band 6, 1176 MHz, 20 20 20 20 | band 24, 574 MHz, 10 10 10 10 | 20 20 20 20 | 0 | 0 | 172.3 |

In every case en fell within 0.35 ns of the start (case 3 started low) and stayed low until the first restart edge at 42 ns. At the release, g and r were high, phase high, overrun low, q1b and q2b high and the counter at 1. en rose 0.55 ns after the restart edge at the source at tt, 30 ps sooner than with the cells before the reset in the same deck.

The same decks with the cells before the reset and rst unconnected show what the reset fixes. From the halted state (case 3 at tt) the first window held 21 cycles and ended at 19.9 ns, and the windows after it held 20. From the running state (cases 1 and 2 at tt) every window held 20 and 10 cycles, because the ring runs free from the start and the prescaler is in the right phase at the first halt. The loop deck's 21-cycle window after power-up (see Prescaler phase after power-up) was of the halted kind.

## Divider bench

The divider bench now drives rst in the same way and counts four windows from the first en rise after the release, with no settling window. Run with `signoff sim signoff/pll.toml divider --corner CORNER`, schematic, against the same bench before the reset:

| Corner | count_errors | retime_min_ps | en_delay_max_ps | Before the reset: count_errors, retime_min_ps |
|---|---|---|---|---|
| tt | 0 | 225.2 | 176.8 | 0, 228.9 |
| ss_hot | 0 | 274.1 | 219.9 | 0, 280 |
| ff_cold | 4 | 171.9 | 139.4 | 4, 175 |

The figures before the reset come from a run of the same bench at tt and from the project's results table at ss_hot and ff_cold. At ff_cold every window at M = 10 held 20 cycles, as before. That is the terminal count lost while ref is high (see Counter: terminal count missed at M = 10, ff_cold), which the reset does not change. M = 11 to 20 were exact at every corner. The retime margin is 3 to 6 ps lower. At ff_cold the 3 ps were traced to the prescaler's added load and a ring that ran 0.5 % faster (see Restart reset: a fourth input on the tc sample gate slowed the retime). At ss_hot the 6 ps were not traced.

## Prescaler speed

The prescaler and counter were clocked at M = 11 (so the prescaler divides by 3 once a window) from a pulse source through 50 Ω and a kit clkbuf_4, with the counter's load input held high so that it reloads itself at each terminal count, and every interval between terminal counts was counted over 11 intervals. This is a plain deck outside the project, run on the schematic of the cells before and after the reset. The highest ring frequencies are the ring bench's range_high figures. The sweep stepped by 0.5 GHz, and by 0.25 GHz near the limit at tt and ss_hot. At the first failing step both versions failed alike, with a second terminal count two prescaler cycles after each real one.

| Corner | Highest ring frequency | Needed (1.5×) | Counted exactly, before | Counted exactly, after | First failing step, both |
|---|---|---|---|---|---|
| tt | 1412 MHz | 2.12 GHz | 2.0 to 3.5 GHz | 2.0 to 3.5 GHz | 3.75 GHz |
| ss_hot | 1103 MHz | 1.65 GHz | 1.5 to 2.5 GHz | 1.5 to 2.5 GHz | 2.75 GHz |
| ff_cold | 1896 MHz | 2.84 GHz | 2.5 to 4.5 GHz | 2.5 to 4.5 GHz | 5.0 GHz |

## Loop deck

The loop bench's deck no longer sets the prescaler's phase by `.ic`. Short runs of its deck (edited copies in build/, logic in d_cosim, band plates not preset, schematic) gave:

| Run | Result |
|---|---|
| ff_cold, calibration (logic in reset), band 7, code 512, 150 ns | no g edge before the first restart at 32.4 ns, then five windows of 20 cycles, en falling 17.2 to 17.3 ns into each |
| tt, early start, band 3, code 400, 100 ns | no g edge before the first restart at 32.6 ns, then three windows of 20 cycles |

Over the same 40 ns of the tt run the IP drew 4.001 mW, against 3.999 mW for the deck before the reset (cells before the reset, prescaler phase set by `.ic`). At ff_cold it drew 4.577 mW against 4.575 mW over 80 ns. A first tt run at code 208, the lock code of the loop bench with the band plates settled, ran at 1011 ps a cycle with the plates unsettled. Its first window overran, and en stayed high from then on, as it does for a ring that is too slow, so the smoke run was repeated at code 400.

At ff_cold the calibration run had never seen a terminal count in 150 ns before the reset (see Transistor loop at the other corners, and its run time). The same 150 ns run with the deck before the reset did not show that failure at band 7, code 512: its ring ran from the operating point, en fell at 2.3 ns, and the six windows from 22.5 ns on held 20 cycles each. The operating point of the failing run was not recorded, so this run neither reproduces nor clears it. The whole loop bench was not run.

The two reset versions that failed are described in Restart reset: en rose while rst was high, and Restart reset: a fourth input on the tc sample gate slowed the retime.
