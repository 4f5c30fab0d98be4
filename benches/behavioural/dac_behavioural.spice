* DAC stand-in
* Starving current I0 + code*Ilsb, pulled out of ictl
.subckt dac vdd vss enb ibias dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ictl
Rterm ibias vss 40k
.param i0=40u ilsb=8.6n
.func bit(x) {0.5*(1+tanh((x-0.9)/0.03))}
Bcode code vss V = bit(v(dac9))*512 + bit(v(dac8))*256 + bit(v(dac7))*128 + bit(v(dac6))*64
+ + bit(v(dac5))*32 + bit(v(dac4))*16 + bit(v(dac3))*8 + bit(v(dac2))*4 + bit(v(dac1))*2 + bit(v(dac0))
Bsink ictl vss I = {i0} + {ilsb}*v(code)
.ends dac
