# Detector decision follows the complementary half

The sense amplifier compares the gate replica output x with y, an inverter of x. In cal mode, with both inputs driven from en, the trim scan at tt balances between codes 2 and 3. At ss_hot and ff_cold every code reads early, so the trim cannot balance at those corners. These figures come from the cal-mode scan deck, from the schematic.

The waveforms at tt show the cause. When the clock rises, x is still high, so outa falls to only 0.7 to 1.0 V and stops there. The cross-coupled pair does not finish regenerating before x falls and cuts off its input device. About 100 ps later y rises and pulls outb low, and the latch then stores early. The decision therefore follows the later edge of y and hardly depends on when x crossed. Slowing x by 50 ps through a longer transmission gate left the balance code unchanged.

The sense amplifier must regenerate well inside the time x takes to switch. That needs a stronger tail and cross-coupled pair and less load on outa and outb, or a reference input that does not switch, such as a self-biased replica at its own trip point. Until this is fixed, the detector meets the 2 ns decision time at tt (250 to 580 ps), but not the calibration or trim range.

## Fix

The sense amplifier now compares the data node xd against a reference device whose gate is tied to vdd and whose width is half that of the data device, so only one input moves during a decision. The latch is driven through buffers (see detector-latch-hysteresis.md). In cal mode the detector bench finds exactly one code at which the decision flips from late to early at tt (code 17) and ff_cold (code 21), and the decision settles 370 to 490 ps after en rises, from the schematic.
