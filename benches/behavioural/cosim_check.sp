* Logic interface check

* Run from the project root after make rtl
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/ctrl_io.spice
.param vdd=1.8
.temp 27

vsupply vdd 0 {vdd}

* Reference at 100 MHz through a 50 ohm source, first edge at 2 ns
vref ref_src 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rref ref_src ref 50
cw_ref ref 0 10f

* Restart phase, 150 ps after ref, high from a restart edge to the mid-window edge
vphase phase 0 pulse(0 {vdd} 2.1n 100p 100p 9.9n 20n)

* Reset released at 30 ns. The presets are written at the 32 to 62 ns edges, TRACK starts at
* 82 ns and drops its first decision, so the first step is window 3's at 112 ns
vrst rst_n 0 pwl(0 0 29.9n 0 30n {vdd})

* Decisions settle 1.5 ns after each restart edge (window w starts at 42 + 20w ns)
* Windows 0-5 late, 6-15 early, 16-19 late, 20 early, 21 late, 22-23 early, 24 late, 25 on early
vearly early 0 pwl(0 0 163.45n 0 163.55n {vdd} 363.45n {vdd} 363.55n 0
+ 443.45n 0 443.55n {vdd} 463.45n {vdd} 463.55n 0 483.45n 0 483.55n {vdd}
+ 523.45n {vdd} 523.55n 0 543.45n 0 543.55n {vdd})

* Window 22 overruns, which must count as late although early is high
voverrun overrun 0 pwl(0 0 482.1n 0 482.2n {vdd} 502.1n {vdd} 502.2n 0)
vcount count 0 0

* Logic in track mode near mid code, away from the 10 % and 90 % codes where it would hop
* The rails are covered by the cocotb bench. Icarus runs once a process, so a second ctrl_io
* in the same deck crashes ngspice.
xctrl vdd 0 ref rst_n early overrun phase count
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ cal freerun ratio4 ratio3 ratio2 ratio1 ratio0 enb rst
+ ctrl_io mode=2 dac_preset=500 band_preset=5 trim_preset=16 ratio_set=13 vvp="build/rtl/ctrl_preset.vvp"

* Load every output with a typical block input
.subckt check_load a
cw_a a 0 5f
.ends check_load
xload_dac9 dac9 check_load
xload_dac8 dac8 check_load
xload_dac7 dac7 check_load
xload_dac6 dac6 check_load
xload_dac5 dac5 check_load
xload_dac4 dac4 check_load
xload_dac3 dac3 check_load
xload_dac2 dac2 check_load
xload_dac1 dac1 check_load
xload_dac0 dac0 check_load

.control
set num_threads=1
option method=trap
tran 20p 1.2u 0 20p

* Decode the buffered outputs
let half = 0.9
let code = (v(dac9) gt half)*512 + (v(dac8) gt half)*256 + (v(dac7) gt half)*128
+ + (v(dac6) gt half)*64 + (v(dac5) gt half)*32 + (v(dac4) gt half)*16 + (v(dac3) gt half)*8
+ + (v(dac2) gt half)*4 + (v(dac1) gt half)*2 + (v(dac0) gt half)
let band = (v(band4) gt half)*16 + (v(band3) gt half)*8 + (v(band2) gt half)*4
+ + (v(band1) gt half)*2 + (v(band0) gt half)
let ratio = (v(ratio4) gt half)*16 + (v(ratio3) gt half)*8 + (v(ratio2) gt half)*4
+ + (v(ratio1) gt half)*2 + (v(ratio0) gt half)
let trim = (v(trim4) gt half)*16 + (v(trim3) gt half)*8 + (v(trim2) gt half)*4
+ + (v(trim1) gt half)*2 + (v(trim0) gt half)
let late = ((v(overrun) gt half) + (v(early) lt half)) gt 0
let powered_down = v(enb) gt half
let reset_out = v(rst) gt half
let modes = (v(cal) gt half) + (v(freerun) gt half)
linearize code band ratio trim late powered_down reset_out modes

* Round away the interpolation that linearize adds
let code = floor(code + 0.5)
let band = floor(band + 0.5)
let ratio = floor(ratio + 0.5)
let trim = floor(trim + 0.5)
let late = floor(late + 0.5)
let powered_down = floor(powered_down + 0.5)
let reset_out = floor(reset_out + 0.5)
let modes = floor(modes + 0.5)

* Sample on the 20 ps grid
let grid = 20p
let errors = 0

* Check the presets shown in reset at 20 ns and the written ones in TRACK at 95 ns
let at_reset = floor(20n/grid)
let at_release = floor(95n/grid)
if code[at_reset] <> 500 | powered_down[at_reset] <> 0 | reset_out[at_reset] <> 1
  echo "FAIL: reset values"
  let errors = errors + 1
end
if band[at_reset] <> 5 | ratio[at_reset] <> 13 | trim[at_reset] <> 16
  echo "FAIL: presets in reset"
  let errors = errors + 1
end
if powered_down[at_release] <> 0 | modes[at_release] <> 0 | code[at_release] <> 500 | reset_out[at_release] <> 0
  echo "FAIL: released state"
  let errors = errors + 1
end
if band[at_release] <> 5 | ratio[at_release] <> 13 | trim[at_release] <> 16
  echo "FAIL: presets after release"
  let errors = errors + 1
end

* Step through the tracked windows
let expected = 500
let window = 3
while window < 58
  let restart = 42n + 20n*window
  let before = floor((restart - 0.5n)/grid)
  let after_restart = floor((restart + 3n)/grid)
  let decision = floor((restart + 9.5n)/grid)
  let after_mid = floor((restart + 13n)/grid)

  * No change across the restart edge
  if code[after_restart] <> code[before]
    echo "FAIL: code moved on the restart edge of window $&window"
    let errors = errors + 1
  end

  * One step on the mid-window edge, saturating
  if late[decision] = 1
    let expected = expected + 1
  else
    let expected = expected - 1
  end
  if expected > 1023
    let expected = 1023
  end
  if expected < 0
    let expected = 0
  end
  let got = code[after_mid]
  if got <> expected
    echo "FAIL: window $&window got $&got, expected $&expected"
    let errors = errors + 1
  end
  let window = window + 1
end

* Check that settings held
let at_end = floor(1.19u/grid)
if band[at_end] <> 5 | ratio[at_end] <> 13 | trim[at_end] <> 16 | modes[at_end] <> 0
  echo "FAIL: settings moved while tracking"
  let errors = errors + 1
end

echo "cosim_windows = $&window"
echo "cosim_dac_final = $&expected"
echo "cosim_errors = $&errors"
if errors > 0
  quit 1
end
quit 0
.endc

.end
