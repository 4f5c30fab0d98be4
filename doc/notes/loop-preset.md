# Preset code for the transistor loop

The first transistor loop run at tt (loop bench, schematic) preset the code from the ring bench's 1 GHz code (band 3, code 381) plus 16 codes, meaning to start 60 ps early. The first windows were 280 ps early instead. In the whole deck the ring ran about 1.1 % faster than in the ring bench at the same code: 989 ps against 1000 ps at code 381 (whole deck, logic held in reset). The ring bench loads g and r with fixed estimates (12 fF and 7 fF), while the real buffer, prescaler, detector and restart load them differently, and the band bank drifts for its first microsecond (ring-bank-drift.md). At 3.8 ps a code the loop then needed over 70 windows to recover, beyond the run.

The loop bench now runs the whole deck for 150 ns with the logic held in reset at the ring bench's code, takes the window-length error of its windows (the wait of an early ring, or the growth of a late ring's lateness), and moves the code by that error over the ring bench's ps per code before it places the two presets 60 ps either side.
