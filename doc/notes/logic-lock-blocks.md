# Lock over fixed blocks of windows

The first lock detector judged TRACK in fixed blocks of 32 windows counted from its entry. In the logic bench's ratio step from 20 to 19 (model plant at 0.97 of the typical ring), the first block still held the end of acquisition, with a run longer than 8, so lock came at the end of the second block, 2.03 µs after the write, against the 2 µs of the relock row.

Lock is now judged on the last 32 windows at every window: at least min_changes sign changes among them and no run longer than max_run that ends in them. The loss by overruns uses the same sliding span. The same case then relocked in 1.55 µs.
