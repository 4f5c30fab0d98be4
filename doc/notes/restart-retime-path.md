# Restart: en fell too late after r

The first restart cell retimed tc in a falling-edge TSPC flop clocked by r directly. Its output went low on a retime, and an AOI21 and an inverter then pulled en low. With a transistor stand-in ring at tt (divider bench deck, band 0, DAC code 960, schematic), en fell 288 ps after r fell: 82 ps to charge the flop's evaluation node through two series pfets, 45 ps for the flop output, 94 ps through the two series pfets of the AOI21 and 67 ps for the inverter into en. That left 174 ps before the armed r edge at tt, and scaling to ss_hot put it close to the 3d - 70 ps limit.

The retime flop is now a rising-edge TSPC flop clocked by rb, the inverse of r, with tc inverted at its input, so its output rises on a retime through one wide pfet. A NAND2 of that output and the hold term drives en directly, so en falls through two nfets. The rb inverter has its pfet five times the nfet, so it switches early on the slow falling r edge. The clear is one nfet on the flop output, because the request also forces the flop input, which keeps the evaluation node precharged.

Measured by the divider bench with the real ring (schematic, band 0, code 960), en now falls 176 ps after r at tt, 223 ps at ss_hot and 143 ps at ff_cold.
