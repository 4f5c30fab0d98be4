# One Icarus co-simulation per ngspice run

A deck that held two `ctrl_io` instances, one near each DAC rail, stopped with "This VVP simulation has already run and can not be reused" and a segmentation fault before the transient. Two d_cosim instances that load different `.vvp` files fail the same way, because `libvvp` keeps one simulation per process.

A deck therefore holds exactly one `ivlng` d_cosim instance, which is the one inside `ctrl_io`. Any other Verilog that a loop deck needs, such as behavioural stand-ins for the restart logic or the divider, must be compiled into the same `.vvp` top module, or be written with XSPICE digital primitives, or use Verilator. The `cosim_check.sp` deck now checks the top rail in d_cosim, and the bottom rail is covered by the Icarus testbench `tb/pll_ctrl_tb.sv`.
