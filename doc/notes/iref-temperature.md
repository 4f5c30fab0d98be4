# Reference temperature coefficient

The kit's xhigh_po model applies its temperature coefficient to a resistor whose value is an expression, and ngspice applies no coefficient there. In simulation an xhigh_po resistor reads the same from -40 to 125 C, while high_po rises 8.6 % (resistor deck, tt, schematic). Only high_po can then move the mix.

The first mix (7 um of high_po, 3 um of xhigh_po) kept the reference current within 3 % of flat, but the ring itself runs about 11 % faster from -40 to 125 C at a fixed current. At band 3, code 406, its frequency moved from -5.6 % to +4.8 % of the 27 C value (reference, DAC and ring deck at tt, schematic), outside the ±5 % budget at -40 C.

The resistor is now 26 um of high_po with 0.4 um of xhigh_po, about 30 kohm. The current falls from 20.7 uA at -40 C to 19.7 uA at 27 C and 17.6 uA at 125 C, which held the same band and code of the ring of that time at -4.5 % and +2.8 %. That figure does not carry over to later rings, and no bench of the project runs the present ring over temperature at a held code.
