* Early-late detector
.subckt detector vdd vss r en cal trim4 trim3 trim2 trim1 trim0 early

* Clock buffer, about 6 fF on en
* clk must fall fast when en falls, because the trim bank's charge held it near 0.4 V for
* 200 ps at ss_hot with a 1 um pfet and a 1.75 um pulldown here. The precharge then came
* late, and the threshold read -21 ps after 370 ps of en low and -11 ps after 700 ps at
* ss_hot. The wide pfet and pulldown do the fall. The nfet times the sample on en's rise
* (doc/notes/detector-precharge-en-low.md). At 0.85 um a sooner sample moves ss_hot about
* twice as far to the waiting side as ff_cold, which with lighter data units below brings
* the three corners within 2.2 ps of each other (doc/notes/detector-corner-spread.md).
XMpc1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnc1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XMpc2 clk enb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMnc2 clk enb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* Trim bank on the sampling clock, binary units of 0.95 by 0.3 um
* Each unit adds about 3 ps to the clock at tt, so code 16 holds the centre of the range.
* The top bit's units are 3 % narrower because its step came out 1 ps long at full width.
XMsw0 clk trim0 ct0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMct0 vss ct0 vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.3 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XMsw1 clk trim1 ct1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMct1 vss ct1 vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.3 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 m=2
XMsw2 clk trim2 ct2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMct2 vss ct2 vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.3 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 m=4
XMsw3 clk trim3 ct3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMct3 vss ct3 vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.3 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 m=8
XMsw4 clk trim4 ct4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XMct4 vss ct4 vss vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.3 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 m=16

* Cal select onto the replica's en input, held high in normal mode
* In cal mode the halted ring holds r high, so en launches the replica as it launches the gate.
* No switch sits in series with r, because one delayed the ring's slow edge by 40 ps.
XMpcal calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMncal calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnse ein cal en vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpse ein calb en vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpsh ein cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Replica of the restart gate at a quarter of its widths, about 3 fF on r
XMpdr x r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpde x ein vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna1 x ein na vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMna2 na r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnb1 x r nb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnb2 nb ein vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Data delay matched to the clock buffer
* Always-on units on xd make the data path slower than the clock at code 16, so the ring
* must wait at the gate before it reads early. Seven units of 0.57 um and the small one put
* the threshold at -10.6, -12.2 and -12.4 ps at tt, ss_hot and ff_cold on the detector
* bench; each 0.05 um of unit width moves every corner about 2 ps. The small one, its
* switch drain doing most of it, moves the threshold about 7 ps.
XMpd2 xd x vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMnd2 xd x vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMfsw xd vdd fct vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
XMfct vss fct vss vss sky130_fd_pr__nfet_01v8 w=0.57 l=0.3 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 m=7
XMhsw xd vdd hct vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhct vss hct vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sense amplifier
* The reference device has its gate at vdd and half the width of the data device.
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin1 da xd tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin2 db vdd tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnx1 outa outb da vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnx2 outb outa db vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpx1 outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpx2 outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Precharge while en is low
* Wider than minimum, because at the slow cold crossing the 0.42 um pfets needed 297 ps of en low,
* about what en stays low at lock there; the flag's replica in the restart cell copies them.
XMpre1 outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpre2 outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpre3 da clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpre4 db clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The tail is precharged too, because it otherwise charges only through the reference device,
* and the level it reached set how soon the next decision came.
XMpre5 tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Sense node buffers
* The latch gates load outa and outb differently in each state, which gave 16 ps of
* hysteresis when they hung on the sense nodes directly.
XMpba ea outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnba ea outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpbb eb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbb eb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Set-reset latch, q = NOR(eb, qb), qb = NOR(ea, q)
* The held state's pfet sits at vdd and the pulsed input's at the output. The other way round a
* decision that repeated the held state isolated the stack node at vdd under its rising input and
* lifted it to 2.05 V at tt for a third of every window; now the node follows the low output.
XMpl1 ql qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpl2 q eb ql vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnl1 q eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnl2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpl3 qbl q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpl4 qb ea qbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnl3 qb ea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnl4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output and balancing dummy
XMpo early qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMno early qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd qd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnd qd q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire load
cw_enb enb vss 0.5f
cw_clk clk vss 1f
cw_ein ein vss 1f
cw_x x vss 1f
cw_xd xd vss 1f
cw_outa outa vss 1f
cw_outb outb vss 1f
cw_da da vss 0.5f
cw_db db vss 0.5f
cw_q q vss 0.5f
cw_qb qb vss 0.5f
cw_early early vss 2f
.ends detector
