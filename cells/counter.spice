* Window counter

* Registered inverter (true single-phase clock, rising edge)
* Small devices; the counter clock runs at half the ring frequency at most
.subckt counter_flop d clk q vdd vss
XMp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 y x y1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn3 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn4 q y q1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn5 q1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends counter_flop

* Registered inverter, q preset high while loadb is high (clk must be high)
.subckt counter_flop_high d clk loadb q vdd vss
XMp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 y x y1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn3 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn4 q y q1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn5 q1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* x floats low while clk is high, and a falling d coupled it to -0.34 V at ss_hot through n1. About
* 1 fF of inverted pfet gate on x halves that step.
XMcx vdd x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn6 y loadb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_flop_high

* Registered inverter for bit 0, q preset low while load is low and high while reload is high (clk must be high)
.subckt counter_flop_first d clk load loadb reload q vdd vss
XMp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 y x y1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn3 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn4 q y q1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn5 q1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp5 y load vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn6 x loadb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn7 y reload vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_flop_first

* Registered inverter for bit 1, q preset high while loadb is high and low while reload is high (clk must be high)
.subckt counter_flop_second d clk loadb reload reloadb q vdd vss
XMp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 y x y1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn3 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn4 q y q1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn5 q1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn6 y loadb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp5 y reloadb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn7 x reload vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_flop_second

.subckt counter_inv a y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_inv

.subckt counter_nand2 a b y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn2 m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends counter_nand2

.subckt counter_nand3 a b c y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends counter_nand3

* Terminal compare gate, NAND4 with a pfet capacitor on each stack node
* Every input toggles within a window, so a stack node isolated at vss by its lower nfet turning off
* was pulled to -0.35 V at ff_cold by the next falling gate. About 1.5 fF of inverted pfet gate on
* each node, as much again as the node's own, keeps them within the 0.3 V below vss that the kit allows.
.subckt counter_next a b c d y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3 m2 c m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn4 m3 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc1 vdd m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2 vdd m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3 vdd m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_next

.subckt counter_nor2 a b y vdd vss
XMp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp2 y b m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_nor2

* tc gate, NOR2 with wide series pfets and the clock pfet next to the output
* tc rises on the clock's falling edge, and its setup at the retime flop is the divider's
* tightest path at the fast end of band 0, so this edge is sized for speed
.subckt counter_tc clk termb tc vdd vss
XMp1 m1 termb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMp2 tc clk m1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMn1 tc clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 tc termb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_tc

* Flop clock driver, about 25 fF of flop clock gates
.subckt counter_clock a y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends counter_clock

.subckt counter_nor3 a b c y vdd vss
XMp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp2 m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp3 y c m2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_nor3

.subckt counter_aoi22 a1 a2 b1 b2 y vdd vss
XMp1 m1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp2 m1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp3 y b1 m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp4 y b2 m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 y a1 m2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn2 m2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn3 y b1 m3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn4 m3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends counter_aoi22

.subckt counter vdd vss clk load reload ratio4 ratio3 ratio2 ratio1 ratio0 mc tc count rst
* Connect load to en. The counter presets to state 1 while load is low, that is while the ring is halted
* and clk is high, and reloads itself after the terminal cycle when en stays high. rst holds en low
* through the restart cell and clears count, with clk held high by the prescaler's preset.
xloadb load loadb vdd vss counter_inv

* reload presets state 2 while en stays high, so a window relaunched from a running ring counts one
* prescaler cycle fewer; the restart cell raises it only with load high and the prescaler preset
xreloadb reload reloadb vdd vss counter_inv
xsethigh load reloadb sethigh vdd vss counter_nand2

* invert the program value P = ratio4..ratio1
xp3 ratio4 pb3 vdd vss counter_inv
xp2 ratio3 pb2 vdd vss counter_inv
xp1 ratio2 pb1 vdd vss counter_inv
xp0 ratio1 pb0 vdd vss counter_inv

* buffer the flop clock
* The flops load clk through two inverters, so that the prescaler drives little more than the tc gate.
* They switch up to 150 ps after clk, well inside the one g period before clk falls.
xclkb clk clkb vdd vss counter_inv
xclkd clkb clkd vdd vss counter_clock

* count prescaler cycles from 1 in c3..c0, registered as complements cb3..cb0
xf0 d0 clkd load loadb reload cb0 vdd vss counter_flop_first
xf1 d1 clkd loadb reload reloadb cb1 vdd vss counter_flop_second
xf2 d2 clkd sethigh cb2 vdd vss counter_flop_high
xf3 d3 clkd sethigh cb3 vdd vss counter_flop_high
xc0 cb0 c0 vdd vss counter_inv
xc1 cb1 c1 vdd vss counter_inv
xc2 cb2 c2 vdd vss counter_inv
xc3 cb3 c3 vdd vss counter_inv

* step to c + 1, or back to 1 after the terminal cycle
* carry2b takes carry1 and c2 in two series nfets, c2 at vss: a three-nfet stack of c2, c1 and c0 had
* its nodes pulled to -0.46 V at tt and -0.52 V at ff_cold as c1 and c0 fell with c2 low
xcarry1b c1 c0 carry1b vdd vss counter_nand2
xcarry1 carry1b carry1 vdd vss counter_inv
xcarry2b carry1 c2 carry2b vdd vss counter_nand2
xcarry2 carry2b carry2 vdd vss counter_inv
xd0 c0 termb d0 vdd vss counter_nand2
xs1 c1 cb0 cb1 c0 s1 vdd vss counter_aoi22
xd1 term s1 d1 vdd vss counter_nor2
xs2 c2 carry1b cb2 carry1 s2 vdd vss counter_aoi22
xd2 term s2 d2 vdd vss counter_nor2
xs3 c3 carry2b cb3 carry2 s3 vdd vss counter_aoi22
xd3 term s3 d3 vdd vss counter_nor2

* flag the next cycle as terminal when c + 1 equals P
* The flag is registered with the count, so termb is settled one flop delay after the clock edge that
* enters the terminal cycle. Comparing c itself left termb settling only 104 ps before clk fell at tt.
* Outside the terminal cycle c + 1 is cb0 and d3..d1, with s3..s1 as complements.
xe0 cb0 pb0 c0 ratio1 e0 vdd vss counter_aoi22
xe1 d1 pb1 s1 ratio2 e1 vdd vss counter_aoi22
xe2 d2 pb2 s2 ratio3 e2 vdd vss counter_aoi22
xe3 d3 pb3 s3 ratio4 e3 vdd vss counter_aoi22
xnextb e0 e1 e2 e3 nextb vdd vss counter_next
xnext nextb term next vdd vss counter_nor2
xfterm next clkd sethigh termb vdd vss counter_flop_high
xterm termb term vdd vss counter_inv

* raise tc while clk is low in the terminal cycle, one g period around the r fall of cycle M
xtc clk termb tc vdd vss counter_tc

* swallow one extra clk period in the first prescaler cycle when ratio0 is high
* The static ratio0 holds the nfet at vss and c3 the pfet at vdd, so the stack nodes float only beside
* the inputs that switch: with c0's nfet at vss the mc gate's nodes fell to -0.36 V at ff_cold, and with
* c1's pfet at vdd the first gate's rose to 2.0 V at tt
xfirst c3 c2 c1 first vdd vss counter_nor3
xmcb c0 first ratio0 mcb vdd vss counter_nand3
xmc mcb mc vdd vss counter_inv

* toggle count at every second terminal cycle
xhalf half term halfb termb dhalf vdd vss counter_aoi22
xfhalf dhalf clkd rst halfb vdd vss counter_flop_high
xhalfi halfb half vdd vss counter_inv
xpair term half pairb vdd vss counter_nand2
xpair1 pairb pair vdd vss counter_inv
xcount count pair countb pairb dcount vdd vss counter_aoi22
xfcount dcount clkd rst countb vdd vss counter_flop_high
xcountout countb count vdd vss counter_inv

* wiring
cw_clk clk vss 2f
cw_clkd clkd vss 2f
cw_term term vss 1f
cw_termb termb vss 1f
cw_mc mc vss 1f
cw_tc tc vss 1f
.ends counter
