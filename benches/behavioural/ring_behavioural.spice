* Ring stand-in
* Starved stages as current-limited integrators on a fixed node capacitance
.subckt ring vdd vss ictl en band4 band3 band2 band1 band0 g r
.param cnode=36.6f kmirror=6 cunit=0.085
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
