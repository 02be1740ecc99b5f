* driver stage on its layout, stepped tone

.include $ROOT/circuit/match_in.sp
.include $ROOT/circuit/tank_mid.sp
.include $ROOT/circuit/xfmr_out.sp
.include $ROOT/build/extracted/pa_core_merged.spice
.include $ROOT/benches/common/supplies.inc

* control lines held enabled through the level shifter's output resistance
VBIAS_ON bias_on_src 0 {vdd}
VCASC_ON casc_on_src 0 {vdd}
RBIAS_ON bias_on_src bias_on 50
RBIAS_OFF bias_off 0 50
RCASC_ON casc_on_src casc_on 50
RCASC_OFF casc_off 0 50

* tone amplitude, the steps of the p1db bench
.include $ROOT/benches/common/stepped_tone.inc

* differential source, 100 ohm
BSRC_P src_p 0 v = 0.5*v(amp)*sin(2*pi*5.25e9*time)
BSRC_N src_n 0 v = -0.5*v(amp)*sin(2*pi*5.25e9*time)
RSRC_P src_p rfin_p 50
RSRC_N src_n rfin_n 50

* driver between its input match and the interstage, loaded by the drawn power stage
XMATCH rfin_p rfin_n drv_g_p drv_g_n 0 match_in
XDUT drv_g_p drv_g_n drv_d_p drv_d_n iref_drv bias_on bias_off casc_on casc_off vdd_pa 0 drv_core
XTANK drv_d_p drv_d_n pa_g_p pa_g_n vdd_pa 0 tank_mid
XPA pa_g_p pa_g_n pa_d_p pa_d_n iref_pa bias_on bias_off casc_on casc_off vdd_pa 0 pa_core
XXFMR pa_d_p pa_d_n rfout_p rfout_n vdd_pa 0 xfmr_out
RLOAD rfout_p rfout_n 100

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save src_p src_n rfout_p rfout_n drv_g_p drv_g_n pa_g_p pa_g_n drv_d_p drv_d_n pa_d_p pa_d_n
+ xdut.src_p xdut.src_n xpa.src_p xpa.src_n i(VDD_PA)
tran 5p 91.4286n 0 5p

* uniform samples for the post script
* The bench has no control supply, so its current is written as zero.
linearize
let vs = v(src_p)-v(src_n)
let vdrv = v(drv_g_p)-v(drv_g_n)
let vpa = v(pa_g_p)-v(pa_g_n)
let vout = v(rfout_p)-v(rfout_n)
let idd = -i(VDD_PA)
let ictl = 0*idd
let hv_drv_p = v(drv_d_p)-v(xdut.src_p)
let hv_drv_n = v(drv_d_n)-v(xdut.src_n)
let hv_pa_p = v(pa_d_p)-v(xpa.src_p)
let hv_pa_n = v(pa_d_n)-v(xpa.src_n)
wrdata p1db.txt vs vdrv vpa vout idd ictl hv_drv_p hv_drv_n hv_pa_p hv_pa_n

.endc
.end
