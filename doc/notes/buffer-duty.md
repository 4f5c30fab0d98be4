# Buffer duty distortion and the input stage

The first version used a 1.68/0.84 µm input inverter. In the buffer deck, driven at 1 GHz with a 50 % input and 150 ps edges, it added +1.0 points of duty at tt, +0.4 at ss_hot and +1.6 at ff_cold, all from the schematic. The falling output path was slower than the rising one. Widening the input pfet to 2.1 µm overshot to −1.3 points at ss_hot, because the input inverter's trip point sets most of the distortion when the input edges are slow.

The input pfet is now 1.9 µm. This gives +0.2 points at tt, −0.6 at ss_hot and +0.9 at ff_cold. The input trip point moves differently across the corners, and that spread of about 1.5 points remains.
