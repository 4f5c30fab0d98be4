# Fastest band at ss_hot

With stage headers at 1.25 times the ictl diode (W = 20 um) and a fixed DAC current of 84 units, the fastest band reached only 912 MHz at ss_hot, code 1023 (ring bench, ss_hot, schematic), against the 1000 MHz that range_high requires. The slow corner loses about 21 % against tt at the same code. The reference current is 20 % lower there, from high-resistance poly and high temperature, and the devices are slow.

The headers were widened to 28 um (1.75 times the diode) and the footers to 7 um to match. This raised the fastest band to 1102 MHz at ss_hot. The wider headers starve the ring less, so the exponent of frequency against current at band 0 fell from about 0.49 to 0.39 (ring sweep deck, ss_hot). The DAC's fixed current was cut from 84 to 72 units so that one code still moves the window end by at least 2 ps there.
