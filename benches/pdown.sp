* power-down current, enable low, clock running

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* clock at 80 MHz, reset released, enable low
VCLK clk 0 pulse(0 {vctl} 3.125n 100p 100p 6.15n 12.5n)
VRST rst_n 0 {vctl}
VEN en 0 0

* sequencer on transistors
XSEQ clk rst_n en bias_en casc_en ready vdd_ctl 0 seq_wake
XREADY ready_out ready vdd_ctl 0 sg13g2_buf_2

* ports terminated
RSRC_P rfin_p 0 50
RSRC_N rfin_n 0 50
RLOAD rfout_p rfout_n 100

XDUT rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl 0 trillium_drive

.control
set num_threads=1
save vdd_pa vdd_ctl i(VDD_PA) i(VDD_CTL) iref_drv iref_pa xdut.xpa.casc_gate
tran 50p 500n 0 500p

* average the last 200 ns
meas tran idd_avg avg i(VDD_PA) from=300n to=500n
meas tran ictl_avg avg i(VDD_CTL) from=300n to=500n
let idd_ua = -1e6*(idd_avg + ictl_avg)
let ipa_na = -1e9*idd_avg
let ictl_na = -1e9*ictl_avg
echo "idd_ua = $&idd_ua"
echo "ipa_na = $&ipa_na"
echo "ictl_na = $&ictl_na"
.endc
.end
