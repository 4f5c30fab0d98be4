# Counter: count toggled on every prescaler cycle

In the first counter the count flop's input gate was wired as an XNOR of count and the pair term instead of an XOR. count then toggled on every prescaler output cycle in which the pair term was low, that is almost every cycle. The divider bench does not look at count, so the fault showed only in the freerun transient (tt, schematic, M = 10), where count changed about every 2.5 ns instead of every second terminal count.

The AOI22 inputs were swapped so that the gate forms the XOR. The same freerun transient then showed count toggling at 29.5, 55.2, 80.7 and 106.3 ns, each within 70 ps of every second tc falling edge, with 10 g cycles between terminal counts.
