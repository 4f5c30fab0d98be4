# Detector threshold balance

The first pass read early for r arriving up to 48 ps after en, because its clock path (two inverters and half the trim bank) was slower than its data path. A bang-bang loop settles where the detector flips, so the ring would have run late at the gate.

Three attempts did not work. A static reference for the NMOS sense amplifier at the replica's trip point (about 0.75 V) left the input pair barely on, and the amplifier did not resolve. A PMOS-input sense amplifier stalled with its internal nodes near 1 V, because the cross-coupled PMOS sources sat well below their n-well and their threshold rose. Trim capacitors on the node after the first clock inverter, driven by the minimum inverter that en can afford, slowed the clock by 150 ps at code 16.

The working design drives the trim bank from a 3.5/1.75 µm clock inverter and gives the data path a matching second stage (xd) with six always-on trim-type units, so that both paths end in an inverter driving switched MOS capacitors. The fixed units set the code-16 threshold. Because both paths scale alike, the threshold moved by only a few ps over the corners when the ring ran near 1 GHz at each corner. Note that the threshold depends on the shape of the r edge, so the bench uses the ring's own edge near 1 GHz rather than a PWL ramp.
