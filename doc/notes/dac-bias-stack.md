# DAC bias stack

The two-level DAC needs three gate levels: nb for the unit sources, nc for the cascodes and column slices, and nf for the fine slices one level higher. The first version stacked a diode for each level on the 20 µA input. Each diode added a full gate-source voltage with body effect, so ibias rose to 2.32 V and the fine slices' common source p sat at 1.64 V, above ictl at 1.15 V. The fine slices could not pass current to ictl, and code 31 gave less current than code 0 (134.49 µA against 134.51 µA), while the carry from 31 to 32 jumped by 1.55 µA, a whole column slice (DAC alone at DC, ictl held at 1.15 V, ideal 20 µA into ibias, the kit's tt library, schematic).

The upper levels now come from two resistors in series with the unit diode, which drop 20 µA·R instead of a gate-source voltage. With 5.1 µm and 1.4 µm of xhigh_po the unit drains sit at 0.44 V, p at 0.89 V and ibias at 1.47 V at tt (1.50 V at ss) in the same deck.
