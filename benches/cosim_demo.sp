seq_wake RTL in Icarus through d_cosim, outputs on kit buffers
.param vctl=1.2

* control supply and inputs with 100 ps edges
vdd vdd_ctl 0 {vctl}
vclk clk 0 pulse(0 {vctl} 3.125n 100p 100p 6.15n 12.5n)
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vctl})
ven en 0 pwl(0 0 20n 0 20.1n {vctl} 150n {vctl} 150.1n 0)

* bridges at half the control supply
.model to_logic adc_bridge(in_low={vctl/2} in_high={vctl/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vctl} out_undef={vctl/2} t_rise=100p t_fall=100p)
abridge_in [clk rst_n en] [clk_d rst_n_d en_d] to_logic

* RTL compiled by make cosim
* The output delay stands for the clock gate and clock-to-output of the
* synthesised netlist at tt. ngspice lowers the case of sim_args, so the
* path starts with $ROOT, for which signoff links the file into the run
* folder under a lower-case name.
.model seq_wake_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_wake.vvp"] delay=400p
asequencer [clk_d rst_n_d en_d] [bias_d casc_d ready_d] seq_wake_rtl

abridge_out [bias_d casc_d ready_d] [bias_in casc_in ready_in] to_analog

* output buffers
xbias bias_en bias_in vdd_ctl 0 sg13g2_buf_2
xcasc casc_en casc_in vdd_ctl 0 sg13g2_buf_2
xready ready ready_in vdd_ctl 0 sg13g2_buf_2

.tran 50p 200n

.control
set num_threads=1
save v(vdd_ctl) v(en) v(bias_en) v(casc_en) v(ready)
run
meas tran vsup find v(vdd_ctl) at=1n
let vhalf = vsup/2
meas tran t_en when v(en)=vhalf rise=1
meas tran t_bias when v(bias_en)=vhalf rise=1
meas tran t_casc when v(casc_en)=vhalf rise=1
meas tran t_ready when v(ready)=vhalf rise=1
meas tran t_en_off when v(en)=vhalf fall=1
meas tran t_ready_off when v(ready)=vhalf fall=1
meas tran t_casc_off when v(casc_en)=vhalf fall=1
meas tran t_bias_off when v(bias_en)=vhalf fall=1
let bias_ns = (t_bias - t_en)*1e9
let casc_ns = (t_casc - t_en)*1e9
let ready_ns = (t_ready - t_en)*1e9
let casc_off_ns = (t_casc_off - t_en_off)*1e9
let bias_off_ns = (t_bias_off - t_en_off)*1e9
echo "bias_ns = $&bias_ns"
echo "casc_ns = $&casc_ns"
echo "ready_ns = $&ready_ns"
echo "casc_off_ns = $&casc_off_ns"
echo "bias_off_ns = $&bias_off_ns"
.endc
.end
