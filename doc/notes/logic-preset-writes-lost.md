# Preset writes lost in d_cosim

The first short run of the loop deck through `ctrl_preset` (tt, schematic, 150 ns, hold mode at code 208 and track mode at code 224 in band 3) showed code 512 and band 16 on the logic's outputs once rst fell at 72 ns, in place of the presets. The wrapper advanced its write counter on the falling edge of the reference. The deck releases rst_n at 15 ns, between the rising edge at 12 ns and the falling edge at 17 ns, so the counter moved past the CODE write before the first rising edge that could take it, and CODE was never written.

The counter now advances on the rising edge that takes a write. `tb/ctrl_preset_tb.sv` releases reset between edges in both modes and checks the codes after the writes, and `tests/test_rtl.py` runs it on the wrapper and on a copy with the falling-edge counter, which gives 4 mismatches.

An earlier deck released rst_n at 1 ns, before any reference edge. The logic's flops are reset by the falling edge of rst_n or by a clock edge while it is low, and neither came, so its outputs stayed unknown, every dac bit read high and the ring stopped after 8 cycles. The deck now holds rst_n low over the edges at 2 and 12 ns.
