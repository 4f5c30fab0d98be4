# Trim search direction

The trim search was first written for a detector whose threshold moves earlier with a larger trim code, which was the sign of the model plant at the time. The detector bench shows the opposite: a larger code loads the sampling clock, delays it and moves the threshold later (-7.4 ps at code 16, about -4 ps at code 17, tt, schematic), and the plant was given that sign (trim step -3.47 ps). Run on a clean clone by `.ci/run`, the logic bench then found every trim at code 0, the ring locked about 330 ps early, most cases failed, and the bench passed its 5-minute limit.

The search now keeps a bit while half or more of its 64 decisions read late, and uses the last code that reads late plus the signed offset of register TRIM, which leaves the ring waiting 0 to one step at the gate. The bench's own check of the result took the trim step with its sign and could never pass with a negative step, so it now takes its magnitude. `signoff sim signoff/pll.toml logic --corner tt` then gave logic.failures = 0 in 157 s on a loaded machine, and the planted fault `logic_overrun_early` gave 5 failures on a patched copy.
