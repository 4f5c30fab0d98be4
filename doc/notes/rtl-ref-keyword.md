# Reference clock port name

`ref` is a reserved word in SystemVerilog, so `iverilog -g2012` rejects it as a port name. The clock port of `pll_ctrl` is `ref_clk`, and the SPICE net stays `ref`. The d_cosim connection is by position, so the name difference does not reach the decks, and `tests/test_rtl.py` maps `ref_clk` to `d_ref` when it compares the port list with `cells/ctrl_io.spice`.
