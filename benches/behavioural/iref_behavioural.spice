* Reference stand-in
.subckt iref vdd vss enb ibias
Iref vdd ibias 20u
.ends iref
