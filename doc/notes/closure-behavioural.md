# Loop closure with behavioural stand-ins

The loop was first closed at tt with every block a stand-in: iref, dac, ring, detector and buffer as behavioural subcircuits in benches/behavioural/, and restart, prescaler and counter as Verilog in the same Icarus top as pll_ctrl (ngspice runs one Icarus co-simulation a process, see cosim-single-icarus.md). Run with `python3 benches/behavioural/closure.py` (5 ps steps, 0.9 us early start, 1.2 us late start), measured by the loop bench's own analysis.

## Failures met

1. The restart stand-in halted the relaunched window. A late window whose M-th r falling edge came just before the restart edge was retimed after the request had cleared the retime flop, so en fell right after the relaunch and the ring waited a whole window (the failure of review row R3, seen at 347 ps late). Fix: the retimed value is dropped if a request is pending when it lands. The transistor restart must have the same property, and its overrun check covers it.
2. With the detector deciding at the gate's own threshold (stand-in sampling quantised by 20 ps steps), the loop settled with the ring arriving late at the gate. A late window carries its error into the next, so the bang-bang loop became a double integrator and hunted: the early start held windows with up to 99 ps of error while the code swung by 13 codes. Fix: the detector must read early only when r arrives a few ps before en, so the lock point lies on the early side, where the plant has no memory. The stand-in sees r 10 ps late; the transistor detector sets this offset by design and by trim (detector-threshold-balance.md).
3. The number of updates to recover was first taken from the sign of the restart error, which never turns when the detector offset keeps the lock point early. It is now the number of updates made before the DAC code first moves the other way, which is what the logic sees.

## Result

| Start | Updates to recover | Largest held error | f_out | Retime margin | Spur | Overruns |
|---|---|---|---|---|---|---|
| 60 ps early | 13 | 11.3 ps | 1000 MHz | 310 ps | -41.8 dBc | none |
| 60 ps late | 26 | 12.5 ps | 1000 MHz | 310 ps | -42.7 dBc | 14 windows, none lost |

These figures are from the stand-ins (model-level behaviour of the blocks, not the schematic). The late start takes twice the updates of the early one, as the late-side carry predicts.
