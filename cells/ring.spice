* Ring oscillator
.subckt ring vdd vss ictl en band4 band3 band2 band1 band0 g r

* Starving mirror
* lvt devices because the standard pfet needs 1.02 V of VGS at L = 0.3 um
* (gm/ID 10 in the tables), which leaves the DAC no headroom below ictl.
* L = 0.35 um is the lvt minimum and about twice the switch length.
XMpin ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpleg nbias ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMnleg nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Stage headers and footers
* Headers 2.75 times the input diode (footers to match). Lighter starving
* sped band 0 up but left it moving too little with code: with 56 um headers
* its step at tt fell to 1.43 ps. At 44 um, with I0 = 88 units in the DAC,
* the step stays within 2.36 to 5.85 ps at the three corners and the ss,
* 1.71 V, -40 C crossing, where band 0 reaches 1220 MHz
* (doc/notes/ring-speed-margin.md). L stays 0.35 um for flicker noise.
* Headers are 8 fingers of 5.5 um and footers 4 of 2.75 um, each drain
* stripe shared by two fingers, so ad and pd are half the unfingered drain:
* the charge on h and f jumps the stage node at every edge, and less of it
* leaves more of the delay to the DAC (doc/notes/ring-floorplan.md).
XMphg hg ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 ad=6.38 as=7.975 pd=46.32 ps=57.9
XMnfg fg nbias vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.35 ad=1.595 as=2.392 pd=12.16 ps=18.24
XMphs hs ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 ad=6.38 as=7.975 pd=46.32 ps=57.9
XMnfs fs nbias vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.35 ad=1.595 as=2.392 pd=12.16 ps=18.24
XMphr hr ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 ad=6.38 as=7.975 pd=46.32 ps=57.9
XMnfr fr nbias vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.35 ad=1.595 as=2.392 pd=12.16 ps=18.24

* Restart gate, g = NAND(en, r)
* Both stack orders in parallel so en and r see the same delay.
* Switches twice the former width (8 and 4 um): a switch that drops less
* of the stage current leaves less of band 0's delay outside the DAC's
* control. The largest step over the smallest, across bands and corners,
* fell from 3.5 with 4 and 2 um switches to 2.6.
* lvt NMOS switches run the ring about 10 % faster at every corner.
* L = 0.15 um because a starved stage at L = 0.3 um stops scaling near
* 200 uA (539 to 476 ps at 40 fF in the delay table).
* The en pfet only holds g while the ring waits, so it is 1 um. At 8 um it pulled g
* to 1.79 V before every relaunch, against 1.63 V at other g falls, and the extra
* swing lengthened the relaunch and the first cycle after it.
XMpgen g en hg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Off dummy with the other 7 um, so g keeps its load and every band its tuning
XMpgd g vdd hg vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMpgr g r hg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMna1 g en na vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMna2 na r fg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb1 g r nb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb2 nb en fg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Second stage, s = not g
XMps s g hs vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMns s g fs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Third stage, r = not s
XMpr r s hr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnr r s fr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Band bits, buffered once inside the ring: bt drives the switches and bb
* the plate pulldowns, so the band pins see one small gate each
XMbi0 bb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn0 bb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMti0 bt0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtn0 bt0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbi1 bb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn1 bb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMti1 bt1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtn1 bt1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbi2 bb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn2 bb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMti2 bt2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtn2 bt2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbi3 bb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn3 bb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMti3 bt3 bb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtn3 bt3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbi4 bb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn4 bb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMti4 bt4 bb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtn4 bt4 bb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Band banks, one on every stage output
Xbankg g vss bt4 bt3 bt2 bt1 bt0 bb4 bb3 bb2 bb1 bb0 ring_bank
Xbanks s vss bt4 bt3 bt2 bt1 bt0 bb4 bb3 bb2 bb1 bb0 ring_bank
Xbankr r vss bt4 bt3 bt2 bt1 bt0 bb4 bb3 bb2 bb1 bb0 ring_bank

* Estimated wiring, from the floorplan sketch at 0.2 fF/um
* (doc/notes/ring-floorplan.md)
cw_g g vss 7f
cw_s s vss 7f
cw_r r vss 10.2f
cw_ictl ictl vss 12.2f
cw_nbias nbias vss 12.2f
cw_hg hg vss 1.2f
cw_hs hs vss 1.2f
cw_hr hr vss 1.2f
cw_fg fg vss 1.2f
cw_fs fs vss 1.2f
cw_fr fr vss 1.2f
.ends ring

* Binary switched capacitors, 7.2 fF unit (1.75 um MIM, 2 fF/um2 on 1.9 um
* once the kit's edge growth is added)
* The switch sits between the stage node x and the capacitor's capm top
* plate p, and the met3 bottom plate is on vss. An off bit's p is held at vss
* by its pulldown, so no off capacitor has a floating plate for a junction
* to pump (doc/notes/ring-bank-drift.md).
* Switches are lvt NMOS, 0.25 um a unit (bit 0 at the 0.42 um minimum):
* when on, the gate at vdd passes x up to about vdd - 0.5 V, and the
* strong low-side conduction carries the rising edges. Only the switch's
* own drain loads x when the bit is off.
* Bit 0's capacitor is 0.7 of a unit long: its wider switch adds more of
* its own capacitance to p, and at a full unit the 1-to-2 step was half
* the 0-to-1 step.
* The unit sets the band step (at most 1.13) against the bank's range:
* at 1.75 um the largest band step is 1.121 at ss_hot (high capacitors)
* and band 31 runs at 445 MHz at ff_cold (low capacitors).
.subckt ring_bank x vss t4 t3 t2 t1 t0 b4 b3 b2 b1 b0
XC0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.225
XMn0 x t0 p0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd0 p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 m=2
XMn1 x t1 p1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd1 p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 m=4
XMn2 x t2 p2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2 p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 m=8
XMn3 x t3 p3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd3 p3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 m=16
XMn4 x t4 p4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd4 p4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring_bank
