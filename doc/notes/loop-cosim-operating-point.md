# Loop deck operating point with the logic in d_cosim

With the whole pll_ctrl in d_cosim and rst from the logic, the loop bench's calibration deck at tt spent its time in the operating point. Run by `signoff run` on a clean clone under full load, the log showed gmin and source stepping fail and a transient operating point finish eight to twenty times over, about a minute each, with no transient step, and the run was stopped. The same deck run by hand on a lightly loaded machine needed one transient operating point. In that solution the logic's rst and code outputs were still at 0, because Icarus had not answered, so the analog solution depended on when the co-simulator's outputs arrived, and each change sent the event-driven operating point into another slow analog solution.

The loop deck now holds the logic's outputs at their reset levels in the operating point with `.ic` (dac 512, band 16, trim 16, ratio 20, rst high, cal, freerun and enb low), which is what the logic drives while rst_n is low. The same deck then converged by Newton iteration alone, in 19 s with the load. A second fault showed at ff_cold in the same CI run: the 130 ns calibration run held fewer than three windows, because the logic now releases rst at about 70 ns and the first restart after it opens a window with no arriving r edge. The calibration run is now 230 ns long. The loop bench then ran to the end at tt (`signoff sim signoff/pll.toml loop --corner tt`, schematic, 3028 s): lock error 17.8 ps, 1000.0 MHz, retime margin 364 ps, spur -29.8 dBc, power 3.99 mW.
