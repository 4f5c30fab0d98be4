# Thermometer DAC, netlist

This is the first thermometer DAC of review item F1, as it was run in the DAC bench over 12 mismatch samples and in the ring bench at tt (schematic), with I0 at 72 units. It met its carry rows but held about 560 kit devices, most of them in its decoder, and the ring bench took 41 minutes with it against about 8. The two-level design in `cells/dac.spice` replaced it (dac-thermometer.md), and it is kept here because that note compares the simulation cost of both.

```
* Starving-current DAC
.subckt dac vdd vss enb ibias dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ictl

* Bias input, 20 uA into a cascoded diode stack
* Unit source 1.54 uA, one thirteenth of the input. At L = 2 um that is
* gm/ID near 11 (2.03 uA/um at gm/ID 10 in the tables), long for matching
* and flicker. The stacked diodes set the unit's drain near its own VGS.
XMcin ibias ibias nbr vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=416
XMin nbr nbr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13

* Gate filters, 550 kohm and 0.98 pF (290 kHz)
XRb nbr nb vss sky130_fd_pr__res_xhigh_po_0p35 l=75
XCb nb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRc ibias nc vss sky130_fd_pr__res_xhigh_po_0p35 l=75
XCc nc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Power-down
XMpdb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdc nc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Fixed current I0, 72 units, through an always-on switch
* 72 units against the 32-unit span give x1.44 in current, which the ring
* turns into x1.17 to x1.24 in frequency, 2.4 to 5.5 ps a code
XUfix tfix nb nc vss dac_unit units=72
XMonfix ictl vdd tfix vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72

* Coarse decoder, dac9..dac5 to thermometer code
* on(i) is high while the coarse value exceeds i, that is while the row
* (dac9, dac8) is above the cell's row, or is its row and the column
* (dac7..dac5) is above the cell's column. The gates are kit devices
* rather than kit cells, whose netlists put drains on the rails and sent
* every operating point of the DAC into gmin stepping.
Xabove0 dac9 vdd dac8 above0 in0 vdd vss dac_ao21
Xabove2 dac9 dac8 vss above2 below2 vdd vss dac_ao21
Xnot9 dac9 vdd vss high9 dac9b vdd vss dac_ao21
Xnot8 dac8 vdd vss high8 dac8b vdd vss dac_ao21
Xin1 dac9b dac8 vss in1 out1 vdd vss dac_ao21
Xin2 dac9 dac8b vss in2 out2 vdd vss dac_ao21
Xany65 dac6 vdd dac5 any65 none65 vdd vss dac_ao21
Xall65 dac6 dac5 vss all65 notall65 vdd vss dac_ao21
Xcol0 any65 vdd dac7 col0 col0b vdd vss dac_ao21
Xcol1 dac6 vdd dac7 col1 col1b vdd vss dac_ao21
Xcol2 dac6 dac5 dac7 col2 col2b vdd vss dac_ao21
Xcol4 dac7 any65 vss col4 col4b vdd vss dac_ao21
Xcol5 dac7 dac6 vss col5 col5b vdd vss dac_ao21
Xcol6 dac7 all65 vss col6 col6b vdd vss dac_ao21
Xon0 in0 col0 above0 on0 onb0 vdd vss dac_ao21
Xon1 in0 col1 above0 on1 onb1 vdd vss dac_ao21
Xon2 in0 col2 above0 on2 onb2 vdd vss dac_ao21
Xon3 in0 dac7 above0 on3 onb3 vdd vss dac_ao21
Xon4 in0 col4 above0 on4 onb4 vdd vss dac_ao21
Xon5 in0 col5 above0 on5 onb5 vdd vss dac_ao21
Xon6 in0 col6 above0 on6 onb6 vdd vss dac_ao21
Xon8 in1 col0 dac9 on8 onb8 vdd vss dac_ao21
Xon9 in1 col1 dac9 on9 onb9 vdd vss dac_ao21
Xon10 in1 col2 dac9 on10 onb10 vdd vss dac_ao21
Xon11 in1 dac7 dac9 on11 onb11 vdd vss dac_ao21
Xon12 in1 col4 dac9 on12 onb12 vdd vss dac_ao21
Xon13 in1 col5 dac9 on13 onb13 vdd vss dac_ao21
Xon14 in1 col6 dac9 on14 onb14 vdd vss dac_ao21
Xon16 in2 col0 above2 on16 onb16 vdd vss dac_ao21
Xon17 in2 col1 above2 on17 onb17 vdd vss dac_ao21
Xon18 in2 col2 above2 on18 onb18 vdd vss dac_ao21
Xon19 in2 dac7 above2 on19 onb19 vdd vss dac_ao21
Xon20 in2 col4 above2 on20 onb20 vdd vss dac_ao21
Xon21 in2 col5 above2 on21 onb21 vdd vss dac_ao21
Xon22 in2 col6 above2 on22 onb22 vdd vss dac_ao21
Xon24 above2 col0 vss on24 onb24 vdd vss dac_ao21
Xon25 above2 col1 vss on25 onb25 vdd vss dac_ao21
Xon26 above2 col2 vss on26 onb26 vdd vss dac_ao21
Xon27 above2 dac7 vss on27 onb27 vdd vss dac_ao21
Xon28 above2 col4 vss on28 onb28 vdd vss dac_ao21
Xon29 above2 col5 vss on29 onb29 vdd vss dac_ao21
Xon30 above2 col6 vss on30 onb30 vdd vss dac_ao21

* Coarse cells, 32 identical units in thermometer code
* Cell i is on while the coarse value exceeds i, and feeds the fine divider
* while the coarse value equals i. A carry therefore moves the divided cell
* to ictl whole, less only the dump slice's share. Cell 0 is never off and
* cell 31 never on. Cells 7, 15 and 23 take the row signals.
Xcell0 ictl f vdd nb nc vss vdd vss on0 onb0 dac_cell
Xcell1 ictl f vdd nb nc vss on0 onb0 on1 onb1 dac_cell
Xcell2 ictl f vdd nb nc vss on1 onb1 on2 onb2 dac_cell
Xcell3 ictl f vdd nb nc vss on2 onb2 on3 onb3 dac_cell
Xcell4 ictl f vdd nb nc vss on3 onb3 on4 onb4 dac_cell
Xcell5 ictl f vdd nb nc vss on4 onb4 on5 onb5 dac_cell
Xcell6 ictl f vdd nb nc vss on5 onb5 on6 onb6 dac_cell
Xcell7 ictl f vdd nb nc vss on6 onb6 above0 in0 dac_cell
Xcell8 ictl f vdd nb nc vss above0 in0 on8 onb8 dac_cell
Xcell9 ictl f vdd nb nc vss on8 onb8 on9 onb9 dac_cell
Xcell10 ictl f vdd nb nc vss on9 onb9 on10 onb10 dac_cell
Xcell11 ictl f vdd nb nc vss on10 onb10 on11 onb11 dac_cell
Xcell12 ictl f vdd nb nc vss on11 onb11 on12 onb12 dac_cell
Xcell13 ictl f vdd nb nc vss on12 onb12 on13 onb13 dac_cell
Xcell14 ictl f vdd nb nc vss on13 onb13 on14 onb14 dac_cell
Xcell15 ictl f vdd nb nc vss on14 onb14 dac9 dac9b dac_cell
Xcell16 ictl f vdd nb nc vss dac9 dac9b on16 onb16 dac_cell
Xcell17 ictl f vdd nb nc vss on16 onb16 on17 onb17 dac_cell
Xcell18 ictl f vdd nb nc vss on17 onb17 on18 onb18 dac_cell
Xcell19 ictl f vdd nb nc vss on18 onb18 on19 onb19 dac_cell
Xcell20 ictl f vdd nb nc vss on19 onb19 on20 onb20 dac_cell
Xcell21 ictl f vdd nb nc vss on20 onb20 on21 onb21 dac_cell
Xcell22 ictl f vdd nb nc vss on21 onb21 on22 onb22 dac_cell
Xcell23 ictl f vdd nb nc vss on22 onb22 above2 below2 dac_cell
Xcell24 ictl f vdd nb nc vss above2 below2 on24 onb24 dac_cell
Xcell25 ictl f vdd nb nc vss on24 onb24 on25 onb25 dac_cell
Xcell26 ictl f vdd nb nc vss on25 onb25 on26 onb26 dac_cell
Xcell27 ictl f vdd nb nc vss on26 onb26 on27 onb27 dac_cell
Xcell28 ictl f vdd nb nc vss on27 onb27 on28 onb28 dac_cell
Xcell29 ictl f vdd nb nc vss on28 onb28 on29 onb29 dac_cell
Xcell30 ictl f vdd nb nc vss on29 onb29 on30 onb30 dac_cell
Xcell31 ictl f vdd nb nc vss on30 onb30 vss vdd dac_cell

* Fine divider, the selected cell's current split 32 ways
* Slices share gate and source, so the split depends on their matching
* alone. W/L = 1/8 puts each 48 nA slice near gm/ID 20 with about 3.5 %
* current sigma, so the bit-4 carry, 31 slices against each other, stays
* within 0.5 to 1.5 LSB to about 3 sigma. Each slice is its own instance
* because the kit draws one mismatch value for an instance whatever its m.
XMs4_0 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_1 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_2 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_3 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_4 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_5 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_6 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_7 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_8 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_9 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_10 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_11 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_12 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_13 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_14 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4_15 d4 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_0 d3 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_1 d3 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_2 d3 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_3 d3 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_4 d3 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_5 d3 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_6 d3 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_7 d3 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_0 d2 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_1 d2 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_2 d2 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_3 d2 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_0 d1 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_1 d1 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_0 d0 nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsd dd nc f vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fine switches on the slice drains, where their resistance cannot move the split
XMpnot4 dacb4 dac4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnnot4 dacb4 dac4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpnot3 dacb3 dac3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnnot3 dacb3 dac3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpnot2 dacb2 dac2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnnot2 dacb2 dac2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpnot1 dacb1 dac1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnnot1 dacb1 dac1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpnot0 dacb0 dac0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnnot0 dacb0 dac0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon4 ictl dac4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XMoff4 vdd dacb4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XMon3 ictl dac3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMoff3 vdd dacb3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMon2 ictl dac2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMoff2 vdd dacb2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMon1 ictl dac1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMoff1 vdd dacb1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMon0 ictl dac0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff0 vdd dacb0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Dump slice steered like an off bit so its drain matches
XMond ictl vss dd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffd vdd vdd dd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wiring
cw_nb nb vss 5f
cw_nc nc vss 10f
cw_f f vss 5f
cw_ictl ictl vss 10f
.ends dac

* Coarse cell, unit source and cascode with three ways out
* The cascode is 32 divider slices in parallel, so the unit's drain sits
* at the same voltage whether the cell is on or divided, and its current
* is the same both ways. The way to the divider leaves below the cascode
* through two series switches (prev high, on low), 1 um wide for a few mV
* at 1.54 uA. The ictl and vdd switches are minimum nfets, so t stays near
* the same level on and off and a switched cell kicks ictl little.
.subckt dac_cell ictl f vdd nb nc vss prev prevb on onb
XMu u nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc t nc u vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XMon ictl on t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff vdd prevb t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnext u prev n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnextb n onb f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_cell

* Gate out = a1 & a2 | b1, with its complement outb
* Minimum devices, pmos twice the nmos width. The code moves 10 ns before
* the next restart, so the gates have nanoseconds to settle.
.subckt dac_ao21 a1 a2 b1 out outb vdd vss
XMpa1 m a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpa2 m a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpb outb b1 m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna outb a1 n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMna2 n a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb outb b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpo out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMno out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_ao21

* Unit current source with its cascode, for I0
.subckt dac_unit t nb nc vss units=1
XMu u nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units}
XMc t nc u vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={32*units}
.ends dac_unit
```
