# DAC fine off switches

To save the complement inverters, the first two-level DAC steered each fine group to vdd through a PMOS gated by its own bit. An off group's drain then sat at 1.8 V, while an on group's drain sat near ictl. An lvt slice of the fine divider's size changes its current by about 1.6 % per 100 mV of drain near 0.1 µA (one device swept at DC, tt), so the split followed the code: the step from 0 to 1 read 0.88 LSB and from 1022 to 1023 1.28 LSB (DAC alone at DC, ictl held at 1.15 V, ideal 20 µA into ibias, the kit's tt library, schematic).

The off switches are now NMOS gated by the complement, as in the binary DAC. Their gate at vdd holds an off drain near 1.25 V, close to an on drain at ictl, and the step from 0 to 1 read 1.04 LSB.
