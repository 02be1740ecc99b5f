* power stage alone at full swing

.include $ROOT/circuit/tank_mid.sp
.include $ROOT/circuit/xfmr_out.sp

* supplies and reference current
VDD_PA vdd_pa 0 {vdd}
VREF vref 0 {vdd}
IREF_SET ref_diode 0 100u
XMREF_DIODE ref_diode ref_diode vref vref sg13_hv_pmos w=20u l=1u
XMREF_PA iref_pa ref_diode vref vref sg13_hv_pmos w=10u l=1u

* control lines held enabled through the level shifter's output resistance
VBIAS_ON bias_on_src 0 {vdd}
VCASC_ON casc_on_src 0 {vdd}
RBIAS_ON bias_on_src bias_on 50
RBIAS_OFF bias_off 0 50
RCASC_ON casc_on_src casc_on 50
RCASC_OFF casc_off 0 50

* driver stand-in
* The driver's cascode measures 3.8 kohm and 128 fF a side at 5.25 GHz.
.param search = 1
.param drive = 8
VSWEEP sweep 0 pwl(
+ 0.0000n 0.5 5.7143n 0.5 5.7343n 5.657 9.5238n 5.657
+ 9.5438n 8.0 13.3333n 8.0 13.3533n 11.31 17.1429n 11.31
+ 17.1629n 16.0 20.9524n 16.0 20.9724n 22.63 24.7619n 22.63
+ 24.7819n 32.0 28.5714n 32.0 28.5914n 45.25 32.3810n 45.25)
VHOLD hold 0 pwl(0 0.5 5.7143n 0.5 5.7343n {drive} 400n {drive})
BSRC_P src_p 0 v = {vdd}+0.5*({search}*v(sweep)+(1-{search})*v(hold))*sin(2*pi*5.25e9*time)
BSRC_N src_n 0 v = {vdd}-0.5*({search}*v(sweep)+(1-{search})*v(hold))*sin(2*pi*5.25e9*time)
RDRV_P src_p drv_p 3.8k
RDRV_N src_n drv_n 3.8k
CDRV_P drv_p 0 128f
CDRV_N drv_n 0 128f

* stage with its neighbours and a 100 ohm load
XTANK drv_p drv_n pa_g_p pa_g_n vdd_pa 0 tank_mid
XDUT pa_g_p pa_g_n pa_d_p pa_d_n iref_pa bias_on bias_off casc_on casc_off vdd_pa 0 pa_core
XXFMR pa_d_p pa_d_n rfout_p rfout_n vdd_pa 0 xfmr_out
RLOAD rfout_p rfout_n 100

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the drive that compresses the gain by 5 dB
save src_p src_n rfout_p rfout_n
tran 5p 32.381n 0 5p
linearize
let vs = v(src_p)-v(src_n)
let vout = v(rfout_p)-v(rfout_n)
let omega = 2*pi*5.25e9
compose levels values (-23.86) (-2.79) 0.22 3.23 6.24 9.25 12.26 15.27
compose ends values 5.7143e-9 9.5238e-9 13.3333e-9 17.1429e-9 20.9524e-9 24.7619e-9 28.5714e-9 32.3810e-9
let gains = levels*0
let step = 0
while step < 8
  let last = floor(ends[step]/5e-12) - 1
  let first = last - 380
  let tw = time[$&first,$&last]
  let vsw = vs[$&first,$&last]
  let vow = vout[$&first,$&last]
  let a_in = sqrt(mean(vsw*cos(omega*tw))^2 + mean(vsw*sin(omega*tw))^2)
  let a_out = sqrt(mean(vow*cos(omega*tw))^2 + mean(vow*sin(omega*tw))^2)
  let gains[step] = 20*log10(a_out/a_in)
  let step = step + 1
end
let compression = gains[0] - gains
print compression
let full_dbm = -99
let step = 1
while step < 8
  if full_dbm < -90
    if compression[step] >= 5
      let before = step - 1
      let full_dbm = levels[before] + (5 - compression[before])*(levels[step] - levels[before])/(compression[step] - compression[before])
    end
  end
  let step = step + 1
end
if full_dbm < -90
  echo "pa_stage: the gain never compresses by 5 dB up to 45 V of source EMF"
  quit 1
end
echo "swing_5db_dbm = $&full_dbm"
let hold_dbm = full_dbm
if hold_dbm < 0
  let hold_dbm = 0
end
let amplitude = sqrt(8*7600*1e-3)*10^(hold_dbm/20)
echo "swing_drive_dbm = $&hold_dbm"

* hold the tone at full swing
alterparam search = 0
alterparam drive = $&amplitude
reset
save src_p src_n rfout_p rfout_n pa_d_p pa_d_n xdut.src_p xdut.src_n xdut.casc_gate
tran 5p 105.7143n 0 5p

* uniform samples for the post script
linearize
let vs = v(src_p)-v(src_n)
let vout = v(rfout_p)-v(rfout_n)
let lv_pa_p = v(xdut.src_p)
let lv_pa_n = v(xdut.src_n)
let hv_pa_p = v(pa_d_p)-v(xdut.src_p)
let hv_pa_n = v(pa_d_n)-v(xdut.src_n)
let casc_pa = v(xdut.casc_gate)
wrdata swing.txt vs vout lv_pa_p lv_pa_n hv_pa_p hv_pa_n casc_pa
let points = length(vout)
echo "swing_points = $&points"
.endc
.end
