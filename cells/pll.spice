* Clock multiplier top level
.subckt pll vdd vss ref out early overrun phase count
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 cal freerun
+ ratio4 ratio3 ratio2 ratio1 ratio0 enb rst

* Bias and starving current
xiref vdd vss enb ibias iref
xdac vdd vss enb ibias dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ictl dac

* Oscillator and restart
xring vdd vss ictl en band4 band3 band2 band1 band0 g r ring
xrestart vdd vss ref tc freerun cal g r en overrun phase rst reload restart
xdetector vdd vss r en cal trim4 trim3 trim2 trim1 trim0 early detector

* Window counter; it presets while en is low or reload is high, and rst or reload presets the prescaler
xprescaler vdd vss g mc gdiv rst reload prescaler
xcounter vdd vss gdiv en reload ratio4 ratio3 ratio2 ratio1 ratio0 mc tc count rst counter

* Output driver
xbuffer vdd vss g out buffer

* Routing between blocks
cw_g g vss 3f
cw_r r vss 2f
cw_en en vss 2f
cw_ictl ictl vss 5f
cw_tc tc vss 1f
cw_rst rst vss 3f
.ends pll
