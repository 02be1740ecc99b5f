* supplies and reference currents

* stage and control supplies
VDD_PA vdd_pa 0 {vdd}
VDD_CTL vdd_ctl 0 {vctl}

* reference sources, PMOS output from their own supply
* The output PMOS drops into triode when the IP blocks its pin, so the pin
* rises to vref and carries only leakage.
VREF vref 0 {vdd}
IREF_SET ref_diode 0 100u
XMREF_DIODE ref_diode ref_diode vref vref sg13_hv_pmos w=20u l=1u
XMREF_DRV iref_drv ref_diode vref vref sg13_hv_pmos w=10u l=1u
XMREF_PA iref_pa ref_diode vref vref sg13_hv_pmos w=10u l=1u
