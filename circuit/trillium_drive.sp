* trillium-drive top level

.subckt trillium_drive rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl vss

* signal path
XMATCH rfin_p rfin_n drv_g_p drv_g_n vss match_in
XDRV drv_g_p drv_g_n drv_d_p drv_d_n iref_drv bias_on bias_off casc_on casc_off vdd_pa vss drv_core
XTANK drv_d_p drv_d_n pa_g_p pa_g_n vdd_pa vss tank_mid
XPA pa_g_p pa_g_n pa_d_p pa_d_n iref_pa bias_on bias_off casc_on casc_off vdd_pa vss pa_core
XXFMR pa_d_p pa_d_n rfout_p rfout_n vdd_pa vss xfmr_out

* control buffers on vdd_ctl
XBUF_BIAS bias_buf bias_en vdd_ctl vss sg13g2_buf_2
XBUF_CASC casc_buf casc_en vdd_ctl vss sg13g2_buf_2

* level shifters to vdd_pa
XLS_BIAS bias_buf bias_on bias_off vdd_ctl vdd_pa vss lvl_shift
XLS_CASC casc_buf casc_on casc_off vdd_ctl vdd_pa vss lvl_shift

* wire loads
* control lines across the core to both stages
CW_BIAS_ON bias_on vss 40f
CW_BIAS_OFF bias_off vss 40f
CW_CASC_ON casc_on vss 40f
CW_CASC_OFF casc_off vss 40f
.ends trillium_drive
