# Loop start-up through the bias filter

The first transistor loop run at tt (loop bench, schematic) held pll_ctrl in reset for 15 ns, and the logic then drove enb high, powering down the reference and the DAC. The operating point was found with the bias off, so the DAC's gate filters (550 kohm and 0.98 pF, 0.54 us) started empty. The ring ran from its initial state, slowed from 1.2 ns to 2.2 ns periods within 20 ns as its current decayed, and stopped near mid-rail. en stayed high, every window read as an overrun, and the run never locked.

The logic now keeps enb low from reset, so the reference and DAC are biased in the operating point and a loop restarts from its preset codes with its bias settled. Power-down returns with the register block, as a register bit rather than the reset.
