# DAC operating-point convergence

The first thermometer decoder used kit standard cells (sky130_fd_sc_hd or2, and2, a21oi, inv and others), and every operating point of the DAC needed dynamic gmin stepping, about 3 s each (DAC alone with ictl held at 1.15 V, tt, schematic, one op per code). Ten kit inverters added to the binary DAC were enough to bring gmin stepping to that DAC too, while the same inverters written as kit transistors with the drain on the output were not. The cells' netlists put each drain on a rail.

The decoder is now a gate of kit transistors (dac_ao21) with the drains on the output. This did not remove the gmin stepping. The analog part alone, cells and divider with their gates tied to fixed levels, needs it at some codes and not at others, with no pattern found. With the ring as the load, most points of the DAC bench's DC sweep need it, about 2 s a code, so the bench splits the sweep into two decks run side by side.

The two-level DAC in `cells/dac.spice` has no decoder. Its row cells and column tree are gated by the code bits and their complements directly, and gmin stepping still appears at 4 of 6 codes in the ring deck, against 2 with the binary DAC and 6 with the first thermometer design (Simulation cost in dac-thermometer.md).
