# Detector threshold after the ring's speed-up

The detector's threshold at trim code 16 is set by always-on trim-type units on the data path's second stage (xd), so that the ring must wait at the gate before the detector reads early. With the redesigned ring, whose r edge is faster, the six units that gave -7.4 ps at tt before gave -2.7 ps (detector bench at tt, schematic), outside the project's window of -15 to -3 ps.

One unit moves the threshold by about 10 ps, most of it from its switch's drain, so a whole unit was too coarse. Eight units gave -23.3, -25.7 and -25.5 ps at tt, ss_hot and ff_cold. A seventh unit with half a unit's capacitor gave -11.0, -12.5 and -13.4 ps. The seventh unit now has the least MOS capacitor (0.42 by 0.15 µm), and the bench gives these figures (`signoff sim signoff/pll.toml detector --corner C`, schematic):

| Corner | threshold_ps | trim_step_max_ps | decision_ps |
|---|---|---|---|
| tt | -9.85 | 3.47 | 489 |
| ss_hot | -11.42 | 3.91 | 675 |
| ff_cold | -12.04 | 3.03 | 368 |
