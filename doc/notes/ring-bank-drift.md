# Slow drift of the band bank

A ring at band 3, code 381 held fixed, started from the operating point with every other block absent (iref, dac and ring with 10 fF on g and r, tt, schematic, 1.05 us), ran at a period of 979 ps after 10 ns, 968 ps after 40 ns and then drifted down to 951.6 ps at 1 us, while ictl and the supply current stayed flat after 50 ns. The bottom plates of the switched-off band capacitors float. They start at their operating-point voltage, swing about 0.8 V with their stage, and dip below ground, where the off NMOS switch conducts and pumps them up. Their mean voltage rose from 0.23 V to 0.37 V over the first 380 ns, and the ring sped up as the switches conducted less.

A weak bias on the floating plates was tried in a scratch copy (a long PMOS to vdd and a long NMOS to vss on each plate). Its gate-to-channel capacitance tied the plates to the rails, so the bank stayed switched in and the period doubled. A bias that works must add little capacitance, for example a kit high-resistance poly pair to mid-supply, which costs area on fifteen plates.

The bank is unchanged for now. Its effect on the figures is this: the ring bench measures each band within the first few tens of ns, about 2 to 3 % slower than the settled ring, and the transistor loop sees the ring speed up by a few ps a window during its first microsecond, which the loop tracks because one code moves the window by more. The loop bench therefore finds its 1 GHz code in the whole deck rather than from the ring bench alone (loop-preset.md).

## Drift in the whole deck

In the loop bench at tt the drift moves the lock code during the run. The whole deck at band 3, code 208, held fixed with its plates preset from a 0.6 µs ring-alone run (calibration deck, 0.6 µs, schematic), showed the off plate of the g bank at 0.25 V after 30 ns and 0.35 V after 570 ns. The first loop run (early preset 224, late preset 192, both from a calibration that found code 208) locked near code 197, so the early start needed 27 updates before its code turned instead of about 16, and the run was too short to hold 16 windows after that. The early start now runs for 1.05 µs. A ring-alone run at the same code drifted from 1031.8 ps at 0.1 µs to 1027.4 ps at 4.9 µs, 4.4 ps a period or about 90 ps over a window of 20 cycles, and had not settled.

A plate bias from kit resistors was tried in a scratch copy: a pair of 1 MΩ `res_xhigh_po_0p35` (l = 137 µm) from every plate to vdd and vss. It held every off plate at 0.90 ± 0.01 V and removed the drift (1308.2 ps at 50 ns, 1308.1 ps from 100 ns to 1.4 µs), but the resistors' own capacitance to the substrate grounds the plates as the long MOS bias did, so the period at band 3, code 208 rose from 1031 ps to 1308 ps. It was not kept. A bank whose off capacitor has no floating plate, with the switch between the stage and the capacitor, is the likely fix, and it needs the bank resized.
