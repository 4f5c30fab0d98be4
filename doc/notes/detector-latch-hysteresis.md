# Detector hysteresis from the latch load

With the set-reset latch gates hung directly on the sense amplifier outputs, the code-16 threshold depended on the previous decision. At tt, with a 150 ps PWL r edge, it was -10.7 ps after a late decision and +5.4 ps after an early one, 16 ps of hysteresis. The latch gate capacitance seen from outa and outb depends on the stored state, so the sense amplifier had a different load on each side in each state.

Two minimum inverters (ea, eb) now buffer the sense nodes, and the latch is a NOR pair driven by them. The inverters see the same precharged input at every decision, so their load does not depend on the latch state. The hysteresis fell to 0.4 ps at tt, measured by the detector bench at tt from the schematic.
