# Prescaler phase after power-up

The prescaler has no preset. The counter presets while en is low, but the prescaler's own state comes from power-up, so the first window can hold M + 1 or M - 1 cycles. In the whole transistor deck at tt (loop bench, schematic, code 224 in band 3, logic held in reset) the operating point left the prescaler in the phase that gave 21 cycles. The first window then ended about 0.9 ns late, every restart edge found en still high, and the ring ran 181 cycles without a halt until the 60 to 100 ps a window by which it was early had worked the lateness off, nine windows later. At a code near 1 GHz that lateness would never have worked off without the loop, which must then pull the ring well away from its lock point. With the prescaler's first-stage output started low as a hint to the operating point (`.nodeset`), the first window held 19 cycles in a plain ngspice run, but under the sign-off tool's start-up file the operating point went the other way and the first window merged with the second (loop bench, tt, code 208). Held low during the operating point (`.ic v(xpll.xprescaler.q1b)=0`), the first window held 20 cycles and so did every later one.

The loop bench starts from that phase. The design still lacks the preset: the prescaler must be preset with the counter while en is low, so that a window after power-up or after cal mode holds exactly M cycles. That needs a load input on the prescaler, a change to its port list, and is open.

The prescaler is now preset under rst with the rest of the divider (see Reset of restart, prescaler and counter), and the loop bench no longer sets its phase.
