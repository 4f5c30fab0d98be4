# Node voltage range

The kit's device documentation (Device Details, 1.8 V NMOS and PMOS FET) gives the operating voltages over which the nfet_01v8 and pfet_01v8 models are valid: VGS and VDS from 0 to 1.95 V and VBS from +0.3 to -1.95 V for the nfet, and the mirror for the pfet. Every body in the IP sits at vdd or vss, so a node above 1.95 V puts more than 1.95 V across a device whose other terminal is at vss, and a node below -0.3 V forward-biases an nfet junction past 0.3 V. The nodes bench (`benches/nodes.py`, `model/nodes.py`) saves every node of the IP in the whole deck and judges its highest and lowest voltage against those two levels (rows node_high and node_low).

## Bench

| Run | Deck | Time |
|---|---|---|
| nodes_windows | band 7, code 321, trim 16, M = 20, rst released after the 12 ns reference edge, five restart windows with the fine steps at the gate | 134 ns |
| nodes_freerun | band 0, code 1023, trim 16, freerun from 1 ns, rst released as above | 30 ns |

Both decks are the model bench's whole deck (reference through a kit clock buffer with 100 ps edges, out into 0.5 pF, codes through the logic's bridges and kit buffers), written with `save all` to a binary raw file. A node of the IP is one of its ports or any node under xpll, so the bench's own drivers are left out. The bench logs the six worst nodes of each run with the time that each spends beyond the range, and reports the highest and lowest node and how many nodes lie beyond each level.

## Failure

On the cells of commit 7b25d2a (`signoff sim signoff/pll.toml nodes`, schematic):

| Corner | Highest node | Lowest node |
|---|---|---|
| tt | tcq, 2.336 V | xcounter.xcarry2b.m2, -0.463 V |
| ss_hot | tcq, 2.168 V | xcounter.xfterm.x, -0.340 V |
| ff_cold | tcq, 2.473 V | xcounter.xcarry2b.m2, -0.517 V |

tcq, the retime flop's output in the restart cell, floats high while the ring waits. With rb low the flop's y node is precharged, so neither its output pfet nor its clocked nfets conduct, and only the preset pfet holds q under rst. At the restart edge holdb falls and en rises through restart_drive, whose tcq nfet had its drain on en. en's rise coupled through that device's overlap into tcq, which rose until the output pfet's drain junction clamped it, 0.5 to 0.6 V above vdd. tcq also drives the runin NOR2, whose nfet then saw up to 2.47 V from gate to source.

The counter's nfet stacks had nodes that an input isolated at vss and the next falling gate pulled below it: the three-nfet carry gate (c2, c1, c0), the mc gate with c0's nfet at vss, and the terminal compare NAND4, all of whose inputs toggle within a window. The TSPC flops' x node floats low while clk is high, and a falling d couples it below vss through the first nfet (-0.34 V in the terminal flag's flop at ss_hot).

On the pfet side every stack node that a rising input isolates at vdd is lifted 0.15 to 0.3 V above it: the first stage of every TSPC flop (x1, between the d and clk pfets), the counter's tc gate, the pfet stacks of NOR gates, and the detector's latch, where a decision that repeats the held state isolated the node under its rising input for a third of every window.

## Fix

| Cell | Change |
|---|---|
| restart_drive | tcq's nfet at vss and holdb's at the output, so en's rise no longer reaches tcq through a drain |
| restart | the blocks gathered by a NAND3 of their complements (phasefallb, doneb, rstb) in place of the NOR3 and inverter, whose pfet stack floated under rst |
| counter carry gate | NAND2 of carry1 and c2, c2 at vss |
| counter mc and first gates | the static ratio0 at vss in the NAND3, c3 at vdd in the NOR3 |
| counter terminal compare | NAND4 with a 0.42 by 0.42 µm pfet capacitor on each stack node (counter_next) |
| counter_flop_high | a 0.42 by 0.3 µm pfet capacitor on x |
| detector latch | the held state's pfet at vdd, the pulsed input's at the output |

## Result

The cells of commit 09baefe (CI run of commit 8f1b423, schematic, 400 nodes):

| Corner | Highest node | Nodes above 1.95 V | Lowest node |
|---|---|---|---|
| tt | xcounter.xtc.m1, 2.075 V | 22 | xrestart.xsample.m2, -0.271 V |
| ss_hot | xcounter.xf0.x1, 1.895 V | 0 | xrestart.xdone.m2, -0.268 V |
| ff_cold | xrestart.xrunin.m1, 2.174 V | 130 | xcounter.xs3.m3, -0.279 V |

tcq now peaks at 1.98 V at ff_cold (the bench's two decks run outside signoff on these cells, schematic), with the rest of the restart cell's outputs, and node_low is met at every corner. node_high is met at ss_hot and missed at tt and ff_cold. At tt the nodes above 1.95 V are the pfet stack nodes listed above (the TSPC flops' x1, the tc gate, the NOR gates of the counter and the restart cell), 0.05 to 0.13 V over. At ff_cold the supply is 1.89 V, 60 mV below the level, and a gate output that its input's edge couples above the supply passes it as well. The 130 nodes there include outputs such as the counter's cb2 and the restart cell's phasefall, and the trim inputs, which the trim switches' gates lift to 2.01 V through the bench's 1 kΩ source. node_high stays in `signoff/pending`.

## Other rows

The en driver's order moves the restart spur, which is a listed miss. The loop bench read -26.00, -24.21 and -24.64 dBc at tt, ss_hot and ff_cold on these cells (CI run of commit 8f1b423, schematic) against -26.20, -23.87 and -25.02 dBc in the CI run of commit 661e90a, so ff_cold now misses -25 dBc by 0.36 dB and ss_hot comes 0.34 dB closer. With the tcq nfet back at the output and every other change kept, ff_cold read -25.01 dBc, and with the tcq nfet widened to 4.5 µm at vss it read -24.65 dBc (`signoff sim` of the loop bench on copies of the cells). The held lock's error at ff_cold went from 13.6 to 16.5 ps. Every other row met before is met at every corner in the same CI run.

## Attempts on node_high

1. The TSPC flops' first stage with its clock pfet at vdd and its d pfet at x, in the restart cell and the counter, with rst at the top of the block NOR3 and gb at the bottom of the low gate (tt). The x1 nodes did not come down (xcounter.xf1.x1 2.003 to 2.091 V, xf0.x1 2.028 to 2.066 V), because the clock's rise now lifts x1 while the d pfet isolates it, and the block gate's m2 rose to 2.133 V and the low gate's m1 from 1.995 to 2.037 V. Not taken.
2. The terminal compare as a NOR3 of two NAND2 halves and term, with term's pfet at the output and then at vdd (ff_cold). Its nfet nodes stayed within -0.3 V, but the NOR3's pfet stack rose to 2.168 and 2.213 V against 2.034 V for the NOR2 that follows the NAND4. The NAND4 with capacitors on its stack nodes was taken instead. The NAND4 with its inputs reversed pulled its nodes to -0.59 V.
3. A weak keeper on tcq, a 0.42 by 1 µm pfet from vdd whose gate is en (ff_cold). tcq rose to 2.050 V at the restart edge against 1.978 V without it, because en's rise now couples through the keeper's own gate. Not taken.

A wider y nfet in counter_flop_high (0.84 µm) took its x node to -0.360 V at ss_hot against -0.340 V and was not taken. Each trial ran the two decks of the bench outside signoff on a copy of the cells, with the bench's own deck text.
