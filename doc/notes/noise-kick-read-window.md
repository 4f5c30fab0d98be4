# Noise bench: too few edges to read a kick

The impulse-sensitivity runs read each kick's settled shift from the mean move of the g, s and r edges between 0.9 cycles after the kick and the next kick. The kicks were spaced so that this read window was at least half a cycle long. With the redesigned ring, at its 1 GHz band and code at tt (band 7, code 361), one kick into g left only two edges in its window, and the model bench stopped with "kicks into g: too few edges between 26.74 and 27.32 ns".

A cycle holds six edges (g, s and r, rising and falling), and they are not evenly spaced, so half a cycle can hold two. The read window is now 0.8 of a cycle, which holds at least three wherever it falls. The kicks lie 0.3 of a cycle further apart, and the kick runs grow by about a fifth.
