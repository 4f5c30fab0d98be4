# DAC column slice drain level

The eight column slices share gate and source and split the selected row cell. A slice's share depends a little on its drain voltage. The selected slice's drain is the fine slices' common source p (0.89 V), while the first design put the drains of on and off slices near ictl and vdd, up to 0.3 V higher. With lvt column slices every column carry read 1.50 LSB, and with standard slices of the same size 1.36 LSB (DAC alone at DC, ictl held at 1.15 V, ideal 20 µA into ibias, the kit's tt library, schematic).

The steering tree now takes on and off slices to qon and qoff, two level holders with the fine slices' gate nf, sized as four columns of fine slices, so every slice drain sits within tens of millivolts of p. The tree's switches widen toward the root (0.42, 0.84 and 1.68 µm) so that each carries the same current density. The column carries then read 1.07 LSB at 31 to 32. With 0.42 µm at every level they read 1.12 LSB.
