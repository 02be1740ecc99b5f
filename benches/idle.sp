* quiescent power, chain enabled, no input

.include $ROOT/circuit/trillium_drive.sp

* supplies ramped from zero
* Starting from zero needs no DC solution with the latches powered, which
* failed to converge in one mismatch sample.
VDD_PA vdd_pa 0 pwl(0 0 20n {vdd})
VDD_CTL vdd_ctl 0 pwl(0 0 20n {vctl})

* reference sources, PMOS output from their own supply
VREF vref 0 pwl(0 0 20n {vdd})
RREF_SET ref_diode 0 14k
XMREF_DIODE ref_diode ref_diode vref vref sg13_hv_pmos w=20u l=1u
XMREF_DRV iref_drv ref_diode vref vref sg13_hv_pmos w=10u l=1u
XMREF_PA iref_pa ref_diode vref vref sg13_hv_pmos w=10u l=1u

* enable edges, gate bias first
VBIAS_EN bias_src 0 pulse(0 {vctl} 50n 100p 100p 1u 2u)
VCASC_EN casc_src 0 pulse(0 {vctl} 75n 100p 100p 1u 2u)
RBIAS_EN bias_src bias_en 50
RCASC_EN casc_src casc_en 50

* ports terminated, no drive
RSRC_P rfin_p 0 50
RSRC_N rfin_n 0 50
RLOAD rfout_p rfout_n 100

XDUT rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl 0 trillium_drive

.options method=gear reltol=1e-4
.control
set num_threads=1
save vdd_pa vdd_ctl i(VDD_PA) i(VDD_CTL)
tran 100p 300n 0 1n

* average the last 100 ns
meas tran idd_avg avg i(VDD_PA) from=200n to=300n
meas tran ictl_avg avg i(VDD_CTL) from=200n to=300n
meas tran vdd_avg avg v(vdd_pa) from=200n to=300n
meas tran vctl_avg avg v(vdd_ctl) from=200n to=300n
let power_mw = -1e3*(vdd_avg*idd_avg + vctl_avg*ictl_avg)
let idd_ma = -1e3*idd_avg
echo "power_mw = $&power_mw"
echo "idd_ma = $&idd_ma"
.endc
.end
