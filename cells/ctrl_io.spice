* Logic interface for transistor decks

* The deck includes the kit's sky130_fd_sc_hd spice library once and sets the vdd parameter.
* Icarus runs once per ngspice process, so a deck holds exactly one ctrl_io and no other ivlng model.
* mode 1 holds dac, band, trim and ratio at the presets (hold), mode 2 tracks from them with gear 1
* (track) and mode 0 runs the whole start-up. The presets are written through the register bus in
* the first four reference periods after rst_n rises, and rst falls one period after that.

.subckt ctrl_io vdd vss ref rst_n early overrun phase count dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2
+ dac1 dac0 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 cal freerun ratio4 ratio3
+ ratio2 ratio1 ratio0 enb rst
+ params: mode=1 dac_preset=512 band_preset=16 trim_preset=16 ratio_set=20 vvp="build/rtl/ctrl_preset.vvp"

* Preset bits as constant levels
* They are sensed once, so they cost nothing in the transient.
vmode1 mode1 vss {vdd*(floor(mode/2) - 2*floor(mode/4))}
vmode0 mode0 vss {vdd*(mode - 2*floor(mode/2))}
vdac_preset9 dac_preset9 vss {vdd*(floor(dac_preset/512) - 2*floor(dac_preset/1024))}
vdac_preset8 dac_preset8 vss {vdd*(floor(dac_preset/256) - 2*floor(dac_preset/512))}
vdac_preset7 dac_preset7 vss {vdd*(floor(dac_preset/128) - 2*floor(dac_preset/256))}
vdac_preset6 dac_preset6 vss {vdd*(floor(dac_preset/64) - 2*floor(dac_preset/128))}
vdac_preset5 dac_preset5 vss {vdd*(floor(dac_preset/32) - 2*floor(dac_preset/64))}
vdac_preset4 dac_preset4 vss {vdd*(floor(dac_preset/16) - 2*floor(dac_preset/32))}
vdac_preset3 dac_preset3 vss {vdd*(floor(dac_preset/8) - 2*floor(dac_preset/16))}
vdac_preset2 dac_preset2 vss {vdd*(floor(dac_preset/4) - 2*floor(dac_preset/8))}
vdac_preset1 dac_preset1 vss {vdd*(floor(dac_preset/2) - 2*floor(dac_preset/4))}
vdac_preset0 dac_preset0 vss {vdd*(dac_preset - 2*floor(dac_preset/2))}
vband_preset4 band_preset4 vss {vdd*(floor(band_preset/16) - 2*floor(band_preset/32))}
vband_preset3 band_preset3 vss {vdd*(floor(band_preset/8) - 2*floor(band_preset/16))}
vband_preset2 band_preset2 vss {vdd*(floor(band_preset/4) - 2*floor(band_preset/8))}
vband_preset1 band_preset1 vss {vdd*(floor(band_preset/2) - 2*floor(band_preset/4))}
vband_preset0 band_preset0 vss {vdd*(band_preset - 2*floor(band_preset/2))}
vtrim_preset4 trim_preset4 vss {vdd*(floor(trim_preset/16) - 2*floor(trim_preset/32))}
vtrim_preset3 trim_preset3 vss {vdd*(floor(trim_preset/8) - 2*floor(trim_preset/16))}
vtrim_preset2 trim_preset2 vss {vdd*(floor(trim_preset/4) - 2*floor(trim_preset/8))}
vtrim_preset1 trim_preset1 vss {vdd*(floor(trim_preset/2) - 2*floor(trim_preset/4))}
vtrim_preset0 trim_preset0 vss {vdd*(trim_preset - 2*floor(trim_preset/2))}
vratio_set4 ratio_set4 vss {vdd*(floor(ratio_set/16) - 2*floor(ratio_set/32))}
vratio_set3 ratio_set3 vss {vdd*(floor(ratio_set/8) - 2*floor(ratio_set/16))}
vratio_set2 ratio_set2 vss {vdd*(floor(ratio_set/4) - 2*floor(ratio_set/8))}
vratio_set1 ratio_set1 vss {vdd*(floor(ratio_set/2) - 2*floor(ratio_set/4))}
vratio_set0 ratio_set0 vss {vdd*(ratio_set - 2*floor(ratio_set/2))}

* Sense analog nets at half supply
.model ctrl_io_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asense_loop [ref rst_n early overrun phase count] [d_ref d_rst_n d_early d_overrun d_phase d_count] ctrl_io_sense
asense_preset [mode1 mode0 dac_preset9 dac_preset8 dac_preset7 dac_preset6 dac_preset5 dac_preset4
+ dac_preset3 dac_preset2 dac_preset1 dac_preset0 band_preset4 band_preset3 band_preset2
+ band_preset1 band_preset0 trim_preset4 trim_preset3 trim_preset2 trim_preset1 trim_preset0
+ ratio_set4 ratio_set3 ratio_set2 ratio_set1 ratio_set0]
+ [d_mode1 d_mode0 d_dac_preset9 d_dac_preset8 d_dac_preset7 d_dac_preset6 d_dac_preset5
+ d_dac_preset4 d_dac_preset3 d_dac_preset2 d_dac_preset1 d_dac_preset0 d_band_preset4
+ d_band_preset3 d_band_preset2 d_band_preset1 d_band_preset0 d_trim_preset4 d_trim_preset3
+ d_trim_preset2 d_trim_preset1 d_trim_preset0 d_ratio_set4 d_ratio_set3 d_ratio_set2 d_ratio_set1
+ d_ratio_set0] ctrl_io_sense

* Run ctrl_preset, which writes the presets into pll_ctrl, in Icarus
* Vectors follow the module's port order, inputs then outputs, each bus MSB first.
.model ctrl_io_logic d_cosim simulation="ivlng" sim_args=[{vvp}] delay=10p
alogic [d_ref d_rst_n d_early d_overrun d_phase d_count d_mode1 d_mode0 d_dac_preset9 d_dac_preset8
+ d_dac_preset7 d_dac_preset6 d_dac_preset5 d_dac_preset4 d_dac_preset3 d_dac_preset2 d_dac_preset1
+ d_dac_preset0 d_band_preset4 d_band_preset3 d_band_preset2 d_band_preset1 d_band_preset0
+ d_trim_preset4 d_trim_preset3 d_trim_preset2 d_trim_preset1 d_trim_preset0 d_ratio_set4
+ d_ratio_set3 d_ratio_set2 d_ratio_set1 d_ratio_set0]
+ [d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_band4 d_band3 d_band2
+ d_band1 d_band0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_freerun d_ratio4 d_ratio3 d_ratio2
+ d_ratio1 d_ratio0 d_enb d_rst] ctrl_io_logic

* Drive logic levels
.model ctrl_io_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
adrive [d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_band4 d_band3
+ d_band2 d_band1 d_band0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_freerun d_ratio4 d_ratio3
+ d_ratio2 d_ratio1 d_ratio0 d_enb d_rst]
+ [a_dac9 a_dac8 a_dac7 a_dac6 a_dac5 a_dac4 a_dac3 a_dac2 a_dac1 a_dac0 a_band4 a_band3 a_band2
+ a_band1 a_band0 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_cal a_freerun a_ratio4 a_ratio3 a_ratio2
+ a_ratio1 a_ratio0 a_enb a_rst] ctrl_io_drive

* Reach the blocks that the code and rst drive through kit buffers
xbuf_dac9 a_dac9 vss vss vdd vdd dac9 sky130_fd_sc_hd__buf_1
xbuf_dac8 a_dac8 vss vss vdd vdd dac8 sky130_fd_sc_hd__buf_1
xbuf_dac7 a_dac7 vss vss vdd vdd dac7 sky130_fd_sc_hd__buf_1
xbuf_dac6 a_dac6 vss vss vdd vdd dac6 sky130_fd_sc_hd__buf_1
xbuf_dac5 a_dac5 vss vss vdd vdd dac5 sky130_fd_sc_hd__buf_1
xbuf_dac4 a_dac4 vss vss vdd vdd dac4 sky130_fd_sc_hd__buf_1
xbuf_dac3 a_dac3 vss vss vdd vdd dac3 sky130_fd_sc_hd__buf_1
xbuf_dac2 a_dac2 vss vss vdd vdd dac2 sky130_fd_sc_hd__buf_1
xbuf_dac1 a_dac1 vss vss vdd vdd dac1 sky130_fd_sc_hd__buf_1
xbuf_dac0 a_dac0 vss vss vdd vdd dac0 sky130_fd_sc_hd__buf_1
xbuf_rst a_rst vss vss vdd vdd rst sky130_fd_sc_hd__buf_1

* Static levels through a source impedance, as in the whole deck
* band, trim, ratio, cal, freerun and enb hold still in the loop bench's runs, and 18 kit buffers
* cost a tenth of the deck's run time
r_band4 a_band4 band4 1k
r_band3 a_band3 band3 1k
r_band2 a_band2 band2 1k
r_band1 a_band1 band1 1k
r_band0 a_band0 band0 1k
r_trim4 a_trim4 trim4 1k
r_trim3 a_trim3 trim3 1k
r_trim2 a_trim2 trim2 1k
r_trim1 a_trim1 trim1 1k
r_trim0 a_trim0 trim0 1k
r_cal a_cal cal 1k
r_freerun a_freerun freerun 1k
r_ratio4 a_ratio4 ratio4 1k
r_ratio3 a_ratio3 ratio3 1k
r_ratio2 a_ratio2 ratio2 1k
r_ratio1 a_ratio1 ratio1 1k
r_ratio0 a_ratio0 ratio0 1k
r_enb a_enb enb 1k

.ends ctrl_io
