# Outputs before the first reference edge

The first version of `pll_ctrl` took its TRACK flag straight from the reset synchroniser. An asynchronous reset flop only reacts to an edge of `rst_n`, so a reset that was low from time 0 left the flag, and with it `dac`, `band`, `ratio` and `enb`, unknown until the first `ref` edge. The flag is now gated with `rst_n`, so every output shows its reset value from time 0, and the testbench checks for unknown outputs before the first edge.

Icarus 13 returns 1 for `$isunknown` of some concatenations even when every bit is known (`{a, b}` with a 4-bit `a` and a 1-bit `b`, for example), which made the same check fail on good outputs. The testbench reduces the concatenation with XOR and compares it with `1'bx` instead.
