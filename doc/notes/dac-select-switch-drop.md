# DAC select switch drop

A selected row cell leaves below its cascode through two series switches into the column slices' common source m. With 1 µm switches the unit's drain sat 29 mV lower when selected (0.4415 V) than when on (0.4699 V), and with units of L = 2 µm that was enough to make every row carry read 2.0 LSB (DAC alone at DC, ictl held at 1.15 V, ideal 20 µA into ibias, the kit's tt library, schematic). Switches 8 µm wide cut the drop to 3.7 mV and the carry to 1.31 LSB, still a third of an LSB high.

Each cell's cascode now reaches the unit through an always-on switch of the same resistance as the two select switches in series (4 µm), so the drain sees the same drop both ways, and the units are 2/4 µm instead of 1/2 µm for a higher output resistance at the same W/L. The row carries then read 1.01 to 1.02 LSB in the same deck.
