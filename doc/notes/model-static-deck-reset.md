# Model bench decks with rst

Once rst joined restart, prescaler and counter, the model bench's whole-deck decks (logic replaced by sources) failed twice at tt (`signoff sim signoff/pll.toml loop --corner tt`, schematic).

The first version released rst at 5 ns, in the middle of the reference's high phase. en rose at once and never fell again, so the staircase run held no window ("no restart edge raised en within reach"). The logic releases rst just after a reference edge, so the decks now release it at 12.4 ns, after the 12 ns edge, and the first restart is the one at 32 ns.

The second run failed on that first restart: the ring waits armed under rst with r high, so the window it opens has no arriving r edge ("the window ... has no r edge before g falls"). The bench now counts restarts only once r has risen, in the model decks and in the loop decks alike, with pytest cases for a ring that waits, one that runs, and one that never runs.
