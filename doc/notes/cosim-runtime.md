# Run-time cost of the logic interface

`ctrl_io` adds the Icarus co-simulation, 26 input and 28 output bridges and 28 kit `sky130_fd_sc_hd__buf_1` cells (112 transistors) to a deck. The figures below come from the schematic at tt, from the stimulus of `benches/behavioural/cosim_check.sp` with the kit loaded through the signoff tt header, for 1.2 µs at a 20 ps maximum step with trap integration and one thread. The times are the transient CPU times that ngspice reports.

| Run | Time points | Transient CPU time |
|---|---|---|
| Sources and output loads only | 62 095 | 0.5 s |
| With d_cosim and bridges, outputs driven by the bridges | 63 408 | 4.4 s |
| With `ctrl_io` as committed, a kit buffer on every output | 63 593 | 85.4 s |

The co-simulation and bridges cost about 4 s a run, and the buffers about 81 s, because their transistors are evaluated at every time point although most outputs are static in TRACK. In a 1.2 µs loop run at 50 steps a cycle you should budget about 85 s a corner for the logic interface on top of the analog blocks. The whole check deck, including about 10 s to load the kit through `.lib`, takes about 95 s.
