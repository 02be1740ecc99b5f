* stepped-tone compression

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* chain held enabled
VBIAS_EN bias_src 0 {vctl}
VCASC_EN casc_src 0 {vctl}
RBIAS_EN bias_src bias_en 50
RCASC_EN casc_src casc_en 50

* tone amplitude, stepped from -22 to 0 dBm available
.include $ROOT/benches/common/stepped_tone.inc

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
