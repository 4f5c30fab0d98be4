* Detector stand-in
* r is seen 10 ps late, so the loop settles with the ring waiting at the gate
.model standin_adc adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model standin_adc_r adc_bridge (in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model standin_dac dac_bridge (out_low=0 out_high=1.8 t_rise=30p t_fall=30p)

* Sample r on en rising
.subckt detector vdd vss r en cal trim4 trim3 trim2 trim1 trim0 early
.model detector_ff d_dff (clk_delay=60p set_delay=60p reset_delay=60p ic=0)
.model detector_zero d_pulldown (load=0)
Ain_r [r] [rd] standin_adc_r
Ain_en [en] [end] standin_adc
Azero zero detector_zero
Aff rd end zero zero early_d early_nd detector_ff
Aout [early_d] [early] standin_dac
.ends detector
