* Ring oscillator
.subckt ring vdd vss ictl en band4 band3 band2 band1 band0 g r

* Starving mirror
* lvt devices because the standard pfet needs 1.02 V of VGS at L = 0.3 um
* (gm/ID 10 in the tables), which leaves the DAC no headroom below ictl.
* L = 0.35 um is the lvt minimum and about twice the switch length.
XMpin ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpleg nbias ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMnleg nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Restart gate, g = NAND(en, r)
* Both stack orders in parallel so en and r see the same delay.
* Headers are 1.75 times the input diode and footers to match, which puts
* band 0 above 1000 MHz at ss_hot. Switches stay at L = 0.15 um because a
* starved stage at L = 0.3 um stops scaling near 200 uA (539 to 476 ps at
* 40 fF in the delay table).
XMphg hg ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMnfg fg nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMpgen g en hg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpgr g r hg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMna1 g en na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna2 na r fg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb1 g r nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb2 nb en fg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage, s = not g
XMphs hs ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMnfs fs nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMps s g hs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMns s g fs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Third stage, r = not s
XMphr hr ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMnfr fr nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMpr r s hr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnr r s fr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Band banks, one on every stage output
Xbankg g vss band4 band3 band2 band1 band0 ring_bank
Xbanks s vss band4 band3 band2 band1 band0 ring_bank
Xbankr r vss band4 band3 band2 band1 band0 ring_bank

* Estimated wiring
cw_g g vss 3f
cw_s s vss 2f
cw_r r vss 3f
cw_ictl ictl vss 5f
cw_nbias nbias vss 5f
cw_hg hg vss 1f
cw_hs hs vss 1f
cw_hr hr vss 1f
cw_fg fg vss 1f
cw_fs fs vss 1f
cw_fr fr vss 1f
.ends ring

* Binary switched capacitors, 2.65 fF unit
.subckt ring_bank x vss b4 b3 b2 b1 b0
XC0 x c0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1 x c1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
XC2 x c2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.31
XC3 x c3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.771
XC4 x c4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.949
XM0 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1 c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 c3 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 c4 b4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ring_bank
