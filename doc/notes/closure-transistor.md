# Swapping the stand-ins for transistors

After the behavioural closure (closure-behavioural.md), the blocks were swapped for their transistor circuits in this order, each run at tt on the schematic.

1. iref, dac and ring, with the detector and buffer still stand-ins and restart, prescaler and counter still in the Icarus top (`closure.py --real iref,dac,ring`). The loop moved the code down by one step a window for the whole 0.8 us run, but every window stayed about 4.45 ns early. The stand-ins load neither g nor r, while the ring bench's 1 GHz code (band 3, code 381) assumes 15 fF and 9 fF there, so the bare ring ran about 29 % fast. Fix: none in the closure deck. The transistor loop carries the real loads, and its preset is now found in the whole deck (loop-preset.md).
2. Every block at once, in the whole transistor deck of the loop bench, because detector, restart, prescaler and counter cannot be separated from the Icarus top of the stand-ins (ngspice runs one Icarus co-simulation a process). The first run had no path to the compiled logic. d_cosim only warned, every logic output stayed low, and the ring ran in band 0 at code 0 with the counter at ratio 0 (cosim-missing-vvp.md). The bench now links the compiled logic beside its decks and fails on any co-simulation warning.
3. The second whole-deck run started with the reference and DAC powered down by the reset (loop-startup-bias.md), and the third with a preset 280 ps early instead of 60 ps (loop-preset.md). The fourth preset the band plates to their settled voltages (ring-bank-drift.md) and found the code in the whole deck; its figures are in the loop bench's results.
