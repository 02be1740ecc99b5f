* whole IP waking with the sequencer co-simulated

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* clock, reset and enable with 100 ps edges
VCLK clk 0 pulse(0 {vctl} 3.125n 100p 100p 6.15n 12.5n)
VRST rst_n 0 pwl(0 0 2n 0 2.1n {vctl})
VEN en 0 pwl(0 0 20n 0 20.1n {vctl})

* sequencer RTL in Icarus
* ngspice lowers the case of sim_args, so the path starts with $ROOT, for which
* the sign-off runner links the compiled RTL into the run folder.
.model to_logic adc_bridge(in_low={vctl/2} in_high={vctl/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vctl} out_undef={vctl/2} t_rise=100p t_fall=100p)
.model seq_wake_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_wake.vvp"] delay=400p
ABRIDGE_IN [clk rst_n en] [clk_d rst_n_d en_d] to_logic
ASEQUENCER [clk_d rst_n_d en_d] [bias_d casc_d ready_d] seq_wake_rtl
ABRIDGE_OUT [bias_d casc_d ready_d] [bias_en casc_en ready_in] to_analog
XREADY ready ready_in vdd_ctl 0 sg13g2_buf_2
CREADY ready 0 10f

* small tone, -30 dBm available, 100 ohm differential source
BSRC_P src_p 0 v = 0.01414*sin(2*pi*5.25e9*time)
BSRC_N src_n 0 v = -0.01414*sin(2*pi*5.25e9*time)
RSRC_P src_p rfin_p 50
RSRC_N src_n rfin_n 50

* 100 ohm differential load
RLOAD rfout_p rfout_n 100

XDUT rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl 0 trillium_drive

.options method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en casc_en ready src_p src_n rfout_p rfout_n
tran 5p 180n 0 5p
linearize
let vs = v(src_p)-v(src_n)
let vout = v(rfout_p)-v(rfout_n)
let en = v(en)
let casc = v(casc_en)
let ready = v(ready)
wrdata func.txt en casc ready vs vout
let points = length(vout)
echo "func_points = $&points"
.endc
.end
