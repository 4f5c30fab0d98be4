# Counter: terminal count missed at M = 10, ff_cold

The divider bench at ff_cold (schematic, band 0, DAC code 960) counted 20 cycles in every window at M = 10, while M = 11 to 20 were exact. The fault is not in the counter or the prescaler. A run of the bench deck with M = 10 alone showed the counter stepping 1 to 5 on the prescaler output and tc rising in cycle 10 of every window, 125 ps before the r fall that should retime it, exactly as it does in cycle 20, where the retime succeeds.

The tc in cycle 10 is lost in the restart cell. There, tc is ignored while the restart request is set, and the request is held for the whole high phase of ref and then until the next g fall. In this run the ring period is 539 ps, so cycle 10 ends 5.46 ns after the restart edge of ref. The request holds until 5.49 ns (ref falls at 5.03 ns, g falls at 5.29 ns, and the request releases 190 ps later), so the sampled tc input falls only 15 ps before rb rises and the retime flop does not set. The window then runs on to the terminal count of cycle 20. M = 11 ends at 6.0 ns and is counted. At tt and ss_hot the ring is slow enough that no terminal count comes that early.

Two variants of the same deck, with the counter and prescaler unchanged, confirm the cause. With DAC code 512 the ring slows, tc rises 5.67 ns after the restart edge, and en falls after exactly 10 cycles. With code 960 and the ref high phase cut from 4.9 ns to 1.9 ns, the request releases 2.29 ns after the restart edge, and en again falls after exactly 10 cycles.

No change in the counter can recover this tc, because the restart cell gates tc with the request before the retime flop. The fix belongs in the restart request. The request must release at the first g fall after the restart edge, whatever the level of ref at that time, as the window timing requires. As the restart cell stands, any terminal count whose r fall comes before ref falls, or within one g cycle after it, is lost, and the window holds 2M cycles.

## With the faster ring

Band 0 at code 960 now runs at a 433 ps period at ff_cold, so more ratios end inside the request. With the registered terminal flag and the request unchanged (`signoff sim signoff/pll.toml divider --corner ff_cold`, commit 9c231c2, schematic), M = 10, 11 and 12 held 2M cycles in every window and M = 13 to 20 were exact (count_errors 12). The r fall that samples tc in cycle M came 4.48, 4.91, 5.33 and 5.75 ns after the restart edge for M = 10 to 13. Only the request release of design review item F4 recovers these windows (see Divider: terminal count too late for the faster ring).

## With en rising from the hold gate

Once start lowers holdb itself and the holdb pfet is wide (Restart: en's edge and the detector's threshold), en rises 210 ps sooner after the restart edge at tt and about 100 ps sooner at ff_cold, so every window and its terminal count come that much sooner. The divider bench on commit 24d754c (`signoff sim signoff/pll.toml divider startup --out build/signoff/divstart`, schematic) gave these windows with the ring in band 0 at code 960:

| Corner | ratios holding 2M cycles | count_errors | before |
|---|---|---|---|
| tt | M = 10 | 4 | 0 |
| ss_hot | none | 0 | 0 |
| ff_cold | M = 10 to 13 | 16 | 12 |

The cause is the same mask, reached by one more ratio at each fast corner. The request still holds for the whole high phase of ref after the restart edge, because a request that ended at the first g fall let an overrun's in-flight terminal count halt the relaunched ring. The start-up bench gave 0 errors and 0 en rises under rst at every corner, and divider_retime stayed met (141.8, 184.4 and 99.2 ps).

## Mended

The request now ends at the first g fall after a whole g high phase under it, and a request that finds the ring running reloads the counter, so no terminal count is masked for the rest of ref's high phase (Restart: the request reloads the counter). The divider bench then held every ratio at every corner, count_errors 0 at tt, ss_hot and ff_cold (`signoff sim signoff/pll.toml divider startup`, schematic).
