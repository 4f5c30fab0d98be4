* Restart request and enable

* Registered inverter (true single-phase clock, rising edge)
* Small devices, pfets 1.5x the nfets; these flops run at the 100 MHz reference
.subckt restart_flop d clk q vdd vss
XMp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 y x y1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn3 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

XMp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4 q y q1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn5 q1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends restart_flop

* Registered inverter for the retime, q held low while clear is high
* Sized for the r falling to en falling path, 165 ps at tt and 225 ps at ss_hot
.subckt restart_retime d clk clear setb q vdd vss
XMp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* y discharges through two nfets on the critical edge
XMn2 y x y1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn3 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* one wide pfet raises q into the en driver
XMp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn4 q y q1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn5 q1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clear; d is held high while clear is high, so y stays precharged and p4 stays off
* except when a restart edge comes while r is still low after a retime, where en is held high anyway
XMn6 q clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* preset; it holds q while the ring is halted, where the flop's own output devices are off, and sets q
* in the operating point. As wide as the clear, which it never meets because rst also clears the request.
XMp5 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends restart_retime

* Minimum logic
.subckt restart_inv a y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends restart_inv

* r inverter, pfet 5x the nfet so rb rises early on the slow falling r edge
.subckt restart_clock a y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends restart_clock

* Minimum logic, series pfets 3x the nfets
.subckt restart_nor2 a b y vdd vss
XMp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp2 y b m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends restart_nor2

* Minimum logic, series nfets 2x, for the phase flop input
.subckt restart_nand2 a b y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends restart_nand2

* block gate, NAND3 of the blocks' complements, series nfets 3x the minimum
* A NOR3's pfet stack node floated under rst, where phasefall and rst hold two of its pfets off, and
* phasefall's edges lifted it to 2.06 V at tt; an nfet stack node pumped by the same edges stays
* within the 0.3 V that the kit allows below vss
.subckt restart_nand3 a b c y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends restart_nand3

* start gate, NOR2 of ref and the static blocks, series pfets 3x the nfets
* Two series pfets of 1.26 um pull up as the former three of 1.89 um did, with less stack capacitance
.subckt restart_start a b y vdd vss
XMp1 m1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp2 y a m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends restart_start

* Minimum logic, series pfets 3x the nfets
.subckt restart_nor3 a b c y vdd vss
XMp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp2 m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp3 y c m2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends restart_nor3

* Hold gate, NOR3 with start's nfet wide, so that en rises one gate after start
* into the en driver's wide pfet. The pfet stack only restores holdb once start has ended.
.subckt restart_hold a b c y vdd vss
XMp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp2 m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp3 y c m2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends restart_hold

* Minimum logic, series devices 2x
.subckt restart_aoi21 a1 a2 b y vdd vss
XMp1 m1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 m1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 y b m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 y a1 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 m2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends restart_aoi21

* tc sample gate, AOI21 with the tc and enable nfets at 2x the minimum
* tcb falls through the two series nfets on the tc path, which sets the setup at the retime flop
.subckt restart_sample a1 a2 b y vdd vss
XMp1 m1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 m1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 y b m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 y a1 m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 m2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends restart_sample

* Sequence latches, minimum logic with series devices 2x
.subckt restart_aoi22 a1 a2 b1 b2 y vdd vss
XMp1 m1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 m1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 y b1 m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp4 y b2 m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 y a1 m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 m2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3 y b1 m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn4 m3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends restart_aoi22

.subckt restart_oai21 a1 a2 b y vdd vss
XMp1 m1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 y a2 m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 y a1 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 y a2 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 m2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends restart_oai21

* g inverter, pfet 3x the nfet so that gb rises early on g's slow starved fall, which ends the reload
.subckt restart_gate a y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends restart_gate

* done latch, AOI22 with the set pair at 3x, on the path from the g fall to the reload's end
.subckt restart_done a1 a2 b1 b2 y vdd vss
XMp1 m1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 m1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 y b1 m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp4 y b2 m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 y a1 m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn2 m2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn3 y b1 m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn4 m3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends restart_done

* reload gate, NAND3 with the doneb pfet wide, so that the reload ends one gate after doneb falls
.subckt restart_reloadb a b c y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends restart_reloadb

* reload driver, about 10 fF of counter and prescaler preset gates and wiring, so that the release beats the next g rise
.subckt restart_reload a y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.42 ps=4.42
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends restart_reload


* en driver, NAND2 into about 20 fF (ring gate 9 um, detector and replica clock buffers, wiring)
* en must rise in well under 100 ps (57 to 82 ps over the corners), because the ring gate and
* the detector's clock buffer trip at different levels of a slow edge. So the holdb pfet is wide, while the tcq pfet
* only keeps en high through the window and stays small, which leaves tcq's load and the
* r falling to en falling path as they were.
.subckt restart_drive a b y vdd vss
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* en falls through the two nfets when the retime flop sets. The tcq nfet sits at vss: tcq floats high
* while the ring waits, and with that nfet's drain on en, en's rise at the restart edge coupled into tcq
* and lifted it to 2.34 V at tt and 2.47 V at ff_cold. With its drain on the stack node it stays at 1.98 V.
XMn1 y b m1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2 m1 a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends restart_drive

* Precharge replica of the detector, ready high once en has been low long enough for its precharge
.subckt restart_replica en ready vdd vss
* detector clock buffer at 0.84 of its widths, loaded as the detector's clock at trim code 16
* The fast clock fall follows the detector's, so that ready still tracks its precharge.
XMpc1 enr en vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMnc1 enr en vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2 ps=2
XMpc2 clkr enr vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XMnc2 clkr enr vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XMcl vss clkr vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.3 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 m=16

* sense node precharged as the detector's; with the slower clock buffers of both cells before, its
* gate load put ready about 20 ps of en low past the detector's precharge need at tt and ff_cold,
* 33 ps at ss_hot and 40 ps at the slow cold crossing
XMpre pr clkr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdis pr clkr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcn vss pr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XMcp vdd pr vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8

* sense node buffer as the detector's, then an inverter
XMps readyb pr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMns readyb pr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpr ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnr ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_pr pr vss 1f
.ends restart_replica

.subckt restart vdd vss ref tc freerun cal g r en overrun phase rst reload
* buffer ref and rst
xrefb ref refb vdd vss restart_inv
xrefi refb refi vdd vss restart_inv
xrstb rst rstb vdd vss restart_inv

* toggle on every ref rise, phase high after a restart edge
* rst holds phase and phasefall high, which blocks start; the second ref edge after rst falls is the first restart edge
xphase dphase refi p vdd vss restart_flop
xphaseout p phase vdd vss restart_inv
xphasein phase rstb dphase vdd vss restart_nand2

* sample phase at the ref fall
xphasefall p refb phasefall vdd vss restart_flop

* pass ref in the first half of a window until the ring has been relaunched, never under rst
* start is the restart request. It ends at the first g fall after a whole g high phase under it, so a
* terminal count that comes while ref is still high is retimed. The blocks are static at the restart
* edge, so they are gathered first and the edge passes one two-input gate.
xphasefallb phasefall phasefallb vdd vss restart_inv
xblock phasefallb doneb rstb block vdd vss restart_nand3
xstart refb block start vdd vss restart_start
xstartb start startb vdd vss restart_inv
xstartd startb startd vdd vss restart_inv

* step low, armed and done on the g phases; g drives one inverter alone, to keep the ring's load
xgb g gb vdd vss restart_gate
xgbb gb gbb vdd vss restart_inv
xlow gb low startd lowb vdd vss restart_oai21
xlowi lowb low vdd vss restart_inv
xarmed low gbb armed startd armedb vdd vss restart_aoi22
xarmedi armedb armed vdd vss restart_inv
xdone armed gb done refi doneb vdd vss restart_done
xdonei doneb done vdd vss restart_inv

* hold en high from the restart edge for the request, in freerun, and in cal from the restart to the mid-window edge
xcalb cal calb vdd vss restart_inv
xcalphase calb p calphase vdd vss restart_nor2
xhold start freerun calphase holdb vdd vss restart_hold

* reload the counter two g cycles short and preset the prescaler while a request finds the ring running
* The window that follows then halts before the next restart edge, however late the one before it ran.
* running is tcq's complement taken at the restart edge of ref, before the request masks tc, and it is
* cleared at the mid-window edge, so it never carries a stale high into the next request. The reload
* latches once set, because tcq rising with that edge leaves the flop slow to settle, and a reload that
* has begun must end whole. doneb ends it two gates after the g fall, before the next g rise, which
* the prescaler then counts first.
xrunin tcq phase runin vdd vss restart_nor2
xrunflop runin refi runq vdd vss restart_flop
xrunning runq running vdd vss restart_inv
xnormal cal freerun normal vdd vss restart_nor2
xreloadset running normal reload setb vdd vss restart_aoi21
xreloadseti setb set vdd vss restart_inv
xreload startd set doneb reloadb vdd vss restart_reloadb
xreloadi reloadb reload vdd vss restart_reload

* note a reload until the mid-window edge, for the overrun flag
xreloaded reloaded phase reload reloadedb vdd vss restart_aoi21
xreloadedi reloadedb reloaded vdd vss restart_inv

* retime tc on r falling. tc is ignored while the request is set, and cal and rst set the flop on every r fall.
* rst also presets the flop, which holds en low once the ring has halted at its next r fall. rst joins cal
* ahead of the sample gate because tcb falls only about 70 ps before r at ff_cold and takes no more load.
xcalrst cal rst calrstb vdd vss restart_nor2
xcalrsti calrstb calrst vdd vss restart_inv
xsample tc startb calrst tcb vdd vss restart_sample
xrb r rb vdd vss restart_clock
xretime tcb rb startd rstb tcq vdd vss restart_retime

* drop en once the retime flop sets and nothing holds it
xdrive tcq holdb en vdd vss restart_drive

* note a halt that let the detector precharge, set-dominant, cleared while phase is low
xreplica en ready vdd vss restart_replica
xhalt halted phase ready haltedb vdd vss restart_aoi21
xhalti haltedb halted vdd vss restart_inv

* flag overrun at the ref fall after the restart edge unless the window halted and was not reloaded
* The window's en rise comes before that edge at every corner, and the logic reads overrun 5 ns later.
* A reload after an en dip short of a halt is flagged too, so the logic never takes the shortened
* window that follows for an early one.
xhaltok haltedb reloaded haltok vdd vss restart_nor2
xreadclock refi p rst readclock vdd vss restart_nor3
xoverrun haltok readclock late vdd vss restart_flop
xlateb late lateb vdd vss restart_inv
xoverrunout lateb cal freerun overrun vdd vss restart_nor3

* clear overrun under rst; readclock stays low then, so the flop's own output devices are off
XMlate late rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring
cw_refi refi vss 1f
cw_rstb rstb vss 2f
cw_start start vss 1f
cw_done done vss 1f
cw_reload reload vss 2f
cw_rb rb vss 1f
cw_tcq tcq vss 1f
cw_en en vss 3f
.ends restart
