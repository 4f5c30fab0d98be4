# Unit-cell multiplier

The DAC's unit current source is a subcircuit whose copies are set by a parameter. Named mult, the parameter never reached the m= of the transistors inside, so the 84-unit fixed current came out as a single unit, 1.5 uA instead of 129 uA (DAC deck with ictl held at 1.15 V, tt, schematic), with no warning from ngspice. The parameter is now called units, and the bench's DC table confirms the full current at every code.
