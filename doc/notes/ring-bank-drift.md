# Slow drift of the band bank

A ring at band 3, code 381 held fixed, started from the operating point with every other block absent (iref, dac and ring with 10 fF on g and r, tt, schematic, 1.05 us), ran at a period of 979 ps after 10 ns, 968 ps after 40 ns and then drifted down to 951.6 ps at 1 us, while ictl and the supply current stayed flat after 50 ns. The bottom plates of the switched-off band capacitors float. They start at their operating-point voltage, swing about 0.8 V with their stage, and dip below ground, where the off NMOS switch conducts and pumps them up. Their mean voltage rose from 0.23 V to 0.37 V over the first 380 ns, and the ring sped up as the switches conducted less.

A weak bias on the floating plates was tried in a scratch copy (a long PMOS to vdd and a long NMOS to vss on each plate). Its gate-to-channel capacitance tied the plates to the rails, so the bank stayed switched in and the period doubled. A bias that works must add little capacitance, for example a kit high-resistance poly pair to mid-supply, which costs area on fifteen plates.

The bank is unchanged for now. Its effect on the figures is this: the ring bench measures each band within the first few tens of ns, about 2 to 3 % slower than the settled ring, and the transistor loop sees the ring speed up by a few ps a window during its first microsecond, which the loop tracks because one code moves the window by more. The loop bench therefore finds its 1 GHz code in the whole deck rather than from the ring bench alone (loop-preset.md).

## Drift in the whole deck

In the loop bench at tt the drift moves the lock code during the run. The whole deck at band 3, code 208, held fixed with its plates preset from a 0.6 µs ring-alone run (calibration deck, 0.6 µs, schematic), showed the off plate of the g bank at 0.25 V after 30 ns and 0.35 V after 570 ns. The first loop run (early preset 224, late preset 192, both from a calibration that found code 208) locked near code 197, so the early start needed 27 updates before its code turned instead of about 16, and the run was too short to hold 16 windows after that. The early start now runs for 1.05 µs. A ring-alone run at the same code drifted from 1031.8 ps at 0.1 µs to 1027.4 ps at 4.9 µs, 4.4 ps a period or about 90 ps over a window of 20 cycles, and had not settled.

A plate bias from kit resistors was tried in a scratch copy: a pair of 1 MΩ `res_xhigh_po_0p35` (l = 137 µm) from every plate to vdd and vss. It held every off plate at 0.90 ± 0.01 V and removed the drift (1308.2 ps at 50 ns, 1308.1 ps from 100 ns to 1.4 µs), but the resistors' own capacitance to the substrate grounds the plates as the long MOS bias did, so the period at band 3, code 208 rose from 1031 ps to 1308 ps. It was not kept. A bank whose off capacitor has no floating plate, with the switch between the stage and the capacitor, is the likely fix, and it needs the bank resized.

## Fix: a bank with no floating plate

Review item F2. The redesign below was first run in the ring bench at tt, ss_hot, ff_cold and the slow cold crossing in a copy of the cells, and is now the bank of `cells/ring.spice`. The bank puts the switch between the stage node and the capacitor. Each bit's MIM has its met3 bottom plate on vss and its capm top plate on a node p, which an lvt NMOS joins to the stage node when the bit is on. When the bit is off, a minimum NMOS holds p at vss, and the switch's gate and source are both at 0 V. No off capacitor then has a plate that the stage swings and a junction can pump. The stage node sees only the off switch's drain. The band bits are buffered by two inverters inside the ring, one for the switches and one, inverted, for the pulldowns.

Five arrangements were tried before this one, with probe runs at bands 0 to 31 and code 512 (iref, dac and ring, schematic):

| bank | result |
|---|---|
| transmission gate (NMOS and PMOS, 0.25 µm a unit) from the stage to p, MIM to vss, pulldown | band 0 at tt fell from 1411.7 to 1229.7 MHz at code 1023 (both switch drains load the stage) |
| transmission gate to p, a PMOS and an NMOS gate capacitor on p | band 4 faster than band 3 at tt (ratio 0.946), bit 1 worth little more than bit 0. A lightly starved stage switches near mid-supply, where a 0.42 µm gate is weakest: p lagged the stage node by 0.15 to 0.35 V on a 1.8 V/ns ramp (about 7 kΩ) |
| NMOS switch to a PMOS-capacitor plate and PMOS switch to an NMOS-capacitor plate, each plate held at its rail when off | the same fault (band 4 faster than band 3 at tt, ratio 0.976); the plates stop at vdd − Vt and at \|Vtp\|, and both switches are weak at mid-supply |
| capacitor on the stage, grounded NMOS switch (as before), and a minimum PMOS from the stage node to the bottom plate while off, so the plate follows the stage | binary and drift-free, but the off plates' junctions load the stage: band 0 at tt 1587 MHz against 1737 MHz for the floating bank at the same stage sizes. With the switch cut to 0.0625 µm a unit the ring at ss_hot, band 8, oscillated at partial swing (0.45 to 1.19 V) with the on plate moving ±0.24 V |
| switch between stage and capacitor, lvt NMOS only, MIM to vss, pulldown (kept) | monotonic at every corner; band 0 at tt 1788 MHz at code 512 with the same stages |

The kept bank's NMOS passes the stage node up to about vdd − 0.5 V, so a capacitor loads mainly the low half of the swing. Its bit 0 has the 0.42 µm minimum switch, heavier for one unit than 0.25 µm, and with a full unit its band steps ran 1.119, 1.064, 1.116 (0 to 1, 1 to 2, 2 to 3, tt). Bit 0's capacitor is 0.7 of a unit long, which evened them to 1.099, 1.084, 1.095.

The ring bench also runs the ring alone at the band and code it picks for 1 GHz, from the operating point to 2.04 µs. It prints ring.drift_ps: the largest 20-cycle window end (r rising edges, so 20 times the local mean period) less the smallest, over the windows between 0.1 and 2 µs. The project row ring_drift holds it to 2 ps at every corner. Runs of the ring bench in the copy of the cells (schematic):

| corner | band, code | window end (ps) | drift_ps |
|---|---|---|---|
| tt | 7, 361 | 20015.2 | 0.17 |
| ss_hot | 5, 563 | 20010.8 | 0.29 |
| ff_cold | 12, 459 | 20003.9 | 0.16 |
| ss, 1.71 V, -40 °C, high R and C | 1, 349 | 20010.3 | 0.43 |

At tt the first window after the restart reads 20001.7 ps and the window settles within ten cycles. From 0.1 µs on it stays at 20015.2 ps with a standard deviation of 0.06 ps. The same run of the former ring (old cells, tt, band 3, code 381) gives drift_ps = 74.1. Its window end fell from 19968.4 ps at 0.1 µs to 19931.7 at 0.4 µs, 19905.9 at 1.2 µs and 19895.0 at 1.95 µs, so the row fails the old bank as it should.

The drift run first used 40 time steps a period at 1 GHz. The ring then locked to the time grid: every window read 20000.00 ps at ss_hot, and at the crossing a pattern of ±2 ps repeated every 0.3 µs. The bench now uses 36.3 steps a period, which is not a whole number. The run adds about 3 minutes beside the window-end check (ring_seconds 376 to 434 at the three corners).

With the new bank, the model and loop decks no longer preset the band plates from a ring-alone run, and that run was removed.

The planted fault `tests/faults/ring_band_order.patch` must be rewritten for the new bank. A version that swaps the two largest capacitors of the new bank was run: with it the ring bench at tt gives overlap_pct = -14.4 and band_step_max = 1.364, so band_overlap fails as the fault expects.
