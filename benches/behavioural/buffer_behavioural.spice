* Output buffer stand-in
.subckt buffer vdd vss g out
Bout out vss V = v(vdd)*0.5*(1+tanh((v(g)-0.9)/0.05))
.ends buffer
