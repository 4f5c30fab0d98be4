# Restart reset: a fourth input on the tc sample gate slowed the retime

The second version of the reset put rst into the tc sample gate itself, as a fourth input beside cal (an AOI211 with its cal and rst pfets at 1.68 µm, so that tcb would rise as fast as before through three in series). At ff_cold the retime then lost about 30 ps. In the start-up bench deck (M = 20, band 0, DAC code 960, schematic) en fell 163 ps after r and the retime margin was 147 ps, against 137 ps and 176 ps for the cells without reset in the same deck with the initial conditions removed.

The path was traced in an 80 ns run of both decks with the restart cell's inner nodes saved. The terminal count rose 120 ps before r fell in both, but tcb fell only 37 ps before r instead of 68 ps, because the wider pfet drain and the extra nfet on tcb about doubled its junction capacitance, and tcb falls through two 0.42 µm nfets in series. The retime flop's x node was then at 1.05 V when rb rose (1.88 V before), so y discharged slowly and tcq rose 44 ps later.

rst now joins cal in a NOR2 and an inverter ahead of the sample gate, which is the AOI21 it was before, so tcb carries no added load. The same 80 ns run then gave an en delay of 139 ps and a retime margin of 173 ps. The 3 ps left come from the ring and the prescaler (tc rose 5 ps later against r, with the ring 0.5 % faster in that run).

Note that the tc setup at the retime flop is small at ff_cold in band 0 with or without the reset. x crosses mid-supply only 7 to 11 ps before r does, about 50 ps before rb rises, so any load added to tc or tcb shows at once in the en delay and in divider_retime.
