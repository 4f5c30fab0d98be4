# Divider bench: reference operating point at ss_hot

The divider bench at ss_hot (`signoff sim signoff/pll.toml divider --corner ss_hot`, commit 3cfcf86, schematic) gave no figure. One deck stopped with "Timestep too small" on the cal source at 7 ns, and the logs show that 7 of the 11 ratios started from an operating point in which the reference's resistor node xiref.xm sat at -141 V, xiref.pg at about -0.6 V and ibias near the rail. That point is a solution of the kit's resistor models, not a state of the circuit, but the transient holds it and the DAC then drives the ring far too fast. In an earlier run of the tt bench with the same cells (before the request latch's set nfet was widened), M = 14 and 15 started from the same kind of point (-139 V), the ring ran at a 356 ps period, and the first window of each held M + 1 cycles.

Which ratios land there depends on nothing but the solver's path. Operating points of the bench decks alone (ss_hot, M = 10 to 20, run outside the repository) gave:

| Cells | Runs at the non-physical point |
|---|---|
| as before this change | 0 of 11 (and 0 of 11 at tt) |
| new restart, previous counter | 0 of 11 |
| previous restart, new counter | 3 of 11 |
| new restart and counter | 7 of 11 |
| new cells, counter flops on clk without their buffer | 1 of 11 |

No node of restart, prescaler or counter connects to the reference or the DAC. With `.nodeset v(xiref.xm)=0.05 v(xiref.x)=0.6 v(xiref.pg)=1.1 v(xiref.y)=1.4` every run started from the physical point (xiref.xm at 50 mV) and the divider passed at ss_hot (see Divider: terminal count too late for the faster ring). The start-up bench, whose decks set initial conditions, started from the physical point at every corner.

The point belongs to the reference itself. A deck of the reference alone at ss_hot (cells/iref.spice, enb low, a diode-connected nfet of 4/1 µm for the DAC input, outside the repository) found the physical point from a plain operating point (xiref.xm at 50 mV, 49 µA from vdd). Started with `.nodeset` near the other point it converged there (xiref.xm at -141 V, xiref.x at -0.90 V, xiref.pg at -0.47 V, 1.33 mA from vdd), and a 2 µs transient from it stayed there.

The fix belongs in the reference or in the benches' operating point, not in the divider.

## Fix

The divider decks and the whole-deck decks of the model and loop benches now carry a `.nodeset` on the reference's four inner nodes (`reference_nodeset` in `benches/common.py`). A nodeset only seeds the operating point's first guess and is released once the solver has converged, so it moves no physical solution. With it the divider bench at ss_hot gave count_errors 0 and retime_min_ps 172.7 (`signoff sim signoff/pll.toml divider --corner ss_hot`, schematic). The reference cell itself is unchanged: its start-up reaches the working point in a power-up transient, and the second solution lies far outside the resistor model's range.

## The DAC's filter nodes

The DAC's gate filters use the same xhigh-po resistor model, and it has the same kind of second solution. With the registered terminal flag in the counter (commit 9c231c2), the divider bench at ss_hot (`signoff sim signoff/pll.toml divider --corner ss_hot`, schematic) stopped with "Timestep too small" at 7.0 ns in the deck of M = 11, 14, 17 and 20. Its operating point had the reference at its working point (xiref.xm at 50 mV) but ibias at -0.57 V and the DAC's filtered node xdac.nb at 7.3 kV. The other two decks started from ibias at 1.29 V and xdac.nb at 0.68 V.

The divider decks now also carry a `.nodeset` on ibias and the DAC's nodes nbr, nb and nc (`dac_nodeset` in `benches/common.py`), near their values at the three corners (ibias 1.29 to 1.47 V, nb 0.68 to 0.75 V). With it the same bench at ss_hot gave count_errors 0 and retime_min_ps 168.9. The model and loop decks do not carry it yet. The model bench's staircase decks at tt in Divider: terminal count too late for the faster ring started from the working point (ibias 1.40 V, xdac.nb 0.72 V).
