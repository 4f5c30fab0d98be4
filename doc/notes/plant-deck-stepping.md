# Plant decks: stepped as the loop deck is

## Symptom

At the same held code the loop deck's ring ran 0.4 to 0.5 ps a cycle faster than the held staircase's (995.66 against 996.07 ps at code 310, tt), so the loop's windows came 10 to 12 ps earlier than the model's plant at every corner, the model turned two or three windows sooner, and model_agreement missed at tt (30.0 %) and ff_cold (22.2 %) in the CI run of commit f9316f7 (Loop: the model turns two windows sooner than the transistors).

## What was measured

Code 302 held in band 7 at tt, the cells of commit 4aa586f, every deck with the fine steps through the gate and a largest step of 20 ps, run outside signoff with the model bench's deck functions. The errors are the settled windows after the two that follow the launch, and the points are those in a window's free-running middle (3 to 17 ns after its restart).

| Deck | restart error | points in 14 ns | points a window |
|---|---|---|---|
| whole deck, code bits from PWL sources (as before) | -1.1 to -1.2 ps | 748 | 1555 |
| the same with one idle adc_bridge on a DC node | -9.6 to -10.1 ps | 1008 | 1925 |
| the same with an adc_bridge sensing ref | -9.3 to -10.2 ps | 1010 | 1926 |
| the same with an idle dac_bridge, or a lone d_inverter | -10.2 to -10.4 ps | 1009 | |
| loop deck, logic in d_cosim holding code 302 (mode 1) | -11.0 to -11.5 ps | 1010 | 1923 |
| loop deck in track, dithering over codes 300 to 303 | -2.6 to -13.7 ps | 1013 | 1931 |

Any XSPICE instance, even a digital gate with no analog port, makes ngspice take about a third more time points throughout the run, and the ring runs that much closer to its converged period. The loop deck always holds one (the co-simulated logic and its bridges), the plant's decks held none. The extra points cost about 32 % more CPU (151 against 199 to 202 CPU-s for the same 117 ns). Raising the largest step does not undo it, because the steps are set by the truncation error and not by the largest step: at 24, 27 and 30 ps the idle-bridge deck still took 950, 930 and 928 points in the same 14 ns, and its error moved to -5.8, -2.3 and -0.4 ps. An explicit `trtol=7` changed nothing.

## Fix

Every whole deck now drives its code bits as the logic does, through an adc_bridge and the logic's output dac_bridge (50 ps edges) into the kit buffers (`whole_deck` in `benches/common.py`). The probe, the staircase and the free-running tuning from which the model reads its plant therefore step as the loop deck does.

The model bench checks it at every corner. Beside the probe it runs the loop deck with the logic holding the probe's code (`hold_windows`), and prints the mean of windows 3 to 5 after the launch less the probe's (`deck_offset_ps`). The project's row deck_match holds it within ±2 ps.

## Results

`signoff sim signoff/pll.toml model --corner tt` (schematic, this commit): the loop deck held at code 331 read -130.6, -131.5 and -130.4 ps where the probe read -129.1, -130.3 and -129.9 ps, so deck_offset_ps is -1.09. The whole deck's threshold moved from -10.90 to -10.48 ps, the flag's margin from 309.4 to 341.9 ps, and relock from 1.26 to 1.20 µs. The other corners and model_agreement are given in the README from the CI run.
