# Restart reset: en rose while rst was high

In the first version of the reset, rst preset the retime flop's output (tcq) through a pfet and cleared the request, but left the flop's input alone. The start-up bench at tt (`signoff sim signoff/pll.toml startup --corner tt`, schematic, three cases started with en high and the ring running) then counted M cycles in every window after the release, but en rose once in each case while rst was still high, so `startup.reset_en_rises` was 3 and divider_reset_hold was missed. In the M = 10 case en fell at 0.27 ns, rose at 0.72 ns and fell again at 1.43 ns.

The preset pfet raised tcq as soon as rst was high and en fell. r had fallen at 0.25 ns, though, and while r was low the flop's clock rb was high. Its input tcb was still high, so its own output nfets pulled tcq down against the pfet and en rose again until r rose and rb fell.

rst now also joins cal at the input of the tc sample gate, so the flop's input is low and the flop sets on the next r fall, as it does on a terminal count. The pfet only holds tcq while the ring is halted, where the flop's output devices are off. The same bench then gave `reset_en_rises = 0` at tt and ff_cold (see Reset of restart, prescaler and counter).
