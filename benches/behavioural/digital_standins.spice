* Behavioural stand-ins for detector, restart, prescaler, counter and buffer
* The Verilog parts run in d_cosim from build/behavioural/*.vvp, which the
* loop bench compiles. Same names and ports as cells/.

.model standin_adc adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model standin_dac dac_bridge (out_low=0 out_high=1.8 t_rise=30p t_fall=30p)

* Sample r on en rising
.subckt detector vdd vss r en cal trim4 trim3 trim2 trim1 trim0 early
.model detector_ff d_dff (clk_delay=60p set_delay=60p reset_delay=60p ic=0)
Ain [r en] [rd end] standin_adc
Aff rd end zero zero early_d early_nd detector_ff
Azero zero detector_zero
.model detector_zero d_pulldown (load=0)
Aout [early_d] [early] standin_dac
.ends detector

.subckt restart vdd vss ref tc freerun cal g r en overrun phase
Ain [ref tc freerun cal g r] [ref_d tc_d freerun_d cal_d g_d r_d] standin_adc
Alogic [ref_d tc_d freerun_d cal_d g_d r_d] [en_d overrun_d phase_d] restart_vlog
.model restart_vlog d_cosim simulation="ivlng" sim_args=["STANDIN_RESTART_VVP"]
Aout [en_d overrun_d phase_d] [en overrun phase] standin_dac
.ends restart

.subckt prescaler vdd vss clk mc out
Eout out vss clk vss 1
.ends prescaler

.subckt counter vdd vss clk load ratio4 ratio3 ratio2 ratio1 ratio0 mc tc count
Ain [clk load ratio4 ratio3 ratio2 ratio1 ratio0] [clk_d load_d r4 r3 r2 r1 r0] standin_adc
Alogic [clk_d load_d r4 r3 r2 r1 r0] [tc_d count_d mc_d] divider_vlog
.model divider_vlog d_cosim simulation="ivlng" sim_args=["STANDIN_DIVIDER_VVP"]
Aout [tc_d count_d mc_d] [tc count mc] standin_dac
.ends counter

.subckt buffer vdd vss g out
Bout out vss V = v(vdd)*0.5*(1+tanh((v(g)-0.9)/0.05))
.ends buffer
