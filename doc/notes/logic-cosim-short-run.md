# Short run of the loop deck through the register bus

To show the d_cosim path of `ctrl_preset`, the loop deck of `benches/loop.py` (function `loop_deck`) was run cut to 150 ns at tt on the schematic, two ngspice processes side by side, with the signoff tt header, every block as transistors, no settled band plates and rst of ctrl_io left unconnected. It was not run through signoff, and the full loop bench was not run.

| Run | Mode | Preset | Code seen on the buffered outputs | Windows from 42 ns | Cycles a window | Restart error |
|---|---|---|---|---|---|---|
| calibrate | hold | 360, band 3 | 360 throughout | 5 | 20 | -341 to -402 ps |
| early | track | 380, band 3 | 380 to 102 ns, then 379, 378 | 5 | 20 | -439 to -477 ps |

rst_n was released at 15 ns, the four writes went in at 22 to 52 ns, and rst fell at 72 ns. In track mode the first decision after the start was dropped and the code stepped down by one a window from 112 ns, as every window was early. Each run took about 4.8 minutes of wall time on a loaded machine. The presets sit about 150 codes above the loop's 1 GHz code of 208, because without settled plates the ring runs 2 to 3 % slow in its first microsecond (ring-bank-drift.md), and from 208 every window overran.

Until rst reaches restart, prescaler and counter, the ring runs from time 0, so a start carries the windows before TRACK (about four) with its preset's error. A late start then begins its recovery about 240 ps later than with the earlier preset pins.

The check deck `benches/behavioural/cosim_check.sp` (tt, kit buffers on every output, `ngspice -b` from the project root after `make rtl`, 1.2 µs) then ran the logic in track mode from code 500 through a fixed pattern of decisions and one overrun. It printed cosim_windows = 58, cosim_dac_final = 465 and cosim_errors = 0, so every one of windows 3 to 57 stepped once on its mid-window edge in the direction of its decision and none moved on a restart edge. Its first run, from code 1020, failed 24 windows, because after 32 windows above code 921 the logic asked for a hop, found no measured band and searched the bands, as it should.
