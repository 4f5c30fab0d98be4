# DAC fine switch size

The fine groups of 16, 8, 4, 2 and 1 slices first went to ictl and vdd through one 0.42 µm switch each. The switch of the 16-slice group carried 0.77 µA against 48 nA for the single slice's switch, and its larger gate-source voltage held its group's drain lower. With the lvt fine slices' drain sensitivity the bit-4 carry from 527 to 528 read -0.41 LSB (DAC alone at DC, ictl held at 1.15 V, ideal 20 µA into ibias, the kit's tt library, schematic).

Each group's switches now have one finger a slice (m = 16, 8, 4, 2, 1), so every group drain sits at the same level. The bit-4 carry then read 1.00 LSB and the carry from 31 to 32 fell from 1.20 to 1.07 LSB.
