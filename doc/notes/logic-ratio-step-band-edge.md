# A ratio step from 1000 to 950 MHz that leaves the band

With the typical plant (`tests/cases/plant_typical.json`, model), the band search keeps band 3 for 1 GHz, which runs from 947 MHz at code 102 to 1103 MHz at code 921. Its count at code 102 read 122, and 122 × 20 is more than 128 × 19, so a step to M = 19 lies outside the measured span and the logic ran the band search again (about 120 µs). The logic was right by its rule, and the bench case expected a step within one band. The case now runs on the plant scaled to 0.97, where band 3 holds 1000 MHz near mid code and 950 MHz well inside its span.

Note that the relock row assumes 1000 and 950 MHz in one band. Whether they are depends on where the band search puts 1 GHz at each corner, which the model bench must show.
