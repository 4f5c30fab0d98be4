# DAC shared cascode

The first two-level DAC steered the four row cells below one cascode shared with I0, at the cascode's source. That source carried 88 to 112 units, so it moved with the code, by 8.5 mV at the row carry from 255 to 256. The unit sources then sat at 0.36 V, close to the edge of saturation, and 8.5 mV on 135 µA of I0 and on-cells was enough to turn both row carries negative: 255 to 256 read -1.4 LSB and 511 to 512 -2.2 LSB (DAC alone at DC, ictl held at 1.15 V, ideal 20 µA into ibias, the kit's tt library, schematic).

I0 and every row cell now have their own cascode, each at a fixed current, so a unit's drain does not move when another cell switches. The on and off switches sit above the cascode, and only the selected path leaves below it. The same deck then gave +2.0 LSB at both row carries, which is the next failure (DAC select switch drop).
