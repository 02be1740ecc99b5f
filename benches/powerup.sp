* power-up in both supply orders and with vdd_pa alone, enable low

.include $ROOT/circuit/trillium_drive.sp

* Each copy has its own supplies, and its own reference source on a supply
* that ramps with vdd_pa. A resistor sets the reference, so it follows the ramp.
* pa first
VDD_PA_PA_FIRST vdd_pa_pa_first 0 pwl(0 0 20n 0 220n {vdd})
VDD_CTL_PA_FIRST vdd_ctl_pa_first 0 pwl(0 0 320n 0 520n {vctl})
VCLK_PA_FIRST clk_pa_first 0 pulse(0 {vctl} 600n 100p 100p 6.15n 12.5n)
VRST_PA_FIRST rst_n_pa_first 0 pwl(0 0 560n 0 560.1n {vctl})
VEN_PA_FIRST en_pa_first 0 0
VREF_PA_FIRST vref_pa_first 0 pwl(0 0 20n 0 220n {vdd})
RREF_SET_PA_FIRST ref_diode_pa_first 0 14k
XMREF_DIODE_PA_FIRST ref_diode_pa_first ref_diode_pa_first vref_pa_first vref_pa_first sg13_hv_pmos w=20u l=1u
XMREF_DRV_PA_FIRST iref_drv_pa_first ref_diode_pa_first vref_pa_first vref_pa_first sg13_hv_pmos w=10u l=1u
XMREF_PA_PA_FIRST iref_pa_pa_first ref_diode_pa_first vref_pa_first vref_pa_first sg13_hv_pmos w=10u l=1u
XSEQ_PA_FIRST clk_pa_first rst_n_pa_first en_pa_first bias_en_pa_first casc_en_pa_first ready_pa_first vdd_ctl_pa_first 0 seq_wake
RSRC_P_PA_FIRST rfin_p_pa_first 0 50
RSRC_N_PA_FIRST rfin_n_pa_first 0 50
RLOAD_PA_FIRST rfout_p_pa_first rfout_n_pa_first 100
XPA_FIRST rfin_p_pa_first rfin_n_pa_first rfout_p_pa_first rfout_n_pa_first iref_drv_pa_first iref_pa_pa_first bias_en_pa_first casc_en_pa_first vdd_pa_pa_first vdd_ctl_pa_first 0 trillium_drive

* ctl first
VDD_PA_CTL_FIRST vdd_pa_ctl_first 0 pwl(0 0 320n 0 520n {vdd})
VDD_CTL_CTL_FIRST vdd_ctl_ctl_first 0 pwl(0 0 20n 0 220n {vctl})
VCLK_CTL_FIRST clk_ctl_first 0 pulse(0 {vctl} 600n 100p 100p 6.15n 12.5n)
VRST_CTL_FIRST rst_n_ctl_first 0 pwl(0 0 560n 0 560.1n {vctl})
VEN_CTL_FIRST en_ctl_first 0 0
VREF_CTL_FIRST vref_ctl_first 0 pwl(0 0 320n 0 520n {vdd})
RREF_SET_CTL_FIRST ref_diode_ctl_first 0 14k
XMREF_DIODE_CTL_FIRST ref_diode_ctl_first ref_diode_ctl_first vref_ctl_first vref_ctl_first sg13_hv_pmos w=20u l=1u
XMREF_DRV_CTL_FIRST iref_drv_ctl_first ref_diode_ctl_first vref_ctl_first vref_ctl_first sg13_hv_pmos w=10u l=1u
XMREF_PA_CTL_FIRST iref_pa_ctl_first ref_diode_ctl_first vref_ctl_first vref_ctl_first sg13_hv_pmos w=10u l=1u
XSEQ_CTL_FIRST clk_ctl_first rst_n_ctl_first en_ctl_first bias_en_ctl_first casc_en_ctl_first ready_ctl_first vdd_ctl_ctl_first 0 seq_wake
RSRC_P_CTL_FIRST rfin_p_ctl_first 0 50
RSRC_N_CTL_FIRST rfin_n_ctl_first 0 50
RLOAD_CTL_FIRST rfout_p_ctl_first rfout_n_ctl_first 100
XCTL_FIRST rfin_p_ctl_first rfin_n_ctl_first rfout_p_ctl_first rfout_n_ctl_first iref_drv_ctl_first iref_pa_ctl_first bias_en_ctl_first casc_en_ctl_first vdd_pa_ctl_first vdd_ctl_ctl_first 0 trillium_drive

* pa alone
VDD_PA_PA_ALONE vdd_pa_pa_alone 0 pwl(0 0 20n 0 220n {vdd})
VDD_CTL_PA_ALONE vdd_ctl_pa_alone 0 0
VCLK_PA_ALONE clk_pa_alone 0 0
VRST_PA_ALONE rst_n_pa_alone 0 0
VEN_PA_ALONE en_pa_alone 0 0
VREF_PA_ALONE vref_pa_alone 0 pwl(0 0 20n 0 220n {vdd})
RREF_SET_PA_ALONE ref_diode_pa_alone 0 14k
XMREF_DIODE_PA_ALONE ref_diode_pa_alone ref_diode_pa_alone vref_pa_alone vref_pa_alone sg13_hv_pmos w=20u l=1u
XMREF_DRV_PA_ALONE iref_drv_pa_alone ref_diode_pa_alone vref_pa_alone vref_pa_alone sg13_hv_pmos w=10u l=1u
XMREF_PA_PA_ALONE iref_pa_pa_alone ref_diode_pa_alone vref_pa_alone vref_pa_alone sg13_hv_pmos w=10u l=1u
XSEQ_PA_ALONE clk_pa_alone rst_n_pa_alone en_pa_alone bias_en_pa_alone casc_en_pa_alone ready_pa_alone vdd_ctl_pa_alone 0 seq_wake
RSRC_P_PA_ALONE rfin_p_pa_alone 0 50
RSRC_N_PA_ALONE rfin_n_pa_alone 0 50
RLOAD_PA_ALONE rfout_p_pa_alone rfout_n_pa_alone 100
XPA_ALONE rfin_p_pa_alone rfin_n_pa_alone rfout_p_pa_alone rfout_n_pa_alone iref_drv_pa_alone iref_pa_pa_alone bias_en_pa_alone casc_en_pa_alone vdd_pa_pa_alone vdd_ctl_pa_alone 0 trillium_drive
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(VDD_PA_PA_FIRST) i(VDD_CTL_PA_FIRST) i(VDD_PA_CTL_FIRST) i(VDD_CTL_CTL_FIRST) i(VDD_PA_PA_ALONE) i(VDD_CTL_PA_ALONE)
+ xpa_first.xpa.casc_gate xpa_first.xdrv.casc_gate xctl_first.xpa.casc_gate xctl_first.xdrv.casc_gate
+ xpa_alone.xpa.casc_gate xpa_alone.xdrv.casc_gate
tran 100p 800n 0 1n

* supply current after every ramp, worst of the three
meas tran ia1 avg i(VDD_PA_PA_FIRST) from=700n to=800n
meas tran ic1 avg i(VDD_CTL_PA_FIRST) from=700n to=800n
meas tran ia2 avg i(VDD_PA_CTL_FIRST) from=700n to=800n
meas tran ic2 avg i(VDD_CTL_CTL_FIRST) from=700n to=800n
meas tran ia3 avg i(VDD_PA_PA_ALONE) from=700n to=800n
meas tran ic3 avg i(VDD_CTL_PA_ALONE) from=700n to=800n
let pa_first_ua = -1e6*(ia1 + ic1)
let ctl_first_ua = -1e6*(ia2 + ic2)
let pa_alone_ua = -1e6*(ia3 + ic3)
let idd_ua = max(max(pa_first_ua, ctl_first_ua), pa_alone_ua)
echo "pa_first_ua = $&pa_first_ua"
echo "ctl_first_ua = $&ctl_first_ua"
echo "pa_alone_ua = $&pa_alone_ua"
echo "idd_ua = $&idd_ua"

* highest cascode gate over every ramp
let casc1 = max(vecmax(v(xpa_first.xpa.casc_gate)), vecmax(v(xpa_first.xdrv.casc_gate)))
let casc2 = max(vecmax(v(xctl_first.xpa.casc_gate)), vecmax(v(xctl_first.xdrv.casc_gate)))
let casc3 = max(vecmax(v(xpa_alone.xpa.casc_gate)), vecmax(v(xpa_alone.xdrv.casc_gate)))
let casc_gate_max_v = max(max(casc1, casc2), casc3)
echo "casc_gate_max_v = $&casc_gate_max_v"
.endc
.end
