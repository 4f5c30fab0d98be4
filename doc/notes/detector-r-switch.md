# Detector input switch on r

The second design pass kept the first pass's cal select, a transmission gate (0.42 µm devices) between r and the replica. With a 150 ps PWL edge on r the threshold at code 16 sat near -9 ps, but with the ring's own edge it moved to -57 ps at tt. The ring's r rises slowly (about 270 ps from 20 % to 80 % at 1 GHz, peaking near 1.6 V), and the switch resistance with the replica's gate load delayed the replica input by about 40 ps on that edge. These figures come from the detector bench deck at tt, from the schematic.

The switch was removed. r now drives the replica directly, and cal selects the replica's en input instead, which is held high in normal mode and follows en in cal mode. In cal mode the halted ring holds r high, so en launches the replica exactly as it launches the restart gate. Without the switch the code-16 threshold on the ring's edge moved to +30 ps, and the data delay was then rebalanced (see detector-threshold-balance.md).
