* Dual-modulus prescaler

* Registered NAND2 (true single-phase clock, rising edge)
* Divides at 2.6 GHz at ss_hot into the counter, where 1.5x the fastest ring needs 1.75 GHz
.subckt prescaler_stage a b clk rst reload q vdd vss
XMp1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMp2 x1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMp3 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMn1 x a x2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn2 x2 b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMn3 y x y1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMp5 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMn5 q y q1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn6 q1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* preset q high while rst is high and clk is high, as it is with the ring halted
* Least width, to keep the load on y small; p4 is off with clk high, so nothing fights it
XMn7 y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset the same way while the restart reloads the counter with the ring running; it holds q through
* the g low phases in between, where p4 precharges y against it
XMn8 y reload vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends prescaler_stage

.subckt prescaler vdd vss clk mc out rst reload
* count clk periods, q1 high for one in each output cycle and q2 adding a third when mc is high
* rst presets q1b and q2b high, the state in which a window ends, so the first window counts from its first clk edge
xstage1 q1b q2b clk rst reload q1b vdd vss prescaler_stage
xstage2 q1 mc clk rst reload q2b vdd vss prescaler_stage

* invert q1b for the second stage and the output
XMp1 q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the counter clock, about 20 fF of gates
XMp2 out q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 out q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
cw_q1b q1b vss 0.5f
cw_q2b q2b vss 0.5f
cw_q1 q1 vss 0.5f
cw_out out vss 2f
.ends prescaler
