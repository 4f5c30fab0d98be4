* Starving-current DAC
.subckt dac vdd vss enb ibias dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ictl

* Bias input, 20 uA into a cascoded diode stack
* Unit source 1.54 uA, one thirteenth of the input. At L = 2 um that is
* gm/ID near 11 (2.03 uA/um at gm/ID 10 in the tables), long for matching
* and flicker. The stacked diodes set the unit's drain to its own VGS.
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

* Bit drivers
* Every bit has the same drivers and its switch gates are padded to bit 9's
* load, so that at a carry the bits that turn on and those that turn off switch
* together. A bit that turns on takes over its current as its off switch opens,
* on dacb's fall one stage after the pin rises, and a bit that turns off gives
* it up as its on switch opens, on dacs's fall two stages after the pin falls.
* The first stages switch below mid-supply, which brings the two instants
* together with the logic's buffers on the pins. With drivers scaled to each
* bit the 511 to 512 carry ran 13 ps long (doc/notes/dac-carry-kick.md)
XMpc9 dacb9 dac9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc9 dacb9 dac9 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa9 dacn9 dac9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna9 dacn9 dac9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps9 dacs9 dacn9 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns9 dacs9 dacn9 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpc8 dacb8 dac8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc8 dacb8 dac8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa8 dacn8 dac8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna8 dacn8 dac8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps8 dacs8 dacn8 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns8 dacs8 dacn8 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcs8 vss dacs8 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcb8 vss dacb8 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpc7 dacb7 dac7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc7 dacb7 dac7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa7 dacn7 dac7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna7 dacn7 dac7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps7 dacs7 dacn7 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns7 dacs7 dacn7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcs7 vss dacs7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcb7 vss dacb7 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMpc6 dacb6 dac6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc6 dacb6 dac6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa6 dacn6 dac6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna6 dacn6 dac6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps6 dacs6 dacn6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns6 dacs6 dacn6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcs6 vss dacs6 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMcb6 vss dacb6 vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XMpc5 dacb5 dac5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc5 dacb5 dac5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa5 dacn5 dac5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna5 dacn5 dac5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps5 dacs5 dacn5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns5 dacs5 dacn5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcs5 vss dacs5 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMcb5 vss dacb5 vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMpc4 dacb4 dac4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc4 dacb4 dac4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa4 dacn4 dac4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna4 dacn4 dac4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps4 dacs4 dacn4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns4 dacs4 dacn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcs4 vss dacs4 vss vss sky130_fd_pr__nfet_01v8 w=9.28 l=0.5 ad=2.691 as=2.691 pd=19.14 ps=19.14
XMcb4 vss dacb4 vss vss sky130_fd_pr__nfet_01v8 w=13.92 l=0.5 ad=4.037 as=4.037 pd=28.42 ps=28.42
XMpc3 dacb3 dac3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc3 dacb3 dac3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa3 dacn3 dac3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna3 dacn3 dac3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps3 dacs3 dacn3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns3 dacs3 dacn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcs3 vss dacs3 vss vss sky130_fd_pr__nfet_01v8 w=12.64 l=0.5 ad=3.666 as=3.666 pd=25.86 ps=25.86
XMcb3 vss dacb3 vss vss sky130_fd_pr__nfet_01v8 w=18.96 l=0.5 ad=5.498 as=5.498 pd=38.5 ps=38.5
XMpc2 dacb2 dac2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc2 dacb2 dac2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa2 dacn2 dac2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna2 dacn2 dac2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps2 dacs2 dacn2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns2 dacs2 dacn2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcs2 vss dacs2 vss vss sky130_fd_pr__nfet_01v8 w=14.32 l=0.5 ad=4.153 as=4.153 pd=29.22 ps=29.22
XMcb2 vss dacb2 vss vss sky130_fd_pr__nfet_01v8 w=21.48 l=0.5 ad=6.229 as=6.229 pd=43.54 ps=43.54
XMpc1 dacb1 dac1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc1 dacb1 dac1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa1 dacn1 dac1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna1 dacn1 dac1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps1 dacs1 dacn1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns1 dacs1 dacn1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcs1 vss dacs1 vss vss sky130_fd_pr__nfet_01v8 w=15.16 l=0.5 ad=4.396 as=4.396 pd=30.9 ps=30.9
XMcb1 vss dacb1 vss vss sky130_fd_pr__nfet_01v8 w=22.74 l=0.5 ad=6.595 as=6.595 pd=46.06 ps=46.06
XMpc0 dacb0 dac0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnc0 dacb0 dac0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa0 dacn0 dac0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna0 dacn0 dac0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps0 dacs0 dacn0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMns0 dacs0 dacn0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcs0 vss dacs0 vss vss sky130_fd_pr__nfet_01v8 w=15.58 l=0.5 ad=4.518 as=4.518 pd=31.74 ps=31.74
XMcb0 vss dacb0 vss vss sky130_fd_pr__nfet_01v8 w=23.58 l=0.5 ad=6.838 as=6.838 pd=47.74 ps=47.74

* Fixed current I0, 88 units, through an always-on switch
* 88 units against the 32-unit span give x1.36 in current. The ring's
* slope of ln f against ln I (0.38 to 0.85 over bands and corners) turns
* one code into 2.4 to 5.9 ps at the window end; 72 units gave up to
* 7.2 ps at the low codes (doc/notes/ring-speed-margin.md)
XUfix tfix nb nc vss dac_unit units=88
XMonfix ictl vdd tfix vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=88

* Coarse bits, binary groups of identical units
* Switches are 0.5 um long so that an on switch, its drain at ictl, stays
* saturated as an off switch at vdd does, and both hold their group's cascode
* drain at one level. At 0.15 um the on level lay 34 to 56 mV lower, so a group
* that turned on first discharged that drain out of its own current, and a
* window whose code crossed a coarse carry ran long (doc/notes/dac-carry-kick.md)
XU9 t9 nb nc vss dac_unit units=16
XMon9 ictl dacs9 t9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMoff9 vdd dacb9 t9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XU8 t8 nb nc vss dac_unit units=8
XMon8 ictl dacs8 t8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMoff8 vdd dacb8 t8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XU7 t7 nb nc vss dac_unit units=4
XMon7 ictl dacs7 t7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMoff7 vdd dacb7 t7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XU6 t6 nb nc vss dac_unit units=2
XMon6 ictl dacs6 t6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMoff6 vdd dacb6 t6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XU5 t5 nb nc vss dac_unit units=1
XMon5 ictl dacs5 t5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff5 vdd dacb5 t5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fine bits, one more unit split 32 ways by slices sharing gate and source
* Every carry is monotonic because the fine bits can only share out
* the current of a unit identical to the next coarse one. Switches are 0.5 um
* long, as the coarse ones are
XMuf uf nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4 t4 nc uf vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
XMs3 t3 nc uf vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XMs2 t2 nc uf vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XMs1 t1 nc uf vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMs0 t0 nc uf vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsd td nc uf vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMon4 ictl dacs4 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XMoff4 vdd dacb4 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XMon3 ictl dacs3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMoff3 vdd dacb3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMon2 ictl dacs2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMoff2 vdd dacb2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMon1 ictl dacs1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMoff1 vdd dacb1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMon0 ictl dacs0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff0 vdd dacb0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Dump slice steered like an off bit so its drain matches
XMond ictl vss td vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffd vdd vdd td vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Dummies on ictl, driven by the complements
* Each has drain and source on ictl and half its bit's on-switch width, so the
* charge that a turning switch couples into ictl is taken back by its dummy's
* opposite edge. Bit 0's dummy would lie below the minimum width
XMdm9 ictl dacb9 ictl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMdm8 ictl dacb8 ictl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMdm7 ictl dacb7 ictl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMdm6 ictl dacb6 ictl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdm5 ictl dacb5 ictl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdm4 ictl dacb4 ictl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMdm3 ictl dacb3 ictl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMdm2 ictl dacb2 ictl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMdm1 ictl dacb1 ictl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wiring
cw_nb nb vss 5f
cw_nc nc vss 5f
cw_ictl ictl vss 10f
.ends dac

* Unit current source with its cascode
.subckt dac_unit t nb nc vss units=1
XMu u nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units}
XMc t nc u vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={32*units}
.ends dac_unit
