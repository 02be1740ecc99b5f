* stepped-tone compression

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* chain held enabled
VBIAS_EN bias_src 0 {vctl}
VCASC_EN casc_src 0 {vctl}
RBIAS_EN bias_src bias_en 50
RCASC_EN casc_src casc_en 50

* tone amplitude from -22 dBm available power, 30 cycles a step: two coarse steps
* in the linear range (-22 and -16 dBm), then 1 dB steps from -13 to 0 dBm
VAMP amp 0 pwl(
+ 0.0000n 0.07105 5.7143n 0.07105 5.7343n 0.14176 11.4286n 0.14176
+ 11.4486n 0.20024 17.1429n 0.20024 17.1629n 0.22467 22.8571n 0.22467
+ 22.8771n 0.25208 28.5714n 0.25208 28.5914n 0.28284 34.2857n 0.28284
+ 34.3057n 0.31735 40.0000n 0.31735 40.0200n 0.35608 45.7143n 0.35608
+ 45.7343n 0.39953 51.4286n 0.39953 51.4486n 0.44828 57.1429n 0.44828
+ 57.1629n 0.50297 62.8571n 0.50297 62.8771n 0.56435 68.5714n 0.56435
+ 68.5914n 0.63321 74.2857n 0.63321 74.3057n 0.71047 80.0000n 0.71047
+ 80.0200n 0.79716 85.7143n 0.79716 85.7343n 0.89443 91.4286n 0.89443)

* differential source, 100 ohm
* A row's own ftone, at the band edges, replaces the centre frequency.
.param ftone = 5.25e9
BSRC_P src_p 0 v = 0.5*v(amp)*sin(2*pi*ftone*time)
BSRC_N src_n 0 v = -0.5*v(amp)*sin(2*pi*ftone*time)
RSRC_P src_p rfin_p 50
RSRC_N src_n rfin_n 50

* 100 ohm differential load
RLOAD rfout_p rfout_n 100

XDUT rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl 0 trillium_drive

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save src_p src_n rfout_p rfout_n xdut.drv_g_p xdut.drv_g_n xdut.pa_g_p xdut.pa_g_n
+ xdut.drv_d_p xdut.drv_d_n xdut.pa_d_p xdut.pa_d_n
+ xdut.xdrv.src_p xdut.xdrv.src_n xdut.xpa.src_p xdut.xpa.src_n i(VDD_PA) i(VDD_CTL)
+ i(l.xdut.xtank.ltank_p) i(l.xdut.xtank.ltank_n) @r.xdut.xtank.xccpl_p.r1[i] @r.xdut.xtank.xccpl_n.r1[i]
+ i(l.xdut.xxfmr.lpri_p) i(l.xdut.xxfmr.lpri_n) i(l.xdut.xxfmr.lpri_tap) @r.xdut.xtank.rtank_p[p] @r.xdut.xtank.rtank_n[p]
+ @r.xdut.xxfmr.rpri_p[p] @r.xdut.xxfmr.rpri_n[p] @r.xdut.xxfmr.rpri_tap[p] @r.xdut.xxfmr.rsec_p[p]
+ @r.xdut.xxfmr.rsec_n[p] @r.xdut.xmatch.rser_p[p] @r.xdut.xmatch.rser_n[p]
tran 5p 91.4286n 0 5p

* uniform samples for the post script
linearize
let vs = v(src_p)-v(src_n)
let vdrv = v(xdut.drv_g_p)-v(xdut.drv_g_n)
let vpa = v(xdut.pa_g_p)-v(xdut.pa_g_n)
let vout = v(rfout_p)-v(rfout_n)
let idd = -i(VDD_PA)
let ictl = -i(VDD_CTL)
let hv_drv_p = v(xdut.drv_d_p)-v(xdut.xdrv.src_p)
let hv_drv_n = v(xdut.drv_d_n)-v(xdut.xdrv.src_n)
let hv_pa_p = v(xdut.pa_d_p)-v(xdut.xpa.src_p)
let hv_pa_n = v(xdut.pa_d_n)-v(xdut.xpa.src_n)

* stage ports and coil losses for the power split
* Each current runs from a stage's output into the block that loads it.
let drv_d_p = v(xdut.drv_d_p)
let drv_d_n = v(xdut.drv_d_n)
let pa_g_p = v(xdut.pa_g_p)
let pa_g_n = v(xdut.pa_g_n)
let pa_d_p = v(xdut.pa_d_p)
let pa_d_n = v(xdut.pa_d_n)
let i_tank_p = i(l.xdut.xtank.ltank_p)
let i_tank_n = i(l.xdut.xtank.ltank_n)
let i_cpl_p = @r.xdut.xtank.xccpl_p.r1[i]
let i_cpl_n = @r.xdut.xtank.xccpl_n.r1[i]
let i_pri_p = i(l.xdut.xxfmr.lpri_p)
let i_pri_n = i(l.xdut.xxfmr.lpri_n)
let i_feed = i(l.xdut.xxfmr.lpri_tap)
let p_tank = @r.xdut.xtank.rtank_p[p] + @r.xdut.xtank.rtank_n[p]
let p_pri = @r.xdut.xxfmr.rpri_p[p] + @r.xdut.xxfmr.rpri_n[p]
let p_feed = @r.xdut.xxfmr.rpri_tap[p]
let p_sec = @r.xdut.xxfmr.rsec_p[p] + @r.xdut.xxfmr.rsec_n[p]
let p_match = @r.xdut.xmatch.rser_p[p] + @r.xdut.xmatch.rser_n[p]
wrdata p1db.txt vs vdrv vpa vout idd ictl hv_drv_p hv_drv_n hv_pa_p hv_pa_n
+ drv_d_p drv_d_n pa_g_p pa_g_n pa_d_p pa_d_n i_tank_p i_tank_n i_cpl_p i_cpl_n i_pri_p i_pri_n i_feed
+ p_tank p_pri p_feed p_sec p_match
.endc
.end
