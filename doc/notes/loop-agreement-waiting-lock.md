# Loop: model agreement with the ring waiting at the gate

The loop bench (`signoff sim signoff/pll.toml loop`, commit 24d754c, schematic) now runs at every corner. Its agreement of update counts with the model is 9.1 % at tt, 27.8 % at ss_hot and 42.9 % at ff_cold, against 20 %.

| Corner | transistors, early and late start | model, early and late start | agreement |
|---|---|---|---|
| tt | 12, 14 | 11, 15 | 9.1 % |
| ss_hot | 12, 13 | 10, 18 | 27.8 % |
| ff_cold | 10, 16 | 7, 19 | 42.9 % |

The early starts agree within 2 or 3 updates. The late starts part in their first windows. At ss_hot the transistors ran 37.9, 62.4, 68.4, 36.6 and 46.3 ps late and then fell about 7 ps a window, while the model ran 56.1, 102.1, 85.7 and 81.2 ps late and fell about 3.3 ps a window, so it turned 5 windows later.

## Late side of the held staircase

The model takes its carry c(x) from the held staircase, and every corner's staircase holds a step on its late side:

| Corner | codes | restart error | en low |
|---|---|---|---|
| tt | 288, 287 | 109.9, 157.1 ps | 293, 246 ps |
| ss_hot | 96, 95 | 54.9, 104.8 ps | 293, 244 ps |
| ff_cold | 416, 415 | 74.1, 115.6 ps | 373, 332 ps |

One code moves the window end by about 4.5 ps, so each step holds about 40 ps that the code does not explain. At tt the window that ends at the step (it starts 110 ps late) runs its second to fourth cycles 24, 9 and 7 ps long. Windows starting later than that run as evenly as those before it. The window that ends 105 ps late at ss_hot is followed by three windows of 97 to 102 ps, so c(x) there is almost flat from 55 to 110 ps.

The loop's late start begins 60 ps late, so it meets that region in its first windows. There the transistors' errors (62.4, 68.4 and then 36.6 ps at ss_hot) do not follow the staircase's c(x), which holds the step as a function of the error, and the model does. The long cycles seem to depend on the state that the late window leaves (en's low time fell to about 245 ps at tt and ss_hot, where the step came), not on the error alone, which the plant cannot carry. They were not traced to a block. The cells before, whose en rose more slowly and later, overran at tt at 146 ps late without such a step.

This is the first attempt on the cells that lock with the ring waiting. The row stays in `signoff/pending` with these figures.
