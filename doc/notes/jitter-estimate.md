# Random jitter estimate

The specification's jitter row asks for the integrated random jitter of the output at 1 GHz, 10 kHz to 50 MHz with the spurs (the bang-bang tones) left out, at most 12 ps rms (stretch 10), as an estimate from simulated sensitivities and device noise through the model. ngspice has no periodic noise analysis and its devices are silent in a transient, so a noiseless transient never shows random jitter. `benches/noise.py` builds the estimate from three kinds of ngspice run and `model/noise.py` holds the equations. The model bench imports `estimate()` and writes its result to noise.json beside the bench's figures. `make noise` runs the model bench at tt and plots that file.

## Method

All runs hold iref, dac and ring at the 1 GHz band and code, loaded as in the ring bench (12 fF on g, 7 fF on r), schematic, one thread, at most two ngspice processes at a time.

1. **Sensitivity (ISF).** A reference transient runs without kicks at 200 steps a cycle. One transient a node (g, s, r) then adds 40 triangular charge kicks of 20 ps: 32 phases across the cycle at 0.25 fC, and every fourth phase again at 0.5 fC. Each kick lands at least 1.7 cycles after the last. Its settled shift is the mean move of every g, s and r edge from 0.9 cycles after it up to the next kick, against the reference, less the moves of the kicks before it. Shifts settle to about 0.005 ps within half a cycle. The ISF h(φ) is the shift per charge, with phase 0 at r rising.
2. **Device noise.** `.noise` runs at 32 bias points across one cycle of the reference run. The loop is broken by holding g, s and r with DC sources at the waveform's values at each phase, with en held high. Each held node's noise current is read through a 1 Ω current-controlled source, device by device. A device's flicker is its `1overf` generator, and its thermal noise is the rest at 10 MHz. The ring's devices feed the ring sources. The ring's mirror (xmpin, xmpleg, xmnleg), the DAC and iref are read separately, as below. No KLU.
3. **Bias currents.** `.noise` is referred to a current drawn from ictl and from the ring's nbias node, device by device, with the DAC's gate filters in the circuit. The kit's xhigh-po resistors (the DAC's two 553 kΩ filter resistors and 2.7 kΩ in iref) have a voltage-dependent body that ngspice's `.noise` leaves silent. Their 4kT/R is added by hand through the transfer of a current source across each body, and R comes from a copy of each resistor at 0.1 V. Short window-end transients give the move of the 20th r edge per current, ±1 µA at ictl and at nbias, and per code, ±8 codes.
4. **Model.** Each source becomes a timing rate y (edge shift per second): ⟨h² S_i⟩ for thermal noise, ⟨h √S_i(f)⟩² device by device for flicker (slow, so it adds coherently over the cycle), and (∂t_end/∂I / t_end)² S_I for the bias currents. The output edge error is x(t) = z(t) − z(t_w) − c_w(τ). It restarts at every 20 ns window, and the loop subtracts a window-length correction. That correction moves by one code a decision, half a window after the restart that ends the decided window. The decision is linearised (Bussgang: gain √(2/π)/σ_v, with white dither of variance 1 − 2/π), and σ_v and the gain are solved together. The time-averaged output spectrum comes from the window-periodic operator's harmonic transfer functions. The output is integrated from 10 kHz to 50 MHz, leaving out ±2 % around 50 MHz/n for n = 2 to 8, where the bang-bang limit cycles put their tones. `tests/test_noise_model.py` checks the equations against closed forms: a white density through a known ISF, √2 for twice the density, the restarted random walk, band edges and tones. It also checks them against a window-by-window simulation of the linear loop, within 5 %.

`window_jitter_ps` is what is new in each window, var(u_w − u_{w−1})/2, where u_w is the window increment: all of a white jitter and little of a slow wander, which the loop tracks. This is the input that the loop model's x(k+1) = max(0, x(k)) + ΔL(k) + j(k) takes. The whole window-end jitter above 10 kHz is in the JSON as `window_jitter_all_ps`.

## Results at tt

Run: `signoff sim build/noise.toml noise --corner tt` through a scratch configuration that included `signoff/pll.toml` and added the estimate as a bench of its own (schematic, the ring with floating band plates and the binary DAC). operating_point picked band 3, code 381, and the reference period was 998.1 ps. The window end (20th r rise) came at 20.28 ns, and one code moves it by 3.85 ps. Window-end moves per current: −81.1 ps/µA at ictl and +41.9 ps/µA at nbias. ISF peaks: 5.09 (g), 7.04 (s) and 6.25 (r) ps/fC. Twice the charge changed the ISF by at most 1.0 % of its peak. Loop: linearised gain 0.466, error at the detector 6.58 ps rms. The bench took 173 s from start to end, 42 s of it for the operating point and 131 s for the estimate, on an 8-core machine whose load stood near 9 from other runs.

| Source | Output jitter, 10 kHz to 50 MHz (ps rms) | Window-end jitter, new each window (ps rms) | Budget (ps rms) |
|---|---|---|---|
| Ring thermal | 1.45 | 2.22 | 5 (over a window) |
| Ring flicker | 1.02 | 1.32 | 5, with the DAC and starving current, after the loop |
| DAC and starving current | 2.77 | 4.06 | (as above) |
| Bias chain (DAC input diodes and gate filters) | 0.58 | 0.52 | 3 |
| Reference current (iref) | 0.07 | 0.06 | (in the bias chain) |
| Loop dither (linearised bang-bang) | 1.42 | (the model makes its own) | 3, with the detector |
| **Total** | **3.63** | **4.84** | 8.7 |

The estimate, 3.63 ps rms, meets the 12 ps limit and the 10 ps stretch. The largest source is the DAC and starving current. By device (output ps rms, each alone): the DAC's fixed 72-unit source `xdac.xufix.xmu` 1.71, the ring's nbias diode `xring.xmnleg` (4/0.35 µm) 1.56, the ring's ictl diode `xring.xmpin` 0.95, and the nbias leg `xring.xmpleg` 0.52. These are flicker below about 1 MHz and thermal above. The biggest ring devices are the stage footers (`xmnfg`, `xmnfr`, thermal, about 0.6 each) and the s inverter's NMOS switch (`xmns`, flicker, 0.58). In the bias chain the DAC filter resistor body `xdac.xrb` gives 0.58 on its own: its 553 kΩ puts 95 nV/√Hz on the unit gates below 290 kHz, which the loop mostly removes.

The whole window-end jitter above 10 kHz is 8.0 ps rms, mostly slow DAC and bias wander. The loop follows it, and the restart keeps it from building up past one window.

## Check against a noisy transient

This is a development check, not run by the bench. A seeded random current (`trrandom`, Gaussian, 2.5 µA rms in 10 ps slots, one-sided density 1.25e-22 A²/Hz) was driven into node s, and in a second run into node g. The ring was band 3, code 208, tt, 600 ns, 200 steps a cycle. The phase diffusion of the r rises, from sums of two to ten successive period deviations after a smooth trend is removed, came out at 0.96 ± 0.08 (s) and 1.07 ± 0.08 (g) times the rate that the kicks' ISF (from a development estimate at the same code) gives for that density. Single periods read 0.82 for s, because a kick on s takes a little more than a cycle to settle (successive periods correlate by 0.11). The ISF holds the settled shift, which is what accumulates.

## What the estimate leaves out

- **The detector's decision noise.** The sense amplifier is not simulated for noise. Its noise reaches the output only through the loop's correction, with the same shape as the dither. Through the same loop, each 1 ps rms of decision noise would add 0.29 ps rms to the output (`detector_ps_per_ps` in the JSON), so even a few ps of it would stay under 1 ps in quadrature.
- **The reference clock's own jitter.** It is outside the block and no figure is given. It passes to the output directly at each restart.
- **The restart path and divider.** The divide-by-two, restart request, en buffer and the gate's en input are not simulated for noise. The counter and prescaler only halt the ring and do not time the output edges.
- **The late-window carry.** The model is linear. A late window carries its error into the next, x(k+1) = max(0, x(k)) + …, and that is not included. The dither is treated as random noise, so a loop that limit-cycles, with noise small against a step, would put tones where the estimate has noise.
- **Quasi-static bias points.** The held nodes are at DC, so the stages' inner nodes (hg, fg, na, nb) sit at their DC values, not their values mid-transition. The launch cycle after a restart is taken to have the same ISF as the free-running cycle. The output is treated as a continuous phase, not sampled at its edges.
- **Other conditions.** Mismatch, the other corners (the model bench will run the estimate once per corner), layout, and the band plates' drift: the operating point and the bias points come from the first 100 ns after power-up, which reads the ring 2 to 3 % slow (`ring-bank-drift.md`).
- **The next stages' own noise**, such as the buffer and the prescaler's input. They are modelled as load capacitance only.

## What would bring it down

Nothing needs to come down at tt. If the other corners or the missing sources push the estimate up, the cheapest reductions are these. They are for the owners of the DAC and ring to weigh; no circuit was changed here.

- A larger nbias leg (`xring.xmnleg`, now 4/0.35 µm) lowers its flicker, which falls with gate area.
- A larger fixed DAC source (`xufix`) and ictl diode (`xmpin`) do the same.
- A smaller tracking step lowers the dither, which scales about with the step (3.85 ps now), at the cost of relock time.
- A lower-value filter resistor with a larger capacitor would lower the filter resistor's share, though the loop already removes most of it.

## Run time

The estimate itself took 131 s of wall time at tt (122 s on a lighter-loaded machine): the reference and window-end runs side by side, then the three kick runs and the `.noise` run two at a time, and about 10 s of analysis. The bench folder holds about 40 MB, most of it in the 101 binary noise files, which are kept so that the analysis can be repeated without simulating.
