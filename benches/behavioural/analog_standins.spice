* Behavioural stand-ins for iref, dac and ring
* Used only to close the loop before the transistor blocks exist. Same
* names and ports as cells/, so a deck swaps a block by including one
* file or the other.

.subckt iref vdd vss enb ibias
Iref vdd ibias 20u
.ends iref

* Starving current I0 + code*Ilsb, pulled out of ictl
.subckt dac vdd vss enb ibias dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ictl
Rterm ibias vss 40k
.param i0=40u ilsb=8.6n
.func bit(x) {0.5*(1+tanh((x-0.9)/0.03))}
Bcode code vss V = bit(v(dac9))*512 + bit(v(dac8))*256 + bit(v(dac7))*128 + bit(v(dac6))*64
+ + bit(v(dac5))*32 + bit(v(dac4))*16 + bit(v(dac3))*8 + bit(v(dac2))*4 + bit(v(dac1))*2 + bit(v(dac0))
Bsink ictl vss I = {i0} + {ilsb}*v(code)
.ends dac

* Starved stages as current-limited integrators on a fixed node capacitance
.subckt ring vdd vss ictl en band4 band3 band2 band1 band0 g r
.param cnode=40f kmirror=6 cunit=0.085
.func on(x) {0.5*(1+tanh((x-0.9)/0.03))}
.func room(x) {tanh(max(x,0)/0.1)}
Vdiode vdd ictl 0.7
Bband bw vss V = 1 + {cunit}*(on(v(band4))*16 + on(v(band3))*8 + on(v(band2))*4 + on(v(band1))*2 + on(v(band0)))
Bist ist vss V = {kmirror}*i(Vdiode)/v(bw)
Bg vss g I = v(ist)*((1-on(v(en))*on(v(r)))*room(v(vdd)-v(g)) - on(v(en))*on(v(r))*room(v(g)))
Bs vss s I = v(ist)*((1-on(v(g)))*room(v(vdd)-v(s)) - on(v(g))*room(v(s)))
Br vss r I = v(ist)*((1-on(v(s)))*room(v(vdd)-v(r)) - on(v(s))*room(v(r)))
Cg g vss {cnode}
Cs s vss {cnode}
Cr r vss {cnode}
.ends ring
