* held tone at full swing

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* chain held enabled
VBIAS_EN bias_src 0 {vctl}
VCASC_EN casc_src 0 {vctl}
RBIAS_EN bias_src bias_en 50
RCASC_EN casc_src casc_en 50

* search sweep, -22 dBm available, then 2 dB steps of 20 cycles from 0 to +8 dBm;
* levels under 0 dBm are left out, because the hold is never below 0 dBm
.param search = 1
.param drive = 0.89443
VSWEEP sweep 0 pwl(
+ 0.0000n 0.07105 5.7143n 0.07105 5.7343n 0.89443 9.5238n 0.89443
+ 9.5438n 1.12601 13.3333n 1.12601 13.3533n 1.41754 17.1429n 1.41754
+ 17.1629n 1.78457 20.9524n 1.78457 20.9724n 2.24664 24.7619n 2.24664)

* held tone, 30 cycles at -22 dBm for the small-signal gain, then full swing
VHOLD hold 0 pwl(0 0.07105 5.7143n 0.07105 5.7343n {drive} 400n {drive})

* differential source, 100 ohm
BSRC_P src_p 0 v = 0.5*({search}*v(sweep)+(1-{search})*v(hold))*sin(2*pi*5.25e9*time)
BSRC_N src_n 0 v = -0.5*({search}*v(sweep)+(1-{search})*v(hold))*sin(2*pi*5.25e9*time)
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

* find the drive that compresses the gain by 5 dB
save src_p src_n rfout_p rfout_n
tran 5p 24.7619n 0 5p
linearize
let vs = v(src_p)-v(src_n)
let vout = v(rfout_p)-v(rfout_n)
let omega = 2*pi*5.25e9
compose levels values (-22) 0 2 4 6 8
compose ends values 5.7143e-9 9.5238e-9 13.3333e-9 17.1429e-9 20.9524e-9 24.7619e-9
let gains = levels*0
let step = 0
while step < 6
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
let full_dbm = -99
* at 0 dBm already 5 dB down: the 5 dB point lies below the search, and the hold is 0 dBm
if compression[1] >= 5
  echo "swing: the gain is 5 dB down at 0 dBm already"
  let full_dbm = 0
end
let step = 2
while step < 6
  if full_dbm < -90
    if compression[step] >= 5
      let before = step - 1
      let full_dbm = levels[before] + (5 - compression[before])*(levels[step] - levels[before])/(compression[step] - compression[before])
    end
  end
  let step = step + 1
end
if full_dbm < -90
  echo "swing: the gain never compresses by 5 dB up to +8 dBm available"
  quit 1
end
if compression[1] < 5
  echo "swing_5db_dbm = $&full_dbm"
end
let hold_dbm = full_dbm
if hold_dbm < 0
  let hold_dbm = 0
end
let amplitude = 0.894427*10^(hold_dbm/20)
echo "swing_drive_dbm = $&hold_dbm"

* hold the tone at full swing
alterparam search = 0
alterparam drive = $&amplitude
reset
save src_p src_n rfout_p rfout_n xdut.drv_d_p xdut.drv_d_n xdut.pa_d_p xdut.pa_d_n
+ xdut.xdrv.src_p xdut.xdrv.src_n xdut.xpa.src_p xdut.xpa.src_n
+ xdut.xdrv.casc_gate xdut.xpa.casc_gate
tran 5p 105.7143n 0 5p

* uniform samples for the post script
linearize
let vs = v(src_p)-v(src_n)
let vout = v(rfout_p)-v(rfout_n)
let lv_drv_p = v(xdut.xdrv.src_p)
let lv_drv_n = v(xdut.xdrv.src_n)
let lv_pa_p = v(xdut.xpa.src_p)
let lv_pa_n = v(xdut.xpa.src_n)
let hv_drv_p = v(xdut.drv_d_p)-v(xdut.xdrv.src_p)
let hv_drv_n = v(xdut.drv_d_n)-v(xdut.xdrv.src_n)
let hv_pa_p = v(xdut.pa_d_p)-v(xdut.xpa.src_p)
let hv_pa_n = v(xdut.pa_d_n)-v(xdut.xpa.src_n)
let casc_drv = v(xdut.xdrv.casc_gate)
let casc_pa = v(xdut.xpa.casc_gate)
wrdata swing.txt vs vout lv_drv_p lv_drv_n lv_pa_p lv_pa_n hv_drv_p hv_drv_n hv_pa_p hv_pa_n casc_drv casc_pa
let points = length(vout)
echo "swing_points = $&points"
.endc
.end
