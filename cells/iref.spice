* Bias current reference
.subckt iref vdd vss enb ibias

* Enable
XMeip en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMein en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Mirror, 20 uA a branch
* lvt so that M2 keeps 0.5 V of drain headroom above x
XMp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMp2 y pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMp3 ibias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Gate-source voltage of M1 across R, I = VGS1 / R
XM1 y x vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 pg y x vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCc y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Mixed resistor, 30 kohm
* At a fixed current the ring runs about 11 % faster from -40 to 125 C, so
* the current is made to fall with temperature. VGS1 falls and high-po
* rises (+0.05 %/K), while xhigh-po reads flat in this model set.
XRh x xm vss sky130_fd_pr__res_high_po_0p35 l=26
XRx xm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=0.4

* Start-up
* The weak pull-up turns XMst on until x rises, then XMsn holds it off
XMsp su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsn su x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsd su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMst pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down
XMpdp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdn y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wiring
cw_pg pg vss 3f
cw_ibias ibias vss 10f
.ends iref
