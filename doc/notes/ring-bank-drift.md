# Slow drift of the band bank

A ring at band 3, code 381 held fixed, started from the operating point with every other block absent (iref, dac and ring with 10 fF on g and r, tt, schematic, 1.05 us), ran at a period of 979 ps after 10 ns, 968 ps after 40 ns and then drifted down to 951.6 ps at 1 us, while ictl and the supply current stayed flat after 50 ns. The bottom plates of the switched-off band capacitors float. They start at their operating-point voltage, swing about 0.8 V with their stage, and dip below ground, where the off NMOS switch conducts and pumps them up. Their mean voltage rose from 0.23 V to 0.37 V over the first 380 ns, and the ring sped up as the switches conducted less.

A weak bias on the floating plates was tried in a scratch copy (a long PMOS to vdd and a long NMOS to vss on each plate). Its gate-to-channel capacitance tied the plates to the rails, so the bank stayed switched in and the period doubled. A bias that works must add little capacitance, for example a kit high-resistance poly pair to mid-supply, which costs area on fifteen plates.

The bank is unchanged for now. Its effect on the figures is this: the ring bench measures each band within the first few tens of ns, about 2 to 3 % slower than the settled ring, and the transistor loop sees the ring speed up by a few ps a window during its first microsecond, which the loop tracks because one code moves the window by more. The loop bench therefore finds its 1 GHz code in the whole deck rather than from the ring bench alone (loop-preset.md).
