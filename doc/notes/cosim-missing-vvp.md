# Missing logic is only a warning

When the `.vvp` file named by `ctrl_io`'s `vvp` parameter cannot be opened, ngspice prints "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 26/0", runs the whole transient with the logic outputs undefined, and exits with 0. A port list that no longer matches the module gives the same warning with other counts.

You must pass an absolute `vvp` path from a command bench, because the bench runs in its own folder and the default `build/rtl/pll_ctrl.vvp` is relative to the project root. A bench that uses `ctrl_io` must fail when its ngspice log contains either message. `cosim_check.sp` also fails in that case, because its reset-value check reads code 0 in place of the preset.
